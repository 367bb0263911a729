# akipipe

akipipe is a 10-bit, 16 MS/s two-stage pipelined-SAR ADC channel on IHP SG13G2 with 1.2 V sg13_lv
devices, for the baseband of a duty-cycled low-IF receiver that must give valid codes within a few
hundred nanoseconds of waking. A 4-bit bottom-plate-sampled SAR resolves the top bits. An
open-loop integrating residue amplifier then integrates the stage-one residue onto stage two's
7-bit array for a window made by two current-starved inverters whose current comes from a replica
of the amplifier's input stage, so the gain of 8 is a ratio of like devices and one trim code
holds it over process, voltage and temperature (over mismatch not yet, see Results).
Outside its window the amplifier draws no current, and its bias is held on MIM capacitors
through power-down.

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
| EN | in | high runs, low powers down; asynchronous. After the supply comes up, EN must be low, with CLK running, for at least six CLK periods before the first burst, because the control has no power-on reset |
| TRIM[4:0] | in | gain trim code; 21 is the code picked at typical |
| DOUT[9:0], DVALID | out | code of the last sample; DVALID pulses once per conversion |
| VDD, VSS | supply | 1.2 V ± 10% |

IREF must outlast EN because a burst shorter than the settle count keeps the channel up until
its held bias voltages have been refreshed, for up to six CLK periods after EN falls.

## Results

Every channel figure below simulates the extracted residue amplifier and window generator with
the other blocks from their schematics (kit devices, estimated wire loads between blocks), on
the netlists of this commit (33 C_D units a ramp, trim code 21), with the channel benches at
reltol 3e-4 (the ramp with the trapezoidal method) and the residue benches at 3e-4.
They come from the whole `.ci/run` of commit 7f06bca on a clean clone on 2026-12-26 (8 cores,
100 minutes); that run differs from this commit only in the documents and two tests. The figures of
residue_linearity_channel at typical and fast come from signoff sim of the same netlists.
Every row that is not met stands in signoff/pending with its reason.
The model, the logic bench and the flow come later.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical: code error, convert set | 1 LSB at typical | 0.3 LSB | met |
| function_corners: code error, convert set | 2 LSB at -40 and 85 C | 0.3 to 1.0 LSB, the largest at slow -40 and 85 C and fast 85 C | met |
| function_fast_low_supply (own row): convert set | 2 LSB at fast 1.08 V 85 C | 1.0 LSB | met |
| conversion_timing: margin to the next sampling edge | 5 ns at slow | 5.14 ns at 85 C, 10.82 ns at -40 C | met |
| residue_gain: end-point gain, trim code 21 | 7.76 to 8.24 | 7.841 to 8.213 over the nine points | met |
| residue_linearity: deviation from the end-point line | 10 mV | 0.35 to 4.27 mV in the residue bench, residues in ascending order; read in place in the whole channel see residue_linearity_channel | met |
| residue_linearity_channel (own row): the same, read in place in the whole channel over a burst around stage one's 0.375 V threshold | 10 mV at slow -40 C | 0.50 mV; 0.15, 0.27 and 0.82 mV at typical 27 C, fast -40 C and fast 85 C | met |
| residue_linearity_alternating (own row): the same, residues in alternating full-scale steps (+62.5, -62.5, +37.5, -37.5, +12.5, -12.5 mV) | 10 mV | 0.60 to 5.13 mV over the nine points, the largest at slow -40 C; 2.06 mV at fast -40 C | met |
| residue_trim: committed code against the best at typical | 0 codes | 0 (20, 21 and 22 give 7.959, 8.007 and 8.038) | met |
| residue_gain_mismatch, 30 samples | 7.76 to 8.24 | 5.874 to 10.898 over the 30 samples, 5 inside | open |
| residue_linearity_mismatch, 30 samples | 10 mV | 0.35 to 2.52 mV | met |
| residue_gain_common_mode_low and _high | 7.76 to 8.24 | 7.868 to 8.215 (low) and 7.811 to 8.089 (high) | met |
| cmfb_stability: common-mode loop phase margin | 60 deg | 90.9 to 112.2 deg | met |
| ramp_typical: 64-step ramp | 1 LSB at typical | 0.50 LSB | met |
| ramp_corners: 64-step ramp | 2 LSB | 0.50 LSB at typical, slow and fast | met |
| power at 16 MS/s | 0.7 mW at typical | 0.663 mW | met |
| sleep_current | 5 uA at fast 85 C | 4.09 uA | met |
| wake_up: enable to the first code within 2 LSB | 250 ns | 162.9 to 181.6 ns | met |
| model, logic and flow rows | | not built yet | open |

The 64-step ramp, run once at slow 1.08 V 85 C and at fast 1.08 V 85 C before the control
raised RST2 at stage two's last decision, was 0.50 LSB off at both. The crossed corners (make
crossed) give a residue gain of 7.931, 7.846, 8.205 and 8.051.

