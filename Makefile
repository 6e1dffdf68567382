SHELL := /bin/bash
CONFIG := signoff/biquad.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/dido_core.gds
KIT_RULES := $(LAYOUT_PYTHON) tools/kit_rules.py $(GDS)
BENCH ?= five
CORNER ?= tt

.PHONY: deps plot-deps main gds test model bench f0-mean plots datasheet-figures crossings kit-rules clean

# tests/test_kit_rules.py runs the layout script with this interpreter when pytest's own lacks klayout
export LAYOUT_PYTHON

deps:
	command -v ngspice >/dev/null || { apt-get update && apt-get install -y ngspice; }
	command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	command -v verilator >/dev/null || { apt-get update && apt-get install -y verilator; }
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt \
	    || $(PYTHON) -m pip install --quiet --break-system-packages -r requirements.txt
	$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --quiet klayout \
	    || $(LAYOUT_PYTHON) -m pip install --quiet --break-system-packages klayout

# the five responses of the whole circuit at the typical corner
main: deps
	signoff sim $(CONFIG) five --corner tt --samples 0
	signoff sim $(CONFIG) ac_hi --corner tt
	signoff sim $(CONFIG) ac_lo --corner tt

# the drawn core, from the kit's PCells
gds: deps
	$(LAYOUT_PYTHON) layout/dido_core.py $(GDS)

test: deps gds
	$(PYTHON) -m pytest -q tests
	$(KIT_RULES)
	status=0; signoff run signoff/dido_core.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# band-pass f0 against the mean photocurrent, which no row runs
f0-mean: deps
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) f0_mean --corner $$corner --out build/f0_mean/$$corner -j 2 || exit 1; \
	done

plot-deps: deps
	$(PYTHON) -c "import matplotlib" 2>/dev/null \
	    || $(PYTHON) -m pip install --quiet -r requirements-plots.txt \
	    || $(PYTHON) -m pip install --quiet --break-system-packages -r requirements-plots.txt \
	    || { apt-get update && apt-get install -y python3-matplotlib && $(PYTHON) -c "import matplotlib"; }

# every committed plot, from fresh runs
plots: plot-deps gds
	rm -rf build/plots
	signoff sim $(CONFIG) five --corner tt --samples 0 --out build/plots/five -j 2
	$(PYTHON) tools/plot_five.py build/plots/five/spec/five/tt doc/five_responses.png
	for bench in ac_hi ac_lo; do for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 30 --out build/plots/$${bench}_$$corner -j 2 || exit 1; \
	done; done
	$(PYTHON) tools/plot_samples.py build/plots doc/f0_q_samples.png
	signoff sim $(CONFIG) settle --corner tt --out build/plots/settle -j 2
	$(PYTHON) tools/plot_step.py build/plots/settle/spec/settle/tt doc/range_step.png
	signoff sim $(CONFIG) acl_step --corner tt --out build/plots/acl_step -j 2
	$(PYTHON) tools/plot_light_step.py build/plots/acl_step/spec/acl_step/tt doc/light_step.png
	signoff sim $(CONFIG) f0_mean --corner tt --out build/plots/f0_mean -j 2
	$(PYTHON) tools/plot_f0_mean.py build/plots/f0_mean/spec/f0_mean/tt doc/f0_mean.png
	$(LAYOUT_PYTHON) tools/plot_layout.py $(GDS) doc/core_layout.png
	signoff sim $(CONFIG) model --corner tt --out build/plots/model -j 2 && $(PYTHON) tools/plot_phase_error.py build/plots/model/spec/model/tt $(PHASE_PLOT)

# records through the real-number model at tt, outside CI; a point that fails is written and fails the target
RECORDS := $(PYTHON) tools/model_records.py
MODEL_RUN := build/records/model_tt/spec/model/tt
PHASE_PLOT := doc/records/phase_error.png

.PHONY: model-thd model-gm model-responses model-f0-mean records

model-thd: deps gds
	$(RECORDS) thd

model-gm: deps gds
	$(RECORDS) gm

model-responses: plot-deps gds
	status=0; $(RECORDS) responses || status=$$?; \
	$(PYTHON) tools/plot_phase_error.py $(MODEL_RUN) $(PHASE_PLOT) || status=$$?; exit $$status

model-f0-mean: deps gds
	$(RECORDS) f0-mean

records: plot-deps gds
	status=0; $(RECORDS) all || status=$$?; \
	$(PYTHON) tools/plot_phase_error.py $(MODEL_RUN) $(PHASE_PLOT) || status=$$?; exit $$status

# the datasheet's tables of block supply, output DC, overload, input range and follower loop, outside CI
datasheet-figures: gds
	$(PYTHON) tools/datasheet_figures.py doc/records/datasheet_figures.rst

# each block's shortest bench and the five bench at the crossings, outside CI
crossings: deps
	signoff validate tools/crossings.toml
	$(PYTHON) tools/crossings.py doc/crossings.rst

# LU.b and the wide-metal spacing rules on the drawn core
kit-rules: gds
	$(KIT_RULES)

# the model against the whole circuit at one corner: make model CORNER=ss_cold
model: gds
	signoff sim $(CONFIG) model --corner $(CORNER)

# one bench at one corner: make bench BENCH=ac_hi CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
