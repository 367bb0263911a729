* comparator input capacitance while reset
* The comparator rests in reset with CLKC low while the residue amplifier reads the top plates,
* so that state sets the MOS share of the top-plate capacitance.
.include spice/comparator.spice
.param vcm=0.7

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclkc CLKC 0 0
Vinp INP 0 dc {vcm} ac 0.5
Vinn INN 0 dc {vcm} ac 0.5 180
Xcomp INP INN CLKC OUTP OUTN RDY VDD VSS comparator
Cload_outp OUTP 0 5f
Cload_outn OUTN 0 5f
Cload_rdy RDY 0 10f

.control
set num_threads=1
op
let latch_clock_v = v(xcomp.latch_clock)
let tail_v = v(xcomp.tail)
echo "latch_clock_v = $&latch_clock_v"
echo "tail_v = $&tail_v"
ac lin 1 10meg 10meg
let cdiff_ff = imag(i(Vinp)) / (2 * pi * 10e6 * 0.5) * -1e15
echo "cdiff_ff = $&cdiff_ff"
alter Vinn acphase = 0
ac lin 1 10meg 10meg
let ccm_ff = imag(i(Vinp)) / (2 * pi * 10e6 * 0.5) * -1e15
echo "ccm_ff = $&ccm_ff"
.endc
.end
