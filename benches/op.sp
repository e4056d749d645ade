* op: operating point of the whole macro, awake and settled (EN high, READY high, PRE low).
* Prints vref_v and the headroom margins of the architecture's budget table. Refuses vref_v
* (prints no value) when the circuit is not in its working state: VBG out of 0.5..0.7 V,
* |VA - VB| over 5 mV (the core loop not regulating), PRE high or READY low.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref ready inigap
* next-stage load: 10 pF of cap_cmim, four plates (a plate is 7 to 75 um a side)
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the sequencer is bistable with no clock: start it in its settled state (both counts done)
.nodeset v(xdut.x1.pre_done)={vdd} v(xdut.x1.ready_i)={vdd}
.control
op
let vref = v(vref)
let vbg = v(xdut.x1.vbg)
let va = v(xdut.x1.va)
let vos_mv = (v(xdut.x1.vb) - v(xdut.x1.va))*1000
let vdda = v(xdut.x1.vdda)
let vddb = v(xdut.x1.vddb)
let idd_ua = -i(VDD)*1e6
* headroom margins (architecture, budgets: headroom): each device VSD or VDS less 0.1 V (4 UT
* hot, weak-inversion saturation); the VBG stack (mirror + cascode) less 0.25 V
let m_ota_tail_v = vdda - v(xdut.x1.xota.ntail) - 0.1
let m_mirror_a_v = vdda - v(xdut.x1.xcore.na) - 0.1
let m_mirror_g_v = vdda - v(xdut.x1.xcore.ng) - 0.1
let m_casc_a_v = v(xdut.x1.xcore.na) - va - 0.1
let m_casc_g_v = v(xdut.x1.xcore.ng) - vbg - 0.1
let m_stack_g_v = vdda - vbg - 0.25
let m_driver_v = v(xdut.x1.vg) - 0.1
let m_ota_out_lo_v = v(xdut.x1.vc) - v(xdut.x1.xota.nd2) - 0.1
let m_ota_out_hi_v = v(xdut.x1.xota.ntail) - v(xdut.x1.vc) - 0.1
let m_buf_tail_v = v(xdut.x1.xbuf.tl) - 0.1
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
let pre = v(xdut.x1.pre)
let rdy = v(ready)
let ok = (vbg > 0.5) & (vbg < 0.7) & (abs(vos_mv) < 5) & (pre < v(vdd)/2) & (rdy > v(vdd)/2)
if ok
  echo "vref_v = $&vref"
else
  echo "op: not in its working state (vbg $&vbg V, vos $&vos_mv mV, PRE $&pre V, READY $&rdy V): vref_v refused"
end
.endc
.end
