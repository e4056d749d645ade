* rewake: a second wake-up after a short sleep (second review case 1). EN high at 1 us, low at
* 13 us (the macro awake, PRE_DONE and READY_I set) for {tsleep}, high again; bench clock
* running throughout; 10 pF cap_cmim load. Figures of the second wake-up, from its EN rise:
*   t_settle_us, t_ready_us, ready_margin_us (READY must wait for the settled output again)
* Final = mean VREF over the last 1 us. Refused when that is out of 0.5..0.7 V or READY is low.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param tsleep=1u
.param t1={13u+tsleep}
.param tend={13u+tsleep+16u}
.csparam t1={t1}
.csparam tend={tend}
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
+ {1e-6+40e-9} {vdd} {13e-6} {vdd} {13e-6+0.25e-9} {0.75*vdd} {13e-6+0.5e-9} {0.5*vdd}
+ {13e-6+0.75e-9} {0.25*vdd} {13e-6+1e-9} 0 {13e-6+1.5e-9} 0 {13e-6+2e-9} 0 {13e-6+2.5e-9} 0 {13e-6+3e-9} 0
+ {13e-6+3.5e-9} 0 {13e-6+4e-9} 0 {13e-6+4.5e-9} 0 {13e-6+5e-9} 0 {13e-6+5.5e-9} 0 {13e-6+6e-9} 0 {13e-6+6.5e-9} 0
+ {13e-6+7e-9} 0 {13e-6+7.5e-9} 0 {13e-6+8e-9} 0 {13e-6+8.5e-9} 0 {13e-6+9e-9} 0 {13e-6+9.5e-9} 0 {13e-6+10e-9} 0
+ {13e-6+10.5e-9} 0 {13e-6+11e-9} 0 {13e-6+11.5e-9} 0 {13e-6+12e-9} 0 {13e-6+12.5e-9} 0 {13e-6+13e-9} 0
+ {13e-6+13.5e-9} 0 {13e-6+14e-9} 0 {13e-6+14.5e-9} 0 {13e-6+15e-9} 0 {13e-6+15.5e-9} 0 {13e-6+16e-9} 0
+ {13e-6+16.5e-9} 0 {13e-6+17e-9} 0 {13e-6+17.5e-9} 0 {13e-6+18e-9} 0 {13e-6+18.5e-9} 0 {13e-6+19e-9} 0
+ {13e-6+19.5e-9} 0 {13e-6+20e-9} 0 {13e-6+20.5e-9} 0 {13e-6+21e-9} 0 {13e-6+21.5e-9} 0 {13e-6+22e-9} 0
+ {13e-6+22.5e-9} 0 {13e-6+23e-9} 0 {13e-6+23.5e-9} 0 {13e-6+24e-9} 0 {13e-6+24.5e-9} 0 {13e-6+25e-9} 0
+ {13e-6+25.5e-9} 0 {13e-6+26e-9} 0 {13e-6+26.5e-9} 0 {13e-6+27e-9} 0 {13e-6+27.5e-9} 0 {13e-6+28e-9} 0
+ {13e-6+28.5e-9} 0 {13e-6+29e-9} 0 {13e-6+29.5e-9} 0 {13e-6+30e-9} 0 {13e-6+30.5e-9} 0 {13e-6+31e-9} 0
+ {13e-6+31.5e-9} 0 {13e-6+32e-9} 0 {13e-6+32.5e-9} 0 {13e-6+33e-9} 0 {13e-6+33.5e-9} 0 {13e-6+34e-9} 0
+ {13e-6+34.5e-9} 0 {13e-6+35e-9} 0 {13e-6+35.5e-9} 0 {13e-6+36e-9} 0 {13e-6+36.5e-9} 0 {13e-6+37e-9} 0
+ {13e-6+37.5e-9} 0 {13e-6+38e-9} 0 {13e-6+38.5e-9} 0 {13e-6+39e-9} 0 {13e-6+39.5e-9} 0 {13e-6+40e-9} 0 {t1} 0
+ {t1+0.25e-9} {0.25*vdd} {t1+0.5e-9} {0.5*vdd} {t1+0.75e-9} {0.75*vdd} {t1+1e-9} {vdd}
+ {t1+1.5e-9} {vdd} {t1+2e-9} {vdd} {t1+2.5e-9} {vdd} {t1+3e-9} {vdd} {t1+3.5e-9} {vdd} {t1+4e-9} {vdd}
+ {t1+4.5e-9} {vdd} {t1+5e-9} {vdd} {t1+5.5e-9} {vdd} {t1+6e-9} {vdd} {t1+6.5e-9} {vdd} {t1+7e-9} {vdd}
+ {t1+7.5e-9} {vdd} {t1+8e-9} {vdd} {t1+8.5e-9} {vdd} {t1+9e-9} {vdd} {t1+9.5e-9} {vdd}
+ {t1+10e-9} {vdd} {t1+10.5e-9} {vdd} {t1+11e-9} {vdd} {t1+11.5e-9} {vdd} {t1+12e-9} {vdd}
+ {t1+12.5e-9} {vdd} {t1+13e-9} {vdd} {t1+13.5e-9} {vdd} {t1+14e-9} {vdd} {t1+14.5e-9} {vdd}
+ {t1+15e-9} {vdd} {t1+15.5e-9} {vdd} {t1+16e-9} {vdd} {t1+16.5e-9} {vdd} {t1+17e-9} {vdd}
+ {t1+17.5e-9} {vdd} {t1+18e-9} {vdd} {t1+18.5e-9} {vdd} {t1+19e-9} {vdd} {t1+19.5e-9} {vdd}
+ {t1+20e-9} {vdd} {t1+20.5e-9} {vdd} {t1+21e-9} {vdd} {t1+21.5e-9} {vdd} {t1+22e-9} {vdd}
+ {t1+22.5e-9} {vdd} {t1+23e-9} {vdd} {t1+23.5e-9} {vdd} {t1+24e-9} {vdd} {t1+24.5e-9} {vdd}
+ {t1+25e-9} {vdd} {t1+25.5e-9} {vdd} {t1+26e-9} {vdd} {t1+26.5e-9} {vdd} {t1+27e-9} {vdd}
+ {t1+27.5e-9} {vdd} {t1+28e-9} {vdd} {t1+28.5e-9} {vdd} {t1+29e-9} {vdd} {t1+29.5e-9} {vdd}
+ {t1+30e-9} {vdd} {t1+30.5e-9} {vdd} {t1+31e-9} {vdd} {t1+31.5e-9} {vdd} {t1+32e-9} {vdd}
+ {t1+32.5e-9} {vdd} {t1+33e-9} {vdd} {t1+33.5e-9} {vdd} {t1+34e-9} {vdd} {t1+34.5e-9} {vdd}
+ {t1+35e-9} {vdd} {t1+35.5e-9} {vdd} {t1+36e-9} {vdd} {t1+36.5e-9} {vdd} {t1+37e-9} {vdd}
+ {t1+37.5e-9} {vdd} {t1+38e-9} {vdd} {t1+38.5e-9} {vdd} {t1+39e-9} {vdd} {t1+39.5e-9} {vdd}
+ {t1+40e-9} {vdd})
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
save vref ready
tran 1n $&tend
let half = vddv/2
let tf0 = tend - 1u
meas tran vfin avg v(vref) from=$&tf0 to=$&tend
* READY 10 ns before the end: $&tend prints with 7 digits, which can fall past the last point
let tr0 = tend - 10n
meas tran rdyend find v(ready) at=$&tr0
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=1 from=$&t1
let t_settle = (tlast - t1)*1e6
let t_ready = (tready - t1)*1e6
let margin = t_ready - t_settle
echo "vref_v = $&vfin"
if (vfin gt 0.5) & (vfin lt 0.7) & (rdyend gt half)
  echo "t_settle_us = $&t_settle"
  echo "t_ready_us = $&t_ready"
  echo "ready_margin_us = $&margin"
else
  echo "rewake: final VREF $&vfin V or READY $&rdyend V off the working state: figures refused"
end
.endc
.end
