* Inigap wake-up from power-down, sequencer on transistors (the co-simulated wake's twin)
* The same wake-up as the wake bench with the sequencer's standard-cell netlist (spice/wake_seq)
* on transistors in place of its RTL, at typical: it keeps the generated netlist simulated and
* checks that the co-simulated run prints the same figures. The body is benches/wake.inc.
XDUT vdd 0 en clk vref ready inigap_vos vos={vos}
* a transistor sequencer has no unknown state to flag: XBAD held at 0
VXB xbad 0 0
* Gear of order 2 and a 2 ns longest step: the kit's flops need a short step at their clock
* edges, and with 3 ns the run stopped where RST_N rose while CLK was high (doc/failures.md, F9);
* a 2 fF floor of wiring capacitance and a 1 TOhm floor at every node (F9, F14); the order as in
* the co-simulated wake, so only the sequencer differs
.param tmax=2n
.options method=gear reltol=1e-4 abstol=1e-11 cshunt=2e-15 rshunt=1e12
.include benches/wake.inc
.end
