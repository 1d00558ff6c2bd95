# hoyden-pa build and checks

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/hoyden_pa.toml
CORE_CONFIG := signoff/hoyden_pa_core.toml
BENCH ?= compression_m7
CORNER ?= tt

include mk/sequencer.mk

.PHONY: all deps build layout probes test pytest signoff sim whole loadpull loads crossings stress-mismatch plots rc clean

all: build

deps:
	bash scripts/setup.sh

build: deps
	$(MAKE) cosim codes layout probes

layout:
	$(PYTHON_EXE) layout/hoyden_pa_core.py build/layout
	$(PYTHON_EXE) layout/extract.py build/layout build/extracted

# The probe names follow the drawn cells' extraction, so the list is made after the layout.
probes:
	mkdir -p build
	$(PYTHON) benches/post/stress.py probes > build/stress_probes.spice.tmp
	mv build/stress_probes.spice.tmp build/stress_probes.spice

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The core configuration runs beside the models one, and its output follows when both have ended
signoff: build
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@echo "Started $$(date -u +%H:%M:%S) on $$(nproc) cores"
	status=0; \
	signoff run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	echo "Ended $$(date -u +%H:%M:%S)"; \
	cat build/signoff_core.log; \
	exit $$status

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

whole: build
	signoff sim $(CONFIG) whole --corner $(CORNER) --samples 0

loadpull: build
	signoff sim $(CONFIG) loadpull --corner tt --samples 0

loads: build
	for corner in tt ss_hot ff_cold; do signoff sim $(CONFIG) loads --corner $$corner --samples 0 || exit 1; done

# Outside CI: the shortest benches where the corners cross, recorded in doc/crossings.rst.
crossings: build
	$(PYTHON) scripts/crossings.py

# Outside CI: the drawn cells' own rows with Magic's R+C extraction and with the capacitance-only
# netlists, at tt and ss_hot, recorded in layout/rc_figures.json and shown in doc/wiring.rst.
rc: build
	$(PYTHON) scripts/rc_check.py
	$(PYTHON_EXE) layout/hoyden_pa_core.py build/layout

# Outside CI: stress into 25 and 100 ohm at the three corners, recorded in doc/stress.rst.
stress-mismatch: build
	$(PYTHON) scripts/stress_record.py

# Datasheet plots from the tt runs that make test leaves in build/signoff
plots:
	$(PYTHON) scripts/plots.py
	klayout -zz -r doc/layout_png.py

clean:
	rm -rf build
