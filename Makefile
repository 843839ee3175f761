# Blume build and verification

PYTHON ?= python3
CONFIG := signoff/blume.toml
STEP_OUT := build/step
STEP_RUN := $(STEP_OUT)/spec/step/tt

.PHONY: all deps rtl step model test signoff gmid comparator crossings whole_pass layout coupling layout_png flow logic_png clean

all: deps step

# Install the Python packages that the benches, the layout script and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest gdstk cocotb

# Compile the logic for the transistor benches
rtl: build/rtl/blume_cosim.vvp

build/rtl/blume_cosim.vvp: rtl/blume_logic.sv benches/blume_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Run the whole-circuit step response at the typical corner and plot it. signoff sim exits
# non-zero while any row of the step bench is still open, so the run is judged by what it wrote.
step: rtl layout
	@echo "== step response at tt: two whole-circuit runs of 146 us in parallel, about 25 minutes"
	@start=$$(date +%s); signoff sim --out $(STEP_OUT) $(CONFIG) step --corner tt; \
		echo "== step bench took $$(( $$(date +%s) - start )) s"
	@grep -q "^gain_err_db = " $(STEP_RUN)/command.log || \
		{ echo "the step bench printed no figures; see $(STEP_RUN)/command.log"; exit 1; }
	@echo "== figures of the step bench at tt (schematic view, extracted integrator core)"
	@grep -E "^(channel [a-d]:|[a-z_0-9]+ = )" $(STEP_RUN)/command.log
	$(PYTHON) tools/plot_step.py $(STEP_RUN)/step_samples.csv build/step_tt.png
	@echo "== wrote build/step_tt.png"

# Run the channel model at tt: its block simulations, then the search co-simulated in Icarus
model: rtl layout
	signoff sim --out build/model $(CONFIG) model --corner tt --samples 0

test: deps rtl
	$(PYTHON) -m pytest -q tests

# Write doc/datasheet.md and its plots from a sign-off run; give COMMIT when the run records none
.PHONY: datasheet
DATASHEET_RUN ?= build/signoff/blume
datasheet:
	$(PYTHON) tools/datasheet.py $(DATASHEET_RUN) $(if $(COMMIT),--commit $(COMMIT))

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/integrator.toml

# Sweep the kit's gm/ID tables for sizing
gmid:
	$(PYTHON) tools/gmid_sweep.py tt
	$(PYTHON) tools/gmid_sweep.py ss
	$(PYTHON) tools/gmid_sweep.py ff

comparator:
	signoff sim -j 1 $(CONFIG) comparator --corner tt --samples 10

# Each block's shortest bench at the crossings of the corner ranges, once, outside CI
crossings: layout
	signoff sim -j 2 --out build/crossings benches/crossings.toml stab startup comparator core powerup level_up trim_dac

# The calibration pass on the whole circuit at tt, once, outside CI, beside CI's INT1 half
whole_pass: rtl layout
	signoff sim -j 2 --out build/whole_pass benches/whole_pass.toml cal_pass

# The calibration residual at 3.0 and 3.6 V with each switch group held in turn, once, outside CI
.PHONY: supply_split
supply_split: rtl layout
	signoff sim --out build/supply_split benches/supply_split.toml supply_charge

# OTA2's noise on channel D's CI in a transient with a seeded source, beside the model's terms
# from .noise, at tt, once, outside CI. MODEL_RUN names a model run folder with noise_terms.json.
.PHONY: noise_check
NOISE_RUN := build/noise_check/spec/noise_transient/tt
noise_check:
	@test -z "$(MODEL_RUN)" || test -f "$(MODEL_RUN)/noise_terms.json" || \
		{ echo "no noise_terms.json in the model run $(MODEL_RUN)"; exit 1; }
	signoff sim --out build/noise_check benches/noise_check.toml noise_transient --corner tt
	$(PYTHON) benches/noise_transient.py --report $(NOISE_RUN) $(if $(MODEL_RUN),--model-run $(MODEL_RUN))

# Draw the integrator core, its LVS netlist, its extraction with each transistor's fingers
# merged, which the whole-circuit benches simulate, and the coupling between its channels
layout: build/layout/integrator.gds build/layout/integrator_lvs.sp build/layout/integrator_merged.spice \
	build/layout/integrator_coupling.json

build/layout/integrator_merged.spice: build/layout/integrator.gds build/layout/integrator_lvs.sp layout/merge_fingers.py
	signoff extract signoff/integrator.toml integrator
	$(PYTHON) layout/merge_fingers.py build/extracted/integrator.spice $@

# Plate coupling between the channels: Magic at a halo as wide as the capacitor pitch, and a field
# solve across the shields with the kit's layer heights
coupling: build/layout/integrator_coupling.json

build/layout/integrator_coupling.json: build/layout/integrator.gds layout/measure_coupling.py layout/coupling.py \
		model/coupling_floor.py
	$(PYTHON) layout/measure_coupling.py $< $@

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

# Run the logic through the kit's OpenROAD flow to a routed block and time it at the slow and
# fast corners
FLOW_OUT := build/flow_run
FLOW_GDS := $(FLOW_OUT)/spec/flow/tt/results/ihp-sg13g2/blume_logic/base/6_final.gds

flow:
	signoff sim --out $(FLOW_OUT) $(CONFIG) flow --corner tt

# Picture of the routed logic for the documents
logic_png:
	@test -f $(FLOW_GDS) || { echo "no routed logic at $(FLOW_GDS): run make flow"; exit 1; }
	klayout -zz -rd gds=$(FLOW_GDS) -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp \
		-rd out=doc/logic_layout.png -rd size=500 -r flow/snapshot.py

clean:
	rm -rf build
