PYTHON ?= python3
CONFIG := signoff/tripler.toml
RUN := build/signoff/tripler

.PHONY: tripler test pytest signoff tables blocks readme plots clean

# the tripler at the typical corner, code 8, 2.2 GHz: its output spectrum
tripler:
	signoff sim $(CONFIG) function --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "pending:"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# sg13_lv tables at every corner
tables:
	signoff sim $(CONFIG) device_tables

# block benches at every corner, budgets of the architecture
BLOCKS := core_current input_return_loss decap_impedance bias_operating_point bias_startup hpf_ac buffer_ac buffer_settle
blocks:
	for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench || exit 1; done

# README results table, from the last whole run
readme:
	$(PYTHON) doc/results_table.py $(RUN) README.md

plots:
	$(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf build spec
