* cdac2

.subckt cdac2 TOPP TOPN UP6 UP5 UP4 UP3 UP2 UP1 DN6 DN5 DN4 DN3 DN2 DN1 RST VCM2 VREFP VREFN VDD VSS

* wire estimates
Cwtopp TOPP VSS 20f
Cwtopn TOPN VSS 20f

* reference decoupling
XCdecouple VREFP VSS cap_cmim w=30u l=30u m=3  ; 4 pF

* top-plate reset
Xrstbar RST rstbar VDD VSS cdac2_inverter wn=0.3u wp=0.6u  ; 10 fF load
Xrstbuf rstbar rstbuf VDD VSS cdac2_inverter wn=0.3u wp=0.6u  ; same
* The NMOS is 0.3 um long because its threshold at minimum length leaves no overdrive at VCM2 in the
* slow corner. The PMOS adds little conductance there and is sized mostly to offset the NMOS kick.
XMresetpn TOPP rstbuf VCM2 VSS sg13_lv_nmos w=3u l=0.3u ng=1  ; 7.8 kohm at ss -40 C, 1.4 kohm typical
XMresetpp TOPP rstbar VCM2 VDD sg13_lv_pmos w=3u l=0.13u ng=1  ; 1.5 fC net kick per side, typical
XMresetnn TOPN rstbuf VCM2 VSS sg13_lv_nmos w=3u l=0.3u ng=1  ; same as P side
XMresetnp TOPN rstbar VCM2 VDD sg13_lv_pmos w=3u l=0.13u ng=1  ; same as P side

* control buffers
* Every control buffer is minimum size, even for bit 6. The slow edge spreads the charge a step
* draws from VREFP, which keeps the dip behind the 5 ohm feed near 1 mV.
Xup6bar UP6 up6bar VDD VSS cdac2_inverter
Xup6buf up6bar up6buf VDD VSS cdac2_inverter
Xdn6bar DN6 dn6bar VDD VSS cdac2_inverter
Xdn6buf dn6bar dn6buf VDD VSS cdac2_inverter
Xup5bar UP5 up5bar VDD VSS cdac2_inverter
Xup5buf up5bar up5buf VDD VSS cdac2_inverter
Xdn5bar DN5 dn5bar VDD VSS cdac2_inverter
Xdn5buf dn5bar dn5buf VDD VSS cdac2_inverter
Xup4bar UP4 up4bar VDD VSS cdac2_inverter
Xup4buf up4bar up4buf VDD VSS cdac2_inverter
Xdn4bar DN4 dn4bar VDD VSS cdac2_inverter
Xdn4buf dn4bar dn4buf VDD VSS cdac2_inverter
Xup3bar UP3 up3bar VDD VSS cdac2_inverter
Xup3buf up3bar up3buf VDD VSS cdac2_inverter
Xdn3bar DN3 dn3bar VDD VSS cdac2_inverter
Xdn3buf dn3bar dn3buf VDD VSS cdac2_inverter
Xup2bar UP2 up2bar VDD VSS cdac2_inverter
Xup2buf up2bar up2buf VDD VSS cdac2_inverter
Xdn2bar DN2 dn2bar VDD VSS cdac2_inverter
Xdn2buf dn2bar dn2buf VDD VSS cdac2_inverter
Xup1bar UP1 up1bar VDD VSS cdac2_inverter
Xup1buf up1bar up1buf VDD VSS cdac2_inverter
Xdn1bar DN1 dn1bar VDD VSS cdac2_inverter
Xdn1buf dn1bar dn1buf VDD VSS cdac2_inverter

* P side halves
Xp6a TOPP dn6buf VREFP VREFN VDD VSS cdac2_half n=32
Xp6b TOPP up6bar VREFP VREFN VDD VSS cdac2_half n=32
Xp5a TOPP dn5buf VREFP VREFN VDD VSS cdac2_half n=16
Xp5b TOPP up5bar VREFP VREFN VDD VSS cdac2_half n=16
Xp4a TOPP dn4buf VREFP VREFN VDD VSS cdac2_half n=8
Xp4b TOPP up4bar VREFP VREFN VDD VSS cdac2_half n=8
Xp3a TOPP dn3buf VREFP VREFN VDD VSS cdac2_half n=4
Xp3b TOPP up3bar VREFP VREFN VDD VSS cdac2_half n=4
Xp2a TOPP dn2buf VREFP VREFN VDD VSS cdac2_half n=2
Xp2b TOPP up2bar VREFP VREFN VDD VSS cdac2_half n=2
Xp1a TOPP dn1buf VREFP VREFN VDD VSS cdac2_half n=1
Xp1b TOPP up1bar VREFP VREFN VDD VSS cdac2_half n=1
XCpdummya TOPP VREFP cap_cmim w=1.2u l=1.2u m=1
XCpdummyb TOPP VREFN cap_cmim w=1.2u l=1.2u m=1

* N side halves
Xn6a TOPN up6buf VREFP VREFN VDD VSS cdac2_half n=32
Xn6b TOPN dn6bar VREFP VREFN VDD VSS cdac2_half n=32
Xn5a TOPN up5buf VREFP VREFN VDD VSS cdac2_half n=16
Xn5b TOPN dn5bar VREFP VREFN VDD VSS cdac2_half n=16
Xn4a TOPN up4buf VREFP VREFN VDD VSS cdac2_half n=8
Xn4b TOPN dn4bar VREFP VREFN VDD VSS cdac2_half n=8
Xn3a TOPN up3buf VREFP VREFN VDD VSS cdac2_half n=4
Xn3b TOPN dn3bar VREFP VREFN VDD VSS cdac2_half n=4
Xn2a TOPN up2buf VREFP VREFN VDD VSS cdac2_half n=2
Xn2b TOPN dn2bar VREFP VREFN VDD VSS cdac2_half n=2
Xn1a TOPN up1buf VREFP VREFN VDD VSS cdac2_half n=1
Xn1b TOPN dn1bar VREFP VREFN VDD VSS cdac2_half n=1
XCndummya TOPN VREFP cap_cmim w=1.2u l=1.2u m=1
XCndummyb TOPN VREFN cap_cmim w=1.2u l=1.2u m=1

.ends cdac2

* inverter
.subckt cdac2_inverter IN OUT VDD VSS wn=0.15u wp=0.3u
XMn OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  ; minimum, bit 6 settles in 0.55 ns typical
XMp OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  ; twice the NMOS for equal edges
.ends cdac2_inverter

* half with its driver, on VREFP while IN is low
.subckt cdac2_half TOP IN VREFP VREFN VDD VSS n=1
XCunit TOP bottom cap_cmim w=1.2u l=1.2u m={n}
XMhigh bottom IN VREFP VDD sg13_lv_pmos w={max(n*0.125u,0.15u)} l=0.13u ng={max(1,n/8)}  ; 21 kohm per unit, 2.67 kohm um
XMlow bottom IN VREFN VSS sg13_lv_nmos w={max(n*0.035u,0.15u)} l=0.13u ng={max(1,n/8)}  ; 0.7 kohm um
.ends cdac2_half
