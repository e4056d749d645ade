* ramp: start-up under a supply ramp from 0 V over {tramp}, EN tied high (to VDD), bench clock
* running at VDD swing, from a discharged state. The run lasts 35 us after the ramp: the
* supply-good detector's slope term holds the sequencer in reset until the supply has stopped
* rising, and READY follows 8.5 us later: 11 to 25 us after the ramp in CI-B
* (doc/design_review.rst). Final = mean VREF over the last 1 us.
*   vref_v           VREF 20 us after the ramp ends; refused when it is not yet within 1 mV of
*                    the final value (the start-up sequence still running then: at the hot
*                    corners the slope term and the count can take longer than 20 us)
*   ready_margin_us  READY's first rise less the last exit of VREF from final +- 1 mV; vref_v
*                    is refused when it is negative (READY before the settled output) or when
*                    READY never rises (design review DR-8, second review case 3). The first
*                    rise, not the last: a short early READY pulse fails too
* Brown-out (vdip > 0): once the macro is awake with READY set (at 14 us after a ramp of tramp
* = 1 us), VDD falls to vdip in 1 us, stays there 2 us and comes back in 1 us (at 18 us); the
* figures then belong to the return: READY's first rise after the dip begins against VREF's
* last exit, and vref_v 20 us after the return; the run ends 25 us after it. A sequencer that
* keeps its state through the dip raises READY with the supply, before the core has settled
* again, and vref_v is refused (DR-8).
* vos (V) is an offset source in series with the OTA's INP (inigap_vos): the +-3 sigma runs.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param tramp=100u
.param vos=0
.param vdip=0
.csparam vdip={vdip}
.csparam tramp={tramp}
.csparam vddv={vdd}
.param tret={vdip > 0 ? 18u : tramp}
.csparam tret={tret}
VDD vdd 0 PWL(0 0 {tramp} {vdd} {vdip > 0 ? 14u : tramp+1u} {vdd} {vdip > 0 ? 15u : tramp+2u} {vdip > 0 ? vdip : vdd}
+ {vdip > 0 ? 17u : tramp+3u} {vdip > 0 ? vdip : vdd} {vdip > 0 ? 18u : tramp+4u} {vdd})
* bench clock, 4 MHz, 1 ns edges, its swing following the rising supply, through 1 kOhm (the
* output resistance of a small on-chip driver); EN is tied to VDD through 1 kOhm as well
VCK ck 0 PULSE(0 1 0.1u 1n 1n 124n 250n)
BCKS cks 0 V = v(vdd)*v(ck)
RCK cks clk 1k
REN vdd en 1k
XDUT vdd 0 en clk vref ready inigap_vos vos={vos}
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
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
save vref ready vdd
* the brown-out runs (at tt, READY about 10 us after the return) end 25 us after it
let tstop = tret + 35u - 10u*(vdip gt 0)
let t20 = tret + 20u
let tfrom = 15u * (vdip gt 0)
tran 1n $&tstop 0 3n
let half = vddv/2
let tf0 = tstop - 1u
meas tran vfin avg v(vref) from=$&tf0 to=$&tstop
meas tran v20 find v(vref) at=$&t20
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=1 from=$&tfrom
let margin = (tready - tlast)*1e6
let t_ready = tready*1e6
let t_settle = tlast*1e6
echo "t_settle_us = $&t_settle"
echo "t_ready_us = $&t_ready"
echo "ready_margin_us = $&margin"
let e20 = abs(v20 - vfin)
if margin ge 0
  if e20 le 1e-3
    echo "vref_v = $&v20"
  else
    echo "ramp: VREF $&v20 V 20 us after the ramp, not yet within 1 mV of its final $&vfin V: vref_v refused"
  end
else
  echo "ramp: READY $&margin us before VREF settled: vref_v refused"
end
.endc
.end
