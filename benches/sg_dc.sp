* sg_dc: where the supply-good detector lets go, against the supply at which the core
* regulates (review RV-9). The macro awake (EN high, PRE_DONE and READY_I held high as the
* settled sequencer holds them, so the slope term is off and only the level acts), VDD swept
* down by .dc from 1.32 V to 0.3 V in 2 mV steps (each point starts from the one above, as a
* slowly falling supply would), then up from 0.9 V (under every let-go, above the core's collapse)
* to 1.32 V. Supply-good is read at RST_N (EN and SG, on VDD): good when above VDD/2. About 30 s
* a corner.
*   vdd_reg_v        the supply at which the core regulates: the highest VDD under 1.08 V at which
*                    VREF is more than 1 mV off the straight line through its values at 1.08 and
*                    1.32 V (line regulation is the psrr row's; this is the knee)
*   vdd_sg_off_v     the highest VDD at which RST_N is low (the let-go); 0.3 V when RST_N is
*                    good down to the sweep's bottom
*   letgo_margin_mv  vdd_sg_off_v - vdd_reg_v: at least 0 means supply-good falls while VREF is
*                    still within 1 mV of its line, so it is good only where the core regulates
*   vref_off_mv      VREF at the let-go less VREF at 1.08 V
*   vdd_sg_on_v      going up, the lowest VDD from which RST_N stays good to 1.32 V (the release;
*                    not printed when RST_N is good from 0.9 V)
*   released         1 when, going up, RST_N is good at every point from 1.08 to 1.32 V, else 0
*                    (a comparator that releases late or never, review SL-13)
*   vdd_vref_out_v   the highest VDD at which VREF is outside 0.570..0.630 V (printed only where
*                    VREF is inside that window at 1.08 V)
*   false_good       points from the let-go down to 0.6 V (the brown-out rows' depth) at which
*                    RST_N reads good again
* Every figure is refused when the core is not in its working state at 1.08 and 1.32 V (VBG out
* of 0.5..0.7 V or |VA - VB| over 5 mV).
.include spice/inigap.spice
VDD vdd 0 {vdd}
XDUT vdd 0 vdd 0 vref vref vc vc ready clkg rst_n vdd vdd vddd inigap_brk
* the first guess (as in the op bench), at 1.32 V
.nodeset v(xdut.vbg)=0.6 v(xdut.va)=0.34 v(xdut.vb)=0.34
.nodeset v(xdut.vg)=0.72 v(xdut.ibp)=0.85 v(xdut.ibn)=0.32
.nodeset v(xdut.xbuf.n1)=0.99 v(xdut.xbuf.nd)=0.99 v(xdut.xbuf.nz)=0.99
.nodeset v(xdut.xpwr.sx)=1.32 v(xdut.xpwr.rr)=0
.options rshunt=1e12
.control
* when Newton, gmin and source stepping all fail, ngspice finds the first point by a short
* transient: 10 ns steps for 40 us, as in the op bench (its default 100 ns steps stopped on
* 'timestep too small' at fs_cold)
optran 1 1 1 10n 40u 0
save vdd vref rst_n xdut.vbg xdut.va xdut.vb
dc VDD 1.32 0.3 -2m
let s = v(vdd)
let vr = v(vref)
let good = v(rst_n) gt s/2
meas dc v108 find v(vref) at=1.08
meas dc v132 find v(vref) at=1.32
meas dc vbg108 find v(xdut.vbg) at=1.08
meas dc vbg132 find v(xdut.vbg) at=1.32
meas dc va108 find v(xdut.va) at=1.08
meas dc vb108 find v(xdut.vb) at=1.08
meas dc va132 find v(xdut.va) at=1.32
meas dc vb132 find v(xdut.vb) at=1.32
let ok = (vbg108 gt 0.5) & (vbg108 lt 0.7) & (vbg132 gt 0.5) & (vbg132 lt 0.7)
let ok = ok & (abs(va108 - vb108) lt 5m) & (abs(va132 - vb132) lt 5m)
let slope = (v132 - v108)/0.24
let dev = abs(vr - (v108 + slope*(s - 1.08)))
let below = s lt 1.08
let vdd_reg = maximum(s * below * (dev gt 1m))
let vdd_off = maximum(s * (1 - good))
let vfind = vdd_off
* RST_N good at every point down to the sweep's bottom: the let-go is at or below 0.3 V, and
* 0.3 V is printed (an upper bound), so that a detector that never lets go fails its rows (VREF
* is read 0.5 mV above the bottom, inside the sweep)
if vdd_off lt 0.3
  echo "sg_dc: RST_N good down to 0.3 V, the sweep's bottom: vdd_sg_off_v printed as 0.3"
  let vdd_off = 0.3
  let vfind = 0.3005
end
meas dc vroff find v(vref) at=$&vfind
let vref_off_mv = (vroff - v108)*1000
let letgo_margin_mv = (vdd_off - vdd_reg)*1000
let deep = (s le vdd_off) & (s ge 0.6)
let fg = deep * good
let false_good = mean(fg)*length(fg)
let inwin = (v108 ge 0.570) & (v108 le 0.630)
let vdd_out = maximum(s * ((vr lt 0.570) | (vr gt 0.630)))
if ok
  echo "vdd_reg_v = $&vdd_reg"
  echo "vdd_sg_off_v = $&vdd_off"
  echo "letgo_margin_mv = $&letgo_margin_mv"
  echo "vref_off_mv = $&vref_off_mv"
  echo "false_good = $&false_good"
  if inwin
    echo "vdd_vref_out_v = $&vdd_out"
  else
    echo "sg_dc: VREF $&v108 V at 1.08 V is outside 0.570..0.630 V: vdd_vref_out_v not printed"
  end
else
  echo "sg_dc: the core is not in its working state at 1.08 or 1.32 V: every figure refused"
end
let okd = ok
dc VDD 0.9 1.32 2m
let su = v(vdd)
let goodu = v(rst_n) gt su/2
let above = su ge 1.08
let nlow = mean(above * (1 - goodu))*length(goodu)
let vdd_on = maximum(su * (1 - goodu)) + 2m
if dc1.okd
  if nlow eq 0
    echo "released = 1"
    if vdd_on gt 0.9
      echo "vdd_sg_on_v = $&vdd_on"
    else
      echo "sg_dc: RST_N good from 0.9 V up: vdd_sg_on_v not printed"
    end
  else
    echo "sg_dc: going up, RST_N low at $&nlow points from 1.08 to 1.32 V: not released"
    echo "released = 0"
  end
end
.endc
.end
