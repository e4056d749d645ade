* ramp: start-up under a supply ramp from 0 V over {tramp}, EN tied high (to VDD), bench clock
* running at VDD swing, from a discharged state. Final = mean VREF over the last 1 us.
*   vref_v           VREF 20 us after the ramp ends
*   ready_margin_us  READY rise less the last exit of VREF from final +- 1 mV; vref_v is
*                    refused when it is negative (READY before the settled output) or when
*                    READY never rises (design review DR-8, second review case 3)
* Brown-out (vdip > 0): once the macro is awake with READY set (at 14 us after a ramp of tramp
* = 1 us), VDD falls to vdip in 1 us, stays there 2 us and comes back in 1 us (at 18 us); the
* figures then belong to the return: READY's last rise against VREF's last exit, and vref_v 20
* us after the return. A sequencer that keeps its state through the dip raises READY with the
* supply, before the core has settled again, and vref_v is refused (DR-8).
* vos (V) shifts the threshold of the OTA's INP device (the +-3 sigma offset runs).
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param tramp=100u
.param vos=0
.param vdip=0
.csparam vdip={vdip}
.csparam vos={vos}
.csparam tramp={tramp}
.csparam vddv={vdd}
.param tret={vdip > 0 ? 18u : tramp}
.csparam tret={tret}
VDD vdd 0 PWL(0 0 {tramp} {vdd} {vdip > 0 ? 14u : tramp+1u} {vdd} {vdip > 0 ? 15u : tramp+2u} {vdip > 0 ? vdip : vdd}
+ {vdip > 0 ? 17u : tramp+3u} {vdip > 0 ? vdip : vdd} {vdip > 0 ? 18u : tramp+4u} {vdd})
* bench clock, 4 MHz, 1 ns edges, its swing following the rising supply; the repeated PWL puts
* time points every 0.25 ns through the 3 ns after each edge and every 0.5 ns to 16 ns: at the
* low supply of a slow ramp the flops switch later than 7 ns after the edge, and a window of
* 7 ns stopped the run there (docs/failures.md, F9)
VCK ck 0 PWL(0n 0 0.1n 0.1 0.25n 0.25 0.5n 0.5 0.75n 0.75 1n 1 1.25n 1 1.5n 1 1.75n 1 2n 1 2.25n
+ 1 2.5n 1 2.75n 1 3n 1 3.5n 1 4n 1 4.5n 1 5n 1 5.5n 1 6n 1 6.5n 1 7n 1 7.5n 1 8n 1 8.5n 1 9n 1
+ 9.5n 1 10n 1 10.5n 1 11n 1 11.5n 1 12n 1 12.5n 1 13n 1 13.5n 1 14n 1 14.5n 1 15n 1 15.5n 1 16n 1
+ 125n 1 125.1n 0.9 125.25n 0.75 125.5n 0.5 125.75n 0.25 126n 0 126.25n 0 126.5n 0 126.75n 0 127n
+ 0 127.25n 0 127.5n 0 127.75n 0 128n 0 128.5n 0 129n 0 129.5n 0 130n 0 130.5n 0 131n 0 131.5n 0
+ 132n 0 132.5n 0 133n 0 133.5n 0 134n 0 134.5n 0 135n 0 135.5n 0 136n 0 136.5n 0 137n 0 137.5n 0
+ 138n 0 138.5n 0 139n 0 139.5n 0 140n 0 140.5n 0 141n 0 250n 0 r=0 td=0.1u)
BCLK clk 0 V = v(vdd)*v(ck)
XDUT vdd 0 vdd clk vref ready inigap
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* backward Euler (gear, order 1): with order 2 the kit's flops stopped the transient on 'timestep too
* small' as they left reset or at clock edges (docs/failures.md, F9)
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11
.control
if vos ne 0
  alter @n.xdut.x1.xota.xm1.nsg13_lv_pmos[delvto] = $&vos
end
save vref ready vdd
let tstop = tret + 20u
tran 1n $&tstop
let half = vddv/2
let tf0 = tstop - 1u
meas tran vfin avg v(vref) from=$&tf0 to=$&tstop
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=last
let margin = (tready - tlast)*1e6
let t_ready = tready*1e6
let t_settle = tlast*1e6
echo "t_settle_us = $&t_settle"
echo "t_ready_us = $&t_ready"
echo "ready_margin_us = $&margin"
if margin ge 0
  echo "vref_v = $&vfin"
else
  echo "ramp: READY $&margin us before VREF settled: vref_v refused"
end
.endc
.end
