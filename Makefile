PYTHON ?= python3
CONFIG := signoff/tripler.toml
RUN := build/signoff/tripler

.PHONY: tripler test pytest signoff tables readme plots sweeps clean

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

# README results table, from the last whole run
readme:
	$(PYTHON) doc/results_table.py $(RUN)/spec/table.md README.md

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