Drawn core, extracted (signoff run of signoff/core.toml on this commit's layout, SIGNOFF PASS):

| Row or check | Limit | Result | Status |
|---|---|---|---|
| DRC, LVS of residue_amp and window_gen | zero errors, match | clean, match | met |
| window_width: window generator alone | 12.5 ns | 11.44 to 11.84 ns, 33 C_D units and code 21 | met |
| amplifier_cmfb: amplifier alone | 60 deg at every corner | 88.8 to 94.4 deg | met |
| planted fault: input pair's cross-coupling miswired | fails lvs | fails lvs:residue_amp | caught |

Residue gain at the nine points. The first column is the CI run of 937cfb3 (first cut,
extracted, 20 C_D units, code 24). The second is the design (extracted, 33 units, code 21,
residue bench in the CI run of 7f06bca).

| Point | Extracted, first cut | Extracted, the design |
|---|---|---|
| typical -40, 27, 85 C | 8.346, 7.973, 7.557 | 8.025, 8.007, 7.940 |
| slow -40, 27, 85 C | 8.143, 7.648, 7.209 | 8.213, 8.021, 7.841 |
| fast -40, 27, 85 C | 8.419, 8.100, 7.681 | 8.071, 8.110, 8.079 |

Runs for the design review that no row needs are `make review` and `make crossed` (results in
build/review). The crossed corners are from this commit's netlists on the extracted core, the others from
the schematics before the channel moved to the extracted core (runs between commits 41c62c7 and
0f30e02):

| Run | Result |
|---|---|
| comparator offset, 30 seeds at typical | sigma 3.63 mV, worst -10.4 mV, against the 2 mV of the redundancy budget |
| last stage-one step up and down to one residue (codes 8 and 9) | within 0.006 LSB at typical, 0.15 LSB at slow -40 C |
| trim plates at TRIM 0, 16 and 31, slow -40 C and fast 85 C | -0.099 V to VDD + 0.069 V |
| 7.75 MHz sine, whole channel at slow -40 C | 3.20 LSB at the fitted aperture delay (-210 ps), as the static error there |
| crossed corners, residue bench with code 21 | 7.931 (ss 1.32 V -40 C), 7.846 (ff 1.08 V 85 C), 8.205 (ss, bcs passives), 8.051 (ff, wcs passives) |
| crossed corners, cmfb and hold droop | 90.5 to 96.9 deg, under 0.08 mV in 20 us |

## Drawn core

The residue amplifier and the window generator are drawn by tools/layout_core.py from the kit's
own device PCells, on a fixed plan of rows and routing channels (``make layout``). The
amplifier's N half is drawn as the mirror image of its P half, with the input pair in the
order ABBABAAB with dummies, so that each P net's wiring matches its N twin's within 0.2 fF.
The replica pair is an ABBA row with dummies, and C_D of both ramps is one MIM array with
dummies, whole rows of one ramp in the order ABBABAAB. signoff/core.toml checks both blocks
(KLayout DRC, LVS through Magic and Netgen, one row on each block alone) on their extraction,
reduced by tools/reduce_extracted.py (fingers merged, couplings under 1 fF grounded).

Every channel and residue bench simulates this extracted core, with 33 C_D units a ramp and
trim code 21. Each amplifier output takes the quiet track nearest its row, apart from its inner
node, which swings after release (design notes, Outputs after release). doc/design_notes.rst,
sections Drawn core to Put back with the outputs apart, tells what the extraction changed.

![residue_amp layout](doc/layout_residue_amp.png)

![window_gen layout](doc/layout_window_gen.png)

| Block | Area | Wiring capacitance | DRC, LVS |
|---|---|---|---|
| residue_amp | 22,439 um2 | 1,188 fF | clean, match |
| window_gen | 128,280 um2 | 4,029 fF | clean, match |

Areas are the drawn outlines and the wiring capacitance is the sum of the capacitors in each
reduced extraction, from the same signoff run of signoff/core.toml, as are DRC and LVS.

## Use

Two commands set up everything on a fresh machine with the tools listed below. The first builds
the control, draws and extracts the core, and converts the test input set once at typical
27 C, printing the input, code, ideal code and error of each conversion and plotting the codes
against the ideal line in build/convert/codes.png (about 30 minutes of one core). The second
installs the Python packages of requirements.txt and runs the tests.

```
make convert
make test
```

| Target | Runs |
|---|---|
| `make signoff` | the whole sign-off, every row at every corner (100 minutes on 8 cores in the CI run of 7f06bca, 60 in that of ea6da19) |
| `make layout` | the drawn core into build/layout, its pictures into doc, and the extracted netlists |
| `make tables` | gm/ID, off-current, delay, gm-ratio and mismatch tables into build/tables |
| `make blocks` | block runs of the gain's shares at the nine points, and the window over 30 samples |
| `make review` | the design-review runs that no row needs, results in build/review |
| `make crossed` | each block's shortest bench at the crossed corners, results in build/review |
| `make reltol` | one ramp segment at reltol 1e-5 with gear and at the ramp bench's 3e-4 with trap at three corners, code by code |

The convert and ramp benches fail when a sampling edge after the warm-up gives no code, so a
stalled conversion is never left out of the error figure.

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the control inside ngspice |
| Yosys with read_slang | the control's gate netlist |
| OpenSTA (sta) | the control's Liberty power estimate |
| KLayout, Magic and Netgen | the kit's PCells for the drawn core, DRC, extraction and LVS (through signoff) |
| Python 3 with numpy, pytest, matplotlib and gdstk | measurements, their tests, the plots and the drawn core (requirements.txt) |
| IHP SG13G2 kit under $PDK_ROOT | device models and standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the channel top akipipe.spice |
| rtl/ | the conversion control and its co-simulation shell |
| benches/ | ngspice decks; the channel decks are written by tools/make_benches.py |
| tools/ | sizing tables, bench generator, measurements, trim search, power and sleep steps, review runs, the drawn core and its netlist reduction |
| signoff/ | the channel's configuration (akipipe.toml), the drawn core's (core.toml), the locked rows and the pending list |
| doc/ | design notes, the design review and the layout pictures |
| tests/ | tests of the measurement and layout code; tests/cases holds the inputs we wrote, tests/faults the planted faults |
