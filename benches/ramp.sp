* ramp: start-up under a supply ramp from 0 V over {tramp}, EN tied high (to VDD), bench clock
* running at VDD swing, from a discharged state. Final = mean VREF over the last 1 us.
*   vref_v           VREF 20 us after the ramp ends
*   ready_margin_us  READY rise less the last exit of VREF from final +- 1 mV; vref_v is
*                    refused when it is negative (READY before the settled output) or when
*                    READY never rises (design review DR-8, second review case 3)
* vos (V) shifts the threshold of the OTA's INP device (the +-3 sigma offset runs).
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.param tramp=100u
.param vos=0
.csparam vos={vos}
.csparam tramp={tramp}
.csparam vddv={vdd}
.param tend={tramp+20u}
VDD vdd 0 PWL(0 0 {tramp} {vdd})
* the clock's swing follows the rising supply
VCK ck 0 PULSE(0 1 0.1u 1n 1n 124n 250n)
BCLK clk 0 V = v(vdd)*v(ck)
XDUT vdd 0 vdd clk vref ready inigap
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
.options method=gear reltol=1e-4
.control
if vos ne 0
  alter @n.xdut.x1.xota.xm1.nsg13_lv_pmos[delvto] = $&vos
end
save vref ready vdd
let tstop = tramp + 20u
tran 5n $&tstop
let half = vddv/2
let tf0 = tstop - 1u
meas tran vfin avg v(vref) from=$&tf0 to=$&tstop
let err = abs(v(vref) - vfin)
meas tran tlast when err=1m cross=last
meas tran tready when v(ready)=$&half rise=1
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
