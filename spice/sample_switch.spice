* sample_switch

.subckt sample_switch VIN BOT TOP VCM1 CLK ARM GATE VDD VSS

* arm buffers
XMarmbarn armbar ARM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; 12 fF load, 50 ps typical
XMarmbarp armbar ARM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  ; twice the NMOS for equal edges
XMarmn arm armbar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 3 fF load
XMarmp arm armbar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; same

* top-plate enable, ARM high and CLK low
* The ARM device sits on top of the pull-up stack so that CLK toggles no internal node in power-down.
XMtopn1 topon CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; first stage of the sampling edge
XMtopn2 topon armbar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; not timed
XMtopp1 topstack armbar VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1  ; not timed
XMtopp2 topon CLK topstack VDD sg13_lv_pmos w=1.5u l=0.13u ng=1  ; not timed
XMtopoffn topoff topon VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1  ; not timed
XMtopoffp topoff topon VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; 12 fF of pull-down gate in 30 ps

* input switch
* The feed PMOS is weak on purpose. GATE then rises over about 3 ns, which slows the bottom-plate
* step at the start of tracking and with it the swing of the floating top plates.
Xinboost VIN GATE arm armbar VDD VSS sample_switch_boost boostw=22u boostm=2 wfeed=0.3u wsource=2u wpull=4u  ; 1.45 pF, 5% loss on the cdac1 load at typical
XMinput BOT GATE VIN VSS sg13_lv_nmos w=16u l=0.13u ng=8  ; 53 to 78 ohm over 0 to 1 V, slow

* top-plate switch
Xtopboost VCM1 topgate topon topoff VDD VSS sample_switch_boost boostw=15u boostm=1 wfeed=0.5u wsource=0.5u wpull=5u  ; 0.34 pF, 6% loss at typical
XMtop TOP topgate VCM1 VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; 660 ohm slow, 2 fF of drain on the top plate

.ends sample_switch

* bootstrap cell
.subckt sample_switch_boost SOURCE GATE ON OFF VDD VSS boostw=20u boostm=1 wfeed=2u wsource=2u wpull=4u
XCboost boosttop boostbottom cap_cmim w={boostw} l={boostw} m={boostm}
Cwwell boosttop VSS 4f

* recharge while off
XMcharge boosttop GATE VDD boosttop sg13_lv_pmos w=1u l=0.13u ng=1  ; 29 ns to restore the loss
XMbottom boostbottom OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same

* boost path
* The feed PMOS also fights the pull-down at turn-off, so it is never made stronger than GATE needs.
XMfeed GATE feedgate boosttop boosttop sg13_lv_pmos w={wfeed} l=0.13u ng=1  ; set per switch
XMsource boostbottom GATE SOURCE VSS sg13_lv_nmos w={wsource} l=0.13u ng=1  ; bottom plate follows SOURCE within 0.1 ns
XMkick feedgate ON boostbottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 1 fF node
XMfollow feedgate GATE boostbottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; same
XMrelease feedgate ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; same

* gate pull-down
* The VDD-gated device keeps the boosted gate voltage off the lower device.
XMpullhigh GATE VDD pullmid VSS sg13_lv_nmos w={wpull} l=0.13u ng=1  ; 350 ohm stack, 0.7 kohm um
XMpulllow pullmid OFF VSS VSS sg13_lv_nmos w={wpull} l=0.13u ng=1  ; same
.ends sample_switch_boost
