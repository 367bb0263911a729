* window generator alone
.include benches/trim_code.inc

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP_SOURCE 0 {vref}
Rrefp VREFP_SOURCE VREFP 5
Iref VDD IREF 10u
Vhold HOLD 0 {vdd}
Vpd PD 0 0
Vgo GO 0 pulse(0 {vdd} 20n 100p 100p 22.9n 37.0n)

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

Xwindow GO WIN DONE PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBW VBP VBPC VBNC VDD VSS window_gen
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias
Cwin WIN VSS 30f
Cdone DONE VSS 5f
Cwvbw VBW VSS 20f

* The replica's fold and inner nodes have no DC path at the operating point.
.option rshunt=1e10

.control
set num_threads=1
save v(WIN) v(GO) v(xwindow.timed1) v(xwindow.timed2) v(xwindow.sense1) v(xwindow.sense2) v(xwindow.tapp) v(xwindow.tapn) v(VDD) @n.xwindow.xmnr.nsg13_lv_nmos[ids] @n.xwindow.xmst1.nsg13_lv_nmos[ids]
tran 100p 100n
let half = v(VDD)[0] / 2
meas tran window trig v(WIN) val=$&half rise=2 targ v(WIN) val=$&half fall=2
meas tran trip1 find v(xwindow.timed1) when v(xwindow.sense1)=$&half rise=2
meas tran trip2 find v(xwindow.timed2) when v(xwindow.sense2)=$&half fall=2
meas tran idiff find @n.xwindow.xmnr.nsg13_lv_nmos[ids] at=55n
meas tran istarve find @n.xwindow.xmst1.nsg13_lv_nmos[ids] at=60n
meas tran vx find v(xwindow.tapp) at=55n
meas tran vxn find v(xwindow.tapn) at=55n
meas tran supply find v(VDD) at=55n
let trip_difference = (trip1 - trip2) * 1e3
echo "trip_difference_mv = $&trip_difference"
let window_ns = window * 1e9
echo "window_ns = $&window_ns"
.endc
.end
