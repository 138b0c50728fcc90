# ----------------------------------------------------------------------
# Makefile   Benches, tests and sign-off of iriquad
# ----------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/iriquad.toml
BENCH   ?= qvco
CORNER  ?= tt
JOBS    ?= $(shell nproc)

# datasheet curves: their corners, mismatch samples, cores and run folders
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_hot
PLOT_SAMPLES := 30
PLOT_JOBS    ?= 3
PLOT_DIR     := build/plots

.PHONY: qvco model fm-check test bench signoff characteristics gds layout noise plots plot-runs plot-tuning plot-mismatch plot-startup plot-noise clean

# main job: the whole IP at tt over its tuning points, and a plot of the outputs
qvco: layout
	signoff sim $(CONFIG) qvco --corner tt --samples 0 -j $(JOBS) --out build/qvco
	$(PYTHON) -m iriquad.plots qvco build/qvco/spec/qvco/tt_vtune_0.9/waves.txt build/qvco/qvco_outputs.png

# the model bench at tt: block runs, the model and its check against the transistors
model: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model

test:
	$(PYTHON) -m pytest -q tests

# FM from a 1% sine at 1 MHz on IREF against the model's gate-line path, at tt
# (a 2.2 us transient, about ten minutes)
fm-check: layout
	signoff sim $(CONFIG) fm --corner tt --samples 0 -j 1 --out build/fm

# one bench at one corner, e.g. make bench BENCH=tank CORNER=ss_hot
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/bench/$(BENCH)

signoff: layout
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

# datasheet curves, one run set each on the extracted core, drawn into build/plots/NAME.png;
# a missing or truncated record fails the plot
plot-tuning: layout
	signoff sim $(CONFIG) tuning --corner $(PLOT_CORNERS) --samples 0 -j $(PLOT_JOBS) --out $(PLOT_DIR)/tuning
	$(PYTHON) -m iriquad.plots tuning $(PLOT_DIR)/tuning $(PLOT_DIR)/tuning.png --corners $(PLOT_CORNERS)

# the qvco runs at tt, with the fixed-seed mismatch samples of rows iq_phase_error and
# iq_amplitude_imbalance at VTUNE 0.9 V
plot-mismatch: layout
	signoff sim $(CONFIG) qvco --corner tt --samples $(PLOT_SAMPLES) -j $(PLOT_JOBS) --out $(PLOT_DIR)/mismatch
	$(PYTHON) -m iriquad.plots mismatch $(PLOT_DIR)/mismatch $(PLOT_DIR)/mismatch.png --samples $(PLOT_SAMPLES)

# VTUNE 0.9 V at every corner: signoff sim then judges the tuning rows at 0.9 V, where they
# miss, and exits 1, so exit 1 passes here; the plot reads every record it draws and fails
# on a missing or truncated one
plot-startup: layout
	signoff sim $(CONFIG) qvco --corner $(PLOT_CORNERS) --samples 0 --at vtune=0.9 -j $(PLOT_JOBS) --out $(PLOT_DIR)/startup \
		|| [ $$? -eq 1 ]
	$(PYTHON) -m iriquad.plots startup $(PLOT_DIR)/startup $(PLOT_DIR)/startup.png --corners $(PLOT_CORNERS)

# the model bench at every corner, its phase noise against offset; signoff sim judges the
# tt rows at every corner given and exits 1 where model_agreement misses, so exit 1 passes
# here and the plot fails on a missing or garbled parameter record
plot-noise: layout
	signoff sim $(CONFIG) model --corner $(PLOT_CORNERS) --samples 0 -j $(PLOT_JOBS) --out $(PLOT_DIR)/model \
		|| [ $$? -eq 1 ]
	$(PYTHON) -m iriquad.plots noise $(PLOT_DIR)/model $(PLOT_DIR)/phase_noise.png --corners $(PLOT_CORNERS)

plot-runs: plot-tuning plot-mismatch plot-startup plot-noise

# committed datasheet plots, from the main job's record, the run sets above and the drawn core
plots: layout qvco plot-runs
	cp build/qvco/qvco_outputs.png doc/plots/qvco_outputs.png
	cp $(PLOT_DIR)/tuning.png $(PLOT_DIR)/mismatch.png $(PLOT_DIR)/startup.png $(PLOT_DIR)/phase_noise.png doc/plots/
	$(PYTHON_EXE) layout/plot.py build/gds/qvco_core.gds doc/plots/qvco_core_layout.png

clean:
	rm -rf build
