* akipipe window bench
* The window generator alone, GO every 37 ns as the control drives it, the committed trim
* code. The bias lines come from bench mirrors of kit devices built as the bias block builds
* them. The second window is measured, after the first has set every node.
.include benches/trim_code.inc

* supplies and bench bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP 0 {vref}
Vpd PD 0 0
Ibw VDD VBW 2u
XMbw VBW VBW VSS VSS sg13_lv_nmos w=1u l=1u
Ibp VBP VSS 1u
XMbp VBP VBP VDD VDD sg13_lv_pmos w=1u l=1u
Ibnc VDD VBNC 4u
XMbnc VBNC VBNC BNC_REPLICA VSS sg13_lv_nmos w=2u l=0.5u ng=2
XRbnc BNC_REPLICA VSS VSS rppd w=1u l=194u b=0
Ibpc VBPC VSS 4u
XMbpc VBPC VBPC BPC_REPLICA VDD sg13_lv_pmos w=4u l=0.5u ng=4
XRbpc VDD BPC_REPLICA VSS rppd w=1u l=194u b=0

* GO from the control's bridge: 0.1 ns edges
Vgo GO_SOURCE 0 pulse(0 {vdd} 20n 100p 100p 22.9n 37.0n)
Rgo GO_SOURCE GO 1k

* trim code
.param trim4={vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
.param trim3={vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
.param trim2={vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
.param trim1={vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
.param trim0={vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Vtrim4 TRIM4 0 {trim4}
Vtrim3 TRIM3 0 {trim3}
Vtrim2 TRIM2 0 {trim2}
Vtrim1 TRIM1 0 {trim1}
Vtrim0 TRIM0 0 {trim0}

* window generator, loaded as in the channel
Xwindow GO WIN DONE PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBW VBP VBPC VBNC VDD VSS window_gen
Cwin WIN VSS 30f
Cdone DONE VSS 5f
Cwvbw VBW VSS 20f
Cwvbp VBP VSS 20f
Cwvbpc VBPC VSS 20f
Cwvbnc VBNC VSS 20f

.control
set num_threads=1
save v(WIN) v(GO) v(VDD)
tran 100p 100n
let half = v(VDD)[0] / 2
meas tran window trig v(WIN) val=$&half rise=2 targ v(WIN) val=$&half fall=2
meas tran start trig v(GO) val=$&half rise=2 targ v(WIN) val=$&half rise=2
let window_ns = window * 1e9
let start_ns = start * 1e9
echo "window_ns = $&window_ns"
echo "start_ns = $&start_ns"
.endc
.end
