* amplifier transconductance at the ends of the output swing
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

* +56 mV in with the outputs at VCM2, then at the end of a full integration, then reversed
Vdiff DIFF 0 pwl(0 0.056 45n 0.056 45.1n -0.056)
Vswing SWING 0 pwl(0 0 25n 0 25.1n 0.25 45n 0.25 45.1n -0.25)
Einp INP 0 vol='v(VCM1) + v(DIFF) / 2'
Einn INN 0 vol='v(VCM1) - v(DIFF) / 2'
Voutp OUTP SENSEP 0
Voutn OUTN SENSEN 0
Eoutp SENSEP 0 vol='v(VCM2) + v(SWING)'
Eoutn SENSEN 0 vol='v(VCM2) - v(SWING)'

Xamp INP INN OUTP OUTN WIN PHI VBN VBNC VBP VBPC VCM2 VDD VSS AMPCM AMPCM residue_amp
Xwindow GO DWIN DONE PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBW VBP VBPC VBNC VDD VSS window_gen
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias
Cdwin DWIN VSS 10f

.control
set num_threads=1
save i(Voutp) i(Voutn)
tran 100p 65n
meas tran centre_p find i(Voutp) at=24n
meas tran centre_n find i(Voutn) at=24n
meas tran high_p find i(Voutp) at=44n
meas tran high_n find i(Voutn) at=44n
meas tran low_p find i(Voutp) at=64n
meas tran low_n find i(Voutn) at=64n
let centre = (centre_p - centre_n) / 0.056
let high = (high_p - high_n) / (centre_p - centre_n)
let low = (low_p - low_n) / (centre_n - centre_p)
echo "gm_centre = $&centre"
echo "swing_high = $&high"
echo "swing_low = $&low"
.endc
.end
