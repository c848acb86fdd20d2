# Soutra build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
COSIM := build/cosim
RTL := rtl/soutra_cal.sv rtl/soutra_cal_cosim.sv
LAYOUT := build/layout/integrator.gds

.PHONY: all setup cosim layout extract test calibrate signoff crossings mismatch budget clean

all: cosim layout extract

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

cosim: $(COSIM)/soutra_cal_cosim.so

# Verilator library that d_cosim loads; vlnggen names it after a .v file, so it is renamed here.
$(COSIM)/soutra_cal_cosim.so: $(RTL)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module soutra_cal_cosim -Wall -Wno-DECLFILENAME \
	    $(abspath rtl/soutra_cal_cosim.sv) $(abspath rtl/soutra_cal.sv) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)/.so || (cat $(COSIM)/vlnggen.log; echo "vlnggen made no library"; exit 1)
	mv $(COSIM)/.so $@

# Integrator layout; klayout.db is in the EDA Python that PYTHON_EXE names
layout: $(LAYOUT)

$(LAYOUT): layout/integrator.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/integrator.py $@

# Extracted integrator with its parallel fingers merged, for the whole circuit's benches
EXTRACTED := build/extracted/integrator_reduced.spice
extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) ip/integrator.spice ip/cmfb.spice layout/reduce.py
	signoff extract signoff/integrator.toml integrator
	$(PYTHON) layout/reduce.py build/extracted/integrator.spice $@

test: setup cosim
	$(PYTHON) -m pytest -q tests

calibrate: setup cosim extract
	signoff sim signoff/soutra.toml calibrate --corner tt

signoff: setup cosim extract
	signoff run signoff/soutra.toml

# Calibrate at the crossings that the locked corners leave out, outside CI
CROSSINGS := ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_low
# A miss is printed in the table and fails the target, after every run has been made.
crossings: setup cosim extract
	status=0; signoff sim benches/crossings.toml calibrate --corner $(CROSSINGS) --samples 0 --out build/crossings || status=1; \
	cat build/crossings/spec/table.md; exit $$status

# Thirty mismatch samples at typical and ten at the worst crossing, outside CI
WORST_CROSSING ?= ff_hot_low
mismatch: setup cosim extract
	status=0; signoff sim signoff/soutra.toml calibrate --corner tt --samples 30 --out build/mismatch/tt || status=1; \
	signoff sim benches/crossings.toml calibrate --corner $(WORST_CROSSING) --samples 10 --out build/mismatch/$(WORST_CROSSING) || status=1; \
	cat build/mismatch/tt/spec/table.md build/mismatch/$(WORST_CROSSING)/spec/table.md; exit $$status

# Mismatch budget of the calibrated cutoff at typical, each term from its own bench over ten
# samples, beside the sigma of make mismatch's thirty, outside CI
BUDGET_BENCHES := budget_all budget_replica budget_filter budget_servo budget_ladder budget_tuning \
    sampler drift cmoffset ladder tuning
BUDGET_VALUES := build/budget/spec/values.csv
MISMATCH_TT := build/mismatch/tt/spec/calibrate
BUDGET_JOBS ?= 8
budget: setup cosim extract
	status=0; signoff sim benches/budget.toml $(BUDGET_BENCHES) --corner tt --samples 10 -j $(BUDGET_JOBS) \
	    --out build/budget || status=1; \
	$(PYTHON) -m soutra.budget table $(BUDGET_VALUES) --mismatch build/mismatch/tt/spec/values.csv || status=1; \
	exit $$status

# Calibration logic bench and reset test in Icarus
# Unlike the signoff bench, a figure above 0 fails the target.
.PHONY: logic-bench
logic-bench:
	$(PYTHON) benches/logic/run.py --strict

# Calibration logic through the kit's OpenROAD flow, in build/flow/
# The picture is the flow's own routing view, shrunk for the datasheet.
FLOW_PICTURE ?= doc/flow.png
.PHONY: flow flow-picture
flow:
	$(PYTHON) -m flow.run

flow-picture: flow
	magick build/flow/reports/sky130hd/soutra_cal/base/final_routing.webp.png -resize 480x480 -colors 64 \
	    -set comment "made by make flow-picture from the flow's routing view" PNG8:$(FLOW_PICTURE)

# Model: calibration yield over mismatch draws and the search against every code, outside CI
# Both run the model bench first and read the folder that it leaves in build/model/.
MODEL_CONFIG ?= signoff/soutra.toml
MODEL_CORNERS ?= tt,ss_hot,ss_cold,ff_cold,ff_hot,ff_hot_low
YIELD_DRAWS ?= 2000
YIELD_PICTURE ?= doc/yield.png
comma := ,
.PHONY: yield codes
# The yield takes its sigmas from make budget and compares with make mismatch, so both run first.
yield: setup extract
	test -f $(BUDGET_VALUES) || { echo "$(BUDGET_VALUES) is missing: run make budget first"; exit 1; }
	test -d $(MISMATCH_TT) || { echo "$(MISMATCH_TT) is missing: run make mismatch first"; exit 1; }
	status=0; signoff sim $(MODEL_CONFIG) model --corner tt --out build/model/yield || status=1; \
	$(PYTHON) -m soutra.model yield build/model/yield/spec/model/tt --budget $(BUDGET_VALUES) \
	    --transistors $(MISMATCH_TT) --draws $(YIELD_DRAWS) --seed 1 --png $(YIELD_PICTURE) || status=1; exit $$status

codes: setup extract
	status=0; signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNERS) -j 3 --out build/model/codes || status=1; \
	$(PYTHON) -m soutra.model codes $(addprefix build/model/codes/spec/model/,$(subst $(comma), ,$(MODEL_CORNERS))) \
	    || status=1; exit $$status

clean:
	rm -rf build
