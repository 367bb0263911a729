* cdac1

.subckt cdac1 TOPP TOPN BUSP BUSN GATEP GATEN UP3 UP2 UP1 UP0 DN3 DN2 DN1 DN0 TRK VREFP VREFN VDD VSS

* wire estimates
Cwtopp TOPP VSS 15f
Cwtopn TOPN VSS 15f
Cwbusp BUSP VSS 20f
Cwbusn BUSN VSS 20f
Cwgatep GATEP VSS 10f
Cwgaten GATEN VSS 10f

* reference decoupling
XCdecouple VREFP VSS cap_cmim w=30u l=30u m=4  ; 5.4 pF

* driver enable
* Drivers come on about 0.4 ns after TRK falls so that GATEP and GATEN are already low, and go off
* within three gate delays of TRK rising, ahead of the boosted gates.
Xtrk TRK trkbar VDD VSS cdac1_inverter wn=0.5u wp=1u  ; 6 fF load
Xdelay1 trkbar delayed1 VDD VSS cdac1_inverter wn=0.3u wp=0.6u l=0.5u  ; long devices for 0.15 ns a stage
Xdelay2 delayed1 delayed2 VDD VSS cdac1_inverter wn=0.3u wp=0.6u l=0.5u  ; same
XMnanda enablepre trkbar nandmid VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; 10 fF load
XMnandb nandmid delayed2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same
XMnandc enablepre trkbar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; disable edge, 20 ps
XMnandd enablepre delayed2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; same
Xenable enablepre enable VDD VSS cdac1_inverter wn=1.5u wp=3u  ; 35 fF of NMOS enable gate, 70 ps typical
Xenablebar enable enablebar VDD VSS cdac1_inverter wn=2u wp=4u  ; 65 fF of PMOS enable gate, 100 ps typical

* control buffers
* Every control buffer is small, bit 3 included. The slow edge spreads the 50 fC that a bit-3 step
* draws from VREFP over about 0.3 ns, which keeps the dip behind the 5 ohm feed under 1 mV.
Xup3bar UP3 up3bar VDD VSS cdac1_inverter
Xup3buf up3bar up3buf VDD VSS cdac1_inverter
Xdn3bar DN3 dn3bar VDD VSS cdac1_inverter
Xdn3buf dn3bar dn3buf VDD VSS cdac1_inverter
Xup2bar UP2 up2bar VDD VSS cdac1_inverter
Xup2buf up2bar up2buf VDD VSS cdac1_inverter
Xdn2bar DN2 dn2bar VDD VSS cdac1_inverter
Xdn2buf dn2bar dn2buf VDD VSS cdac1_inverter
Xup1bar UP1 up1bar VDD VSS cdac1_inverter
Xup1buf up1bar up1buf VDD VSS cdac1_inverter
Xdn1bar DN1 dn1bar VDD VSS cdac1_inverter
Xdn1buf dn1bar dn1buf VDD VSS cdac1_inverter
Xup0bar UP0 up0bar VDD VSS cdac1_inverter
Xup0buf up0bar up0buf VDD VSS cdac1_inverter
Xdn0bar DN0 dn0bar VDD VSS cdac1_inverter
Xdn0buf dn0bar dn0buf VDD VSS cdac1_inverter

* P side halves
Xp3a TOPP BUSP GATEP dn3buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=8
Xp3b TOPP BUSP GATEP up3bar enable VREFP VREFN VDD VSS cdac1_rest_low n=8
Xp2a TOPP BUSP GATEP dn2buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=4
Xp2b TOPP BUSP GATEP up2bar enable VREFP VREFN VDD VSS cdac1_rest_low n=4
Xp1a TOPP BUSP GATEP dn1buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=2
Xp1b TOPP BUSP GATEP up1bar enable VREFP VREFN VDD VSS cdac1_rest_low n=2
Xp0a TOPP BUSP GATEP dn0buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=1
Xp0b TOPP BUSP GATEP up0bar enable VREFP VREFN VDD VSS cdac1_rest_low n=1
Xpda TOPP BUSP GATEP enablebar VREFP VDD VSS cdac1_dummy_high
Xpdb TOPP BUSP GATEP enable VREFN VSS cdac1_dummy_low

