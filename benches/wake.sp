* wake: wake-up from power-down. EN low for 1 us (nodes discharged, bench clock running), then
* EN high; 10 pF cap_cmim next-stage load on VREF. Final = mean VREF over the last 1 us.
*   t_settle_us    EN rise to the last exit of VREF from final +- 1 mV
*   t_ready_us     EN rise to READY (VDD/2)
*   ready_margin_us  t_ready - t_settle (READY never precedes the settled output)
*   vout_peak_v    highest VREF during the wake-up (DR-9: the output PMOS comes up off)
* vos (V) shifts the threshold of the OTA's INP device: the +-3 sigma offset runs of the
* design review (start-up must not let go into the false state). Figures are refused when
* the final VREF is out of 0.5..0.7 V or READY is not high at the end.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param vos=0
.csparam vos={vos}
.param t0=1u
.csparam t0={t0}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
* bench clock: 4 MHz at VDD swing, 1 ns edges. The repeated PWL puts time points every 0.25 ns
* through the 7 ns after each edge, and the EN source every 0.5 ns through the 40 ns after each
* of its edges: the kit's flops stop on 'timestep too small' or miscount when such an event is
* crossed in coarse steps (docs/failures.md, F9)
VEN en 0 PWL(0 0 {t0} 0 {t0+0.25e-9} {0.25*vdd} {t0+0.5e-9} {0.5*vdd} {t0+0.75e-9} {0.75*vdd} {t0+1e-9} {vdd}
+ {t0+1.5e-9} {vdd} {t0+2e-9} {vdd} {t0+2.5e-9} {vdd} {t0+3e-9} {vdd} {t0+3.5e-9} {vdd} {t0+4e-9} {vdd}
+ {t0+4.5e-9} {vdd} {t0+5e-9} {vdd} {t0+5.5e-9} {vdd} {t0+6e-9} {vdd} {t0+6.5e-9} {vdd} {t0+7e-9} {vdd}
+ {t0+7.5e-9} {vdd} {t0+8e-9} {vdd} {t0+8.5e-9} {vdd} {t0+9e-9} {vdd} {t0+9.5e-9} {vdd}
+ {t0+10e-9} {vdd} {t0+10.5e-9} {vdd} {t0+11e-9} {vdd} {t0+11.5e-9} {vdd} {t0+12e-9} {vdd}
+ {t0+12.5e-9} {vdd} {t0+13e-9} {vdd} {t0+13.5e-9} {vdd} {t0+14e-9} {vdd} {t0+14.5e-9} {vdd}
+ {t0+15e-9} {vdd} {t0+15.5e-9} {vdd} {t0+16e-9} {vdd} {t0+16.5e-9} {vdd} {t0+17e-9} {vdd}
+ {t0+17.5e-9} {vdd} {t0+18e-9} {vdd} {t0+18.5e-9} {vdd} {t0+19e-9} {vdd} {t0+19.5e-9} {vdd}
+ {t0+20e-9} {vdd} {t0+20.5e-9} {vdd} {t0+21e-9} {vdd} {t0+21.5e-9} {vdd} {t0+22e-9} {vdd}
+ {t0+22.5e-9} {vdd} {t0+23e-9} {vdd} {t0+23.5e-9} {vdd} {t0+24e-9} {vdd} {t0+24.5e-9} {vdd}
+ {t0+25e-9} {vdd} {t0+25.5e-9} {vdd} {t0+26e-9} {vdd} {t0+26.5e-9} {vdd} {t0+27e-9} {vdd}
+ {t0+27.5e-9} {vdd} {t0+28e-9} {vdd} {t0+28.5e-9} {vdd} {t0+29e-9} {vdd} {t0+29.5e-9} {vdd}
+ {t0+30e-9} {vdd} {t0+30.5e-9} {vdd} {t0+31e-9} {vdd} {t0+31.5e-9} {vdd} {t0+32e-9} {vdd}
+ {t0+32.5e-9} {vdd} {t0+33e-9} {vdd} {t0+33.5e-9} {vdd} {t0+34e-9} {vdd} {t0+34.5e-9} {vdd}
+ {t0+35e-9} {vdd} {t0+35.5e-9} {vdd} {t0+36e-9} {vdd} {t0+36.5e-9} {vdd} {t0+37e-9} {vdd}
+ {t0+37.5e-9} {vdd} {t0+38e-9} {vdd} {t0+38.5e-9} {vdd} {t0+39e-9} {vdd} {t0+39.5e-9} {vdd}
+ {t0+40e-9} {vdd})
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
if vos ne 0
  alter @n.xdut.x1.xota.xm1.nsg13_lv_pmos[delvto] = $&vos
end
save vref ready
tran 1n 20u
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
