* Inigap start-up under a supply ramp, and brown-outs, sequencer co-simulated
* The supply ramps from 0 V over {tramp} with EN tied high (to VDD) and the bench clock running
* at VDD swing, from a discharged state; the macro is inigap_cs (the sequencer's RTL in Icarus
* through d_cosim, kit cells on VDDD at its pins). The run lasts 35 us after the ramp: the
* supply-good detector's slope term holds the sequencer in reset until the supply has stopped
* rising, and READY follows 8.5 us later. Final = mean VREF over the last 1 us.
* Brown-out (vdip > 0): once the macro is awake with READY set (at 14 us after a ramp of tramp
* = 1 us), VDD falls to vdip in 1 us, stays there 2 us and comes back in 1 us (at 18 us); the
* figures then belong to the return, and the run ends 25 us after it. A sequencer that keeps its
* state through the dip raises READY with the supply, before the core has settled again (DR-8).
* The co-simulated flops keep their state until RST_N clears them, where real flops may lose it
* in a deep dip: an old READY that outlives the dip is the worse case for these rows, so the
* bench judges that case.
* vos (V) is an offset source in series with the OTA's INP: the +-3 sigma runs.
.include spice/inigap.spice
* the benches' wrappers: inigap_cs, the macro with its sequencer co-simulated
.include benches/inigap_tb.inc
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
XDUT vdd 0 en clk vref ready xbad inigap_cs vos={vos}
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* Gear of order 2 and a 20 ns longest step, as in the wake bench (no flop on transistors; gear
* of order 1 with d_cosim overruns an array of ngspice's, doc/failures.md, F21); 2 fF and 1 TOhm
* from every node to ground (F9, F14)
.param tmax=20n
.csparam tmax={tmax}
.options method=gear reltol=1e-4 abstol=1e-11 cshunt=2e-15 rshunt=1e12
.control
* XSPICE devices make ngspice force trtol to 1 unless xtrtol is set; 7 is its usual trtol
set xtrtol=7
save vref ready vdd xbad
* the brown-out runs (at tt, READY about 10 us after the return) end 25 us after it
let tstop = tret + 35u - 10u*(vdip gt 0)
let t20 = tret + 20u
let tfrom = 15u * (vdip gt 0)
tran 1n $&tstop 0 $&tmax
let half = vddv/2
let tf0 = tstop - 1u
meas tran vfin avg v(vref) from=$&tf0 to=$&tstop
meas tran v20 find v(vref) at=$&t20
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=1 from=$&tfrom
meas tran xbadmax max v(xbad)
* vref_v           VREF 20 us after the ramp ends (after the return, for a brown-out); refused
*                  when it is not yet within 1 mV of the final value, when READY came before
*                  the settled output, or when the co-simulated sequencer's state was unknown
* ready_margin_us  READY's first rise less the last exit of VREF from final +- 1 mV (DR-8,
*                  second review case 3); the first rise, not the last: a short early READY
*                  pulse fails too
let margin = (tready - tlast)*1e6
let t_ready = tready*1e6
let t_settle = tlast*1e6
let e20 = abs(v20 - vfin)
if xbadmax gt vddv/4
  echo "ramp: the co-simulated sequencer's state was unknown after its reset (XBAD $&xbadmax V): figures refused"
else
  echo "t_settle_us = $&t_settle"
  echo "t_ready_us = $&t_ready"
  echo "ready_margin_us = $&margin"
  if margin ge 0
    if e20 le 1e-3
      echo "vref_v = $&v20"
    else
      echo "ramp: VREF $&v20 V 20 us after the ramp, not yet within 1 mV of its final $&vfin V: vref_v refused"
    end
  else
    echo "ramp: READY $&margin us before VREF settled: vref_v refused"
  end
end
.endc
.end
