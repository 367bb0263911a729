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

## Ports

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | input, 2.0 Vpp differential full scale, common mode 0.5 V ± 50 mV |
| VREFP, VREFN | in | 1.0 V reference, decoupled on chip |
| IREF | in | 10 uA bias reference into an NMOS diode; on at least 100 ns before EN rises and for at least eight CLK periods (500 ns) after EN falls |
| CLK | in | 16 MHz sample clock, sampling on the rising edge; may run or stop in power-down |
| EN | in | high runs, low powers down; asynchronous |
| TRIM[4:0] | in | gain trim code; 19 is the code picked at typical |
| DOUT[9:0], DVALID | out | code of the last sample; DVALID pulses once per conversion |
| VDD, VSS | supply | 1.2 V ± 10% |

IREF must outlast EN because a burst shorter than the settle count keeps the channel up until
its held bias voltages have been refreshed, for up to six CLK periods after EN falls.

## Results

Every figure below is from the schematic (kit devices, estimated wire loads, no layout) and was
made by the sign-off run named in its row. Rows that are not met yet stand in signoff/pending
with their reasons; nothing has been drawn or extracted yet, and the model, the logic bench and
the flow come later.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical: code error, convert set | 1 LSB at typical | 0.3 LSB | met |
| function_corners: code error, convert set | 2 LSB | 3.0 LSB at slow -40 C, 2.0 LSB at fast, 1.0 LSB at slow 85 C | open |
| conversion_timing: margin to the next sampling edge | 5 ns at slow | 2.76 ns at -40 C, -0.66 ns at 85 C (11.0 ns at typical) | open |
| residue_gain: end-point gain, trim code 20 | 7.76 to 8.24 | 8.00 at typical; 7.36 to 8.55 over the corners and temperatures | open |
| residue_linearity: deviation from the end-point line | 10 mV | 2.3 mV at typical; 34 to 53 mV at slow (`signoff sim` of the residue bench at slow on this revision) | open |
| residue_trim: committed code against the best at typical | 0 codes | 0 (code 20, gain 8.002) | met |
| residue_gain_mismatch, 30 samples | 7.76 to 8.24 | 3.3 to 12.4 | open |
| cmfb_stability: common-mode loop phase margin | 60 deg | 88.1 deg (fast) to 121.2 deg (slow 85 C) | met |
| ramp_typical, ramp_corners: 64-step ramp | 1 and 2 LSB | no figure: at about 20 CPU-minutes per microsecond the 4.2 us run needs over its 45 minutes | open |
| power at 16 MS/s | 0.7 mW at typical | 0.45 mW: 0.167 mW from the pins, 0.281 mW Liberty estimate of the control | met (see below) |
| sleep_current | 5 uA at fast 85 C | 19.8 uA (3.0 uA of it the control on the kit's cells) | open |
| wake_up | 250 ns | no figure: the 36.6 us run at a 100 ps largest step needs over its 45 minutes | open |
| model, logic and flow rows | | not built yet | open |

The figures come from one sign-off run (`.ci/run` on a clean clone, started 2026-12-20 01:04),
all on the schematic; its ramp and wake runs had not ended when this page was written. Three corrections were made after that run and are in this revision: the
convert measurement now keeps a late code with its own sample (the slow 85 C figures above are
that run's data measured again), the power deck reads the supply levels back instead of using
parameters that the control language cannot see (the power figure above is that run's charge
integrals and its recorded activity, combined by hand the same way), and the residue and cmfb decks carry a 10 Gohm shunt because
their operating point failed at slow, -40 C and 27 C (cmfb at slow from `signoff sim` on this
revision). Open rows and their reasons are in signoff/pending.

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
