* bias hold droop with the amplifier and window generator as loads
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP_SOURCE 0 {vref}
Rrefp VREFP_SOURCE VREFP 5
Iref VDD IREF pwl(0 10u 220n 10u 221n 0)
Vpd PD 0 pwl(0 0 200n 0 200.1n {vdd})
Vhold HOLD 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias
Cwvbn VBN VSS 20f
Cwvbnc VBNC VSS 20f
Cwvbp VBP VSS 20f
Cwvbpc VBPC VSS 20f
Cwvbw VBW VSS 20f
Cwvcm1 VCM1 VSS 20f
Cwvcm2 VCM2 VSS 20f

* the blocks that load the held lines, asleep
Vwin WIN 0 0
Vphi PHI 0 0
Vgo GO 0 0
Xamp VCM1 VCM1 OUTN OUTP WIN PHI VBN VBNC VBP VBPC VCM2 VDD VSS AMPCM AMPCM residue_amp
Cload_p OUTP VSS 0.5p
Cload_n OUTN VSS 0.5p
Xwindow GO WINDOW DONE PD VSS VSS VSS VSS VSS VBW VBP VBPC VBNC VDD VSS window_gen
Cwindow WINDOW VSS 10f

* Stage two's top plates and the amplifier's inner nodes float while asleep.
.option rshunt=1e10

.control
set num_threads=1
save v(VBN) v(VBNC) v(VBP) v(VBPC) v(VBW) v(VCM1) v(VCM2)
tran 1n 20200n
meas tran vbn_before find v(VBN) at=199n
meas tran vbn_opened find v(VBN) at=300n
meas tran vbn_after find v(VBN) at=20200n
meas tran vbnc_before find v(VBNC) at=199n
meas tran vbnc_opened find v(VBNC) at=300n
meas tran vbnc_after find v(VBNC) at=20200n
meas tran vbp_before find v(VBP) at=199n
meas tran vbp_opened find v(VBP) at=300n
meas tran vbp_after find v(VBP) at=20200n
meas tran vbpc_before find v(VBPC) at=199n
meas tran vbpc_opened find v(VBPC) at=300n
meas tran vbpc_after find v(VBPC) at=20200n
meas tran vbw_before find v(VBW) at=199n
meas tran vbw_opened find v(VBW) at=300n
meas tran vbw_after find v(VBW) at=20200n
meas tran vcm1_before find v(VCM1) at=199n
meas tran vcm1_opened find v(VCM1) at=300n
meas tran vcm1_after find v(VCM1) at=20200n
meas tran vcm2_before find v(VCM2) at=199n
meas tran vcm2_opened find v(VCM2) at=300n
meas tran vcm2_after find v(VCM2) at=20200n
let vbn_step = (vbn_opened - vbn_before) * 1e3
echo "vbn_step_mv = $&vbn_step"
let vbn_droop = (vbn_after - vbn_opened) * 1e3
echo "vbn_droop_mv = $&vbn_droop"
let vbnc_step = (vbnc_opened - vbnc_before) * 1e3
echo "vbnc_step_mv = $&vbnc_step"
let vbnc_droop = (vbnc_after - vbnc_opened) * 1e3
echo "vbnc_droop_mv = $&vbnc_droop"
let vbp_step = (vbp_opened - vbp_before) * 1e3
echo "vbp_step_mv = $&vbp_step"
let vbp_droop = (vbp_after - vbp_opened) * 1e3
echo "vbp_droop_mv = $&vbp_droop"
let vbpc_step = (vbpc_opened - vbpc_before) * 1e3
echo "vbpc_step_mv = $&vbpc_step"
let vbpc_droop = (vbpc_after - vbpc_opened) * 1e3
echo "vbpc_droop_mv = $&vbpc_droop"
let vbw_step = (vbw_opened - vbw_before) * 1e3
echo "vbw_step_mv = $&vbw_step"
let vbw_droop = (vbw_after - vbw_opened) * 1e3
echo "vbw_droop_mv = $&vbw_droop"
let vcm1_step = (vcm1_opened - vcm1_before) * 1e3
echo "vcm1_step_mv = $&vcm1_step"
let vcm1_droop = (vcm1_after - vcm1_opened) * 1e3
echo "vcm1_droop_mv = $&vcm1_droop"
let vcm2_step = (vcm2_opened - vcm2_before) * 1e3
echo "vcm2_step_mv = $&vcm2_step"
let vcm2_droop = (vcm2_after - vcm2_opened) * 1e3
echo "vcm2_droop_mv = $&vcm2_droop"
.endc
.end
