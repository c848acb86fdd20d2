# Soutra build and checks

PYTHON ?= python3
COSIM := build/cosim
RTL := rtl/soutra_cal.sv rtl/soutra_cal_cosim.sv

.PHONY: all setup cosim test calibrate signoff clean

all: cosim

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

test: setup cosim
	$(PYTHON) -m pytest -q tests

calibrate: setup cosim
	signoff sim signoff/soutra.toml calibrate --corner tt

signoff: setup cosim
	signoff run signoff/soutra.toml

clean:
	rm -rf build
