* comparator

.subckt comparator_inverter A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l}
.ends comparator_inverter

.subckt comparator_nand A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA Y A stack VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB stack B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends comparator_nand

* The A and B stacks are mirrored so both detectors see the same load.
.subckt comparator_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNA1 Y A stack_a VSS sg13_lv_nmos w=0.45u l=0.13u
XMNB1 stack_a B stack_c VSS sg13_lv_nmos w=0.45u l=0.13u
XMNB2 Y B stack_b VSS sg13_lv_nmos w=0.45u l=0.13u
XMNA2 stack_b A stack_c VSS sg13_lv_nmos w=0.45u l=0.13u
XMNC stack_c C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends comparator_nand3

* Y = not ((A1 and A2) or (B1 and B2))
.subckt comparator_aoi22 A1 A2 B1 B2 Y VDD VSS
XMPA1 pull A1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMPA2 pull A2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMPB1 Y B1 pull VDD sg13_lv_pmos w=2u l=0.13u
XMPB2 Y B2 pull VDD sg13_lv_pmos w=2u l=0.13u
XMNA1 Y A1 stack_a VSS sg13_lv_nmos w=0.6u l=0.13u
XMNA2 stack_a A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB1 Y B1 stack_b VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB2 stack_b B2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends comparator_aoi22

* inverter that drives Y only while EN is high
.subckt comparator_clocked_inverter A Y EN EN_B VDD VSS wn=0.3u wp=0.6u l=0.13u
XMP1 pull A VDD VDD sg13_lv_pmos w={wp} l={l}
XMP2 Y EN_B pull VDD sg13_lv_pmos w={wp} l={l}
XMN2 Y EN push VSS sg13_lv_nmos w={wn} l={l}
XMN1 push A VSS VSS sg13_lv_nmos w={wn} l={l}
.ends comparator_clocked_inverter

.subckt comparator INP INN CLKC OUTP OUTN RDY VDD VSS

* clock input and settling delay
* The latch clock must trail CLKC by more than the slower array needs to settle within 0.5 mV
* after its largest step: cdac2 takes 0.92 ns at ss -40 C, 0.95 ns at ss 85 C and 0.40 ns at ff.
Xclock_in CLKC clock_in_b VDD VSS comparator_inverter
Xdelay1 clock_in_b delay1 VDD VSS comparator_inverter wn=0.15u wp=0.6u l=0.7u $ 1.04 ns CLKC to latch clock at ss -40 C, 1.20 ns at ss 85 C
Xdelay2 delay1 delay2 VDD VSS comparator_inverter wn=0.15u wp=0.6u l=0.7u $ 0.79 ns typical, 0.67 ns at ff
Xdelay3 delay2 clock_delayed VDD VSS comparator_inverter
Xdelay4 clock_delayed clock_delayed_b VDD VSS comparator_inverter

* copy of the delayed clock, loaded while a decision is done
Xcopy_in clock_delayed copy_b done ready_b VDD VSS comparator_clocked_inverter wn=0.6u wp=2u $ RDY pulse under 0.8 ns at slow
Xcopy_out copy_b copy VDD VSS comparator_inverter
Xcopy_keep copy copy_b ready_b done VDD VSS comparator_clocked_inverter

* latch clock, high from a delayed edge until the copy catches up
Xclock_xnor clock_delayed copy_b clock_delayed_b copy latch_clock_b VDD VSS comparator_aoi22
Xclock_drive latch_clock_b latch_clock VDD VSS comparator_inverter wn=2u wp=4u $ 60 ps edge into tail and precharge gates

