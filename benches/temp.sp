* temp: Vref over -40 to 125 C, box-method temperature coefficient.
* tc_ppm = (max - min) / (Vref(27 C) * 165 K). Refuses both figures when any point of the sweep
* is out of the working state (VBG out of 0.5..0.7 V, |VA - VB| over 5 mV, PRE high, READY low).
.include spice/inigap.spice
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref ready inigap
* the next stage's load does not change a DC sweep; the sequencer starts settled (no clock)
.nodeset v(xdut.x1.pre_done)={vdd} v(xdut.x1.ready_i)={vdd}
.control
dc temp -40 125 5
let vref = v(vref)
let vbg = v(xdut.x1.vbg)
let vos = v(xdut.x1.vb) - v(xdut.x1.va)
let bad = (vbg < 0.5) | (vbg > 0.7) | (abs(vos) > 5m) | (v(xdut.x1.pre) > v(vdd)/2) | (v(ready) < v(vdd)/2)
let nbad = sum(bad)
let vmax = maximum(vref)
let vmin = minimum(vref)
meas dc v27 find v(vref) at=27
let tc = (vmax - vmin)/(v27*165)*1e6
let vosmax = maximum(abs(vos))*1000
echo "vos_max_mv = $&vosmax"
if nbad = 0
  echo "vref_v = $&v27"
  echo "tc_ppm = $&tc"
else
  echo "temp: $&nbad points out of the working state: vref_v and tc_ppm refused"
end
.endc
.end
