# ============================================================================
# plots.mk    datasheet plots from bench runs and model sweeps
# ============================================================================

PLOT_CORNERS := typical slow fast
THD_CORNERS  ?= typical slow fast
PLOT_TOOL    := tclsh flow/plots.tcl
PLOT_SOURCES := flow/plots.tcl flow/text.tcl meas/raw.tcl meas/signal.tcl meas/figures.tcl
PLOT_NETLIST := $(LOGIC_VIEWS) build/lf_core_extracted.spice $(wildcard circuits/*.spice) \
                benches/harness.spice benches/next_stage.spice

TONES_LOGS := $(foreach corner,$(PLOT_CORNERS),build/plots/tones_$(corner).log)
WAKE_LOGS  := $(foreach corner,$(PLOT_CORNERS),build/plots/wake_$(corner).log)

.PHONY: plots plots-gnuplot

plots: doc/response.png doc/wake.png doc/thd_amplitude.png doc/lf_core.png

plots-gnuplot:
	@command -v gnuplot > /dev/null || { echo "plots.mk: gnuplot is missing;" \
	    "on Debian install it with apt-get install -y gnuplot-nox" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
# Each run takes one ngspice thread and 2 to 4 minutes, so make -j3 plots
# runs three at a time. A missed row must not stop the plot (the wake row is
# missed at every corner), so a run is judged by its raw file.

build/plots/tones_%.log: benches/tones.sp $(PLOT_NETLIST)
	@mkdir -p build/plots
	signoff sim $(CONFIG) tones --corner $* --samples 0 --out build/plots/tones_$* > $@.part 2>&1 || true
	@test -s build/plots/tones_$*/spec/tones/$*/tones.raw || { tail -20 $@.part >&2; exit 1; }
	@mv $@.part $@

build/plots/wake_%.log: benches/wake.sp $(PLOT_NETLIST)
	@mkdir -p build/plots
	signoff sim $(CONFIG) wake --corner $* --samples 0 --out build/plots/wake_$* > $@.part 2>&1 || true
	@test -s build/plots/wake_$*/spec/wake/$*/wake.raw || { tail -20 $@.part >&2; exit 1; }
	@mv $@.part $@

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

doc/response.png: $(TONES_LOGS) $(PLOT_SOURCES) | plots-gnuplot
	$(PLOT_TOOL) response $@ $(PLOT_CORNERS)

doc/wake.png: $(WAKE_LOGS) $(PLOT_SOURCES) | plots-gnuplot
	$(PLOT_TOOL) wake $@ $(PLOT_CORNERS)

# The model's THD sweep writes build/sweeps/thd_amplitude_CORNER.txt. This
# target does not run it, and stops naming the file that is missing.
doc/thd_amplitude.png: $(wildcard build/sweeps/thd_amplitude_*.txt) $(PLOT_SOURCES) | plots-gnuplot
	$(PLOT_TOOL) thd $@ $(THD_CORNERS)

doc/lf_core.png: build/lf_core.gds flow/lf_core_png.py
	klayout -zz -r flow/lf_core_png.py -rd gds=build/lf_core.gds -rd png=$@
