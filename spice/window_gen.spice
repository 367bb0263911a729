* window_gen

.subckt window_gen_inv in out vdd vss wn=0.5u wp=1u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends window_gen_inv

.subckt window_gen_slow in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends window_gen_slow

.subckt window_gen_detect in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.3u
XMN out in vss vss sg13_lv_nmos w=1u l=0.3u
.ends window_gen_detect

.subckt window_gen_nand a b out vdd vss
XMPA out a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPB out b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNA out a mid vss sg13_lv_nmos w=1u l=0.13u
XMNB mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends window_gen_nand

.subckt window_gen_nor a b out vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMPB out b mid vdd sg13_lv_pmos w=2u l=0.13u
XMNA out a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends window_gen_nor

* Series switch from a bias node to its held line. The outer half follows RUN and
* the inner half TRACK, so the middle nodes sit at the bias voltage before the line
* is joined and dump no rail charge on it. While off, the middle nodes are pulled so
* the inner devices see a negative gate drive.
.subckt window_gen_hold bias line run down track trackb vdd vss
XMNA bias run middle_n vss sg13_lv_nmos w=1u l=0.13u ; no DC current, sized to follow the loop node within a few ns
XMNB middle_n track line vss sg13_lv_nmos w=0.3u l=0.13u ; small, its channel charge lands on the line
XMNP middle_n run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; pull only
XMPA bias down middle_p vdd sg13_lv_pmos w=2u l=0.13u ; PMOS half for the lines near VDD
XMPB middle_p trackb line vdd sg13_lv_pmos w=0.6u l=0.13u ; small, as XMNB
XMPN middle_p down vss vss sg13_lv_nmos w=0.3u l=0.13u ; pull only
.ends window_gen_hold

.subckt window_gen GO WIN DONE PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBW VBP VBPC VBNC VDD VSS

* power-down control
* The held lines open on PD itself and the bias loop is cut at least 1 ns later,
* so its collapse never reaches them.
XIPD PD AWAKE VDD VSS window_gen_inv ; minimum, one NOR and the delay chain
XPDD1 AWAKE AWAKED1 VDD VSS window_gen_inv wn=0.15u wp=0.3u ; start delay cell
XPDD2 AWAKED1 AWAKED2 VDD VSS window_gen_inv wn=0.15u wp=0.3u
XPDD3 AWAKED2 AWAKED3 VDD VSS window_gen_inv wn=0.15u wp=0.3u
XPDD4 AWAKED3 RUN VDD VSS window_gen_inv wn=0.15u wp=0.3u ; a slow edge on RUN is harmless, the lines are open
XCPDD1 AWAKED1 VSS cap_cmim w=2.9u l=2.9u ; 12.6 fF a stage, the lines open at least 1 ns before the loop is cut
XCPDD2 AWAKED2 VSS cap_cmim w=2.9u l=2.9u
XCPDD3 AWAKED3 VSS cap_cmim w=2.9u l=2.9u
XIRUN RUN DOWN VDD VSS window_gen_inv ; minimum, drives the PMOS switch gates

* tracking timer
* After a wake the loop takes about 1 us to recover, so the held lines stay open until
* this timer runs out: 1.1 us at fast, 1.6 us at slow.
* The timer runs from the loop's own PMOS bias, not the held one: from a cold start the
* held line sits at VDD, and a timer fed from it would never connect it.
XMTS TIMERS DOWN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; switch only, carries 0.1 uA
XMTC TIMER STARVEP TIMERS VDD sg13_lv_pmos w=0.15u l=2u ; 60 to 110 nA from the loop's PMOS bias
XMTR TIMER DOWN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; empties the timer within a few ns
XCTIMER TIMER VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF, sets the timer with XMTC
XITIMER TIMER WAITING VDD VSS window_gen_detect ; detector cell, the slow ramp costs only a short crowbar current
XNTRACK WAITING PD TRACK VDD VSS window_gen_nor ; takes PD directly, so the lines open first
XITRACK TRACK TRACKB VDD VSS window_gen_inv ; minimum, three small switch gates

