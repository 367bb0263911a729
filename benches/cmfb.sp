* akipipe cmfb bench
* Common-mode loop gain of the residue amplifier during its window, loaded by stage two. The
* loop is opened between the sense-cap plates (CMSENSE) and the sink gates (CMC); 1 GH
* inductors hold the operating point, and a voltage and a current injection are combined
* (Tian's method) because the sense caps and the gate load form a divider.
.param va=1 ia=0

* supplies, reference and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP_SOURCE 0 {vref}
Rrefp VREFP_SOURCE VREFP 5
Vrefn VREFN 0 0
Iref VDD IREF 10u
Vhold HOLD 0 {vdd}
Vpd PD 0 0
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias

* amplifier in its window, inputs at VCM1
Vwin WIN 0 {vdd}
Vphi PHI 0 0
Xamp VCM1 VCM1 TOP2N TOP2P WIN PHI VBN VBNC VBP VBPC VCM2 VDD VSS CMSENSE CMC residue_amp

* stage two as the load, out of reset, every half split
Vrst RST2 0 0
Vzero ZERO 0 0
Xcdac2 TOP2P TOP2N ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO
+ RST2 VCM2 VREFP VREFN VDD VSS cdac2
Xcomp2 TOP2N TOP2P ZERO CMP2 CMP2_B RDY2 VDD VSS comparator
Cwtop2p TOP2P VSS 8f
Cwtop2n TOP2N VSS 8f

* the same amplifier with its loop closed
Xclosed VCM1 VCM1 CLOSEDN CLOSEDP WIN PHI VBN VBNC VBP VBPC VCM2 VDD VSS CLOSEDCM CLOSEDCM residue_amp
Xload_p CLOSEDP VSS cap_cmim w=14u l=14u
Xload_n CLOSEDN VSS cap_cmim w=14u l=14u
Lclosed_p CLOSEDP VCM2 1G
Lclosed_n CLOSEDN VCM2 1G

* operating point keepers
Lkeep_p TOP2P VCM2 1G
Lkeep_n TOP2N VCM2 1G
Lkeep_c CMC VBN 1G

* injection at the break
Vprobe INJECT CMSENSE 0
Vinject INJECT CMC dc 0 ac {va}
Iinject 0 INJECT dc 0 ac {ia}

* the held loop and the sink gates leave nodes with no DC path; at slow the operating point
* needs this 10 Gohm shunt to converge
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
