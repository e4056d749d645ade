* Inigap operating point, awake and settled, with its headroom margins
* Operating point of the whole macro, awake and settled (EN high, READY high, PRE low).
* Prints vref_v and the headroom margins of the architecture's budget table. Refuses vref_v
* (prints no value) when the circuit is not in its working state: VBG out of 0.5..0.7 V,
* |VA - VB| over 5 mV (the core loop not regulating), PRE high or READY low, or when the point
* is not a settled one: a 20 us transient started from it moves VREF or VBG by more than 0.1 mV
* (drift_mv, RV-15; a point from the transient fallback is judged the same way).
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref vref vc vc ready clkg rst_n pre_done ready_i vddd va vai vbg vbgs inigap_brk
* the bench hooks on inigap_brk's port pairs, 0 V here (benches/inigap_tb.inc says why)
VOS vai va dc 0
VSGI vbgs vbg dc 0
* next-stage load: 10 pF of cap_cmim, four plates (a plate is 7 to 75 um a side)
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
let vref = v(vref)
let vbg = v(vbg)
let va = v(va)
let vos_mv = (v(xdut.vb) - v(va))*1000
let vdda = v(xdut.vdda)
let vddb = v(xdut.vddb)
let idd_ua = -i(VDD)*1e6
* headroom margins (architecture, budgets: headroom): each device VSD or VDS less 0.1 V (4 UT
* hot, weak-inversion saturation); the VBG stack (mirror + cascode) less 0.25 V
let m_ota_tail_v = vdda - v(xdut.xota.ntail) - 0.1
let m_mirror_a_v = vdda - v(xdut.xcore.na) - 0.1
let m_mirror_g_v = vdda - v(xdut.xcore.ng) - 0.1
let m_casc_a_v = v(xdut.xcore.na) - va - 0.1
let m_casc_g_v = v(xdut.xcore.ng) - vbg - 0.1
let m_stack_g_v = vdda - vbg - 0.25
let m_driver_v = v(xdut.vg) - 0.1
let m_ota_out_lo_v = v(vc) - v(xdut.xota.nd2) - 0.1
let m_ota_out_hi_v = v(xdut.xota.ntail) - v(vc) - 0.1
let m_buf_tail_v = v(xdut.xbuf.tl) - 0.1
let hdr_a_drop_mv = (v(vdd) - vdda)*1000
let hdr_b_drop_mv = (v(vdd) - vddb)*1000
echo "vbg_v = $&vbg"
echo "va_v = $&va"
echo "vos_mv = $&vos_mv"
echo "idd_ua = $&idd_ua"
echo "m_ota_tail_v = $&m_ota_tail_v"
echo "m_mirror_a_v = $&m_mirror_a_v"
echo "m_mirror_g_v = $&m_mirror_g_v"
echo "m_casc_a_v = $&m_casc_a_v"
echo "m_casc_g_v = $&m_casc_g_v"
echo "m_stack_g_v = $&m_stack_g_v"
echo "m_driver_v = $&m_driver_v"
echo "m_ota_out_lo_v = $&m_ota_out_lo_v"
echo "m_ota_out_hi_v = $&m_ota_out_hi_v"
echo "m_buf_tail_v = $&m_buf_tail_v"
echo "hdr_a_drop_mv = $&hdr_a_drop_mv"
echo "hdr_b_drop_mv = $&hdr_b_drop_mv"
let pre = v(xdut.pre)
let rdy = v(ready)
let ok = (vbg gt 0.5) & (vbg lt 0.7) & (abs(vos_mv) lt 5) & (pre lt v(vdd)/2) & (rdy gt v(vdd)/2)
set ok_op = $&ok
set vref_op = $&vref
* the settled check: 20 us of transient from the point just found
save vref vbg
tran 100n 20u
let drift = maximum(abs(v(vref) - op1.vref))*1000
let drift_bg = maximum(abs(v(vbg) - op1.vbg))*1000
let drift_mv = (drift gt drift_bg) ? drift : drift_bg
echo "drift_mv = $&drift_mv"
let ok = $ok_op & (drift_mv lt 0.1)
if ok
  echo "vref_v = $vref_op"
else
  echo "op: not in its working state or not settled (vbg $&op1.vbg V, vos $&op1.vos_mv mV, PRE $&op1.pre V, READY $&op1.rdy V, drift $&drift_mv mV): vref_v refused"
end
.endc
.end
