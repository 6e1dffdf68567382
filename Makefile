SHELL := /bin/bash
CONFIG := signoff/biquad.toml
PYTHON ?= python3
BENCH ?= five
CORNER ?= tt

.PHONY: deps main test bench clean

deps:
	command -v ngspice >/dev/null || { apt-get update && apt-get install -y ngspice; }
	command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt \
	    || $(PYTHON) -m pip install --quiet --break-system-packages -r requirements.txt

# the five responses of the whole circuit at the typical corner
main: deps
	signoff sim $(CONFIG) five --corner tt
	signoff sim $(CONFIG) ac_hi --corner tt
	signoff sim $(CONFIG) ac_lo --corner tt

test: deps
	$(PYTHON) -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# one bench at one corner: make bench BENCH=ac_hi CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