* StrongARM latch
* The input pair keeps its share of stage one's top plates (9.4 fF a side while reset, about
* 0.8 fF per um of width plus 1.2 fF per um2 of gate) and gets its matching from length rather
* than width. A larger pair would exceed the MOS budget of alpha1 and stretch stage two's bit
* cycle at slow past 3.5 ns.
XMtail tail latch_clock VSS VSS sg13_lv_nmos w=4u l=0.13u $ empties tail and drains in 60 ps, typical
XMinp drain_p INP tail VSS sg13_lv_nmos w=6u l=0.6u ng=3 $ 3.6 um2, sigma dVth 2.1 mV, dL 2 nm adds 0.5 mV
XMinn drain_n INN tail VSS sg13_lv_nmos w=6u l=0.6u ng=3 $ 3.6 um2, sigma dVth 2.1 mV, dL 2 nm adds 0.5 mV
XMlnp latch_p latch_n drain_p VSS sg13_lv_nmos w=4u l=0.3u $ sigma dVth 3.6 mV, 0.34 of it reaches the input
XMlnn latch_n latch_p drain_n VSS sg13_lv_nmos w=4u l=0.3u $ sigma dVth 3.6 mV, 0.34 of it reaches the input
XMlpp latch_p latch_n VDD VDD sg13_lv_pmos w=4u l=0.2u $ sigma dVth 2.5 mV, 0.22 of it reaches the input; dL 2 nm adds 0.6 mV
XMlpn latch_n latch_p VDD VDD sg13_lv_pmos w=4u l=0.2u $ sigma dVth 2.5 mV, 0.22 of it reaches the input; dL 2 nm adds 0.6 mV
XMrp latch_p latch_clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ resets the 4 um latch within the RDY pulse
XMrn latch_n latch_clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ resets the 4 um latch within the RDY pulse
XMrdp drain_p latch_clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ resets the 4 um latch within the RDY pulse
XMrdn drain_n latch_clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ resets the 4 um latch within the RDY pulse

* Each detector conducts only when its latch node sits a threshold below the
* other one. A balanced latch (both nodes at 0.53 to 0.67 V) therefore moves
* neither the outputs nor RDY, which the timeout relies on.
XMdet_p detect_p latch_n latch_p VSS sg13_lv_nmos w=1u l=0.13u $ detect_p falls 40 ps after the split passes Vth
XMdet_n detect_n latch_p latch_n VSS sg13_lv_nmos w=1u l=0.13u $ detect_n falls 40 ps after the split passes Vth
XMdet_pre_p detect_p latch_clock VDD VDD sg13_lv_pmos w=1u l=0.13u $ reset within the RDY pulse
XMdet_pre_n detect_n latch_clock VDD VDD sg13_lv_pmos w=1u l=0.13u $ reset within the RDY pulse
Xdet_inv_p detect_p detect_p_b VDD VSS comparator_inverter
Xdet_inv_n detect_n detect_n_b VDD VSS comparator_inverter
XMdet_keep_p detect_p detect_p_b VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ weak keeper, holds through a 2 ns timeout
XMdet_keep_n detect_n detect_n_b VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ weak keeper, holds through a 2 ns timeout

* output latch, set and reset straight from the detectors
XMoutp_up OUTP detect_p VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ OUTP settles 40 ps or more before RDY
XMoutp_down OUTP detect_n_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ OUTP settles 40 ps or more before RDY
XMoutn_up OUTN detect_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ OUTN settles 40 ps or more before RDY
XMoutn_down OUTN detect_p_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ OUTN settles 40 ps or more before RDY
Xkeep_p OUTN OUTP VDD VSS comparator_inverter wn=0.15u wp=0.15u l=0.5u
* The stronger pull-up toward OUTN breaks the symmetry so that the operating
* point lands on a stable state instead of the balanced one.
Xkeep_n OUTP OUTN VDD VSS comparator_inverter wn=0.15u wp=0.3u l=0.5u

* timeout, slow to rise and quick to reset
XMtp1 timer1 latch_clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMts timer1 VDD starve VSS sg13_lv_nmos w=0.15u l=1.5u $ 1.93 ns latch clock to RDY at ss 85 C, 0.87 ns at ff
XMtn1 starve latch_clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCtimer timer1 VSS cap_cmim w=2.6u l=2.6u $ 10 fF, linear over corners unlike a MOS load
Xtimer2 timer1 timer2 VDD VSS comparator_inverter
Xexpired latch_clock timer2 expired_b VDD VSS comparator_nand

* done and ready
Xdone detect_p detect_n expired_b done VDD VSS comparator_nand3
Xready1 done ready_b VDD VSS comparator_inverter wn=0.6u wp=1.2u
Xready2 ready_b RDY VDD VSS comparator_inverter wn=1.5u wp=3u $ 10 fF wire and the bridge in 50 ps

.ends comparator
