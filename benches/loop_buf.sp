* Inigap buffer loop gain and phase margin, loop broken at INN
* Loop gain of the buffer loop, broken at INN one level up (inigap_brk's VOUT/INN),
* by Middlebrook's double injection: a voltage run gives Tv = -v(VOUT)/v(INN), a current run
* Ti = i(to VOUT)/i(to INN); T = (Tv Ti - 1)/(Tv + Ti + 2). Load {cload} of cap_cmim on VREF.
* T is the loop gain of a negative-feedback loop, so its phase at 10 Hz is near 0 deg. cph() is
* continuous over the sweep; the whole turns at 10 Hz are taken off, so the phase is not folded.
* All are refused off the working state.
.include spice/inigap.spice
.param cload=10p
* boost=1 holds PRE high (PRE_DONE low): the buffer at its boosted bias, as during wake-up
.param boost=0
.csparam boost={boost}
.param wcl={sqrt(cload/4/1.5e-3)}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref inn vc vc ready clkg rst_n pre_done ready_i vddd va vai vbg vbgs inigap_brk
* the bench hooks on inigap_brk's port pairs, 0 V here (benches/inigap_tb.inc says why)
VOS vai va dc 0
VSGI vbgs vbg dc 0
Vinj inn vref dc 0 ac 1
Iinj 0 inn dc 0 ac 0
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the sequencer's outputs as it holds them: both high when settled (idle), both low during
* the precharge (boost=1: PRE high, the buffer boosted), driven at VDD
VPD pre_done 0 {vdd*(1-boost)}
VRI ready_i 0 {vdd*(1-boost)}
* a first guess at the working state for the operating point (RV-15): the core's and the
* buffer's inner nodes and the slope term's (sx, rr), and a 1 TOhm floor from every node to
* ground (1 pA per volt, like a junction's leakage; it moves VREF by under 10 uV at tt). With
* VBG, VA and VB guessed alone the operating point still fell to ngspice's transient fallback
* at the cold corners, and that fallback stopped on 'timestep too small' at ss_cold with 20 pF
* (doc/failures.md, F14). The working-state checks below still judge the point that is found
.nodeset v(vbg)=0.6 v(va)=0.34 v(xdut.vb)=0.34
.nodeset v(xdut.vg)={vdd-0.6} v(xdut.ibp)={vdd-0.47} v(xdut.ibn)=0.32
.nodeset v(xdut.xbuf.n1)={vdd-0.33} v(xdut.xbuf.nd)={vdd-0.33} v(xdut.xbuf.nz)={vdd-0.33}
.nodeset v(xdut.xpwr.sx)={vdd} v(xdut.xpwr.rr)=0
* and the switched rails, the enables and PRE at their awake levels: with the guesses above alone,
* boosted at fs_cold on the drawn core, every stepping and then the transient fallback failed
* (NaN in the EN buffer, doc/failures.md, F14)
.nodeset v(xdut.vdda)={vdd} v(xdut.vddb)={vdd} v(xdut.enb)=0 v(xdut.parkb)={vdd} v(xdut.pre)={vdd*boost}
.options rshunt=1e12
.control
* figures:
*   ugf_khz     where |T| crosses 0 dB for the last time in the sweep
*   pm_deg      180 + the phase there; refused when |T| at 10 Hz is not above 0 dB, when |T| is
*               still above 0 dB at 100 MHz (no last crossing in the sweep), when the phase at
*               10 Hz is more than 90 deg from 0 (not negative feedback), or when the margin is
*               outside 0..180 deg (an unstable loop gives a negative one)
*   gm_db       minus |T| in dB where the phase first reaches -180 deg; a line says so when it does
*               not within the sweep
*   dc_gain_db  |T| at 10 Hz; vref_v the operating point's VREF
* when Newton, gmin and source stepping all fail (at -40 C and 1.08 V they do), ngspice finds
* the point by a short transient: 10 ns steps for 40 us (its default 100 ns steps stopped on
* 'timestep too small' at ss_cold on the drawn blocks' extraction, RV-15; 10 us left loop_buf
* boosted at ss_cold unsettled with the larger mirror units, review of the change RC-2)
optran 1 1 1 10n 40u 0
op
let vref0 = v(vref)
let vbg = v(vbg)
let vos = v(xdut.vb) - v(va)
let pre_want = boost
let ok = (vbg gt 0.5) & (vbg lt 0.7) & (abs(vos) lt 5m) & ((v(xdut.pre) gt v(vdd)/2) eq pre_want)
set ok_op = $&ok
set vref_op = $&vref0
* the settled check (RV-15): a 20 us transient from the point just found must move VREF and VBG
* by under 0.1 mV, or the figures below would be taken about an unsettled point
tran 100n 20u
let drift_mv = maximum(abs(v(vref) - op1.vref0))*1000
let drift_bg = maximum(abs(v(vbg) - op1.vbg))*1000
let drift_mv = (drift_mv gt drift_bg) ? drift_mv : drift_bg
echo "drift_mv = $&drift_mv"
let ok2 = $ok_op & (drift_mv lt 0.1)
set ok_op = $&ok2
ac dec 40 10 100meg
let tv = -v(vref)/v(inn)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 10 100meg
let ti = i(Vinj)/(1 - i(Vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
* cph() starts from the principal value at 10 Hz; whole turns there are taken off
let tph = 180/pi*cph(t)
let ph = tph - 360*floor(tph[0]/360 + 0.5)
let ph_lf = ph[0]
let tdb_hf = tdb[length(tdb) - 1]
meas ac dcg find tdb at=10
* a last crossing that falls: above 0 dB at 10 Hz, below it at 100 MHz
let has_ugf = (dcg gt 0) & (tdb_hf lt 0)
let has_pc = vecmin(ph) le -180
let pm_ok = 0
if has_ugf
  meas ac ugf when tdb=0 cross=last
  meas ac phu find ph when tdb=0 cross=last
  let ugfk = ugf/1000
  let pm = 180 + phu
  let pm_ok = (pm ge 0) & (pm le 180) & (abs(ph_lf) le 90)
end
if has_pc
  meas ac fpc when ph=-180 cross=1
  meas ac tpc find tdb when ph=-180 cross=1
  let gm = -tpc
end
if $ok_op
  echo "vref_v = $vref_op"
  echo "dc_gain_db = $&dcg"
  if has_ugf
    echo "ugf_khz = $&ugfk"
    if pm_ok
      echo "pm_deg = $&pm"
    else
      if abs(ph_lf) le 90
        echo "loop_buf: phase $&phu deg at the last 0 dB crossing, a margin outside 0..180 deg: pm_deg refused"
      else
        echo "loop_buf: phase $&ph_lf deg at 10 Hz, not a negative-feedback loop gain: pm_deg refused"
      end
    end
  else
    echo "loop_buf: loop gain $&dcg dB at 10 Hz and $&tdb_hf dB at 100 MHz: no falling 0 dB crossing in the sweep, ugf_khz and pm_deg refused"
  end
  if has_pc
    echo "gm_db = $&gm"
  else
    echo "loop_buf: the phase stays above -180 deg up to 100 MHz: no gain margin in the sweep"
  end
else
  echo "loop_buf: not in its working state or not settled: figures refused"
end
.endc
.end
