* psrr: supply rejection at 1 kHz, VDD to VREF, awake and settled, 10 pF cap_cmim load.
* psrr_db = -20 log10 |v(vref)/v(vdd)| at 1 kHz. Refused when the operating point is not the
* working state (VBG out of 0.5..0.7 V, |VA - VB| over 5 mV, PRE high, READY low).
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
VDD vdd 0 dc {vdd} ac 1
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref ready inigap
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
.nodeset v(xdut.x1.pre_done)={vdd} v(xdut.x1.ready_i)={vdd}
.control
op
let vref0 = v(vref)
let vbg = v(xdut.x1.vbg)
let vos = v(xdut.x1.vb) - v(xdut.x1.va)
let ok = (vbg > 0.5) & (vbg < 0.7) & (abs(vos) < 5m) & (v(xdut.x1.pre) < v(vdd)/2) & (v(ready) > v(vdd)/2)
ac dec 10 10 10meg
let g = -db(v(vref))
meas ac psrr1k find g at=1k
meas ac psrr100k find g at=100k
echo "psrr_100k_db = $&psrr100k"
if ok
  echo "vref_v = $&vref0"
  echo "psrr_db = $&psrr1k"
else
  echo "psrr: not in its working state: vref_v and psrr_db refused"
end
.endc
.end
