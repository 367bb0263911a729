* layout_small
.subckt layout_small_inv in out vdd vss wn=0.5u wp=1u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends layout_small_inv

.subckt layout_small A Y VDD VSS
XI1 A MID VDD VSS layout_small_inv wn=1u
XI2 MID Y VDD VSS layout_small_inv
XC Y VSS cap_cmim w=1.2u l=1.2u m=4 ; load
XR A MID VSS rppd w=0.5u l=120u b=0
XMW Y A VSS VSS sg13_lv_nmos w=24u l=1u ng=24
.ends layout_small
