* bias

.subckt bias_inverter A Y VDD VSS wn=0.3u wp=0.6u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends bias_inverter

.subckt bias_nand A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA Y A stack VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB stack B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends bias_nand

.subckt bias_nor A B Y VDD VSS
XMPA stack A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPB Y B stack VDD sg13_lv_pmos w=1.2u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bias_nor

* Hold switch from a mirror node to its held line. Each half is a two-device
* series switch whose middle node is pulled, while off, to the rail that puts a
* negative gate drive on the inner device (NMOS middle to VDD, PMOS middle to
* VSS). The held line then sees under 1 pA through the switch at ff 85 C with
* no bias current, which a follower driving the middle node would need all
* through power-down.
.subckt bias_hold MIRROR LINE ON ON_B PULL PULL_B VDD VSS wn=1u wp=2u
XMNA MIRROR ON middle_n VSS sg13_lv_nmos w={wn} l=0.13u
XMNB middle_n ON LINE VSS sg13_lv_nmos w={wn} l=0.13u
XMNP middle_n PULL_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPA MIRROR ON_B middle_p VDD sg13_lv_pmos w={wp} l=0.13u
XMPB middle_p ON_B LINE VDD sg13_lv_pmos w={wp} l=0.13u
XMPN middle_p PULL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bias_hold

.subckt bias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS

* control inputs
Xpower_down_in PD run VDD VSS bias_inverter
Xpower_down_buf run down VDD VSS bias_inverter
Xhold_in HOLD track_b VDD VSS bias_inverter
Xhold_buf track_b track VDD VSS bias_inverter

* switch break-before-make
XMDP1 track_late_b track VDD VDD sg13_lv_pmos w=0.3u l=1u $ 0.9 ns, middle pulls wait for the switches
XMDN1 track_late_b track VSS VSS sg13_lv_nmos w=0.3u l=1u
XMDP2 track_late track_late_b VDD VDD sg13_lv_pmos w=0.3u l=1u
XMDN2 track_late track_late_b VSS VSS sg13_lv_nmos w=0.3u l=1u
Xon_gate track track_late on_gate VDD VSS bias_nand
Xon_buf on_gate on VDD VSS bias_inverter wn=1u wp=2u $ 40 fF of switch gates
Xon_b_buf on on_b VDD VSS bias_inverter wn=2u wp=4u $ 70 fF of switch gates
Xpull_gate track track_late pull VDD VSS bias_nor
Xpull_buf pull pull_b VDD VSS bias_inverter

* The mirror is built from 1 um fingers because the current per um of an
* sg13_lv device depends on the finger width (2.0 uA/um at 1 um against
* 3.2 uA/um at 10 um for the same VBN). Loads must use 1 um fingers as well.

* reference input, IREF sets VBN and VBW
XMNC0 IREF vbnc_mirror ref_source VSS sg13_lv_nmos w=5u l=0.5u ng=5 $ cascode, 2 uA/um
XMN0 ref_source IREF VSS VSS sg13_lv_nmos w=5u l=1u ng=5 $ 2 uA/um at Vds 0.2 V, gm/ID 14 typical
XMB0 IREF down ref_source VSS sg13_lv_nmos w=0.5u l=0.13u $ keeps IREF a diode in power-down

* The IREF node rises while the cascode gate is low and this diode then lifts
* vbnc_mirror, which starts every branch. In operation it sits at Vgs = 0.
XMST IREF IREF vbnc_mirror VSS sg13_lv_nmos w=0.15u l=0.13u $ 0.3 nA at ff 85 C into a 4 uA branch

* VBP branch, 4 uA
XMN1 vbp_sink IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=2 $ 2 uA/um copy of the reference
XMS1 vbp_switch run vbp_sink VSS sg13_lv_nmos w=2u l=0.13u $ 2 mV drop at 4 uA
XMNC1 vbp_mirror vbnc_mirror vbp_switch VSS sg13_lv_nmos w=2u l=0.5u ng=2 $ cascode, 2 uA/um
XMPC1 vbp_mirror vbpc_mirror vbp_source VDD sg13_lv_pmos w=4u l=0.5u ng=4 $ cascode, 1 uA/um
XMP1 vbp_source vbp_mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=4 $ 1 uA/um at |Vds| 0.2 V, gm/ID 11 typical
XMS2 vbp_mirror run VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks the PMOS mirror off in power-down

