* akipipe amplifier bench
* Common-mode loop gain of the residue amplifier alone during its window, measured as the
* cmfb bench does it. The bias lines come from bench mirrors of kit devices built as the bias
* block builds them, and stage two is its MIM array, 128 units a side.
.param va=1 ia=0

* supplies and bench bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP_SOURCE 0 {vref}
Rrefp VREFP_SOURCE VREFP 5
Ibn VDD VBN 2u
XMbn VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u
Ibp VBP VSS 1u
XMbp VBP VBP VDD VDD sg13_lv_pmos w=1u l=1u
Ibnc VDD VBNC 4u
XMbnc VBNC VBNC BNC_REPLICA VSS sg13_lv_nmos w=2u l=0.5u ng=2
XRbnc BNC_REPLICA VSS VSS rppd w=1u l=194u b=0
Ibpc VBPC VSS 4u
XMbpc VBPC VBPC BPC_REPLICA VDD sg13_lv_pmos w=4u l=0.5u ng=4
XRbpc VDD BPC_REPLICA VSS rppd w=1u l=194u b=0
XRd1 VREFP VCM1 VSS rppd w=1u l=125.3u b=0
XRd2 VCM1 VCM2 VSS rppd w=1u l=63.4u b=0
XRd3 VCM2 VSS VSS rppd w=1u l=232.3u b=0
XCvcm1 VCM1 VSS cap_cmim w=40u l=40u
XCvcm2 VCM2 VSS cap_cmim w=40u l=40u

* amplifier in its window, inputs at VCM1
Vwin WIN 0 {vdd}
Vphi PHI 0 0
Xamp VCM1 VCM1 TOP2N TOP2P WIN PHI VBN VBNC VBP VBPC VCM2 VDD VSS CMSENSE CMC residue_amp

* stage two's arrays as the load
XCtop2p TOP2P VSS cap_cmim w=1.2u l=1.2u m=128
XCtop2n TOP2N VSS cap_cmim w=1.2u l=1.2u m=128
Cwtop2p TOP2P VSS 8f
Cwtop2n TOP2N VSS 8f

* operating point keepers
Lkeep_p TOP2P VCM2 1G
Lkeep_n TOP2N VCM2 1G
Lkeep_c CMC VBN 1G

* injection at the break
Vprobe INJECT CMSENSE 0
Vinject INJECT CMC dc 0 ac {va}
Iinject 0 INJECT dc 0 ac {ia}

.option rshunt=1e10

.control
set num_threads=1
op
ac dec 20 1e4 1e11
let voltage_ratio = -v(CMSENSE)/v(CMC)
alterparam va=0
alterparam ia=1
reset
ac dec 20 1e4 1e11
let current_ratio = i(Vprobe)/i(Vinject)
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
