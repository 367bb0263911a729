* timed-node capacitance against stage two's array
.include benches/trim_code.inc

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP_SOURCE 0 {vref}
Rrefp VREFP_SOURCE VREFP 5
Vrefn VREFN 0 0
Iref VDD IREF 10u
Vhold HOLD 0 {vdd}
Vpd PD 0 0
Vgo GO 0 {vdd}
Vrst RST2 0 0
* the committed trim code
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
Vlow LOW 0 0

* both timed nodes held at one ramp voltage, stage two's top plate at VCM2
.param ramp=0.6
Vtimed1 xwindow.timed1 0 dc {ramp} ac 1
Vtimed2 xwindow.timed2 0 dc {ramp} ac 1
Vtop TOP2P 0 dc 0.55 ac 1

Xwindow GO WIN DONE PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBW VBP VBPC VBNC VDD VSS window_gen
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias
Xcdac2 TOP2P TOP2N LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW RST2 VCM2 VREFP VREFN VDD VSS cdac2
Cwin WIN VSS 30f

* stage two's other top plate has no DC path with RST2 low
.option rshunt=1e10

.control
set num_threads=1
let frequency = 1e6
foreach tenths 2 4 6 8 10
  let level = $tenths / 10
  alter vtimed1 dc = $&level
  alter vtimed2 dc = $&level
  ac lin 1 1e6 1e6
  let c1 = -imag(i(vtimed1)) / (2 * pi * frequency) * 1e15
  let c2 = -imag(i(vtimed2)) / (2 * pi * frequency) * 1e15
  let ca = -imag(i(vtop)) / (2 * pi * frequency) * 1e15
  echo "timed1_ff_at_$tenths = $&c1"
  echo "timed2_ff_at_$tenths = $&c2"
  echo "array_ff_at_$tenths = $&ca"
end
.endc
.end
