* Inigap power-down current from power-up, never woken, sequencer on transistors
* Power-down current from power-up, the macro never woken. EN low throughout, bench clock
* (4 MHz, VDD swing) running, from the power-down operating point; 10 pF cap_cmim load. The
* supply bench measures the sleep after a wake-up; this one the sleep a system sees before its
* first enable, in 3 us instead of 20.
.include spice/inigap.spice
.param cload=10p
.param wcl={sqrt(cload/4/1.5e-3)}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
* EN held low and the bench clock (4 MHz) from pulse sources with 1 ns edges through 1 kOhm, the
* output resistance of a small on-chip driver, as in the supply bench
VENS ens 0 0
REN ens en 1k
VCKS cks 0 PULSE(0 {vdd} 0.1u 1n 1n 124n 250n)
RCK cks clk 1k
XDUT vdd 0 en clk vref ready inigap
XL1 vref 0 cap_cmim w={wcl} l={wcl}
XL2 vref 0 cap_cmim w={wcl} l={wcl}
XL3 vref 0 cap_cmim w={wcl} l={wcl}
XL4 vref 0 cap_cmim w={wcl} l={wcl}
* the power-down state as the first guess (as in the supply bench): switched rails, the
* sequencer's reset and its rail at VSS, ENB at VDD
.nodeset v(xdut.x1.vdda)=0 v(xdut.x1.vddb)=0 v(xdut.vddd)=0 v(xdut.x1.enb)={vdd} v(xdut.rst_n)=0
.nodeset v(xdut.x1.xpwr.sx)={vdd} v(xdut.x1.xpwr.rr)=0
* the supply bench's settings (F9, F14): backward Euler, a 3 ns longest step, a 2 fF and 1 TOhm
* floor at every node
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 cshunt=2e-15 rshunt=1e12
.control
* figures:
*   idd_boot_na  mean VDD current over 1..3 us (eight clock periods), refused when VREF is above
*                10 mV or READY above VDD/2 there (the macro is not asleep)
save vref ready vdd#branch
tran 1n 3u 0 3n
let half = vddv/2
meas tran ipd avg vdd#branch from=1u to=3u
meas tran vrmax max v(vref) from=1u to=3u
meas tran rdymax max v(ready) from=1u to=3u
let idd_boot = -ipd*1e9
echo "vref_v = $&vrmax"
if (vrmax lt 10m) & (rdymax lt half)
  echo "idd_boot_na = $&idd_boot"
else
  echo "sleep: VREF up to $&vrmax V or READY up to $&rdymax V while EN is low: idd_boot_na refused"
end
.endc
.end
