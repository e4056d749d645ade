* loop_core: loop gain of the core loop, broken at VC one level up (inigap_brk's VCO/VCI),
* by Middlebrook's double injection: a voltage run gives Tv = -v(VCO)/v(VCI), a current run
* Ti = i(to VCO)/i(to VCI); T = (Tv Ti - 1)/(Tv + Ti + 2). Load {cload} of cap_cmim on VREF.
* Prints pm_deg, ugf_khz, dc_gain_db and vref_v; refuses them off the working state.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref vref vco vci ready clkg rst_n pre_done ready_i vddd inigap_brk
Vinj vci vco dc 0 ac 1
Iinj 0 vci dc 0 ac 0
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the settled sequencer's outputs (PRE_DONE and READY_I high), driven at VDD
VPD pre_done 0 {vdd}
VRI ready_i 0 {vdd}
.control
op
let vref0 = v(vref)
let vbg = v(xdut.vbg)
let vos = v(xdut.vb) - v(xdut.va)
let ok = (vbg gt 0.5) & (vbg lt 0.7) & (abs(vos) lt 5m) & (v(xdut.pre) lt v(vdd)/2) & (v(ready) gt v(vdd)/2)
set ok_op = $&ok
set vref_op = $&vref0
ac dec 40 10 100meg
let tv = -v(vco)/v(vci)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 10 100meg
let ti = i(Vinj)/(1 - i(Vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac dcg find tdb at=10
let pm = 180 + phu - 360*floor((180 + phu)/360)
let ugfk = ugf/1000
if $ok_op
  echo "vref_v = $vref_op"
  echo "dc_gain_db = $&dcg"
  echo "ugf_khz = $&ugfk"
  echo "pm_deg = $&pm"
else
  echo "loop_core: not in its working state: figures refused"
end
.endc
.end
