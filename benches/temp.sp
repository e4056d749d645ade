* Inigap Vref over temperature and its box-method TC
* Vref over -40 to 125 C, box-method temperature coefficient.
* tc_ppm = (max - min) / (Vref(27 C) * 165 K). Refuses both figures when any point of the sweep
* is out of the working state (VBG out of 0.5..0.7 V, |VA - VB| over 5 mV, PRE high, READY low).
.include spice/inigap.spice
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCLK clk 0 0
XDUT vdd 0 en clk vref vref vc vc ready clkg rst_n pre_done ready_i vddd va vai vbg vbgs inigap_brk
* the bench hooks on inigap_brk's port pairs, 0 V here (benches/inigap_tb.inc says why)
VOS vai va dc 0
VSGI vbgs vbg dc 0
* the next stage's load does not change a DC sweep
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
dc temp -40 125 5
let vref = v(vref)
let vbg = v(vbg)
let vos = v(xdut.vb) - v(va)
let bad = (vbg lt 0.5) | (vbg gt 0.7) | (abs(vos) gt 5m) | (v(xdut.pre) gt v(vdd)/2) | (v(ready) lt v(vdd)/2)
let nbad = mean(bad)*length(bad)
let vmax = maximum(vref)
let vmin = minimum(vref)
meas dc v27 find v(vref) at=27
let tc = (vmax - vmin)/(v27*165)*1e6
let vosmax = maximum(abs(vos))*1000
echo "vos_max_mv = $&vosmax"
if nbad eq 0
  echo "vref_v = $&v27"
  echo "tc_ppm = $&tc"
else
  echo "temp: $&nbad points out of the working state: vref_v and tc_ppm refused"
end
.endc
.end
