PYTHON ?= python3
CONFIG := signoff/tripler.toml
CORE := signoff/tripler_core.toml
RUN := build/signoff/tripler
GDS := build/gds/tripler_core.gds
MERGED := build/extracted/tripler_core_merged.spice
OSDI := build/osdi/tripler.osdi

.PHONY: deps tripler test pytest layout extract model signoff tables blocks readme layout-png crossings trim-record mismatch-record bit-delay sweeps datasheet clean

# the packages the project imports, from requirements.txt
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# the tripler at the typical corner, code 8, 2.2 GHz, core extracted: its output spectrum
tripler: deps
	$(MAKE) extract
	signoff sim $(CONFIG) function --corner tt

test: deps
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# CORE LAYOUT AND ITS EXTRACTION
layout: $(GDS)

$(GDS): layout/tripler_core.py netlist/tripler_core.spice
	$(PYTHON) layout/tripler_core.py

extract: $(MERGED)

# Magic's netlist has one device per finger; an empty core_netlist lets signoff extract it
# before the merged netlist that the configurations name exists
$(MERGED): $(GDS) layout/merge_fingers.py
	signoff extract -D core_netlist= $(CORE) tripler_core
	$(PYTHON) layout/merge_fingers.py

# THE BEHAVIOURAL MODEL, compiled from source
model: $(OSDI)

$(OSDI): veriloga/tripler.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

signoff: extract model
	@echo "pending:"; sed 's/^/  /' signoff/pending
	signoff run $(CORE)
	signoff run $(CONFIG)

# sg13_lv tables at every corner
tables:
	signoff sim $(CONFIG) device_tables

# block benches at every corner, budgets of the architecture
BLOCKS := core_current input_return_loss decap_impedance bias_operating_point bias_startup hpf_ac buffer_ac buffer_settle
blocks: extract
	for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench || exit 1; done

# README results table, from the last whole run
readme:
	$(PYTHON) doc/results_table.py $(RUN) README.md

layout-png: $(GDS)
	$(PYTHON) layout/tripler_core.py --png doc/img/tripler_core_layout.png

# outside CI: block benches at the crossings, and the trim over mismatch samples and two crossings
crossings: extract
	$(PYTHON) doc/crossings.py -j 4

bit-delay: extract
	signoff sim $(CORE) bit_delay --corner ff_cold,ss_cold

trim-record: extract
	$(PYTHON) doc/trim_record.py -j 4

# outside CI: main on 10 mismatch samples at the corner with the least fundamental suppression
# of the last whole run (make signoff first)
mismatch-record: extract
	$(PYTHON) doc/mismatch_record.py -j 4

# outside CI: the model's power and code-by-frequency sweeps at every corner, and the trim
# held from 27 C to -20 and 85 C on transistors; records in doc/sweeps and doc/img
sweeps: extract model
	$(PYTHON) doc/model_sweeps.py -j 3
	$(PYTHON) doc/temperature_hold.py -j 3

# the datasheet's tables and curves, from the last whole run and the sweeps' records
datasheet:
	$(PYTHON) doc/datasheet_records.py $(RUN)
	$(PYTHON) doc/datasheet_plots.py

clean:
	rm -rf build spec
