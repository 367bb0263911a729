* amplifier input stage against the window's replica
.include benches/trim_code.inc

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP_SOURCE 0 {vref}
Rrefp VREFP_SOURCE VREFP 5
Iref VDD IREF 10u
Vhold HOLD 0 {vdd}
Vpd PD 0 0
Vgo GO 0 0
Vwin WIN 0 pwl(0 0 5n 0 5.1n {vdd})
Vphi PHI 0 0
Vtrim4 TRIM4 0 {vdd}
Vtrim3 TRIM3 0 0
Vtrim2 TRIM2 0 0
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0

* input steps from +20 mV to -20 mV around VCM1, outputs held at VCM2 by the bench
Vdiff DIFF 0 pwl(0 0.02 25n 0.02 25.1n -0.02)
Einp INP 0 vol='v(VCM1) + v(DIFF) / 2'
Einn INN 0 vol='v(VCM1) - v(DIFF) / 2'
Voutp OUTP SENSEP 0
Voutn OUTN SENSEN 0
Eoutp SENSEP 0 vol='v(VCM2)'
Eoutn SENSEN 0 vol='v(VCM2)'

Xamp INP INN OUTP OUTN WIN PHI VBN VBNC VBP VBPC VCM2 VDD VSS AMPCM AMPCM residue_amp
Xwindow GO DWIN DONE PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBW VBP VBPC VBNC VDD VSS window_gen
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias
Cdwin DWIN VSS 10f

* The replica's and the amplifier's inner nodes have no DC path at the operating point.
.option rshunt=1e10

.control
set num_threads=1
save i(Voutp) i(Voutn) @n.xamp.xminp.nsg13_lv_nmos[ids] @n.xamp.xminn.nsg13_lv_nmos[ids] v(xwindow.tapp) v(xwindow.tapn) @n.xwindow.xmnr.nsg13_lv_nmos[ids]
tran 100p 45n
meas tran ipos find i(Voutp) at=24n
meas tran ineg find i(Voutn) at=24n
meas tran jpos find i(Voutp) at=44n
meas tran jneg find i(Voutn) at=44n
meas tran dpos find @n.xamp.xminp.nsg13_lv_nmos[ids] at=24n
meas tran dneg find @n.xamp.xminn.nsg13_lv_nmos[ids] at=24n
meas tran epos find @n.xamp.xminp.nsg13_lv_nmos[ids] at=44n
meas tran eneg find @n.xamp.xminn.nsg13_lv_nmos[ids] at=44n
meas tran idiff find @n.xwindow.xmnr.nsg13_lv_nmos[ids] at=24n
meas tran tapp find v(xwindow.tapp) at=24n
meas tran tapn find v(xwindow.tapn) at=24n
let gm_a = ((ipos - ineg) - (jpos - jneg)) / 0.04
let gm_p = ((dpos - dneg) - (epos - eneg)) / 0.04
echo "gm_pair = $&gm_p"
let gm_r = abs(idiff) / (tapp - tapn)
echo "gm_amplifier = $&gm_a"
echo "gm_replica = $&gm_r"
.endc
.end
