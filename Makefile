# ----------------------------------------------------------------------
# Makefile   Benches, tests and sign-off of iriquad
# ----------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/iriquad.toml
BENCH   ?= qvco
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: qvco test bench signoff characteristics gds layout noise plots clean

# main job: the whole IP at tt over its tuning points, and a plot of the outputs
qvco:
	signoff sim $(CONFIG) qvco --corner tt --samples 0 -j $(JOBS) --out build/qvco
	$(PYTHON) -m iriquad.plots qvco build/qvco/spec/qvco/tt_vtune_0.9/waves.txt build/qvco/qvco_outputs.png

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make bench BENCH=tank CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/bench/$(BENCH)

signoff:
	signoff run $(CONFIG) -j $(JOBS)

# characteristics table from the last sign-off run
characteristics:
	$(PYTHON) -m iriquad.characteristics build/signoff/iriquad

gds:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/qvco_core.tcl

# core layout, drawn by Magic from the kit's device generators, then its
# extraction with the fingers joined, which the sign-off simulates
layout: gds
	signoff extract layout/extract.toml qvco_core
	mkdir -p build/extracted/joined
	$(PYTHON) layout/merge_fingers.py build/extracted/qvco_core.spice build/extracted/joined/qvco_core.spice \
		--schematic netlist/qvco_core.spice --cell qvco_core

# start-up noise sources, after a change of the tank's noise density
noise:
	$(PYTHON) -m iriquad.noise

# committed datasheet plots, from the main job's record and the drawn core
plots: qvco layout
	cp build/qvco/qvco_outputs.png doc/plots/qvco_outputs.png
	$(PYTHON_EXE) layout/plot.py build/gds/qvco_core.gds doc/plots/qvco_core_layout.png

clean:
	rm -rf build