* N side halves
Xn3a TOPN BUSN GATEN up3buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=8
Xn3b TOPN BUSN GATEN dn3bar enable VREFP VREFN VDD VSS cdac1_rest_low n=8
Xn2a TOPN BUSN GATEN up2buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=4
Xn2b TOPN BUSN GATEN dn2bar enable VREFP VREFN VDD VSS cdac1_rest_low n=4
Xn1a TOPN BUSN GATEN up1buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=2
Xn1b TOPN BUSN GATEN dn1bar enable VREFP VREFN VDD VSS cdac1_rest_low n=2
Xn0a TOPN BUSN GATEN up0buf enablebar VREFP VREFN VDD VSS cdac1_rest_high n=1
Xn0b TOPN BUSN GATEN dn0bar enable VREFP VREFN VDD VSS cdac1_rest_low n=1
Xnda TOPN BUSN GATEN enablebar VREFP VDD VSS cdac1_dummy_high
Xndb TOPN BUSN GATEN enable VREFN VSS cdac1_dummy_low

.ends cdac1

* inverter
.subckt cdac1_inverter IN OUT VDD VSS wn=0.3u wp=0.6u l=0.13u
XMn OUT IN VSS VSS sg13_lv_nmos w={wn} l={l} ng=1  ; default drives bit 3, 30 fF in 0.15 ns typical
XMp OUT IN VDD VDD sg13_lv_pmos w={wp} l={l} ng=1  ; twice the NMOS for equal edges
.ends cdac1_inverter

* half resting on VREFP, leaves it while MOVE is high
* Every path is about 4.5 kohm per unit at typical, so each half settles with the same 45 ps.
* Only the resting path carries an enable device. The moving device is off during tracking only
* because UP and DN are low while TRK is high.
.subckt cdac1_rest_high TOP BUS GATE MOVE ENABLEBAR VREFP VREFN VDD VSS n=1
XCunit TOP bottom cap_cmim w=2.5u l=2.5u m={n}
XMinput bottom GATE BUS VSS sg13_lv_nmos w={n*0.5u} l=0.13u ng={n}  ; 3.0 kohm at Vin 1.0 V slow, 29 ps per unit
XMenable stack ENABLEBAR VREFP VDD sg13_lv_pmos w={n*1.2u} l=0.13u ng={n}  ; two in series, 2.67 kohm um each
XMhigh bottom MOVE stack VDD sg13_lv_pmos w={n*1.2u} l=0.13u ng={n}  ; same
XMlow bottom MOVE VREFN VSS sg13_lv_nmos w={n*0.2u} l=0.13u ng={n}  ; 0.7 kohm um
.ends cdac1_rest_high

* half resting on VREFN, leaves it while MOVEBAR is low
.subckt cdac1_rest_low TOP BUS GATE MOVEBAR ENABLE VREFP VREFN VDD VSS n=1
XCunit TOP bottom cap_cmim w=2.5u l=2.5u m={n}
XMinput bottom GATE BUS VSS sg13_lv_nmos w={n*0.5u} l=0.13u ng={n}  ; same as the other half
XMhigh bottom MOVEBAR VREFP VDD sg13_lv_pmos w={n*0.6u} l=0.13u ng={n}  ; 4.5 kohm per unit, 2.67 kohm um
XMlow bottom MOVEBAR stack VSS sg13_lv_nmos w={n*0.4u} l=0.13u ng={n}  ; two in series, 3.5 kohm per unit
XMenable stack ENABLE VREFN VSS sg13_lv_nmos w={n*0.4u} l=0.13u ng={n}  ; same
.ends cdac1_rest_low

* dummy halves
.subckt cdac1_dummy_high TOP BUS GATE ENABLEBAR VREFP VDD VSS
XCunit TOP bottom cap_cmim w=2.5u l=2.5u m=1
XMinput bottom GATE BUS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; one unit of a bit half
XMhigh bottom ENABLEBAR VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  ; same
.ends cdac1_dummy_high

.subckt cdac1_dummy_low TOP BUS GATE ENABLE VREFN VSS
XCunit TOP bottom cap_cmim w=2.5u l=2.5u m=1
XMinput bottom GATE BUS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; one unit of a bit half
XMlow bottom ENABLE VREFN VSS sg13_lv_nmos w=0.2u l=0.13u ng=1  ; same
.ends cdac1_dummy_low
