# akipipe build and checks

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL      := rtl/akipipe_ctrl.sv

export TMPDIR := /tmp

.PHONY: all cosim synth tables test review convert signoff clean

all: cosim synth

# co-simulation for the ngspice benches
cosim: build/rtl/akipipe_ctrl_cosim

build/rtl/akipipe_ctrl_cosim: $(RTL) rtl/akipipe_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s akipipe_ctrl_cosim $^

# gate netlist on the typical Liberty, for the power and sleep benches
synth: build/synth/akipipe_ctrl.v

build/synth/akipipe_ctrl.v: $(RTL) synth/synth.ys
	@mkdir -p $(@D)
	cp $(LIBERTY) build/synth/typ.lib
	yosys -q -l build/synth/yosys.log synth/synth.ys

# gm/ID, off-current and delay tables for sizing
tables:
	$(PYTHON) tools/mos_tables.py --out build/tables

test:
	$(PYTHON) -m pytest -q tests

# runs for the design review that no locked row needs, results in build/review
review: all
	$(PYTHON) tools/review.py droop range offset

# one conversion set at typical, codes printed
convert: all
	signoff sim signoff/akipipe.toml convert --corner typical

signoff: all
	signoff run signoff/akipipe.toml

clean:
	rm -rf build
