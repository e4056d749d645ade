* Inigap second wake-up after a short sleep, sequencer co-simulated (second review case 1)
* EN high at 1 us, low at 13 us (the macro awake, PRE_DONE and READY_I set) for {tsleep}, high
* again; bench clock running throughout; 10 pF cap_cmim load; the macro is inigap_cs (the
* sequencer's RTL in Icarus through d_cosim, kit cells on VDDD at its pins). The co-simulated
* flops keep their state until RST_N clears them, where real flops lose it as VDDD collapses:
* an old READY that outlives the sleep is the worse case for these rows, so the bench judges it.
* ckstop = 1 stops the bench clock for the sleep (low from 13 us until 1 us before the second EN
* rise), as a system that gates its clock while the reference sleeps would: a 1 ms sleep then has
* no edges to resolve. With ckstop the run's longest step is 1 us and two grid sources (no load
* on the circuit) put a breakpoint every 10 ns over the first wake-up and the second (the wake
* bench's longest step is 20 ns), so only the quiet sleep takes long steps.
.include spice/inigap.spice
* the benches' wrappers: inigap_cs, the macro with its sequencer co-simulated
.include benches/inigap_tb.inc
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param tsleep=1u
.param t1={13u+tsleep}
.param tend={13u+tsleep+16u}
.param ckstop=0
.param tmax=20n
.param tck={t1-1u}
* grid sources: a breakpoint every 10 ns (a 20 ns triangle) from 0 to 13.5 us and from 1 us
* before the second EN rise to the end, 3 ns off the clock's and EN's corners: two breakpoints that
* should coincide differ by rounding near 1 ms, and the step between them stopped the run
* ('timestep too small' at 1.024 ms); one pulse each without ckstop
.param ngrid1={ckstop > 0.5 ? 675 : 1}
.param ngrid2={ckstop > 0.5 ? 850 : 1}
.param trun={ckstop > 0.5 ? 1u : tmax}
.csparam t1={t1}
.csparam tend={tend}
.csparam vddv={vdd}
.csparam trun={trun}
VDD vdd 0 {vdd}
* EN and the bench clock (4 MHz) come from pulse sources with 1 ns edges through 1 kOhm, the
* output resistance of a small on-chip driver: real edges, no ideal source on a pin
VENS ens 0 PWL(0 0 1u 0 1.001u {vdd} 13u {vdd} 13.001u 0 {t1} 0 {t1+1n} {vdd})
REN ens en 1k
* the bench clock: one pulse train to the sleep and one from 1 us before the second EN rise. With
* ckstop the first stops after the pulse that starts at 12.85 us and the second starts at tck, so
* the sleep holds no edge and no breakpoint (a gated free-running source still breaks every
* 125 ns); without ckstop the first runs throughout and the second starts after the run
.param nck1={ckstop > 0.5 ? 52 : 1e6}
.param tck2={ckstop > 0.5 ? tck : tend + 1u}
VCK1 ck1 0 PULSE(0 {vdd} 0.1u 1n 1n 124n 250n {nck1})
VCK2 cks ck1 PULSE(0 {vdd} {tck2} 1n 1n 124n 250n)
RCK cks clk 1k
XDUT vdd 0 en clk vref ready xbad inigap_cs
VGR1 gr1 0 PULSE(0 1 3n 10n 10n 0 20n {ngrid1})
VGR2 gr2 0 PULSE(0 1 {tck+3n} 10n 10n 0 20n {ngrid2})
RGR1 gr1 0 1k
RGR2 gr2 0 1k
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the power-down state as a first guess for the starting operating point (RV-15): switched
* rails, the sequencer's reset and its rail at VSS, ENB at VDD; without it the point at ss_cold
* came only from ngspice's transient fallback
.nodeset v(xdut.x1.vdda)=0 v(xdut.x1.vddb)=0 v(xdut.vddd)=0 v(xdut.x1.enb)={vdd} v(xdut.rst_n)=0
.nodeset v(xdut.x1.xpwr.sx)={vdd} v(xdut.x1.xpwr.rr)=0
* Gear of order 2, as in the wake bench (no flop on transistors; gear of order 1 with d_cosim
* overruns an array of ngspice's, doc/failures.md, F21); 2 fF and 1 TOhm from every node to
* ground (F9, F14)
.options method=gear reltol=1e-4 abstol=1e-11 cshunt=2e-15 rshunt=1e12
.control
* XSPICE devices make ngspice force trtol to 1 unless xtrtol is set; 7 is its usual trtol
set xtrtol=7
save vref ready xbad
tran 1n $&tend 0 $&trun
let half = vddv/2
let tf0 = tend - 1u
meas tran vfin avg v(vref) from=$&tf0 to=$&tend
* READY 10 ns before the end: $&tend prints with 7 digits, which can fall past the last point
let tr0 = tend - 10n
meas tran rdyend find v(ready) at=$&tr0
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=1 from=$&t1
meas tran xbadmax max v(xbad)
* Figures of the second wake-up, from its EN rise: t_settle_us, t_ready_us, ready_margin_us
* (READY must wait for the settled output again); final = mean VREF over the last 1 us; refused
* when that is out of 0.5..0.7 V, READY is low at the end, or the sequencer's state was unknown
let t_settle = (tlast - t1)*1e6
let t_ready = (tready - t1)*1e6
let margin = t_ready - t_settle
echo "vref_v = $&vfin"
if (vfin gt 0.5) & (vfin lt 0.7) & (rdyend gt half) & (xbadmax lt vddv/4)
  echo "t_settle_us = $&t_settle"
  echo "t_ready_us = $&t_ready"
  echo "ready_margin_us = $&margin"
else
  echo "rewake: final VREF $&vfin V, READY $&rdyend V or XBAD $&xbadmax V off the working state: figures refused"
end
.endc
.end
