Second review of the plan: cases that held
==========================================

Four cases came from a second reading of the plan and the specification, with nothing
simulated. Each held for the plan as it then stood. Below, each is put briefly in the
project's own words, with what the design now does about it and the row that shows it; the
review table (docs/review.md) carries the latest figures and the runs that made them.

1. A short sleep left the sequencer's state behind
--------------------------------------------------

Held. The plan discharged VOUT but not the sequencer's rail, and released the sequencer's reset
only from the detector. After a short sleep the flops could keep PRE_DONE and READY_I, so READY
would rise with EN while VREF was still low, and the buffer would get no boost.

Now: RST_N is EN and supply-good, so it falls with EN at once and clears the flops
asynchronously; header D opens and a pull-down empties VDDD while EN is low. The rewake bench
wakes the macro, puts it to sleep for 100 ns (typical and the two cold corners, where the rail
leaks least) or 1 and 10 us (typical), wakes it again and judges the second wake-up (rows rewake_order, rewake_time, rewake_order_long). Sleeps
of 1 ms were not simulated: see docs/review.md.

2. A start-up that lets go on VA cannot tell the working state from the false one
-----------------------------------------------------------------------------------

Held. In the false state VA equals VB with the DTMOSTs nearly off, and a working VA runs from
about 0.43 V cold to 0.17 V hot, so no threshold on VA separates the two states at every corner
once the OTA's offset is counted.

Now: the start-up senses VBG, which is about 0.6 V when the core works at any temperature and
well below it in the false state. The wake and ramp benches take a shift of the OTA input
device's threshold (+-1.5 mV, about 3 sigma of the pair) and run it at ss_cold and fs_cold
(rows wake_vos and ramp_vos).

3. On a slow supply ramp READY could rise before the core regulates
--------------------------------------------------------------------

Held. A detector that releases when the logic rail is up (about 0.7 V) lets READY follow while
VDD is still far below what the VBG branch and the OTA need, and the ramp row judged only the
final VREF.

Now: the supply-good detector sits on VDDA (powered only while EN is high) and compares VDDA
with a replica of the OTA's tightest path (DTMOST, input pair, tail), so its threshold follows
what the core needs. The ramp bench refuses vref_v when READY rises before VREF has settled
(rows ramp_start and ramp_order), and a brown-out mode of the same bench drops the supply with
READY set and judges the return (rows brownout_order and brownout_vref, and the planted fault
that removes the detector). On ramps of 1 us READY now waits for the settled output at every
corner; on ramps of 100 us it still rises while VREF is following the rising supply by more than
1 mV (docs/failures.md, F11), so the case stays open on the pending list.

4. With too little VA the DTMOST pair stops being PTAT when hot
---------------------------------------------------------------

Held as a budget rule. The pair's difference loses UT ln(1 + 7 exp(-VA/UT)) once VA nears a
few UT, which at 125 C and fast PMOS would use up most of the TC budget.

Now: the core was sized to a VA floor: 0.336 V at 27 C typical, and 0.255 V at 125 C at ff
(dtmost bench), above the 0.20 V floor; the row va_floor keeps it at every corner, and the
junction bench prints the junction's share of the drain current.