* start delay
* The ramps start with GO and WIN opens only after this delay, which stands for the detection
* delays inside the window. It is built from the cells of the detection paths, loaded so that
* it matches them at typical; a chain of minimum inverters took 0.65 ns longer than detection
* at slow, drawn.
XIGO GO GOB VDD VSS window_gen_inv
XIGOBUF GOB START VDD VSS window_gen_inv wn=1u wp=2u
XDLY1 GOB DELAY1 VDD VSS window_gen_detect
XDLY2 DELAY1 DELAY2 VDD VSS window_gen_inv wn=1u wp=2u
XDLY3 DELAY2 DELAY3 VDD VSS window_gen_inv wn=2u wp=4u
XDLY4 DELAY3 DELAY4 VDD VSS window_gen_detect
XDLY5 DELAY4 DELAYED VDD VSS window_gen_inv wn=1u wp=2u
XCDLY1 DELAY1 VSS cap_cmim w=8u l=8u
XCDLY2 DELAY2 VSS cap_cmim w=8u l=8u
XCDLY3 DELAY3 VSS cap_cmim w=8u l=8u
XCDLY4 DELAY4 VSS cap_cmim w=8u l=8u
XNSTART START DELAYED STARTB VDD VSS window_gen_nand

* divider, V_X = VDD/22 around 0.61 VDD
* V_X is the amplifier's largest input at 1.2 V, so the replica is as far into its curve as the
* amplifier at the end points. One element for each run of series units, as LVS merges them:
* 16, 2 and 26 units of 48 um.
XRDTOP VDD TAPP VSS rppd w=0.5u l=768u b=0
XRDMID TAPP TAPN VSS rppd w=0.5u l=96u b=0
XRDBOT TAPN DIVIDERLOW VSS rppd w=0.5u l=1248u b=0
XMDS1 DIVIDERLOW RUN DIVIDERSTACK VSS sg13_lv_nmos w=10u l=0.13u ; stacked, 0.01 % of the divider
XMDS2 DIVIDERSTACK RUN VSS VSS sg13_lv_nmos w=10u l=0.13u ; second of the stack, for the sleep leakage

* Gm replica, one eighth of the amplifier
* The input stage, fold and cascodes of the amplifier run on its own bias lines, so the
* replica's pair drains sit where the amplifier's do and its fold loses what the amplifier's
* loses. A replica with diode loads drifted 6% against the amplifier from -40 to 85 C.
XMRP FOLDRN TAPN REPSP VSS sg13_lv_nmos w=2u l=0.3u ng=2 ; two of the amplifier's sixteen fingers
XMRN FOLDRP TAPP REPSN VSS sg13_lv_nmos w=2u l=0.3u ng=2
XRR1 REPSP REPR1 VSS rppd w=1u l=7u b=0 ; eight amplifier units in series, each with its own heads
XRR2 REPR1 REPR2 VSS rppd w=1u l=7u b=0
XRR3 REPR2 REPR3 VSS rppd w=1u l=7u b=0
XRR4 REPR3 REPR4 VSS rppd w=1u l=7u b=0
XRR5 REPR4 REPR5 VSS rppd w=1u l=7u b=0
XRR6 REPR5 REPR6 VSS rppd w=1u l=7u b=0
XRR7 REPR6 REPR7 VSS rppd w=1u l=7u b=0
XRR8 REPR7 REPSN VSS rppd w=1u l=7u b=0
XSRP REPSP RUN REPTP VSS sg13_lv_nmos w=1u l=0.13u ; the amplifier's tail switch
XSRN REPSN RUN REPTN VSS sg13_lv_nmos w=1u l=0.13u
XMRTP REPTP VBW VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ; 4 uA at 2 uA/um
XMRTN REPTN VBW VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMRSP SOURCERP VBP VDD VDD sg13_lv_pmos w=7u l=1u ng=7 ; fold source, 7 uA
XMRSN SOURCERN VBP VDD VDD sg13_lv_pmos w=7u l=1u ng=7
XSRSP FOLDRP DOWN SOURCERP VDD sg13_lv_pmos w=2u l=0.13u
XSRSN FOLDRN DOWN SOURCERN VDD sg13_lv_pmos w=2u l=0.13u
XMRCP INNERRP VBPC FOLDRP VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; fold cascode, 3.5 uA
XMRCN STARVEN VBPC FOLDRN VDD sg13_lv_pmos w=3u l=0.5u ng=3

