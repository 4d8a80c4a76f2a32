# PLEDAC build, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/pledac.toml
CORNER ?= tt

RTL := $(wildcard rtl/*.sv)
VVP := build/rtl/pledac_cosim.vvp
CORE := netlist/pledac_core.spice netlist/pledac.spice
GDS := build/gds/outstage.gds
MERGED := build/merged/outstage.spice
STIMULUS := benches/harness.spice benches/core_static.spice benches/pledac_logic.spice
BENCHES := step loop function startup calibrate rtl latch_tran

.PHONY: all test pytest signoff tables sfdr tolerance rounds crossings plots sweep power layout layout_png flow $(BENCHES)

all: $(VVP) $(CORE) $(STIMULUS) $(GDS) $(MERGED)

# logic for d_cosim
$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s pledac_cosim -o $@ $(RTL)

# generated netlists and bench sources
$(CORE) &: netlist/gen_core.py pledac/floorplan.py $(GDS)
	$(PYTHON) netlist/gen_core.py

$(STIMULUS) &: benches/gen_stimulus.py pledac/floorplan.py $(GDS)
	$(PYTHON) benches/gen_stimulus.py

# output stage layout, and its picture (KLayout's Python renders it)
PYTHON_EXE ?= python3

layout: $(GDS)

$(GDS): layout/outstage.py
	$(PYTHON) layout/outstage.py $@

# Magic's extraction with the parallel fingers merged, which the whole-converter benches simulate in
# a third less time
$(MERGED): $(GDS) layout/merge_fingers.py netlist/outstage.spice netlist/boost_amp.spice
	signoff extract signoff/outstage.toml outstage
	mkdir -p $(dir $@)
	$(PYTHON) layout/merge_fingers.py build/extracted/outstage.spice $@

layout_png: doc/outstage_layout.png

doc/outstage_layout.png: $(GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $(GDS) $@

# gm/ID tables at tt and ss_cold
tables:
	$(PYTHON) sizing/gmid.py

# one bench at one corner, for example make step CORNER=ss_cold
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the logic through the OpenROAD flow, with slack, violations, power and area
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/signoff/flow

# the main run: SFDR at one corner, with its spectrum copied to build/
sfdr: all
	signoff sim $(CONFIG) sfdr --corner $(CORNER)
	cp build/signoff/pledac.sim.sfdr/spec/sfdr/$(CORNER)/sfdr_spectrum.csv build/sfdr_spectrum_$(CORNER).csv
	@echo "spectrum in build/sfdr_spectrum_$(CORNER).csv"

# the step and SFDR at tt with a tenth of the relative tolerance and half the largest step
tolerance: all
	signoff sim $(CONFIG) step sfdr --corner tt -D tolerance=tight --out build/signoff/tolerance

# the conversion and calibration benches eight at a time, three rounds, to show that none crashes
rounds: all
	$(PYTHON) benches/rounds.py

# step, loop, start-up and calibration at the range's crossings that no corner holds
crossings: all
	$(PYTHON) benches/crossings.py

# SFDR against tone frequency at tt, boost on and off, SWEEP_JOBS runs at a time; writes
# doc/sfdr_sweep.csv and doc/sfdr_sweep.png
SWEEP_JOBS ?= 4
sweep: all
	SWEEP_JOBS=$(SWEEP_JOBS) signoff sim $(CONFIG) sweep --corner tt --out build/signoff/sweep
	$(PYTHON) doc/plots.py sweep build/signoff/sweep

# supply power by block during the SFDR tone
power: all
	signoff sim $(CONFIG) power --corner $(CORNER) --out build/signoff/power

# the spectrum, step, loop and linearity pictures from the last sign-off run, at tt
plots:
	$(PYTHON) doc/plots.py run tt build/signoff/pledac
	$(PYTHON) doc/plots.py linearity build/signoff/pledac

# the whole sign-off, as CI runs it: every configuration, whole, even after one fails
test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side, the converter's in front and the output stage's logged and
# printed after it, so the short one fills the cores that the long SFDR runs leave. Each ngspice run
# with the kit holds 1.5 GB (the output stage's step 2.3 GB), and an SFDR run starts a second one for
# the dynamic model, so the stage runs on one core: on eight cores at most twelve runs of 1.5 GB and
# one of 2.3 GB, about 21 GB in all. The converter keeps every core, since its faults check shares
# them out among the faults.
signoff: all
	mkdir -p build
	signoff run -j 1 signoff/outstage.toml > build/signoff_outstage.log 2>&1 & stage=$$!; \
	status=0; signoff run signoff/pledac.toml || status=1; \
	wait $$stage || status=1; cat build/signoff_outstage.log; exit $$status
