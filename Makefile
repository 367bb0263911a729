# akipipe build and checks

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL      := rtl/akipipe_ctrl.sv

export TMPDIR := /tmp

.PHONY: all cosim synth layout tables test review blocks crossed convert reltol signoff clean

all: cosim synth layout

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

# drawn core: GDS in build/layout and a picture of each block in doc, Magic's extraction
# through signoff, then the netlist that every bench simulates
CORE := residue_amp window_gen

layout: $(CORE:%=build/extracted/%.reduced.spice)

.PRECIOUS: build/layout/%.gds build/extracted/%.spice

build/layout/%.gds: tools/layout_core.py tools/layout_pcells.py spice/%.spice
	$(PYTHON) tools/layout_core.py $* --png doc

# signoff/core.toml names the reduced netlists, which do not exist yet, so Magic's own
# extraction runs from a configuration with the layouts alone
build/layout/extract.toml: Makefile
	@mkdir -p $(@D)
	printf 'kind = "analog"\nkit = "ihp-sg13g2"\n[library]\ncells = [%s]\nschematic = "spice/{cell}.spice"\nlayout = "build/layout/{cell}.gds"\n' \
		'$(foreach cell,$(CORE),"$(cell)",)' | sed 's/,]/]/' > $@

build/extracted/%.spice: build/layout/%.gds build/layout/extract.toml
	signoff extract build/layout/extract.toml $*

build/extracted/%.reduced.spice: build/extracted/%.spice tools/reduce_extracted.py
	$(PYTHON) tools/reduce_extracted.py $< $@

# gm/ID, off-current and delay tables for sizing
tables:
	$(PYTHON) tools/mos_tables.py --out build/tables

test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	$(PYTHON) -m pytest -q tests

# runs for the design review that no locked row needs, results in build/review
review: all
	$(PYTHON) tools/review.py droop range offset last_step trim_rails tracking schematic_gain

# block runs at the nine points: the gain's shares, the window over 30 samples, the comparator
blocks: all
	$(PYTHON) tools/blocks.py gm --out build/blocks/gm
	$(PYTHON) tools/blocks.py window --out build/blocks/window
	$(PYTHON) tools/blocks.py cap --out build/blocks/cap
	$(PYTHON) tools/blocks.py window --seeds 30 --out build/blocks/window_mismatch
	$(PYTHON) tools/blocks.py comparator_input --out build/blocks/comparator_input
	$(PYTHON) tools/blocks.py comparator_timeout --out build/blocks/comparator_timeout
	$(PYTHON) tools/blocks.py comparator_decision --out build/blocks/comparator_decision

# each block's shortest bench at the crossed corners, results in build/review
crossed: all
	$(PYTHON) tools/review.py crossed_residue crossed_cmfb crossed_droop

# one conversion set at typical 27 C, codes printed and plotted
CONVERT_OUT ?= build/convert

convert: cosim layout
	signoff sim signoff/akipipe.toml convert --corner typical --at temp=27 --at vdd=1.2 --out $(CONVERT_OUT) -j 1
	$(PYTHON) tools/measure.py convert $(CONVERT_OUT)/spec/convert/typical_temp_27.0_vdd_1.2/conversions.txt \
		--skip 2 --vdd 1.2 --plot $(CONVERT_OUT)/codes.png

# one ramp segment at reltol 1e-5 with gear and at the ramp bench's 3e-4 with trap at each corner
RELTOL_OUT  ?= build/reltol
RELTOL_JOBS ?= 3

reltol: cosim layout
	$(PYTHON) tools/ramp.py --jobs $(RELTOL_JOBS) compare --out $(RELTOL_OUT)

signoff: all
	signoff run signoff/core.toml
	signoff run signoff/akipipe.toml

clean:
	rm -rf build