* difference current
* The P side's cascode current is mirrored off the N side, and the rest, twice the signal
* current, goes into the NMOS reference.
XMRNCP INNERRP VBNC CASRP VSS sg13_lv_nmos w=4u l=1u ng=4 ; long, so the two sides' drain voltages move their sources little
XMRNCN STARVEN VBNC CASRN VSS sg13_lv_nmos w=4u l=1u ng=4
XMRKP CASRP INNERRP VSS VSS sg13_lv_nmos w=1u l=2u ; Vgs high enough to keep both cascodes above it saturated
XMRKN CASRN INNERRP VSS VSS sg13_lv_nmos w=1u l=2u

* starving references
* Cascoded on the amplifier's cascode lines, at the densities those lines are made for, as the
* ramps are, so reference and ramp devices sit at the same drain voltage.
XMNCR STARVEN VBNC REFN VSS sg13_lv_nmos w=2u l=1u ng=2 ; 1 uA/um, long for a small DIBL
XMNR REFN STARVEN VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ; NMOS reference unit, 2.3 uA
XMNCM STARVEP VBNC MIRRORN VSS sg13_lv_nmos w=2u l=1u ng=2
XMNM MIRRORN STARVEN VSS VSS sg13_lv_nmos w=2u l=2u ng=2
XMPCR STARVEP VBPC REFP VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; 1 uA/um
XMPD REFP STARVEP VDD VDD sg13_lv_pmos w=4u l=2u ng=4 ; PMOS reference unit, saturated at 0.2 V
XCBN STARVEN VSS cap_cmim w=26u l=26u ; 1 pF on each mirror gate
XCBP VDD STARVEP cap_cmim w=26u l=26u

* held lines
* The starving units run from these lines while the loop is down or recovering.
* They are sized for gate leakage at ff 85 C over 20 us.
Xholdn STARVEN STARVENH RUN DOWN TRACK TRACKB VDD VSS window_gen_hold
Xholdp STARVEP STARVEPH RUN DOWN TRACK TRACKB VDD VSS window_gen_hold
XCHN STARVENH VSS cap_cmim w=26u l=26u m=8 ; 8 pF, 0.14 nA of gate leakage at ff 85 C
XCHP VDD STARVEPH cap_cmim w=26u l=26u m=8 ; 8 pF, 0.08 nA of gate leakage at ff 85 C

* timed fall
* The falling ramp runs from VDD to the detector trip point and the rising ramp from VSS
* to the same trip point, so the two swings add to VDD whatever the trip point is. Each
* starving current flows all the time and is steered into its timed node only from the start
* of its ramp until its detector has fired, so the starving devices and their cascodes never
* start up or collapse: a ramp run on to the rail emptied the cascode and kicked the held line
* by a charge that took about 300 ns to return, and the window shrank 20 ps a conversion.
* A ramp starts on one switch and stops on a second one in series, so that no gate is added
* before the start. Once stopped, the timed node goes on to the rail through a small switch,
* so the detector draws no current for the rest of the conversion.
XMPRE1 TIMED1 START VDD VDD sg13_lv_pmos w=1u l=0.13u ; small, its drain is on the timed node
XMSTOP1 TIMED1 GOING1 RAMP1 VSS sg13_lv_nmos w=4u l=0.13u
XMSW1 RAMP1 START STEER1 VSS sg13_lv_nmos w=4u l=0.13u ; 43 uA, as a cascode at the start of the ramp
XMDU1 VDD IDLE1 STEER1 VSS sg13_lv_nmos w=4u l=0.13u ; holds STEER1 where the ramp starts it
XMCA1 STEER1 VBNC CASCODE1 VSS sg13_lv_nmos w=36u l=1u ng=36 ; eighteen reference cascodes
XMST1 CASCODE1 STARVENH VSS VSS sg13_lv_nmos w=36u l=2u ng=36 ; eighteen reference units
XMEND1 TIMED1 END1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCD1 TIMED1 VSS cap_cmim w=2u l=2u m=33 ; 209 fF, so wiring and MOS stay near the 13% that is not MIM on stage one's top plate
XDET1A TIMED1 SENSE1 VDD VSS window_gen_detect ; trips at 0.44 VDD, same cell on both ramps
XDET1B SENSE1 SENSE1B VDD VSS window_gen_inv wn=1u wp=2u
XDET1C SENSE1B ARM2 VDD VSS window_gen_inv wn=1u wp=2u
XDET1D ARM2 ARM2B VDD VSS window_gen_inv wn=2u wp=4u

