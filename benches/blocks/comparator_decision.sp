* comparator decisions through a top-plate array
* Eleven decisions in the first 62.5 ns at 3.5 ns spacing, as at 16 MS/s, give the power. The
* later edges add a balanced input and more 1 mV and 10 mV decisions.
.include spice/comparator.spice
* drive scales the bottom-plate steps so that 1 mV and 10 mV remain after the array's division
.param vcm=0.7 rdrive=150 drive=1.11
.csparam vdd={vdd}

Vdd VDD 0 {vdd}
Vss VSS 0 0

* top plates on cdac1's 32 MIM units with 23 fF of wire, bottom plates behind the drivers' resistance
Vbotp BOTP_SOURCE 0 pwl(0 {vcm} 10.05n {vcm+0m*drive} 10.15n {vcm+0.5m*drive} 13.55n {vcm+0.5m*drive} 13.65n {vcm-0.5m*drive} 17.05n {vcm-0.5m*drive} 17.15n {vcm+5m*drive} 20.55n {vcm+5m*drive} 20.65n {vcm-5m*drive} 24.05n {vcm-5m*drive} 24.15n {vcm+0.5m*drive} 27.55n {vcm+0.5m*drive} 27.65n {vcm-0.5m*drive} 31.05n {vcm-0.5m*drive} 31.15n {vcm+5m*drive} 34.55n {vcm+5m*drive} 34.65n {vcm-5m*drive} 38.05n {vcm-5m*drive} 38.15n {vcm+0.5m*drive} 41.55n {vcm+0.5m*drive} 41.65n {vcm-0.5m*drive} 45.05n {vcm-0.5m*drive} 45.15n {vcm+0.5m*drive} 70.05n {vcm+0.5m*drive} 70.15n {vcm-0.5m*drive} 77.05n {vcm-0.5m*drive} 77.15n {vcm+0m*drive} 84.05n {vcm+0m*drive} 84.15n {vcm+0.5m*drive} 91.05n {vcm+0.5m*drive} 91.15n {vcm-5m*drive})
Vbotn BOTN_SOURCE 0 pwl(0 {vcm} 10.05n {vcm-0m*drive} 10.15n {vcm-0.5m*drive} 13.55n {vcm-0.5m*drive} 13.65n {vcm+0.5m*drive} 17.05n {vcm+0.5m*drive} 17.15n {vcm-5m*drive} 20.55n {vcm-5m*drive} 20.65n {vcm+5m*drive} 24.05n {vcm+5m*drive} 24.15n {vcm-0.5m*drive} 27.55n {vcm-0.5m*drive} 27.65n {vcm+0.5m*drive} 31.05n {vcm+0.5m*drive} 31.15n {vcm-5m*drive} 34.55n {vcm-5m*drive} 34.65n {vcm+5m*drive} 38.05n {vcm+5m*drive} 38.15n {vcm-0.5m*drive} 41.55n {vcm-0.5m*drive} 41.65n {vcm+0.5m*drive} 45.05n {vcm+0.5m*drive} 45.15n {vcm-0.5m*drive} 70.05n {vcm-0.5m*drive} 70.15n {vcm+0.5m*drive} 77.05n {vcm+0.5m*drive} 77.15n {vcm-0m*drive} 84.05n {vcm-0m*drive} 84.15n {vcm-0.5m*drive} 91.05n {vcm-0.5m*drive} 91.15n {vcm+5m*drive})
Rbotp BOTP_SOURCE BOTP {rdrive}
Rbotn BOTN_SOURCE BOTN {rdrive}
XCtopp BOTP INP cap_cmim w=2.5u l=2.5u m=32
XCtopn BOTN INN cap_cmim w=2.5u l=2.5u m=32
Cwirep INP 0 23f
Cwiren INN 0 23f
Rbleedp INP VCMSOURCE 1g
Rbleedn INN VCMSOURCE 1g
Vcm VCMSOURCE 0 {vcm}

