# Blume build and verification

PYTHON ?= python3
CONFIG := signoff/blume.toml
STEP_RUN := build/signoff/blume.sim.step/spec/step/tt

.PHONY: all rtl step test signoff gmid comparator cal_pass layout layout_png clean

all: step

# Compile the logic for the transistor benches
rtl: build/rtl/blume_cosim.vvp

build/rtl/blume_cosim.vvp: rtl/blume_logic.sv benches/blume_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Run the whole-circuit step response at the typical corner and plot it
step: rtl
	signoff sim $(CONFIG) step --corner tt
	$(PYTHON) tools/plot_step.py $(STEP_RUN)/step_samples.csv build/step_tt.png

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# Sweep the kit's gm/ID tables for sizing
gmid:
	$(PYTHON) tools/gmid_sweep.py tt
	$(PYTHON) tools/gmid_sweep.py ss
	$(PYTHON) tools/gmid_sweep.py ff

comparator:
	signoff sim -j 1 $(CONFIG) comparator --corner tt --samples 10

# One calibration pass on transistors, at each corner and in the mismatch run at tt.
# About 35 minutes a sample, so it runs outside CI.
cal_pass: rtl
	signoff sim benches/cal_pass.toml cal_pass --corner tt
	signoff sim --out build/signoff/cal_pass_slow benches/cal_pass.toml cal_pass --corner slow
	signoff sim --out build/signoff/cal_pass_fast benches/cal_pass.toml cal_pass --corner fast

# Draw the integrator core, and its LVS netlist without the estimated wire loads
layout: build/layout/integrator.gds build/layout/integrator_lvs.sp

build/layout/integrator.gds: layout/integrator.py layout/pcell.py
	mkdir -p build/layout
	$(PYTHON) layout/integrator.py

build/layout/integrator_lvs.sp: cells/tgate.sp cells/ota.sp cells/integrator.sp
	mkdir -p build/layout
	sed '/^c/d' $^ > $@

# Picture of the drawn core for the documents
layout_png: build/layout/integrator.gds
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd out=doc/integrator_layout.png -r layout/snapshot.py

clean:
	rm -rf build
