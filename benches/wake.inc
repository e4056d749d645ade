* Inigap wake-up bench body, shared by the wake deck (sequencer co-simulated) and its transistor
* twin (wake_tr). Each deck sets XDUT, the longest step tmax and the integration method, then
* includes this file. EN is low for 1 us (nodes discharged, bench clock running), then high;
* 10 pF of cap_cmim loads VREF. Final = mean VREF over the last 1 us.
.include spice/inigap.spice
* the benches' wrappers: inigap_cs (wake) and inigap_vos (wake_tr)
.include benches/inigap_tb.inc
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param vos=0
.param t0=1u
.csparam t0={t0}
.csparam vddv={vdd}
.csparam tmax={tmax}
VDD vdd 0 {vdd}
* EN and the bench clock (4 MHz) come from pulse sources with 1 ns edges through 1 kOhm, the
* output resistance of a small on-chip driver: real edges, no ideal source on a pin
VENS ens 0 PULSE(0 {vdd} {t0} 1n 1n 1 2)
REN ens en 1k
VCKS cks 0 PULSE(0 {vdd} 0.1u 1n 1n 124n 250n)
RCK cks clk 1k
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the power-down state as a first guess for the starting operating point (RV-15): switched
* rails, the sequencer's reset and its rail at VSS, ENB at VDD; without it the point at ss_cold
* came only from ngspice's transient fallback
.nodeset v(xdut.x1.vdda)=0 v(xdut.x1.vddb)=0 v(xdut.vddd)=0 v(xdut.x1.enb)={vdd} v(xdut.rst_n)=0
.nodeset v(xdut.x1.xpwr.sx)={vdd} v(xdut.x1.xpwr.rr)=0
.control
* XSPICE devices make ngspice force trtol to 1 unless xtrtol is set; 7 is its usual trtol
set xtrtol=7
save vref ready xbad
tran 1n 20u 0 $&tmax
let half = vddv/2
meas tran vfin avg v(vref) from=19u to=20u
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=1
meas tran vpk max v(vref) from=1u to=20u
meas tran rdyend find v(ready) at=20u
meas tran xbadmax max v(xbad)
* t_settle_us      EN rise to the last exit of VREF from final +- 1 mV
* t_ready_us       EN rise to READY (VDD/2)
* ready_margin_us  t_ready - t_settle (READY never precedes the settled output)
* vout_peak_v      highest VREF during the wake-up (DR-9: the output PMOS comes up off)
* Refused when the final VREF is out of 0.5..0.7 V, READY is not high at the end, or the
* co-simulated sequencer's state was ever unknown after its reset (XBAD)
let t_settle = (tlast - t0)*1e6
let t_ready = (tready - t0)*1e6
let margin = t_ready - t_settle
echo "vref_v = $&vfin"
if (vfin gt 0.5) & (vfin lt 0.7) & (rdyend gt vddv/2) & (xbadmax lt vddv/4)
  echo "t_settle_us = $&t_settle"
  echo "t_ready_us = $&t_ready"
  echo "ready_margin_us = $&margin"
  echo "vout_peak_v = $&vpk"
else
  echo "wake: final VREF $&vfin V, READY $&rdyend V or XBAD $&xbadmax V off the working state: figures refused"
end
.endc