Vclkc CLKC 0 pwl(0 0 10n 0 10.1n {vdd} 13.5n {vdd} 13.6n 0 17n 0 17.1n {vdd} 20.5n {vdd} 20.6n 0 24n 0 24.1n {vdd} 27.5n {vdd} 27.6n 0 31n 0 31.1n {vdd} 34.5n {vdd} 34.6n 0 38n 0 38.1n {vdd} 41.5n {vdd} 41.6n 0 45n 0 45.1n {vdd} 70n {vdd} 70.1n 0 77n 0 77.1n {vdd} 84n {vdd} 84.1n 0 91n 0 91.1n {vdd})
Xcomp INP INN CLKC OUTP OUTN RDY VDD VSS comparator
Cload_outp OUTP 0 5f
Cload_outn OUTN 0 5f
Cload_rdy RDY 0 10f

.control
set num_threads=1
save v(INP) v(INN) v(CLKC) v(RDY) v(OUTP) i(Vdd)
tran 5p 98n
let diff = v(INP) - v(INN)
meas tran delay1 trig v(CLKC) val='vdd/2' td=9.8n cross=1 targ v(RDY) val='vdd/2' td=9.8n rise=1
meas tran input1 find diff at=10.5n
let inputmv1 = input1 * 1e3
let delayns1 = delay1 * 1e9
meas tran outp1 find v(OUTP) at=13.25n
meas tran base1 find v(INP) at=10.6n
meas tran high1 max v(INP) from=10.6n to=13.4n
meas tran low1 min v(INP) from=10.6n to=13.4n
meas tran diffbase1 find diff at=10.6n
meas tran diffhigh1 max diff from=10.6n to=13.4n
meas tran difflow1 min diff from=10.6n to=13.4n
meas tran diffend1 find diff at=13.54n
let residual1 = (diffend1 - diffbase1) * 1e3
let kick1 = max(abs(high1 - base1), abs(low1 - base1)) * 1e3
let diffkick1 = max(abs(diffhigh1 - diffbase1), abs(difflow1 - diffbase1)) * 1e3
echo "decision1: edge rise, input_mv = $&inputmv1, delay_ns = $&delayns1, outp = $&outp1, kick_mv = $&kick1, diffkick_mv = $&diffkick1, residual_mv = $&residual1"
meas tran delay2 trig v(CLKC) val='vdd/2' td=13.3n cross=1 targ v(RDY) val='vdd/2' td=13.3n rise=1
meas tran input2 find diff at=14n
let inputmv2 = input2 * 1e3
let delayns2 = delay2 * 1e9
meas tran outp2 find v(OUTP) at=16.75n
meas tran base2 find v(INP) at=14.1n
meas tran high2 max v(INP) from=14.1n to=16.9n
meas tran low2 min v(INP) from=14.1n to=16.9n
meas tran diffbase2 find diff at=14.1n
meas tran diffhigh2 max diff from=14.1n to=16.9n
meas tran difflow2 min diff from=14.1n to=16.9n
meas tran diffend2 find diff at=17.04n
let residual2 = (diffend2 - diffbase2) * 1e3
let kick2 = max(abs(high2 - base2), abs(low2 - base2)) * 1e3
let diffkick2 = max(abs(diffhigh2 - diffbase2), abs(difflow2 - diffbase2)) * 1e3
echo "decision2: edge fall, input_mv = $&inputmv2, delay_ns = $&delayns2, outp = $&outp2, kick_mv = $&kick2, diffkick_mv = $&diffkick2, residual_mv = $&residual2"
meas tran delay3 trig v(CLKC) val='vdd/2' td=16.8n cross=1 targ v(RDY) val='vdd/2' td=16.8n rise=1
meas tran input3 find diff at=17.5n
let inputmv3 = input3 * 1e3
let delayns3 = delay3 * 1e9
meas tran outp3 find v(OUTP) at=20.25n
meas tran base3 find v(INP) at=17.6n
meas tran high3 max v(INP) from=17.6n to=20.4n
meas tran low3 min v(INP) from=17.6n to=20.4n
meas tran diffbase3 find diff at=17.6n
meas tran diffhigh3 max diff from=17.6n to=20.4n
meas tran difflow3 min diff from=17.6n to=20.4n
meas tran diffend3 find diff at=20.54n
let residual3 = (diffend3 - diffbase3) * 1e3
let kick3 = max(abs(high3 - base3), abs(low3 - base3)) * 1e3
let diffkick3 = max(abs(diffhigh3 - diffbase3), abs(difflow3 - diffbase3)) * 1e3
echo "decision3: edge rise, input_mv = $&inputmv3, delay_ns = $&delayns3, outp = $&outp3, kick_mv = $&kick3, diffkick_mv = $&diffkick3, residual_mv = $&residual3"
meas tran delay4 trig v(CLKC) val='vdd/2' td=20.3n cross=1 targ v(RDY) val='vdd/2' td=20.3n rise=1
meas tran input4 find diff at=21n
let inputmv4 = input4 * 1e3
let delayns4 = delay4 * 1e9
meas tran outp4 find v(OUTP) at=23.75n
meas tran base4 find v(INP) at=21.1n
meas tran high4 max v(INP) from=21.1n to=23.9n
meas tran low4 min v(INP) from=21.1n to=23.9n
meas tran diffbase4 find diff at=21.1n
meas tran diffhigh4 max diff from=21.1n to=23.9n
meas tran difflow4 min diff from=21.1n to=23.9n
meas tran diffend4 find diff at=24.04n
let residual4 = (diffend4 - diffbase4) * 1e3
let kick4 = max(abs(high4 - base4), abs(low4 - base4)) * 1e3
let diffkick4 = max(abs(diffhigh4 - diffbase4), abs(difflow4 - diffbase4)) * 1e3
echo "decision4: edge fall, input_mv = $&inputmv4, delay_ns = $&delayns4, outp = $&outp4, kick_mv = $&kick4, diffkick_mv = $&diffkick4, residual_mv = $&residual4"
meas tran delay5 trig v(CLKC) val='vdd/2' td=23.8n cross=1 targ v(RDY) val='vdd/2' td=23.8n rise=1
meas tran input5 find diff at=24.5n
let inputmv5 = input5 * 1e3
let delayns5 = delay5 * 1e9
meas tran outp5 find v(OUTP) at=27.25n
meas tran base5 find v(INP) at=24.6n
meas tran high5 max v(INP) from=24.6n to=27.4n
meas tran low5 min v(INP) from=24.6n to=27.4n
meas tran diffbase5 find diff at=24.6n
meas tran diffhigh5 max diff from=24.6n to=27.4n
meas tran difflow5 min diff from=24.6n to=27.4n
meas tran diffend5 find diff at=27.54n
let residual5 = (diffend5 - diffbase5) * 1e3
let kick5 = max(abs(high5 - base5), abs(low5 - base5)) * 1e3
let diffkick5 = max(abs(diffhigh5 - diffbase5), abs(difflow5 - diffbase5)) * 1e3
echo "decision5: edge rise, input_mv = $&inputmv5, delay_ns = $&delayns5, outp = $&outp5, kick_mv = $&kick5, diffkick_mv = $&diffkick5, residual_mv = $&residual5"
meas tran delay6 trig v(CLKC) val='vdd/2' td=27.3n cross=1 targ v(RDY) val='vdd/2' td=27.3n rise=1
meas tran input6 find diff at=28n
let inputmv6 = input6 * 1e3
let delayns6 = delay6 * 1e9
meas tran outp6 find v(OUTP) at=30.75n
meas tran base6 find v(INP) at=28.1n
meas tran high6 max v(INP) from=28.1n to=30.9n
meas tran low6 min v(INP) from=28.1n to=30.9n
meas tran diffbase6 find diff at=28.1n
meas tran diffhigh6 max diff from=28.1n to=30.9n
meas tran difflow6 min diff from=28.1n to=30.9n
meas tran diffend6 find diff at=31.04n
let residual6 = (diffend6 - diffbase6) * 1e3
let kick6 = max(abs(high6 - base6), abs(low6 - base6)) * 1e3
let diffkick6 = max(abs(diffhigh6 - diffbase6), abs(difflow6 - diffbase6)) * 1e3
echo "decision6: edge fall, input_mv = $&inputmv6, delay_ns = $&delayns6, outp = $&outp6, kick_mv = $&kick6, diffkick_mv = $&diffkick6, residual_mv = $&residual6"
meas tran delay7 trig v(CLKC) val='vdd/2' td=30.8n cross=1 targ v(RDY) val='vdd/2' td=30.8n rise=1
meas tran input7 find diff at=31.5n
let inputmv7 = input7 * 1e3
let delayns7 = delay7 * 1e9
meas tran outp7 find v(OUTP) at=34.25n
meas tran base7 find v(INP) at=31.6n
meas tran high7 max v(INP) from=31.6n to=34.4n
meas tran low7 min v(INP) from=31.6n to=34.4n
meas tran diffbase7 find diff at=31.6n
meas tran diffhigh7 max diff from=31.6n to=34.4n
meas tran difflow7 min diff from=31.6n to=34.4n
meas tran diffend7 find diff at=34.54n
let residual7 = (diffend7 - diffbase7) * 1e3
let kick7 = max(abs(high7 - base7), abs(low7 - base7)) * 1e3
let diffkick7 = max(abs(diffhigh7 - diffbase7), abs(difflow7 - diffbase7)) * 1e3
echo "decision7: edge rise, input_mv = $&inputmv7, delay_ns = $&delayns7, outp = $&outp7, kick_mv = $&kick7, diffkick_mv = $&diffkick7, residual_mv = $&residual7"
meas tran delay8 trig v(CLKC) val='vdd/2' td=34.3n cross=1 targ v(RDY) val='vdd/2' td=34.3n rise=1
meas tran input8 find diff at=35n
let inputmv8 = input8 * 1e3
let delayns8 = delay8 * 1e9
meas tran outp8 find v(OUTP) at=37.75n
meas tran base8 find v(INP) at=35.1n
meas tran high8 max v(INP) from=35.1n to=37.9n
meas tran low8 min v(INP) from=35.1n to=37.9n
meas tran diffbase8 find diff at=35.1n
meas tran diffhigh8 max diff from=35.1n to=37.9n
meas tran difflow8 min diff from=35.1n to=37.9n
meas tran diffend8 find diff at=38.04n
let residual8 = (diffend8 - diffbase8) * 1e3
let kick8 = max(abs(high8 - base8), abs(low8 - base8)) * 1e3
let diffkick8 = max(abs(diffhigh8 - diffbase8), abs(difflow8 - diffbase8)) * 1e3
echo "decision8: edge fall, input_mv = $&inputmv8, delay_ns = $&delayns8, outp = $&outp8, kick_mv = $&kick8, diffkick_mv = $&diffkick8, residual_mv = $&residual8"
meas tran delay9 trig v(CLKC) val='vdd/2' td=37.8n cross=1 targ v(RDY) val='vdd/2' td=37.8n rise=1
meas tran input9 find diff at=38.5n
let inputmv9 = input9 * 1e3
let delayns9 = delay9 * 1e9
meas tran outp9 find v(OUTP) at=41.25n
meas tran base9 find v(INP) at=38.6n
meas tran high9 max v(INP) from=38.6n to=41.4n
meas tran low9 min v(INP) from=38.6n to=41.4n
meas tran diffbase9 find diff at=38.6n
meas tran diffhigh9 max diff from=38.6n to=41.4n
meas tran difflow9 min diff from=38.6n to=41.4n
meas tran diffend9 find diff at=41.54n
let residual9 = (diffend9 - diffbase9) * 1e3
let kick9 = max(abs(high9 - base9), abs(low9 - base9)) * 1e3
let diffkick9 = max(abs(diffhigh9 - diffbase9), abs(difflow9 - diffbase9)) * 1e3
echo "decision9: edge rise, input_mv = $&inputmv9, delay_ns = $&delayns9, outp = $&outp9, kick_mv = $&kick9, diffkick_mv = $&diffkick9, residual_mv = $&residual9"
meas tran delay10 trig v(CLKC) val='vdd/2' td=41.3n cross=1 targ v(RDY) val='vdd/2' td=41.3n rise=1
meas tran input10 find diff at=42n
let inputmv10 = input10 * 1e3
let delayns10 = delay10 * 1e9
meas tran outp10 find v(OUTP) at=44.75n
meas tran base10 find v(INP) at=42.1n
meas tran high10 max v(INP) from=42.1n to=44.9n
meas tran low10 min v(INP) from=42.1n to=44.9n
meas tran diffbase10 find diff at=42.1n
meas tran diffhigh10 max diff from=42.1n to=44.9n
meas tran difflow10 min diff from=42.1n to=44.9n
meas tran diffend10 find diff at=45.04n
let residual10 = (diffend10 - diffbase10) * 1e3
let kick10 = max(abs(high10 - base10), abs(low10 - base10)) * 1e3
let diffkick10 = max(abs(diffhigh10 - diffbase10), abs(difflow10 - diffbase10)) * 1e3
echo "decision10: edge fall, input_mv = $&inputmv10, delay_ns = $&delayns10, outp = $&outp10, kick_mv = $&kick10, diffkick_mv = $&diffkick10, residual_mv = $&residual10"
meas tran delay11 trig v(CLKC) val='vdd/2' td=44.8n cross=1 targ v(RDY) val='vdd/2' td=44.8n rise=1
meas tran input11 find diff at=45.5n
let inputmv11 = input11 * 1e3
let delayns11 = delay11 * 1e9
meas tran outp11 find v(OUTP) at=69.75n
meas tran base11 find v(INP) at=45.6n
meas tran high11 max v(INP) from=45.6n to=48.4n
meas tran low11 min v(INP) from=45.6n to=48.4n
meas tran diffbase11 find diff at=45.6n
meas tran diffhigh11 max diff from=45.6n to=48.4n
meas tran difflow11 min diff from=45.6n to=48.4n
meas tran diffend11 find diff at=70.04n
let residual11 = (diffend11 - diffbase11) * 1e3
let kick11 = max(abs(high11 - base11), abs(low11 - base11)) * 1e3
let diffkick11 = max(abs(diffhigh11 - diffbase11), abs(difflow11 - diffbase11)) * 1e3
echo "decision11: edge rise, input_mv = $&inputmv11, delay_ns = $&delayns11, outp = $&outp11, kick_mv = $&kick11, diffkick_mv = $&diffkick11, residual_mv = $&residual11"
meas tran delay12 trig v(CLKC) val='vdd/2' td=69.8n cross=1 targ v(RDY) val='vdd/2' td=69.8n rise=1
meas tran input12 find diff at=70.5n
let inputmv12 = input12 * 1e3
let delayns12 = delay12 * 1e9
meas tran outp12 find v(OUTP) at=76.75n
meas tran base12 find v(INP) at=70.6n
meas tran high12 max v(INP) from=70.6n to=73.4n
meas tran low12 min v(INP) from=70.6n to=73.4n
meas tran diffbase12 find diff at=70.6n
meas tran diffhigh12 max diff from=70.6n to=73.4n
meas tran difflow12 min diff from=70.6n to=73.4n
meas tran diffend12 find diff at=77.04n
let residual12 = (diffend12 - diffbase12) * 1e3
let kick12 = max(abs(high12 - base12), abs(low12 - base12)) * 1e3
let diffkick12 = max(abs(diffhigh12 - diffbase12), abs(difflow12 - diffbase12)) * 1e3
echo "decision12: edge fall, input_mv = $&inputmv12, delay_ns = $&delayns12, outp = $&outp12, kick_mv = $&kick12, diffkick_mv = $&diffkick12, residual_mv = $&residual12"
meas tran delay13 trig v(CLKC) val='vdd/2' td=76.8n cross=1 targ v(RDY) val='vdd/2' td=76.8n rise=1
meas tran input13 find diff at=77.5n
let inputmv13 = input13 * 1e3
let delayns13 = delay13 * 1e9
meas tran outp13 find v(OUTP) at=83.75n
meas tran base13 find v(INP) at=77.6n
meas tran high13 max v(INP) from=77.6n to=80.4n
meas tran low13 min v(INP) from=77.6n to=80.4n
meas tran diffbase13 find diff at=77.6n
meas tran diffhigh13 max diff from=77.6n to=80.4n
meas tran difflow13 min diff from=77.6n to=80.4n
meas tran diffend13 find diff at=84.04n
let residual13 = (diffend13 - diffbase13) * 1e3
let kick13 = max(abs(high13 - base13), abs(low13 - base13)) * 1e3
let diffkick13 = max(abs(diffhigh13 - diffbase13), abs(difflow13 - diffbase13)) * 1e3
echo "decision13: edge rise, input_mv = $&inputmv13, delay_ns = $&delayns13, outp = $&outp13, kick_mv = $&kick13, diffkick_mv = $&diffkick13, residual_mv = $&residual13"
meas tran delay14 trig v(CLKC) val='vdd/2' td=83.8n cross=1 targ v(RDY) val='vdd/2' td=83.8n rise=1
meas tran input14 find diff at=84.5n
let inputmv14 = input14 * 1e3
let delayns14 = delay14 * 1e9
meas tran outp14 find v(OUTP) at=90.75n
meas tran base14 find v(INP) at=84.6n
meas tran high14 max v(INP) from=84.6n to=87.4n
meas tran low14 min v(INP) from=84.6n to=87.4n
meas tran diffbase14 find diff at=84.6n
meas tran diffhigh14 max diff from=84.6n to=87.4n
meas tran difflow14 min diff from=84.6n to=87.4n
meas tran diffend14 find diff at=91.04n
let residual14 = (diffend14 - diffbase14) * 1e3
let kick14 = max(abs(high14 - base14), abs(low14 - base14)) * 1e3
let diffkick14 = max(abs(diffhigh14 - diffbase14), abs(difflow14 - diffbase14)) * 1e3
echo "decision14: edge fall, input_mv = $&inputmv14, delay_ns = $&delayns14, outp = $&outp14, kick_mv = $&kick14, diffkick_mv = $&diffkick14, residual_mv = $&residual14"
meas tran delay15 trig v(CLKC) val='vdd/2' td=90.8n cross=1 targ v(RDY) val='vdd/2' td=90.8n rise=1
meas tran input15 find diff at=91.5n
let inputmv15 = input15 * 1e3
let delayns15 = delay15 * 1e9
meas tran outp15 find v(OUTP) at=97.5n
meas tran base15 find v(INP) at=91.6n
meas tran high15 max v(INP) from=91.6n to=94.4n
meas tran low15 min v(INP) from=91.6n to=94.4n
meas tran diffbase15 find diff at=91.6n
meas tran diffhigh15 max diff from=91.6n to=94.4n
meas tran difflow15 min diff from=91.6n to=94.4n
meas tran diffend15 find diff at=97.54n
let residual15 = (diffend15 - diffbase15) * 1e3
let kick15 = max(abs(high15 - base15), abs(low15 - base15)) * 1e3
let diffkick15 = max(abs(diffhigh15 - diffbase15), abs(difflow15 - diffbase15)) * 1e3
echo "decision15: edge rise, input_mv = $&inputmv15, delay_ns = $&delayns15, outp = $&outp15, kick_mv = $&kick15, diffkick_mv = $&diffkick15, residual_mv = $&residual15"
meas tran supply avg i(Vdd) from=5n to=67.5n
let power_uw = -supply * vdd * 1e6
echo "power_uw = $&power_uw"
.endc
.end
