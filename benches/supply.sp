* Inigap supply current awake and asleep, sequencer on transistors
* Supply current from one transient, bench clock (4 MHz, VDD swing) running throughout.
* EN low to 1 us (power-down), high to 13 us (wake-up, READY by 10.6 us at every corner), low
* again to 20 us.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
* EN and the bench clock (4 MHz) come from pulse sources with 1 ns edges through 1 kOhm, the
* output resistance of a small on-chip driver: real edges, no ideal source on a pin
VENS ens 0 PWL(0 0 1u 0 1.001u {vdd} 13u {vdd} 13.001u 0)
REN ens en 1k
VCKS cks 0 PULSE(0 {vdd} 0.1u 1n 1n 124n 250n)
RCK cks clk 1k
XDUT vdd 0 en clk vref ready inigap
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
* figures:
*   idd_on_ua  mean VDD current over 11.5..12.5 us, READY high (refused if READY is low there or
*              VREF is out of 0.5..0.7 V)
*   idd_pd_na  mean VDD current over 17..20 us (12 clock cycles), after the pull-downs settle,
*              the sequencer's domain off and its clock gated (DR-7)
save vref ready vdd#branch
tran 1n 20u 0 3n
let half = vddv/2
meas tran ion avg vdd#branch from=11.5u to=12.5u
meas tran ipd avg vdd#branch from=17u to=20u
meas tran rdy find v(ready) at=12u
meas tran vr find v(vref) at=12u
meas tran rdyoff find v(ready) at=17u
let idd_on = -ion*1e6
let idd_pd = -ipd*1e9
echo "vref_v = $&vr"
if (rdy gt half) & (vr gt 0.5) & (vr lt 0.7)
  echo "idd_on_ua = $&idd_on"
else
  echo "supply: READY $&rdy V, VREF $&vr V at 12 us: idd_on_ua refused"
end
if rdyoff lt half
  echo "idd_pd_na = $&idd_pd"
else
  echo "supply: READY still high while EN is low: idd_pd_na refused"
end
.endc
.end
