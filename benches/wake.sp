* Inigap wake-up from power-down, sequencer co-simulated
* The macro (inigap_cs: the sequencer's RTL in Icarus through d_cosim, kit cells on VDDD at its
* pins) wakes from power-down into 10 pF; the body is benches/wake.inc. vos (V) is an offset
* source in series with the OTA's INP: the +-3 sigma offset runs of the design review (the
* start-up must not let go into the false state).
XDUT vdd 0 en clk vref ready xbad inigap_cs vos={vos}
* Gear of order 2 and a 20 ns longest step: with no flop on transistors no clock edge needs the
* 3 ns step of F9; backward Euler (maxord=1) with d_cosim writes past an array of ngspice's
* (valgrind) and can crash it (doc/failures.md, F21)
.param tmax=20n
.options method=gear reltol=1e-4 abstol=1e-11 cshunt=2e-15 rshunt=1e12
.include benches/wake.inc
.end
