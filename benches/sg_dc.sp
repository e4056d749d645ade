* sg_dc: where the supply-good detector lets go, against the supply at which the core regulates
* (review RV-9, RV-22), and how much input the detector has to spare at 1.08 V (RV-17). The
* macro awake (EN high, PRE_DONE and READY_I held high as the settled sequencer holds them, so
* the slope term is off and only the level acts), VDD swept down by .dc from 1.32 V to 0.45 V in
* 2 mV steps (each point starts from the one above, as a slowly falling supply would), then up
* in 1 mV steps from 0.9 V (under every let-go, above the core's collapse) to 1.32 V; then, at
* VDD = 1.08 V, the comparator's reference input is raised above VBG by VSGI (a source of this
* deck, on inigap_brk's VBG and VBGS ports) until the detector says not good. Supply-good is
* read at RST_N (EN and SG, on VDD): good when above VDD/2. About 18 s of CPU a run at tt (13 s
* with sweepdown = 0), 40 to 60 s at the cold corners, minutes where a point falls to ngspice's
* transient fallback. Every figure is refused when the core is not in its working state at 1.08
* and 1.32 V (VBG out of 0.5..0.7 V or |VA - VB| over 5 mV), and those of the up sweep and the
* VSGI sweep also when the core leaves it there or the sweep stops early.
*   vdd_reg_v          the highest VDD under 1.08 V at which VREF is more than 1 mV off its value at
*                      1.08 V: the supply down to which the core regulates
*   vdd_sg_off_v       the highest VDD at which RST_N is low (the let-go); 0.45 V when RST_N is
*                      good down to the sweep's bottom
*   letgo_margin_mv    vdd_sg_off_v - vdd_reg_v
*   vref_off_mv        VREF at the let-go less VREF at 1.08 V
*   false_good         points from the let-go down to 0.6 V at which RST_N reads good again
*   false_good_deep    the same from 0.6 V down to 0.45 V, where header A is nearly off at the
*                      cold corners and RST_N's chain on VDD runs on leakage (printed only)
*   vdd_vref_out_v     the highest VDD at which VREF is outside 0.570..0.630 V
*   released           1 when, going up, RST_N is good at every point from 1.08 to 1.32 V, else 0
*   vdd_sg_on_v        going up, the lowest VDD from which RST_N stays good to 1.32 V
*   release_margin_mv  at VDD = 1.08 V, the comparator's input difference (tap less VBG) less the
*                      same difference at its trip point: VSGI at which RST_N falls. Defined in
*                      every die: negative in one that never releases (found from -100 mV up;
*                      -100 is printed when RST_N is low even there)
.include spice/inigap.spice
* sweepdown = 0 leaves out the down sweep (its figures are not printed): the mismatch rows need
* only released and release_margin_mv, and the down sweep is half of a run's time
.param sweepdown=1
.csparam sweepdown={sweepdown}
VDD vdd 0 {vdd}
XDUT vdd 0 vdd 0 vref vref vc vc ready clkg rst_n vdd vdd vddd va vai vbg vbgs inigap_brk
* the bench hooks on inigap_brk's port pairs (benches/inigap_tb.inc says why both stand): VOS, 0 V;
* VSGI joins VBG to the supply-good comparator's reference input, 0 V but in the release-margin
* sweep below, which steps it at 1.08 V
VOS vai va dc 0
VSGI vbgs vbg dc 0
* the first guess (as in the op bench), at 1.32 V
.nodeset v(vbg)=0.6 v(va)=0.34 v(xdut.vb)=0.34
.nodeset v(xdut.vg)=0.72 v(xdut.ibp)=0.85 v(xdut.ibn)=0.32
.nodeset v(xdut.xbuf.n1)=0.99 v(xdut.xbuf.nd)=0.99 v(xdut.xbuf.nz)=0.99
.nodeset v(xdut.xpwr.sx)=1.32 v(xdut.xpwr.rr)=0
* and the detector's nodes, good: without these the first point fell to the transient fallback
* at fs_cold, 14 s of the run's 30
.nodeset v(xdut.can)=0.88 v(xdut.xpwr.ktap)=0.68 v(xdut.xpwr.ct)=0.38 v(xdut.xpwr.co)=0.4
.nodeset v(xdut.xpwr.z)=1.32 v(xdut.xpwr.sgb)=0 v(xdut.xpwr.sg)=1.32
.options rshunt=1e12
.control
* when Newton, gmin and source stepping all fail, ngspice finds the first point by a short
* transient: 10 ns steps for 40 us, as in the op bench (its default 100 ns steps stopped on
* 'timestep too small' at fs_cold)
optran 1 1 1 10n 40u 0
* 200 Newton iterations a point (50 by default): points that ran out of iterations went to gmin
* and source stepping and then to the transient fallback, which stopped on 'timestep too small'
* in one seed of 30 at ss_cold (going down, where the core collapses near 0.77 V) and one at
* fs_cold (going up, at the comparator's switch), or left the core in a second state (VBG 0.31 V)
* for the next 45 points. It costs time in some seeds at ss_cold (up to 85 s of CPU, where
* header A runs out under 0.8 V), and saves it in others
option itl2=200
set okdown = 1
if sweepdown
save vdd vref rst_n vbg va xdut.vb
* down to 0.45 V, under every let-go and under sg_floor's 0.5 V: below it the points stopped on
* 'timestep too small' in one seed of 30 at ss_cold (0.412 V) and one at fs_cold
dc VDD 1.32 0.45 -2m
let s = v(vdd)
let vr = v(vref)
let good = v(rst_n) gt s/2
meas dc v108 find v(vref) at=1.08
meas dc v132 find v(vref) at=1.32
meas dc vbg108 find v(vbg) at=1.08
meas dc vbg132 find v(vbg) at=1.32
meas dc va108 find v(va) at=1.08
meas dc vb108 find v(xdut.vb) at=1.08
meas dc va132 find v(va) at=1.32
meas dc vb132 find v(xdut.vb) at=1.32
let ok = (vbg108 gt 0.5) & (vbg108 lt 0.7) & (vbg132 gt 0.5) & (vbg132 lt 0.7)
let ok = ok & (abs(va108 - vb108) lt 5m) & (abs(va132 - vb132) lt 5m)
* the down sweep ran to its bottom (436 points), or every figure is refused
let ok = ok & (length(s) eq 436)
if length(s) ne 436
  echo "sg_dc: going down, the sweep stopped early: every figure refused"
end
* the regulating supply: VREF's deviation from its own value at 1.08 V (not from a line through
* 1.08 and 1.32 V, whose slope the loop's gain can set: RV-22)
let below = s lt 1.08
let dev = abs(vr - v108)
let vdd_reg = maximum(s * below * (dev gt 1m))
let vdd_off = maximum(s * (1 - good))
let vfind = vdd_off
* RST_N good at every point down to the sweep's bottom: the let-go is at or below 0.45 V, and
* 0.45 V is printed (an upper bound), so that a detector that never lets go fails its rows (VREF
* is read 0.5 mV above the bottom, inside the sweep)
if vdd_off lt 0.45
  echo "sg_dc: RST_N good down to 0.45 V, the sweep's bottom: vdd_sg_off_v printed as 0.45"
  let vdd_off = 0.45
  let vfind = 0.4505
end
meas dc vroff find v(vref) at=$&vfind
let vref_off_mv = (vroff - v108)*1000
let letgo_margin_mv = (vdd_off - vdd_reg)*1000
let deep = (s le vdd_off) & (s ge 0.6)
let fg = deep * good
let false_good = mean(fg)*length(fg)
let deep2 = (s le vdd_off) & (s lt 0.6)
let fg2 = deep2 * good
let false_good_deep = mean(fg2)*length(fg2)
let inwin = (v108 ge 0.570) & (v108 le 0.630)
let vdd_out = maximum(s * ((vr lt 0.570) | (vr gt 0.630)))
if ok
  echo "vdd_reg_v = $&vdd_reg"
  echo "vdd_sg_off_v = $&vdd_off"
  echo "letgo_margin_mv = $&letgo_margin_mv"
  echo "vref_off_mv = $&vref_off_mv"
  echo "false_good = $&false_good"
  echo "false_good_deep = $&false_good_deep"
  if inwin
    echo "vdd_vref_out_v = $&vdd_out"
  else
    echo "sg_dc: VREF $&v108 V at 1.08 V is outside 0.570..0.630 V: vdd_vref_out_v not printed"
  end
else
  echo "sg_dc: the core is not in its working state at 1.08 or 1.32 V: every figure refused"
end
set okdown = $&ok
end
* going up in 1 mV steps: with 2 mV steps a point at the comparator's switch failed to converge
* in one seed at fs_cold (the fallback then left the core in its second state)
dc VDD 0.9 1.32 1m
let su = v(vdd)
let goodu = v(rst_n) gt su/2
let above = su ge 1.08
let nlow = mean(above * (1 - goodu))*length(goodu)
let vdd_on = maximum(su * (1 - goodu)) + 1m
* the core in its working state at every point from 1.08 V up, or released is refused
let offu = above * ((v(vbg) lt 0.5) | (v(vbg) gt 0.7) | (abs(v(va) - v(xdut.vb)) gt 5m))
let noffu = mean(offu)*length(offu)
let oku = (noffu eq 0) & (length(su) eq 421)
if oku eq 0
  echo "sg_dc: going up, the sweep stopped early or the core is out of its working state at $&noffu points from 1.08 V: released and vdd_sg_on_v refused"
end
if $okdown & oku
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
* the release margin: at 1.08 V, VSGI raises the comparator's VBG input in 1 mV steps from
* -100 mV (ktap 100 mV further above it than in the macro) to +100 mV; the margin is VSGI where
* RST_N falls through VDD/2; RST_N switches within one step, so the figure is good to the 1 mV
* step, against a sigma of 8 to 11 mV over the seeds
alter VDD dc=1.08
save rst_n vbg va xdut.vb
dc VSGI -0.1 0.1 1m
let gm = v(rst_n) gt 0.54
meas dc vbgm find v(vbg) at=0
meas dc vam find v(va) at=0
meas dc vbm find v(xdut.vb) at=0
let offm = (v(vbg) lt 0.5) | (v(vbg) gt 0.7) | (abs(v(va) - v(xdut.vb)) gt 5m)
let okm = (vbgm gt 0.5) & (vbgm lt 0.7) & (abs(vam - vbm) lt 5m) & (mean(offm) eq 0)
let okm = okm & (length(gm) eq 201)
let ngm = mean(gm)*length(gm)
let nx = length(gm)
if (okm eq 0)
  echo "sg_dc: at 1.08 V the sweep of VSGI stopped early or the core left its working state: release_margin_mv refused"
end
if $okdown & okm
  if gm[0] eq 0
    echo "sg_dc: RST_N low at 1.08 V even with ktap 100 mV further above VBG"
    echo "release_margin_mv = -100"
  else
    if ngm eq nx
      echo "sg_dc: RST_N good at 1.08 V up to VSGI = +100 mV: release_margin_mv printed as 100"
      echo "release_margin_mv = 100"
    else
      meas dc vsg_trip when v(rst_n)=0.54 fall=1
      let release_margin_mv = vsg_trip*1000
      echo "release_margin_mv = $&release_margin_mv"
    end
  end
end
.endc
.end
