SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/tripler.toml
DIFF := signoff/tripler_diff.toml
CORE := signoff/tripler_core.toml
RUN := build/signoff/tripler
OSDI := build/osdi/tripler.osdi

# every leaf block is drawn by its own script in layout/ and signed off by signoff/BLOCK.toml;
# those with transistors are simulated from their netlists with fingers merged back
DRAWN := tripler_input tripler_bias tripler_core tripler_core_passives tripler_hpf tripler_buffer tripler_decap
WITH_MOS := tripler_bias tripler_core tripler_buffer tripler_decap
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(WITH_MOS:%=build/extracted/%_merged.spice)

.PHONY: deps tripler tripler-diff test pytest layout extract model signoff tables blocks readme pre-layout-0 layout-cost layout-png crossings trim-record mismatch-record bit-delay sweeps datasheet clean

# the packages the project imports, from requirements.txt
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# the tripler at the typical corner, code 8, 2.2 GHz, core extracted: its output spectrum
tripler: deps
	$(MAKE) extract
	signoff sim $(CONFIG) function --corner tt

# the differential-input mode at the typical corner, code 8, 2.2 GHz: its output spectrum
tripler-diff: deps
	signoff sim $(DIFF) function --corner tt

test: deps
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# LAYOUT AND EXTRACTION
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py netlist/%.spice
	$(PYTHON) $<

extract: $(GDS) $(MERGED)

# Magic's netlist has one device per finger; an empty merged lets signoff extract it before
# the merged netlist that the configurations name exists
build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract -D merged= signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py $*

# THE BEHAVIOURAL MODEL, compiled from source
model: $(OSDI)

$(OSDI): veriloga/tripler.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# At most eight simulations at once, one a core: the tripler's configuration on five and then
# the drawn blocks' configurations one after another on the same five, beside the differential
# mode's on three. Each one's log and time are printed after all have ended, and any that
# failed fails the target.
BLOCK_CONFIGS := $(DRAWN:%=signoff/%.toml)
signoff: extract model
	@echo "pending:"; sed 's/^/  /' signoff/pending
	@mkdir -p build/logs; \
	run() { name=$$(basename $$1 .toml); \
	    /usr/bin/time -f "$$name: %e s wall, %U s user, %S s system" -o build/logs/$$name.time \
	        signoff run $${@:2} $$1 > build/logs/$$name.log 2>&1; }; \
	( status=0; run $(CONFIG) -j 5 || status=1; \
	  for config in $(BLOCK_CONFIGS); do run $$config -j 5 || status=1; done; exit $$status ) & tripler=$$!; \
	run $(DIFF) -j 3 & diff=$$!; \
	status=0; wait $$tripler || status=1; wait $$diff || status=1; \
	for config in $(BLOCK_CONFIGS) $(DIFF) $(CONFIG); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "time per configuration:"; for config in $(BLOCK_CONFIGS) $(DIFF) $(CONFIG); do cat build/logs/$$(basename $$config .toml).time; done; \
	exit $$status

# sg13_lv tables at every corner
tables:
	signoff sim $(CONFIG) device_tables

# block benches at every corner, budgets of the architecture
BLOCKS := core_current input_return_loss decap_impedance bias_operating_point bias_startup hpf_ac buffer_ac buffer_settle
# bias_operating_point reads the replicas' currents by device name, which the merged
# extraction renumbers, so it runs on the schematic
blocks: extract
	for bench in $(BLOCKS); do \
	    if [ $$bench = bias_operating_point ]; then schematic=--schematic; else schematic=; fi; \
	    signoff sim $(CONFIG) $$bench $$schematic || exit 1; \
	done

# README results table, from the last whole run, with the other bound beside it
DIFF_RUN := build/signoff/tripler_diff
PRE0_RUN := build/signoff/tripler.pre_layout_0
readme:
	$(PYTHON) doc/results_table.py $(RUN) README.md --other-bound $(PRE0_RUN) --diff $(DIFF_RUN)

# outside CI: the other bound, every row with the merged devices at the kit's pre_layout=0,
# as Magic writes them, which leaves out the overlap and fringe that an extractor would supply
PRE0 := build/extracted/pre_layout_0
pre-layout-0: extract model
	mkdir -p $(PRE0)
	for cell in $(WITH_MOS); do \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice $(PRE0)/$${cell}_merged.spice --pre-layout 0 || exit 1; \
	done
	signoff run $(CONFIG) --only spec -D merged=$(PRE0) --out $(PRE0_RUN)

# outside CI: every row on the schematic, beside the last whole run with every block extracted
SCHEMATIC_RUN := build/signoff/tripler.schematic
layout-cost: model
	$(PYTHON) doc/layout_cost.py --run $(SCHEMATIC_RUN) $(RUN) README.md

layout-png: $(GDS)
	for block in $(DRAWN); do $(PYTHON) layout/$$block.py --out build/gds/$$block.gds --png doc/img/$${block}_layout.png || exit 1; done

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
