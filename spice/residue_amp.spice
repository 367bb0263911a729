* residue_amp

.subckt residue_amp_inv in out vdd vss wn=0.5u wp=1u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends residue_amp_inv

.subckt residue_amp_slow in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends residue_amp_slow

.subckt residue_amp_nor a b out vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMPB out b mid vdd sg13_lv_pmos w=2u l=0.13u
XMNA out a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends residue_amp_nor

* out = not(a or (b and c))
.subckt residue_amp_aoi a b c out vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ; two in series, as in residue_amp_nor
XMPB out b mid vdd sg13_lv_pmos w=2u l=0.13u
XMPC out c mid vdd sg13_lv_pmos w=2u l=0.13u
XMNA out a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB out b stack vss sg13_lv_nmos w=1u l=0.13u ; two in series, as strong as XMNA
XMNC stack c vss vss sg13_lv_nmos w=1u l=0.13u
.ends residue_amp_aoi

* The common-mode loop comes out (CMSENSE to CMC): the channel joins them, and the cmfb
* bench opens the loop there.
.subckt residue_amp INP INN OUTP OUTN WIN PHI VBN VBNC VBP VBPC VCM2 VDD VSS CMSENSE CMC

* output connect delay
* The core turns on with WIN, but the outputs connect about 2.2 ns later (drawn) and are
* released the same delay after WIN falls, so the integration starts on a settled core and
* still lasts exactly the width of WIN. window_gen holds DONE back by a copy of these stages.
XIWIN WIN WINB VDD VSS residue_amp_inv wn=0.5u wp=1u
XDLY1 WINB DELAY1 VDD VSS residue_amp_slow
XDLY2 DELAY1 DELAY2 VDD VSS residue_amp_slow
XDLY3 DELAY2 DELAY3 VDD VSS residue_amp_slow
XDLY4 DELAY3 DELAY4 VDD VSS residue_amp_slow
XCDLY1 DELAY1 VSS cap_cmim w=1.5u l=1.5u ; four stages give 1.05 ns at typical on the schematic
XCDLY2 DELAY2 VSS cap_cmim w=1.5u l=1.5u
XCDLY3 DELAY3 VSS cap_cmim w=1.5u l=1.5u
XCDLY4 DELAY4 VSS cap_cmim w=1.5u l=1.5u
XICON1 DELAY4 CONNECT VDD VSS residue_amp_inv wn=1u wp=2u
XICON2 CONNECT CONNECTB VDD VSS residue_amp_inv wn=1u wp=2u

* core enable
XNOR WIN CONNECT COREB VDD VSS residue_amp_nor
XION COREB ON VDD VSS residue_amp_inv wn=2u wp=4u
XIONB ON ONB VDD VSS residue_amp_inv wn=2u wp=4u

* PHI: the common-mode refresh and the inner hold
XIPHI1 PHI PHIB VDD VSS residue_amp_inv wn=0.3u wp=0.6u
XIPHI2 PHIB REFRESH VDD VSS residue_amp_inv wn=0.3u wp=0.6u

* input pair, split tails
XMINP FOLDN INP SOURCEP VSS sg13_lv_nmos w=16u l=0.3u ng=16 ; 2 uA/um, gm/ID 19, Cgg 13 fF
XMINN FOLDP INN SOURCEN VSS sg13_lv_nmos w=16u l=0.3u ng=16
XRDEG SOURCEP SOURCEN VSS rppd w=1u l=7u b=0 ; 1.9 kohm, gm*R/2 = 0.55, Gm 350 uS for a window near 10 ns
XSTAILP SOURCEP ON TAILP VSS sg13_lv_nmos w=8u l=0.13u ng=8 ; 3 mV at 32 uA, in the drain so VBN sees no drop
XSTAILN SOURCEN ON TAILN VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMTAILP TAILP VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=16 ; 32 uA at 2 uA/um
XMTAILN TAILN VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=16

