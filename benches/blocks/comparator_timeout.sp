* comparator timeout with a balanced input
* Both inputs share one node, so only the latch's own asymmetry or the timer ends the decision.
* expiry_ns times the timer alone, from the latch clock to the forced decision.
.include spice/comparator.spice
.param vcm=0.7
.csparam vdd={vdd}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCMSOURCE 0 {vcm}
Rcm VCMSOURCE IN 150
Ctop IN 0 336f
Vclkc CLKC 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
Xcomp IN IN CLKC OUTP OUTN RDY VDD VSS comparator
Cload_outp OUTP 0 5f
Cload_outn OUTN 0 5f
Cload_rdy RDY 0 10f

.control
set num_threads=1
save v(CLKC) v(RDY) v(xcomp.latch_clock) v(xcomp.expired_b)
tran 5p 15n
meas tran clock_rise trig v(CLKC) val='vdd/2' rise=1 targ v(xcomp.latch_clock) val='vdd/2' rise=1
meas tran clock_fall trig v(CLKC) val='vdd/2' fall=1 targ v(xcomp.latch_clock) val='vdd/2' rise=2
meas tran timeout_rise trig v(CLKC) val='vdd/2' rise=1 targ v(RDY) val='vdd/2' rise=1
meas tran timeout_fall trig v(CLKC) val='vdd/2' fall=1 targ v(RDY) val='vdd/2' rise=2
meas tran expiry trig v(xcomp.latch_clock) val='vdd/2' rise=1 targ v(xcomp.expired_b) val='vdd/2' fall=1
let expiry_ns = expiry * 1e9
let clock_rise_ns = clock_rise * 1e9
let clock_fall_ns = clock_fall * 1e9
let timeout_rise_ns = timeout_rise * 1e9
let timeout_fall_ns = timeout_fall * 1e9
let timer_rise_ns = (timeout_rise - clock_rise) * 1e9
let timer_fall_ns = (timeout_fall - clock_fall) * 1e9
echo "expiry_ns = $&expiry_ns"
echo "clock_rise_ns = $&clock_rise_ns"
echo "clock_fall_ns = $&clock_fall_ns"
echo "timeout_rise_ns = $&timeout_rise_ns"
echo "timeout_fall_ns = $&timeout_fall_ns"
echo "timer_rise_ns = $&timer_rise_ns"
echo "timer_fall_ns = $&timer_fall_ns"
.endc
.end