* steering
* An idle path opens two gates after its ramp starts and closes two gates after its detector
* fires, and the stop switch opens a gate later still, so the current always has a path.
XIREST START RESTING VDD VSS window_gen_inv wn=1u wp=2u ; high between conversions
XIREST1 RESTING RESTINGDB VDD VSS window_gen_inv
XIREST2 RESTINGDB RESTINGD VDD VSS window_gen_inv
XNRAMP1 RESTINGD ARM2 RAMPING1 VDD VSS window_gen_nor
XNIDLE1 RAMPING1 PD IDLE1 VDD VSS window_gen_nor ; off in power-down
XIARM2A ARM2 ARM2DB VDD VSS window_gen_inv
XIARM2B ARM2DB ARM2D VDD VSS window_gen_inv
XIARM2C ARM2D GOING1 VDD VSS window_gen_inv
XNEND1 RESTING GOING1 END1 VDD VSS window_gen_nor
XIARM2E ARM2B ARM2BDB VDD VSS window_gen_inv
XIFIN1 FINISH FINISHB VDD VSS window_gen_inv
XIFIN2 FINISHB FINISHD VDD VSS window_gen_inv
XIFIN3 FINISHD FINISHDB VDD VSS window_gen_inv
XIFIN4 FINISHDB STOP2 VDD VSS window_gen_inv
XNRAMP2 ARM2BDB FINISHB RAMPING2B VDD VSS window_gen_nand
XNIDLE2 RAMPING2B AWAKE IDLE2 VDD VSS window_gen_nand ; off in power-down
XNEND2 FINISHD ARM2 END2B VDD VSS window_gen_nand

* timed rise
XMRST2 TIMED2 ARM2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; small, its drain is on the timed node
XMSTOP2 TIMED2 STOP2 RAMP2 VDD sg13_lv_pmos w=8u l=0.13u
XMSW2 RAMP2 ARM2B STEER2 VDD sg13_lv_pmos w=8u l=0.13u ; as XMSW1
XMDU2 VSS IDLE2 STEER2 VDD sg13_lv_pmos w=8u l=0.13u ; holds STEER2 where the ramp starts it
XMCA2 STEER2 VBPC CASCODE2 VDD sg13_lv_pmos w=54u l=0.5u ng=54 ; eighteen reference cascodes
XMST2 CASCODE2 STARVEPH VDD VDD sg13_lv_pmos w=72u l=2u ng=72 ; eighteen reference units
XMEND2 TIMED2 END2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCD2 TIMED2 VSS cap_cmim w=2u l=2u m=33
XDET2A TIMED2 SENSE2 VDD VSS window_gen_detect
XDET2B SENSE2 FINISH VDD VSS window_gen_inv wn=1u wp=2u

* trim drivers
XIT0 TRIM0 TRIMB0 VDD VSS window_gen_inv
XIT1 TRIM1 TRIMB1 VDD VSS window_gen_inv
XIT2 TRIM2 TRIMB2 VDD VSS window_gen_inv
XIT3 TRIM3 TRIMB3 VDD VSS window_gen_inv
XIT4 TRIM4 TRIMB4 VDD VSS window_gen_inv
XIT0B TRIMB0 TRIMA0 VDD VSS window_gen_inv
XIT1B TRIMB1 TRIMA1 VDD VSS window_gen_inv
XIT2B TRIMB2 TRIMA2 VDD VSS window_gen_inv
XIT3B TRIMB3 TRIMA3 VDD VSS window_gen_inv
XIT4B TRIMB4 TRIMA4 VDD VSS window_gen_inv

