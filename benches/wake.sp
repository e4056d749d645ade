* wake: wake-up from power-down. EN low for 1 us (nodes discharged, bench clock running), then
* EN high; 10 pF cap_cmim next-stage load on VREF. Final = mean VREF over the last 1 us.
*   t_settle_us    EN rise to the last exit of VREF from final +- 1 mV
*   t_ready_us     EN rise to READY (VDD/2)
*   ready_margin_us  t_ready - t_settle (READY never precedes the settled output)
*   vout_peak_v    highest VREF during the wake-up (DR-9: the output PMOS comes up off)
* vos (V) is an offset source in series with the OTA's INP (inigap_vos): the +-3 sigma offset
* runs of the design review (start-up must not let go into the false state). Figures are
* refused when the final VREF is out of 0.5..0.7 V or READY is not high at the end.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param vos=0
.param t0=1u
.csparam t0={t0}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
* EN and the bench clock (4 MHz) come from pulse sources with 1 ns edges through 1 kOhm, the
* output resistance of a small on-chip driver: real edges, no ideal source on a pin
VENS ens 0 PULSE(0 {vdd} {t0} 1n 1n 1 2)
REN ens en 1k
VCKS cks 0 PULSE(0 {vdd} 0.1u 1n 1n 124n 250n)
RCK cks clk 1k
XDUT vdd 0 en clk vref ready inigap_vos vos={vos}
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the power-down state as a first guess for the starting operating point (RV-15): switched
* rails, the sequencer's reset and its rail at VSS, ENB at VDD; without it the point at ss_cold
* came only from ngspice's transient fallback
.nodeset v(xdut.x1.vdda)=0 v(xdut.x1.vddb)=0 v(xdut.vddd)=0 v(xdut.x1.enb)={vdd} v(xdut.rst_n)=0
.nodeset v(xdut.x1.xpwr.sx)={vdd} v(xdut.x1.xpwr.rr)=0
* backward Euler (gear, order 1), a 3 ns longest step and 2 fF from every node to ground (a
* floor of wiring capacitance that every drawn node has): without them the kit's flops and the
* stacked gates' inner nodes stopped the transient on 'timestep too small' at clock edges; 1 fF
* still stopped the supply bench at fs_cold at the first gated clock edge (doc/failures.md, F9).
* Also 1 TOhm from every node to ground (1 pA per volt, like a junction's leakage): the slope
* term's diode node has no other DC current, so without it the starting point fell to
* ngspice's transient fallback, which ramps the supply and left that node as after a power-up
* (10 nA more in idd_pd at ss_cold for the whole run; F14). The floor itself adds a few tenths
* of a nA to idd_pd (tt: 0.21 nA before it, 0.40 to 0.48 nA with it), on the safe side
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 cshunt=2e-15 rshunt=1e12
.control
save vref ready
tran 1n 20u 0 3n
let half = vddv/2
meas tran vfin avg v(vref) from=19u to=20u
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=1
meas tran vpk max v(vref) from=1u to=20u
meas tran rdyend find v(ready) at=20u
let t_settle = (tlast - t0)*1e6
let t_ready = (tready - t0)*1e6
let margin = t_ready - t_settle
echo "vref_v = $&vfin"
if (vfin gt 0.5) & (vfin lt 0.7) & (rdyend gt vddv/2)
  echo "t_settle_us = $&t_settle"
  echo "t_ready_us = $&t_ready"
  echo "ready_margin_us = $&margin"
  echo "vout_peak_v = $&vpk"
else
  echo "wake: final VREF $&vfin V or READY $&rdyend V off the working state: figures refused"
end
.endc
.end
