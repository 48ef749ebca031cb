# Cedaro: trimmed 10 uA current reference on SKY130.
#   make trim   trim the whole circuit at the typical corner: codes, the trimmed
#               output at -40/27/125 C and its drift (transistors, schematic)
#   make test   unit tests, then the sign-off run of every configuration in
#               signoff/, then the list of what is still open
#   make dacs   type out the trim mirrors again (cells/gen_dacs.py)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: trim test unit signoff pending dacs

trim:
	signoff sim signoff/cedaro.toml trim --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

dacs:
	cd cells && $(PYTHON) gen_dacs.py