* VBNC replica, 0.2 V under a cascode at 2 uA/um
XMP3 vbnc_source vbp_mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=4 $ 4 uA copy of the VBP branch
XMPC3 vbnc_mirror vbpc_mirror vbnc_source VDD sg13_lv_pmos w=4u l=0.5u ng=4 $ cascode, 1 uA/um
XMNC3 vbnc_mirror vbnc_mirror vbnc_replica VSS sg13_lv_nmos w=2u l=0.5u ng=2 $ replica of a load cascode, body at VSS
XR3 vbnc_replica VSS VSS rppd w=1u l=194u b=0 $ 49.9 kohm, 0.2 V at 4 uA

* VBPC replica, 0.2 V above a cascode at 1 uA/um
XR4 VDD vbpc_replica VSS rppd w=1u l=194u b=0 $ 49.9 kohm, 0.2 V at 4 uA
XMPC4 vbpc_mirror vbpc_mirror vbpc_replica VDD sg13_lv_pmos w=4u l=0.5u ng=4 $ replica of a load cascode, body at VDD
XMNC4 vbpc_mirror vbnc_mirror vbpc_switch VSS sg13_lv_nmos w=2u l=0.5u ng=2 $ cascode, 2 uA/um
XMS4 vbpc_switch run vbpc_sink VSS sg13_lv_nmos w=2u l=0.13u $ 2 mV drop at 4 uA
XMN4 vbpc_sink IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=2 $ 2 uA/um copy of the reference

* VCM divider, 110 kohm in 6:3:11
XMSD divider_top down VREFP VDD sg13_lv_pmos w=8u l=0.13u $ 0.35 kohm, gate at VDD holds it off from VREFP
XRD1 divider_top vcm1_tap VSS rppd w=1u l=125.3u b=0 $ six 21.1 um units less 1.4 um for the switch
XRD2 vcm1_tap vcm2_tap VSS rppd w=1u l=63.4u b=0
XRD3 vcm2_tap VSS VSS rppd w=1u l=232.3u b=0

* hold switches
* VBW is taken from the reference node too, on its own switch and capacitor, so
* the window replica and the amplifier sinks see the same gate voltage.
Xhold_vbn IREF VBN on on_b pull pull_b VDD VSS bias_hold $ 230 kohm worst, at 0.55 V and slow
Xhold_vbw IREF VBW on on_b pull pull_b VDD VSS bias_hold
Xhold_vbnc vbnc_mirror VBNC on on_b pull pull_b VDD VSS bias_hold
Xhold_vbp vbp_mirror VBP on on_b pull pull_b VDD VSS bias_hold
Xhold_vbpc vbpc_mirror VBPC on on_b pull pull_b VDD VSS bias_hold
Xhold_vcm1 vcm1_tap VCM1 on on_b pull pull_b VDD VSS bias_hold wn=4u wp=8u $ 57 kohm worst, the taps carry the reset charge
Xhold_vcm2 vcm2_tap VCM2 on on_b pull pull_b VDD VSS bias_hold wn=4u wp=8u $ 57 kohm worst, the taps carry the reset charge

* hold capacitors, 2.41 pF a unit
XCvbn VBN VSS cap_cmim w=40u l=40u m=2 $ 0.18 nA at ff 85 C, 0.7 mV in 20 us
XCvbw VBW VSS cap_cmim w=40u l=40u m=2 $ 0.18 nA at ff 85 C, 0.7 mV in 20 us
XCvbnc VBNC VSS cap_cmim w=40u l=40u m=8 $ 1.4 nA at ff 85 C, 1.4 mV in 20 us
XCvbp VBP VDD cap_cmim w=40u l=40u m=4 $ 0.26 nA at ff 85 C, 0.8 mV in 20 us, 1.2 mV with 110 um^2 of gate
XCvbpc VBPC VDD cap_cmim w=40u l=40u m=8 $ 1.1 nA at ff 85 C, 1.2 mV in 20 us
XCvcm1 VCM1 VSS cap_cmim w=40u l=40u m=10 $ 1.9 nA at ff 85 C, 1.3 mV in 20 us
XCvcm2 VCM2 VSS cap_cmim w=40u l=40u m=10 $ 1.9 nA at ff 85 C, 1.4 mV in 20 us

.ends bias