* trim switch gates
* Open plates are tied to their rail between conversions, so each one starts a timed edge
* from the same voltage.
XIRST2 ARM2B RELEASE2 VDD VSS window_gen_inv
XNG1_0 TRIMA0 RESTING GATE1_0 VDD VSS window_gen_nor
XNG1_1 TRIMA1 RESTING GATE1_1 VDD VSS window_gen_nor
XNG1_2 TRIMA2 RESTING GATE1_2 VDD VSS window_gen_nor
XNG1_3 TRIMA3 RESTING GATE1_3 VDD VSS window_gen_nor
XNG1_4 TRIMA4 RESTING GATE1_4 VDD VSS window_gen_nor
XNG2_1 TRIMB1 RELEASE2 GATE2_1 VDD VSS window_gen_nand
XNG2_2 TRIMB2 RELEASE2 GATE2_2 VDD VSS window_gen_nand
XNG2_3 TRIMB3 RELEASE2 GATE2_3 VDD VSS window_gen_nand
XNG2_4 TRIMB4 RELEASE2 GATE2_4 VDD VSS window_gen_nand

* Trim plates on the falling node go to VDD through PMOS, on the rising node to VSS
* through NMOS, so an open plate is never pushed past a rail by its timed edge.
* A half step shorts the outer unit of a series pair.
XCT1_0 TIMED1 HALF1_0 cap_cmim w=2u l=2u
XCT1_0S HALF1_0 VDD cap_cmim w=2u l=2u
XST1_0 HALF1_0 GATE1_0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCT1_1 TIMED1 HALF1_1 cap_cmim w=2u l=2u
XCT1_1S HALF1_1 VDD cap_cmim w=2u l=2u
XST1_1 HALF1_1 GATE1_1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCT1_2 TIMED1 PLATE1_2 cap_cmim w=2u l=2u m=1
XST1_2 PLATE1_2 GATE1_2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=1
XCT1_3 TIMED1 PLATE1_3 cap_cmim w=2u l=2u m=2
XST1_3 PLATE1_3 GATE1_3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=2
XCT1_4 TIMED1 PLATE1_4 cap_cmim w=2u l=2u m=4
XST1_4 PLATE1_4 GATE1_4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=4
XCT2_1 TIMED2 HALF2_1 cap_cmim w=2u l=2u
XCT2_1S HALF2_1 VSS cap_cmim w=2u l=2u
XST2_1 HALF2_1 GATE2_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCT2_2 TIMED2 PLATE2_2 cap_cmim w=2u l=2u m=1
XST2_2 PLATE2_2 GATE2_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=1
XCT2_3 TIMED2 PLATE2_3 cap_cmim w=2u l=2u m=2
XST2_3 PLATE2_3 GATE2_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2
XCT2_4 TIMED2 PLATE2_4 cap_cmim w=2u l=2u m=4
XST2_4 PLATE2_4 GATE2_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=4

* window and done
XNWIN STARTB FINISH OPEN VDD VSS window_gen_nor
XIWIN1 OPEN OPENB VDD VSS window_gen_inv wn=1u wp=2u
XIWIN2 OPENB WIN VDD VSS window_gen_inv wn=2u wp=4u
* DONE waits for the amplifier to release its outputs: the same four slow stages as its
* connect delay, so stage two never decides on a connected amplifier.
XIDONE1 FINISH DONE1 VDD VSS window_gen_inv
XIDONE2 DONE1 DONE2 VDD VSS window_gen_slow
XIDONE3 DONE2 DONE3 VDD VSS window_gen_slow
XIDONE4 DONE3 DONE4 VDD VSS window_gen_slow
XIDONE5 DONE4 DONE5 VDD VSS window_gen_slow
XCDONE2 DONE2 VSS cap_cmim w=1.5u l=1.5u ; as the amplifier's connect stages
XCDONE3 DONE3 VSS cap_cmim w=1.5u l=1.5u
XCDONE4 DONE4 VSS cap_cmim w=1.5u l=1.5u
XCDONE5 DONE5 VSS cap_cmim w=1.5u l=1.5u
XIDONE6 DONE5 DONE VDD VSS window_gen_inv wn=1u wp=2u

.ends window_gen
