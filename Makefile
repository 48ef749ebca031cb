# Cedaro: trimmed 10 uA current reference on SKY130.
#   make trim   trim the whole circuit at the typical corner: codes, the trimmed
#               output at -40/27/125 C and its drift (transistors, schematic)
#   make test   unit tests, then the sign-off run of every configuration in
#               signoff/, then the list of what is still open
#   make dacs   type out the trim mirrors again (cells/gen_dacs.py)
#   make layout draw the slope-trim mirror (build/gds, doc/ PNG)
#   make crossings  shortest benches at the crossings, doc/crossings.md
#               (outside CI, ~2 hours on 8 cores)
#   make logic  OTP read path: Icarus bench and reset test
#   make flow   OTP read path through the stock ORFS flow (build/flow)
#   make mismatch   mismatch record of the block benches, doc/mismatch.md
#               (outside CI, a few minutes on 2 cores)
#   make params the error model's parameters at three corners (block
#               benches), cedaro/params (after a change to the circuit)
#   make shape  the trim's tables from cedaro/params: the hinges of the
#               three-temperature prediction and the one-temperature shapes
#               with their envelope (cedaro/trim_*.csv)
#   make yield  trim yield on the error model over mismatch draws, doc/yield.md
#   make sweep  trimmed drift against each model parameter, doc/sweep.md
#   make plots RUN=dir  datasheet curves (doc/*.png) from a sign-off run's
#               spec folder, e.g. build/signoff/cedaro/spec; BEFORE=dir adds
#               the curvature plot against a run without the correction
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: trim test unit signoff pending dacs crossings logic flow mismatch params yield sweep shape plots

trim:
	signoff sim signoff/cedaro.toml trim --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

dacs:
	cd cells && $(PYTHON) gen_dacs.py

logic:
	signoff sim signoff/cedaro.toml logic --corner tt

flow:
	bash flow/run.sh

crossings: layout
	$(PYTHON) tools/crossings.py -j 6

mismatch: layout
	$(PYTHON) tools/mismatch.py -j 2

params: layout
	$(PYTHON) tools/model_records.py params

shape:
	$(PYTHON) tools/model_records.py shape

yield:
	$(PYTHON) tools/model_records.py yield

sweep:
	$(PYTHON) tools/model_records.py sweep

plots:
	$(PYTHON) tools/plots.py $(RUN) "$(or $(LABEL),$(RUN))" $(if $(BEFORE),--before $(BEFORE) "$(or $(BEFORE_LABEL),$(BEFORE))")

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# The slope-trim mirror's GDS (build/gds) and its PNG (doc), drawn with the
# klayout module of $PYTHON_EXE.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: layout

layout:
	$(KLAYOUT_PYTHON) layout/cedaro_slope_dac.py