* fold sources and cascodes
XMSRCP SOURCEFP VBP VDD VDD sg13_lv_pmos w=56u l=1u ng=56 ; 56 uA at 1 uA/um, tail plus a cascode current well above the signal's
XMSRCN SOURCEFN VBP VDD VDD sg13_lv_pmos w=56u l=1u ng=56
XSSRCP FOLDP ONB SOURCEFP VDD sg13_lv_pmos w=16u l=0.13u ng=2 ; 5 mV at 56 uA
XSSRCN FOLDN ONB SOURCEFN VDD sg13_lv_pmos w=16u l=0.13u ng=2
XSFOLD FOLDP ON FOLDN VDD sg13_lv_pmos w=1u l=0.13u ; ties the fold nodes while off, no residue carried over
XMPCP INNERP VBPC FOLDP VDD sg13_lv_pmos w=24u l=0.5u ng=24 ; 1 uA/um, as VBPC is made for
XMPCN INNERN VBPC FOLDN VDD sg13_lv_pmos w=24u l=0.5u ng=24

* output sinks
XMNCP INNERP VBNC CASCODEP VSS sg13_lv_nmos w=12u l=0.5u ng=12 ; 24 uA at 2 uA/um
XMNCN INNERN VBNC CASCODEN VSS sg13_lv_nmos w=12u l=0.5u ng=12
XSSINKP CASCODEP ON SINKP VSS sg13_lv_nmos w=6u l=0.13u ; 3 mV at 24 uA
XSSINKN CASCODEN ON SINKN VSS sg13_lv_nmos w=6u l=0.13u
XMSINKP SINKP VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 ; 8 uA fixed share of the sink
XMSINKN SINKN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XMCMP SINKP CMC VSS VSS sg13_lv_nmos w=8u l=1u ng=8 ; 16 uA, gm 230 uS, common-mode control
XMCMN SINKN CMC VSS VSS sg13_lv_nmos w=8u l=1u ng=8

* output switches and inner reset
XSOUTPN INNERP CONNECT OUTP VSS sg13_lv_nmos w=3u l=0.3u ; L=0.3u passes 0.55 V at ss, -40 C
XSOUTPP INNERP CONNECTB OUTP VDD sg13_lv_pmos w=3u l=0.13u
XSOUTNN INNERN CONNECT OUTN VSS sg13_lv_nmos w=3u l=0.3u
XSOUTNP INNERN CONNECTB OUTN VDD sg13_lv_pmos w=3u l=0.13u
* The inner nodes sit on VCM2 while the core runs unconnected, and while PHI resets stage two,
* so each integration starts from VCM2 whatever the one before left, and the return moves no
* floating top plate. PHI is low in power-down, so the amplifier leaks nothing into VCM2 there.
* The signal current through these switches before CONNECT leaves i R on the inner nodes,
* which CONNECT adds to the integration, so they are wide: at 3 um they added 4% of gain at
* slow -40 C and 2% at typical.
XNINNER CONNECT COREB PHIB HOLDINNER VDD VSS residue_amp_aoi
XSINNERP INNERP HOLDINNER VCM2 VSS sg13_lv_nmos w=12u l=0.5u ng=4 ; 1.5 kohm at 0.55 V, ss -40 C
XSINNERN INNERN HOLDINNER VCM2 VSS sg13_lv_nmos w=12u l=0.5u ng=4

* turn-on charge balance
* Each switched current source takes gate charge from its line when it turns on. These
* MOS capacitors give back the same charge on the same edge, so VBN, VBP and CMC stay
* within 1 mV during the window.
XMDVBN ONB VBN ONB VSS sg13_lv_nmos w=7.9u l=1u
XMDVBP ON VBP ON VDD sg13_lv_pmos w=25.3u l=1u ng=2
XMDCMC ONB CMC ONB VSS sg13_lv_nmos w=2.9u l=1u

* common-mode feedback
XCCMP OUTP CMSENSE cap_cmim w=6.3u l=6.3u ; 60 fF each, CMC follows 0.6 of the output common mode
XCCMN OUTN CMSENSE cap_cmim w=6.3u l=6.3u
XSCMC CMC REFRESH VBN VSS sg13_lv_nmos w=1u l=0.3u ; settles CMC in 2 ns at ss, -40 C

.ends residue_amp
