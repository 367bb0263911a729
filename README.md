# akipipe

akipipe is a 10-bit, 16 MS/s two-stage pipelined-SAR ADC channel on IHP SG13G2 with 1.2 V sg13_lv
devices, for the baseband of a duty-cycled low-IF receiver that must give valid codes within a few
hundred nanoseconds of waking. A 4-bit bottom-plate-sampled SAR resolves the top bits. An
open-loop integrating residue amplifier then integrates the stage-one residue onto stage two's
7-bit array for a window made by two current-starved inverters whose current comes from a replica
of the amplifier's input stage, so the gain of 8 is a ratio of like devices and one trim code
holds over process, voltage and temperature. Outside its window the amplifier draws no current,
and its bias is held on MIM capacitors through power-down.

```
VINP,VINN ─► sample_switch ─► cdac1 (4 b) ─┬─► comparator (stage 1)
             VCM1 ─┘ top plates            └─► residue_amp ─► cdac2 (7 b) ─► comparator (stage 2)
                              window_gen ──┘ WIN       ▲ TRIM[4:0]
IREF ─► bias (held on cap_cmim) ─► residue_amp, window_gen, VCM1, VCM2
CLK, EN ─► akipipe_ctrl (SystemVerilog, d_cosim in every bench) ─► DOUT[9:0], DVALID
```

The code is D = 64·D1 + D2 − 32, clamped to 0 to 1023 (offset binary, 1.953 mV per LSB over
2.0 V peak-to-peak differential).

## Results

Every figure below is from the schematic (kit devices, estimated wire loads, no layout) and was
made by the sign-off run named in its row. Rows that are not met yet stand in signoff/pending
with their reasons; nothing has been drawn or extracted yet, and the model, the logic bench and
the flow come later.

RESULTS_ROWS

## Use

Two commands set up everything on a fresh machine with the tools listed below. The first builds
the control and converts the test input set at the typical corner, printing each code; the second
runs the tests.

```
make convert
make test
```

`make signoff` runs the whole sign-off; `make tables` builds the sizing tables into build/tables.

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the control inside ngspice |
| Yosys with read_slang | the control's gate netlist |
| OpenSTA (sta) | the control's Liberty power estimate |
| Python 3 with numpy and pytest | measurements and their tests (requirements.txt) |
| IHP SG13G2 kit under $PDK_ROOT | device models and standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the channel top akipipe.spice |
| rtl/ | the conversion control and its co-simulation shell |
| benches/ | ngspice decks; the channel decks are written by tools/make_benches.py |
| tools/ | sizing tables, measurements, trim search, power and sleep steps |
| signoff/ | the configuration, the locked rows and the pending list |
| doc/ | design notes and the design review |
| tests/ | tests of the measurement code; tests/cases holds the inputs we wrote |
