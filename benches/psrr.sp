* Inigap supply rejection at 1 kHz
* Supply rejection at 1 kHz, VDD to VREF, awake and settled, 10 pF cap_cmim load.
* psrr_db = -20 log10 |v(vref)/v(vdd)| at 1 kHz. Refused when the operating point is not the
* working state (VBG out of 0.5..0.7 V, |VA - VB| over 5 mV, PRE high, READY low).
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
VDD vdd 0 dc {vdd} ac 1
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref vref vc vc ready clkg rst_n pre_done ready_i vddd va vai vbg vbgs inigap_brk
* the bench hooks on inigap_brk's port pairs, 0 V here (benches/inigap_tb.inc says why)
VOS vai va dc 0
VSGI vbgs vbg dc 0
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the settled sequencer's outputs (PRE_DONE and READY_I high), driven at VDD
VPD pre_done 0 {vdd}
VRI ready_i 0 {vdd}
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
.options rshunt=1e12
.control
* when Newton, gmin and source stepping all fail (at -40 C and 1.08 V they do), ngspice finds
* the point by a short transient: 10 ns steps for 40 us (its default 100 ns steps stopped on
* 'timestep too small' at ss_cold on the drawn blocks' extraction, RV-15; 10 us left loop_buf
* boosted at ss_cold unsettled with the larger mirror units, review of the change RC-2)
optran 1 1 1 10n 40u 0
op
let vref0 = v(vref)
let vbg = v(vbg)
let vos = v(xdut.vb) - v(va)
let ok = (vbg gt 0.5) & (vbg lt 0.7) & (abs(vos) lt 5m) & (v(xdut.pre) lt v(vdd)/2) & (v(ready) gt v(vdd)/2)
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
ac dec 10 10 10meg
let g = -db(v(vref))
meas ac psrr1k find g at=1k
meas ac psrr100k find g at=100k
echo "psrr_100k_db = $&psrr100k"
if $ok_op
  echo "vref_v = $vref_op"
  echo "psrr_db = $&psrr1k"
else
  echo "psrr: not in its working state or not settled: vref_v and psrr_db refused"
end
.endc
.end
