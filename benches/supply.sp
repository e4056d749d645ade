* supply: supply current from one transient, bench clock (4 MHz, VDD swing) running throughout.
* EN low to 1 us (power-down), high to 16 us (wake-up, READY), low again to 28 us.
*   idd_on_ua  mean VDD current over 13..15 us, READY high (refused if READY is low there or
*              VREF is out of 0.5..0.7 V)
*   idd_pd_na  mean VDD current over 24..28 us (16 clock cycles), after the pull-downs settle,
*              the sequencer's domain off and its clock gated (DR-7)
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
* bench clock: 4 MHz at VDD swing, 1 ns edges. The repeated PWL puts time points every 0.25 ns
* through the 7 ns after each edge, and the EN source every 0.5 ns through the 40 ns after each
* of its edges: the kit's flops stop on 'timestep too small' or miscount when such an event is
* crossed in coarse steps (docs/failures.md, F9)
VEN en 0 PWL(0 0 {1e-6} 0 {1e-6+0.25e-9} {0.25*vdd} {1e-6+0.5e-9} {0.5*vdd} {1e-6+0.75e-9} {0.75*vdd} {1e-6+1e-9} {vdd}
+ {1e-6+1.5e-9} {vdd} {1e-6+2e-9} {vdd} {1e-6+2.5e-9} {vdd} {1e-6+3e-9} {vdd} {1e-6+3.5e-9} {vdd} {1e-6+4e-9} {vdd}
+ {1e-6+4.5e-9} {vdd} {1e-6+5e-9} {vdd} {1e-6+5.5e-9} {vdd} {1e-6+6e-9} {vdd} {1e-6+6.5e-9} {vdd} {1e-6+7e-9} {vdd}
+ {1e-6+7.5e-9} {vdd} {1e-6+8e-9} {vdd} {1e-6+8.5e-9} {vdd} {1e-6+9e-9} {vdd} {1e-6+9.5e-9} {vdd}
+ {1e-6+10e-9} {vdd} {1e-6+10.5e-9} {vdd} {1e-6+11e-9} {vdd} {1e-6+11.5e-9} {vdd} {1e-6+12e-9} {vdd}
+ {1e-6+12.5e-9} {vdd} {1e-6+13e-9} {vdd} {1e-6+13.5e-9} {vdd} {1e-6+14e-9} {vdd} {1e-6+14.5e-9} {vdd}
+ {1e-6+15e-9} {vdd} {1e-6+15.5e-9} {vdd} {1e-6+16e-9} {vdd} {1e-6+16.5e-9} {vdd} {1e-6+17e-9} {vdd}
+ {1e-6+17.5e-9} {vdd} {1e-6+18e-9} {vdd} {1e-6+18.5e-9} {vdd} {1e-6+19e-9} {vdd} {1e-6+19.5e-9} {vdd}
+ {1e-6+20e-9} {vdd} {1e-6+20.5e-9} {vdd} {1e-6+21e-9} {vdd} {1e-6+21.5e-9} {vdd} {1e-6+22e-9} {vdd}
+ {1e-6+22.5e-9} {vdd} {1e-6+23e-9} {vdd} {1e-6+23.5e-9} {vdd} {1e-6+24e-9} {vdd} {1e-6+24.5e-9} {vdd}
+ {1e-6+25e-9} {vdd} {1e-6+25.5e-9} {vdd} {1e-6+26e-9} {vdd} {1e-6+26.5e-9} {vdd} {1e-6+27e-9} {vdd}
+ {1e-6+27.5e-9} {vdd} {1e-6+28e-9} {vdd} {1e-6+28.5e-9} {vdd} {1e-6+29e-9} {vdd} {1e-6+29.5e-9} {vdd}
+ {1e-6+30e-9} {vdd} {1e-6+30.5e-9} {vdd} {1e-6+31e-9} {vdd} {1e-6+31.5e-9} {vdd} {1e-6+32e-9} {vdd}
+ {1e-6+32.5e-9} {vdd} {1e-6+33e-9} {vdd} {1e-6+33.5e-9} {vdd} {1e-6+34e-9} {vdd} {1e-6+34.5e-9} {vdd}
+ {1e-6+35e-9} {vdd} {1e-6+35.5e-9} {vdd} {1e-6+36e-9} {vdd} {1e-6+36.5e-9} {vdd} {1e-6+37e-9} {vdd}
+ {1e-6+37.5e-9} {vdd} {1e-6+38e-9} {vdd} {1e-6+38.5e-9} {vdd} {1e-6+39e-9} {vdd} {1e-6+39.5e-9} {vdd}
+ {1e-6+40e-9} {vdd} {16e-6} {vdd} {16e-6+0.25e-9} {0.75*vdd} {16e-6+0.5e-9} {0.5*vdd}
+ {16e-6+0.75e-9} {0.25*vdd} {16e-6+1e-9} 0 {16e-6+1.5e-9} 0 {16e-6+2e-9} 0 {16e-6+2.5e-9} 0 {16e-6+3e-9} 0
+ {16e-6+3.5e-9} 0 {16e-6+4e-9} 0 {16e-6+4.5e-9} 0 {16e-6+5e-9} 0 {16e-6+5.5e-9} 0 {16e-6+6e-9} 0 {16e-6+6.5e-9} 0
+ {16e-6+7e-9} 0 {16e-6+7.5e-9} 0 {16e-6+8e-9} 0 {16e-6+8.5e-9} 0 {16e-6+9e-9} 0 {16e-6+9.5e-9} 0 {16e-6+10e-9} 0
+ {16e-6+10.5e-9} 0 {16e-6+11e-9} 0 {16e-6+11.5e-9} 0 {16e-6+12e-9} 0 {16e-6+12.5e-9} 0 {16e-6+13e-9} 0
+ {16e-6+13.5e-9} 0 {16e-6+14e-9} 0 {16e-6+14.5e-9} 0 {16e-6+15e-9} 0 {16e-6+15.5e-9} 0 {16e-6+16e-9} 0
+ {16e-6+16.5e-9} 0 {16e-6+17e-9} 0 {16e-6+17.5e-9} 0 {16e-6+18e-9} 0 {16e-6+18.5e-9} 0 {16e-6+19e-9} 0
+ {16e-6+19.5e-9} 0 {16e-6+20e-9} 0 {16e-6+20.5e-9} 0 {16e-6+21e-9} 0 {16e-6+21.5e-9} 0 {16e-6+22e-9} 0
+ {16e-6+22.5e-9} 0 {16e-6+23e-9} 0 {16e-6+23.5e-9} 0 {16e-6+24e-9} 0 {16e-6+24.5e-9} 0 {16e-6+25e-9} 0
+ {16e-6+25.5e-9} 0 {16e-6+26e-9} 0 {16e-6+26.5e-9} 0 {16e-6+27e-9} 0 {16e-6+27.5e-9} 0 {16e-6+28e-9} 0
+ {16e-6+28.5e-9} 0 {16e-6+29e-9} 0 {16e-6+29.5e-9} 0 {16e-6+30e-9} 0 {16e-6+30.5e-9} 0 {16e-6+31e-9} 0
+ {16e-6+31.5e-9} 0 {16e-6+32e-9} 0 {16e-6+32.5e-9} 0 {16e-6+33e-9} 0 {16e-6+33.5e-9} 0 {16e-6+34e-9} 0
+ {16e-6+34.5e-9} 0 {16e-6+35e-9} 0 {16e-6+35.5e-9} 0 {16e-6+36e-9} 0 {16e-6+36.5e-9} 0 {16e-6+37e-9} 0
+ {16e-6+37.5e-9} 0 {16e-6+38e-9} 0 {16e-6+38.5e-9} 0 {16e-6+39e-9} 0 {16e-6+39.5e-9} 0 {16e-6+40e-9} 0)
VCLK clk 0 PWL(0n 0 0.1n {0.1*vdd} 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd} 1.25n {vdd}
+ 1.5n {vdd} 1.75n {vdd} 2n {vdd} 2.25n {vdd} 2.5n {vdd} 2.75n {vdd} 3n {vdd} 3.25n {vdd}
+ 3.5n {vdd} 3.75n {vdd} 4n {vdd} 4.25n {vdd} 4.5n {vdd} 4.75n {vdd} 5n {vdd} 5.25n {vdd}
+ 5.5n {vdd} 5.75n {vdd} 6n {vdd} 6.25n {vdd} 6.5n {vdd} 6.75n {vdd} 7n {vdd} 125n {vdd}
+ 125.1n {0.9*vdd} 125.25n {0.75*vdd} 125.5n {0.5*vdd} 125.75n {0.25*vdd} 126n 0 126.25n 0
+ 126.5n 0 126.75n 0 127n 0 127.25n 0 127.5n 0 127.75n 0 128n 0 128.25n 0 128.5n 0
+ 128.75n 0 129n 0 129.25n 0 129.5n 0 129.75n 0 130n 0 130.25n 0 130.5n 0 130.75n 0 131n 0
+ 131.25n 0 131.5n 0 131.75n 0 132n 0 250n 0 r=0 td=0.1u)
XDUT vdd 0 en clk vref ready inigap
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* backward Euler (gear, order 1): with order 2 the kit's flops stopped the transient on 'timestep too
* small' as they left reset or at clock edges (docs/failures.md, F9)
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11
.control
save vref ready vdd#branch
tran 1n 28u
let half = vddv/2
meas tran ion avg vdd#branch from=13u to=15u
meas tran ipd avg vdd#branch from=24u to=28u
meas tran rdy find v(ready) at=14u
meas tran vr find v(vref) at=14u
meas tran rdyoff find v(ready) at=24u
let idd_on = -ion*1e6
let idd_pd = -ipd*1e9
echo "vref_v = $&vr"
if (rdy gt half) & (vr gt 0.5) & (vr lt 0.7)
  echo "idd_on_ua = $&idd_on"
else
  echo "supply: READY $&rdy V, VREF $&vr V at 14 us: idd_on_ua refused"
end
if rdyoff lt half
  echo "idd_pd_na = $&idd_pd"
else
  echo "supply: READY still high while EN is low: idd_pd_na refused"
end
.endc
.end
