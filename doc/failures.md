# Design failures

Each failure met while building the macro, with its cause and its fix. Figures name the run that
showed them (`signoff sim signoff/inigap.toml BENCH --corner CORNER`, or a scratch deck of the
block named, run with the kit's models at tt).

## F1. Start-up kick drove VBG to 1.0 V and rang into a second kick
- Seen: core alone (dtm_core, res_array, err_ota, startup), VDDA stepped to 1.2 V at tt: the
  NMOS follower lifted VC to 0.63 V at once; the driver then ran tens of uA, VBG rose to 1.0 V,
  the OTA slewed VC down to 0.24 V (below its working 0.35 V), VBG fell to 0.27 V and the
  start-up kicked again. Settled 4.7 us after VDDA.
- Cause: the kick had no current limit, so VC passed its working level long before VBG (the
  sense) could react.
- Fix: a long PMOS limits the follower's current to a few uA, so VC climbs on Cc at about
  0.3 V/us and reaches its working level as VBG crosses the sense threshold. Same run: one
  kick, VBG peak 0.87 V, settled 3.4 us after VDDA.

## F2. The plain 5T OTA had 35 dB of gain; its offset moved with temperature
- Seen: loop_core-style break in the core deck at tt: OTA gain 35 dB, loop gain 36 dB; VA - VB
  moved from -0.8 mV at -40 C to -2.7 mV at 120 C, which reached Vref through R3/R1 and R3/R2 as
  TC (box 111 to 158 ppm/C while R2/R1 was tuned).
- Cause: the long NMOS load still had gds about 0.2 uS at 0.35 V VDS in this kit's model, and the
  load pair's VDS mismatch (diode side against VC) divided by that low gain is the offset.
- Fix: a wide-swing NMOS cascode on the load (VNC from one IBP copy into a long NMOS diode). OTA
  gain 47 dB; VA - VB 0.1 to 0.6 mV over -40..125 C; loop_core at tt: 46 dB, PM 76 deg.

## F3. A strong driver pushed VC out of the OTA's range hot
- Seen: driver W/L 4/1 (for more loop gain): VC fell to 0.15 V at 125 C, the OTA's load went
  triode, VA - VB grew to -8.6 mV and Vref rose 20 mV hot (box TC 545 ppm/C), and the loop's PM
  fell to 19 deg.
- Cause: a weak-inversion driver's VGS is low and falls about 1 mV/K; the 5T output cannot go
  below its load's saturation voltage.
- Fix: driver W/L 1/2 (VC 0.35 V at 27 C, 0.29 V at 125 C).

## F4. Core loop phase margin 19 deg: the mirror gate was the second pole
- Seen: core deck loop break at tt, Cc 5 pF: extra phase lag of 107 deg at 1 MHz.
- Cause: mirror units W/L 2/10 (for matching) hung about 1 pF of gate on VG, whose resistance is
  1/gm of the reference diode: a pole near 1 MHz; the 2.8/10 boost source added more.
- Fix: mirror units 1.5/3 (4.5 um^2, sigma(VT) about 1 mV), the bias and boost copies on the
  same L, Cc 8 pF. loop_core at tt: UGF 363 kHz, PM 76 deg.

## F5. DC benches found the sequencer in a random state
- Seen: op bench at tt: PRE high and READY low in the operating point (the buffer boosted,
  39 uA); .nodeset on the flops' latch nodes was lost in the dynamic gmin stepping.
- Cause: with no clock the flops are bistable; an operating point may land in either state.
- Fix: the top puts the sequencer outside inigap_brk; the .op, .dc and .ac benches drive
  PRE_DONE and READY_I at VDD as the settled sequencer holds them (loop_buf drives them low for
  its boosted runs), and the transient benches run the sequencer's cells.

## F6. ngspice control lines with '<' and '>' were taken as redirections
- Seen: op bench: `let ok = (vbg > 0.5) & (vbg < 0.7)` wrote a file and left ok undefined.
- Fix: the comparison words gt, lt, ge, le, eq in every bench.

## F7. Temperature curvature of the DTMOST (open)
- Seen: dtmost bench at all five corners: VA bows 6.3 to 6.5 mV above the chord of its ends at
  41 C, whatever the unit's size or current density (scratch sweeps of seven geometries gave 5.6
  to 6.6 mV); Vref inherits it times R3/R2 (1.35): temp at tt gives 78 to 91 ppm/C over 1.32 to
  1.08 V. The 100 ppm/C row is met at tt; the 40 ppm/C stretch row is not.
- Cause: the curvature is the device's (not a T ln T term of its current: the core's PTAT bias
  did not change it).
- Fix: not yet. A curvature-correction current (a third DTMOST at the core's near-constant
  current, against Q1's PTAT one) is the next issue's; a resistor of another TC was rejected
  (rhigh moves 25% over the corners and would move Vref by 5%).
- The tc row at the corners (corners issue, three attempts; temp bench, signoff sim, extracted
  core): the box TC differs by corner because VA's first-order slope and the DTMOST's moderate
  inversion (its step is 1.4 to 2 times UT ln 8, not UT ln 8) move with process. (1) Higher core
  loop gain by the driver (F12's attempts 1 and 2): tt rose to 116 to 123 ppm/C. (2) The
  core-loop change (5u/10u mirror, RZ): tt 85.3 to 97.6, sf_hot 132.9 to 140.6, ss_cold 105 to
  112, ff_hot 103 to 106, fs_cold 107 to 113 ppm/C; its tt pass rests partly on the OTA's offset
  drift (F17). (3) R2/R1 retuned (R1 23 units; R2 32, 33, 34): R2 = 32 gave tt 100.7 to 114.1
  and sf_hot 152 to 160; R2 = 33 as in (2); R2 = 34 gave tt 87.4 to 87.8, ss_cold 92.2 to 97.2
  (met), sf_hot 118.1 to 125.9, ff_hot 117.0 to 121.0, fs_cold 122.5 to 126.8. Kept: R2 = 34
  with R3 45.5 units (Vref back to 0.600 V at tt); tc stays on signoff/pending at 126.4 ppm/C
  (fs_cold). A curvature term and a core whose slope moves less with process (F8's attempts 2
  and 3) are the next core issue's.

## F8. DTMOST spread over the process corners (DR-6, open; three attempts)
- Seen: dtmost bench, VA at 27 C and Q1's current: tt 0.3365 V, ss 0.3754, ff 0.2959, sf 0.3162,
  fs 0.3559 (-41 to +39 mV). Vref at 27 C, 1.2 V (op bench, commit 0938e20): tt 0.5996 V, ss
  0.6414 (+41.8 mV), ff 0.5574 (-42.2), sf 0.5610 (-38.6), fs 0.6394 (+39.8).
- The term that the corners issue called "NMOS" is the resistor corner. In scratch runs of the op
  bench with the kit's lv MOS parameters mixed by hand (NMOS of one corner, PMOS of another, the
  model file unchanged, resistors typical) Vref moved 0.13 mV between NMOS ss, tt and ff, and
  0.6526 V at PMOS ss against 0.6414 V in the ss_cold corner, which also takes rppd wcs. The
  corners pair slow MOS with high rppd (ss and sf take wcs, ff and fs bcs): a higher rppd lowers
  the core's current and with it VA (about -11 mV in Vref for wcs, +13 mV for bcs). The kit's
  skewed corners also move each MOS type half as far as ss and ff do (sf's PMOS dphibo is 1.070,
  midway between tt's 0.905 and ff's 1.235), so the DTMOST's own step is about +-1 at ss and ff
  and -+0.5 at sf and fs, while the resistor step is +-1 at all four.
- Bound (doc/design_review.rst, "Vref's process spread"): with a the DTMOST's share and b the
  resistor's, the four outer corners give a + b (ss), -a - b (ff), -a/2 + b (sf) and a/2 - b (fs);
  the widest is smallest at b = -a/4, where it is 0.75 a. Today a is about 54 mV (VA's step times
  R3/R2 = 1.35) and b about -12 mV, close to that optimum: +-41 mV, against +-30 mV allowed.
  Meeting 0.570 to 0.630 V needs a at most 40 mV (32 with margin), that is a CTAT term whose
  process step is at most about 5% of its 0 K value, where the lv DTMOST's is 9% (VA0 about
  0.44 V +-0.04 V).
- Attempt 1, the core's current level (scratch: every rppd unit of res_array at half and twice
  its length, op bench at the five corners, 27 C, 1.2 V, Vref not re-trimmed): twice the current
  gives tt 0.7041 V, ss +5.0%, ff -5.0%, sf -6.4%, fs +5.9%; half the current gives tt 0.5319 V,
  ss +8.3%, ff -8.6%, sf -6.5%, fs +6.5% (today: +7.0, -7.0, -6.4, +6.6%). The current density
  moves the balance between a and b (a deeper moderate inversion at twice the current raises b)
  but not below 0.75 a: at best 6.4%, against 5%. Not kept.
- Attempt 2, a junction (pnpMPA, diode-connected) in place of the DTMOSTs (scratch deck, 0.25 uA):
  VBE 0.701 V at 27 C, 0.815 V at -40 C (hbt wcs) and 0.816 V (typ): its process step is about
  1 mV, so a VBE Banba would meet the row. But at ss_cold (1.08 V, -40 C, header A about 9 mV)
  it leaves 0.256 V for the A and B branches' mirror and cascode (the budget asks 0.25 V), and the
  PMOS-input OTA needs about 1.37 V above VSS with its inputs at 0.815 V: a VBE core needs an
  NMOS-input OTA and a new headroom plan, an architecture change for a later issue. Not built.
- Attempt 3, a thick-oxide DTMOST (sg13_hv_pmos, W/L 4/4, the dtmost bench at five corners):
  VA 0.4959 V at 27 C, -0.621 mV/K, so VA0 0.682 V; its step over the corners is 0.648 to
  0.720 V, +-5.3% of VA0 (the lv unit's +-9%), and its bow 6.7 to 10.6 mV (1.2% of VA0 at tt,
  against 1.4%). With b = -a/4 that predicts about +-4% in Vref, inside the row, but VA at
  ss_cold is about 0.57 V, so the PMOS-input OTA (VSG near 0.5 V cold plus its tail's 0.1 V)
  needs about 1.17 V: again an NMOS-input OTA is needed. Not built in this issue: it changes the
  core, the OTA and the layout of both; the next core issue's first candidate.
- Result: the vref row stays on signoff/pending with the best figure (0.5574 to 0.6414 V at
  27 C); the resistor-ratio trim that the specification names as later work is the product's
  answer until a core of lower spread is built.

## F9. Transients with the sequencer on transistors stopped on 'timestep too small'
- Seen: wake, ramp and rewake benches: ngspice stopped with 'Timestep too small ... trouble
  with node xdut.x1.xpwr.enb0' as the flops left reset (RST_N rising, about 0.45 us after EN,
  or as the supply came back after a brown-out), and with a maximum step of 10 ns also at some
  clock edges. In the CI run of 2026-12-25 (gear of order 2) eight transient runs stopped: the
  100 us ramps at tt, ff_hot and sf_hot, the 1 us ramp at ss_cold, the rewake after 10 us and
  both brown-outs. The named node is not the cause: enb0 sits still at 0 V through the event,
  and the same node is named for every stop.
- Runs that isolate it (pwr_hdr and the sequencer alone, a load resistor on VDDA, 1.2 V, tt,
  scratch decks): the stop stayed with any of reltol 1e-3 to 5e-3, abstol 1e-10 to 1e-12,
  vntol 1e-4 to 1e-6, chgtol, rshunt, cshunt 1 to 5 fF, itl4 = 100, pivrel, trtol 1 or 20, KLU
  or Sparse, a 10 fF capacitor on enb0, an ideal 1.94 pF decap on VDDD or none, a 50 or 500
  Ohm resistor in place of header D, an lv RST_N driver or an lv buffer on VDDD, ideal
  resistors for the rppd devices, the tie cell replaced, or half the flops moved to the ideal
  supply; trap integration stopped too. It went away when all flops sat on the ideal supply, or
  when an ideal source drove their RESET_B: it needs the solved VDDD rail and the driven RST_N
  together. A smooth (tanh) clock with no breakpoints stopped sooner.
- First fix (commit 7998687): gear integration of order 1 (backward Euler, maxord=1), reltol
  1e-4, abstol 1e-11, a 1 ns longest step and time points every 0.25 ns through each clock
  edge (every 0.5 ns to 16 ns after it in the ramp bench). The runs went through, but the dense
  time points made each step cost five: a 100 us ramp took about 40 minutes at tt, and the
  whole CI 101 minutes (review item RV-1).
- Causes found since (scratch decks of the wake, supply and ramp benches, 2026-12-25 and -26):
  the stops sat at clock edges. With a longest step of 10 ns the run always stopped at an edge;
  at ss_cold it stopped 5 ns after an edge because the thick-oxide CLKG driver gave a 5 ns edge
  into the flops; the brown-out at tt stopped at 4.85 us until every node had a floor of
  capacitance to ground; and the supply bench at fs_cold stopped with a 1 fF floor at the first
  clock edge after RST_N rose (time 1.60038 us: 2 fF, 5 fF, abstol 1e-12, a 1 ns longest step
  and maxord 2 each went past that edge; 2 fF and 5 fF ran the whole bench, in 318 and 441 s).
- Fix now: the sequencer's clock is gated (it runs only while RST_N is high and READY_I low) and
  driven by a thin-oxide inverter on VDDD; the benches' CLK and EN come from plain pulse
  sources through 1 kOhm; backward Euler with reltol 1e-4, abstol 1e-11, a 3 ns longest step
  and 2 fF from every node to ground (cshunt, a floor of wiring capacitance), and no dense time
  points. The wake-up at tt took 229 s (was about 9 minutes) with the same figures (t_settle
  6.29 us, t_ready 8.85 us), and a 100 us ramp at tt 421 s (was about 40 minutes). The cause
  inside the models is still not known, so each new corner or bench may meet it again: a stop
  is a failed run, never a pass.
- Also kept: the flops' release follows the supply-good detector's snap by about 0.1 us (an RC
  and two inverters between SG and the RST_N gate, which also filters SG glitches), since the
  stop first sat exactly at the snap.
- Again (issue 12): with the canary detector RST_N rises later (about 3.4 us after EN at tt),
  and the wake-up's transistor twin (wake_tr, gear of order 2, 3 ns longest step) stopped at
  3.38 us where RST_N rose while CLK was high and the clock gate started CLKG mid-phase
  (trouble named at enb0 again). Scratch copies of that run went past it with trap, with
  backward Euler and with a 2 ns longest step; the twin now takes 2 ns. The co-simulated
  benches have no flop on transistors and keep their 20 ns step.

## F10. The rewake bench refused every figure
- Seen: the CI run (2026-12-25): rewake at all five corners printed 'READY V off the working
  state' with VREF settled; ngspice said 'find(AT): out of interval'.
- Cause: the final READY sample was measured at $&tend, which ngspice prints with seven digits
  (2.910000e-05), a hair past the transient's last point.
- Fix: READY is sampled 10 ns before the end.

## F11. On a 100 us ramp READY rose before VREF had settled
- Seen: the CI run (2026-12-25), ramp bench at fs_cold (1.32 V, -40 C), ramp of 100 us: READY
  at 84.1 us, VREF within 1 mV of its final value only from 100.4 us: ready_margin -16.3 us,
  and vref_v refused. At ss_cold (1.08 V) the same ramp gave +2.97 us.
- Cause: the supply-good detector releases at 0.949 V at fs_cold, and the count runs out while
  the supply is still rising towards 1.32 V; VREF follows the supply by about 1 mV over that
  rise (the op bench: 0.6386 V at 1.08 V, 0.6397 V at 1.32 V), so it is not within 1 mV of its
  final value until the ramp ends.
- Seen again: the CI run of commit 7998687 (N_READY = 32), 100 us ramps: ready_margin -20.8 us
  at tt (READY at 79.9 us), -33.5 us at sf_hot and -47.1 us at ff_hot (READY at 53.6 us). At
  the hot corners the detector's threshold is low (0.553 V of VDDA at ff_hot, 0.596 V at
  sf_hot), so the sequencer starts counting while the supply is far from its final value: the
  replica follows the OTA's headroom, which is small when hot, but not the line regulation.
- Cause, found since (scratch decks at tt: the settled macro with VDD ramped from 1.0 to 1.2 V
  at 12 mV/us, and DC sweeps of VDD): while the supply rises VREF sits about +5.8 mV above its
  settled value, +4.6 mV of it from the buffer (its 6 pF Miller capacitor needs C dVDD/dt,
  about 72 nA, through the first stage) and +1.1 to 1.9 mV from the core (the OTA's 8 pF must
  follow VC, which moves with the driver's VDS). That error goes within 1 us of the ramp's end
  at every corner, so no threshold on the supply's level can order READY after VREF on a 100 us
  ramp. The level matters as well: at tt VREF is 0.51 mV low at 1.08 V and 1.14 mV low at
  1.0 V against 1.2 V. An independent review of a proposal that only raised the detector's
  threshold and flattened the line regulation computed margins of -12 to -30 us with it
  (doc/design_review.rst, AR-1).
- Fix: a slope term in the supply-good detector (pwr_hdr): SG is held low while VDD rises faster
  than I/C, until READY_I is set, so RST_N is released only after the supply has stopped
  rising. The change was reviewed before it was built (doc/design_review.rst, SL rows). First
  sizing (sense pair W/L 0.5, sink from the detector's own reference): a scratch run of the ramp
  bench at tt gave READY 2.57 us after VREF settled on a 100 us ramp, but at sf_hot the hold
  lasted 36 us after a 1 us ramp (the reference falls 2.5 times from fs_cold to sf_hot, and the
  small sense diode left weak inversion), and READY came 0.4 us before the bench's window
  closed (SL-2). Now: sense pair W/L 4, 16 um^2 each; the sink mostly a copy of the core's
  current (IBP); S_th 4.1 to 4.7 mV/us (pwr_hdr alone, before a
  standing 1 nA through the sense diode was added for the operating point, F14). The ramp bench runs 35 us past the
  ramp, takes READY's first rise, and refuses vref_v when VREF is not yet within 1 mV of its
  final value 20 us after the ramp. CI-B: ramp_order 1.74 to 3.02 us at every corner on 1 and
  100 us ramps (tt 2.56 us), READY 14.1 to 24.1 us after a 1 us ramp and 11.1 to 18.1 us after a
  100 us ramp. Ramps slower than about 250 to 320 us to full supply are still timed by the level
  detector alone, whose threshold is under the regulating supply when hot (RV-9): the corners
  issue's.

## F12. The error OTA's output sat below its load's range at ff_hot (open)
- Seen: the CI run (2026-12-25): op.m_ota_out_lo_v -3 to -13 mV at ff_hot (27 C, 1.08 to
  1.32 V); the core loop's DC gain fell to 21.7 dB there (loop_core) and psrr to 34.0 dB.
- Cause: at fast NMOS and high temperature the NMOS driver needs less gate voltage, so VC (the
  OTA's output) falls under the cascoded load's floor and the output cascode leaves saturation.
- Tried: driver L from 2 to 4 um. ota_out +32.5 mV and psrr 41.9 dB at ff_hot (signoff sim op,
  psrr at ff_hot), but the TC at tt rose from 85 to 120 ppm/C at 1.2 V (a second CI run,
  2026-12-25, and signoff sim temp at tt with L = 2 and 4 um side by side); L = 3 um gave
  ota_out +11 mV and psrr 39.1 dB at ff_hot and 106 to 112 ppm/C at tt. Reverted to 2 um: the
  cause of the TC's dependence on the driver is not yet found.
- Fix: not yet (the OTA load's bias at the corners is the next issue's).
- Attempts in the corners issue (core-loop work of 2026-12-26, extracted dtm_core, err_ota and
  res_array, signoff sim at the five corners), each against the psrr row (40 dB at 1 kHz) and
  ota_out: (1) driver 1u/4u: core loop gain 29.7 dB at ff_hot, psrr 41.8 to 42.3 dB at ff_hot,
  ss_cold and sf_hot, but tc 118 to 123 ppm/C at tt and 157 to 162 at sf_hot; (2) driver
  2.4u/10u (the load's current density, so VC tracks nc1): psrr 42.1 dB at ff_hot, tc 116 to
  120 at tt, 153 to 157 at sf_hot; (3) a strong-inversion load 2u/20u with a 2.4u/20u driver and
  2u/2u cascodes: the loop gain at 125 C fell to 17 dB at ff_hot and sf_hot, psrr 27 to 31 dB
  (the pair's VSD 0.15 V, the cascode's VDS 0.08 V). Why they fall short: at 125 C VA falls to
  0.26 V and the OTA's stack (pair VSD, cascode VDS, load VDS) has no room; every gain gained at
  the output cost the TC (the tt pass rests partly on the OTA's systematic offset drifting about
  +0.2 mV over temperature, F17). Kept: the 27 C figure improved with the larger load (ota_out
  -3.8 mV at ff_hot, 1.32 V; psrr 35.5 dB at ff_hot). At the crossings (doc/design_review.rst)
  psrr is 33.8 dB slow and hot (ss, 125 C, 1.08 V) and 34.2 to 34.4 dB fast and hot. The way out
  is an OTA whose output level and the resistor ratio are designed together (with the
  NMOS-input OTA that F8's attempts 2 and 3 ask for): the next core issue's.

## F13. READY later than 10 us at ss_cold
- Seen: the CI run (2026-12-25): wake.t_ready_us 10.61 at ss_cold and 10.11 at sf_hot (tt
  9.85), with ready_margin 2.75 to 4.04 us at every corner.
- Cause: N_READY = 36 had been set from the typical count; cold, the supply-good detector
  releases about three clock cycles later.
- Fix: N_READY = 32 (the sequencer has nine flops now). Header A also went from 60 to 72 um
  (hdr_a_drop was 10.7 mV at fs_cold, 1.08 V; now 8.9 mV, signoff sim op at fs_cold).

## F14. Operating points only from ngspice's transient fallback, and that fallback stopped
- Seen: the CI run of commit 984c3df (2026-12-25): loop_buf at ss_cold with 20 pF stopped with
  'Transient op failed, timestep too small' (its gmin and source stepping had failed first), so
  pm_buf had no figure there and the planted fault rv10_buf_cc_tenth could not be judged;
  signoff noted temp, supply, wake, psrr, loop_core, loop_buf and rewake as converged only by
  the transient fallback (review item RV-15). Scratch runs of the same decks: at the cold
  corners every loop_buf point fell to the fallback; which extra guess made the stepping
  converge changed from one node group to the next, so the point was on a knife's edge.
- Fix: the .op, .dc and .ac benches guess the core's and the buffer's inner nodes (VBG, VA,
  VB, VG, IBP, IBN, N1, ND, NZ, relative to VDD) and put 1 TOhm from every node to ground
  (rshunt; 1 pA per volt, VREF moves by under 10 uV at tt); the transient benches guess the
  power-down state (switched rails and RST_N at VSS, ENB at VDD). Scratch runs: all 30
  loop_buf points converged directly; over op, temp, psrr, loop_core and loop_buf at their
  corners (signoff sim, about 100 runs) two fell back with the VBG guess alone and none with the
  full guess (op at tt sample 40, temp at ss_cold 1.2 V, run again alone); the supply bench's
  starting point at ss_cold converged directly.
- Seen again with the slope term (review SL-1, SL-6): its sense diode's node sx had no DC
  current, so the stepping failed again at the cold corners (loop_core at fs_cold lost its
  point), and in the transients the fallback, which ramps the supply, left sx as after a
  power-up (idd_pd at ss_cold 10.2 nA against 0.2 nA).
- Fix: a standing 1 nA through the sense diode while awake (XSLB), guesses for sx and rr in
  every bench, and the 1 TOhm floor in the transients too. CI-C: idd_pd at ss_cold 0.14 nA;
  7 of 130 .op/.ac/.dc points still came from the fallback (loop_buf boosted at ss_cold, op at
  ss_cold 1.08 V, temp at 1.08 V at three corners), none failed; open (RV-15).
- Seen again on the drawn blocks' extraction (commit 0938e20, signoff sim of temp and loop_buf
  at the five corners): the temp bench at ss_cold 1.08 V and loop_buf boosted at ss_cold gave no
  value: Newton, gmin and source stepping failed, and ngspice's transient fallback (100 ns steps
  for 10 us by default) stopped on 'timestep too small'; at ss_cold and fs_cold, 1.08 V and
  -40 C, every point needed the fallback.
- Fix (commit after 5ab01ce): the .op/.dc/.ac benches set the fallback to 10 ns steps for
  10 us (optran 1 1 1 10n 10u 0), and op, psrr, loop_core and loop_buf then run a 20 us
  transient from the point found and refuse their figures when VREF or VBG moves by 0.1 mV or
  more (drift_mv). All 99 runs of op, temp, loop_buf, loop_core and psrr at the five corners
  gave values; 16 used the fallback; the largest drift was 0.04 mV (loop_buf boosted). A
  known-bad case (the fallback alone, cut to 4 us at tt) printed drift_mv 10.5 mV and was
  refused, though its VBG (0.6001 V) and VA - VB passed the older checks. The slope term's
  sense node sx still creeps after the fallback (idd_ua 13.09 to 13.68 uA between 10 and 50 us
  of fallback at ss_cold), which no op row reads (idd_active comes from the supply bench).

## F15. Ending the boost moves VREF whatever the ramp (RV-14, open)
- Seen: wake bench at tt (commit 0938e20): VREF within 1 mV 2.48 us after EN, then a 37 mV
  jump when PRE falls at 4.85 us, settled again at 6.27 us; vout_peak 0.708 V at tt, 0.668 V at
  ss_cold, 0.715 V at fs_cold (limit 0.65 V).
- Cause, two parts: (1) while parked, N1 rises with VDDB and the Miller capacitor lifted OUT to
  0.45 V, which the buffer then pulled back down while VBG was still at 0 V (DR-9); (2) at the
  boost's end N1 must rise by n UT ln 7.5 (about 73 mV), so Cc and N1's own capacitance (about
  7 pF) need about 0.5 pC, which only the idle first stage supplies, at gm1 times the error:
  the error's integral is about (Cc + C_N1) n UT (1 - 1/7.5)/gm1, some 22 mV us, whatever the
  release's shape.
- Attempts (wake bench, scratch harness of the signoff deck; t_settle/t_ready/margin us,
  vout_peak V): a buffer with a slew-only boost and a fast switch edge: tt 6.10/8.85/2.75/0.676,
  ss_cold 6.58/9.10/2.53/0.641 (VBG jumped 22 mV as the switch opened, BOOST decayed slowly and
  unbalanced the slew helper); the same with a level-limited kick and a slow switch edge:
  tt 8.31/8.85/0.54/0.605 (the kick's plateau was too low once the OTA loaded VC, the core took
  4 us to come up); the first buffer with the output held at VSS while parked, a PMOS switch
  with a 1.5 us edge and a charge dummy: tt 7.98/8.85/0.88/0.632, ss_cold 0.669 V (a ramped
  release moved VREF as far, +32 mV, and took 3 us).
- Fix so far (commit 7501af4): part 1 mended: XPO holds OUT at VSS while PARKB is low, so
  VREF rises once with VBG and is within 1 mV 2.3 us (tt, fs_cold) and 3.2 us (ss_cold) after
  EN, before the boost ends; the boost ends early (N_PRE 10, N_READY 24): wake tt 4.77 us,
  ss_cold 4.95, ff_hot 4.71, sf_hot 5.91, fs_cold 4.08 us; vout_peak 0.640 (tt), 0.672
  (ss_cold), 0.650 (ff_hot), 0.605 (sf_hot), 0.659 V (fs_cold). Part 2 is open: a second stage
  whose current never changes, with the boost acting on slew alone, or a start-up that senses
  the mirror current instead of VBG (VBG overshoots to 0.89 to 1.0 V as the kick lifts VC until
  VBG reaches about 0.4 V) are the next candidates.
- Attempt 4 (issue 12, RV-18; branch kick, not kept): the kick bounded by a replica of the
  driver (the sense's pull-up current down a follower replica on a diode-connected copy of the
  driver, so the kick's gate sat near the driver's VGS at 1.45 to 2.8 times the core current),
  and a boost that fades: the boost copy's gate followed VG through a PMOS switch while PRE was
  high and ramped to VDDA over 0.5 us (hot) to 2 us (cold) once PRE fell, from a mirror copy and
  a PMOS pair under VDDA - VBG. Wake bench (co-simulated sequencer, drawn core, earlier detector):
  vout_peak 0.612 / 0.642 / 0.600 / 0.579 / 0.637 V at tt / ss_cold / ff_hot / sf_hot / fs_cold
  (was 0.622 / 0.673 / 0.781 / 0.608 / 0.722 V), met at every corner and still with the canary
  detector. Not kept: its ramp network leaves three nodes (the ramp gate, the ramp node and the
  pair's middle) at VDDA with no current in DC, and with the canary detector the sg_dc bench's
  operating points at fs_cold failed in 7 of 25 mismatch seeds (77 transient fallbacks in 31
  runs, 2 to 5 minutes a run), 14 of 30 with the thin-oxide pull-ups of F24; without the PMOS
  pair 4 of 6 seeds still failed and the wake-up at sf_hot settled after READY (-0.86 us). With
  this start-up the same bench failed 1 of 31 (16 fallbacks). Next: the bound and the fade
  without nodes that DC leaves undefined (a bias path through each, or the fade's ramp from a
  current that also flows in DC).

## F16. Larger mirror units cost the core loop's phase margin (F4 again) and headroom
- Seen (core-loop work, schematic, mismatch over 50 samples at tt, pm_core at fs_cold, 10 pF):
  mirror 3u/12u 1.37% and 39.1 deg; 4u/8u 1.49% and 49.4 deg; 3u/8u with a 3u/15u load 1.34%
  and 46.4 deg; with the pair 14u/5.6u too 1.26% and 40.9 deg. Halving the OTA's tail (a lower
  crossing) gave 52.6 deg but psrr 39.0 to 39.6 dB at ss_cold and sf_hot, tc 101 to 112 ppm/C
  at tt, wake 9.15 us with READY 0.29 us early at tt.
- Cause: the mirror gate VG carries every unit's gate (0.4 pF a 5u/10u unit), and its pole
  moves to the core loop's crossing.
- Fix: a zero resistor RZ in series with the OTA's Cc (reviewed first, RC rows): with RZ the
  same 3u/8u mirror gave 70.9 deg. 3u/12u with RZ ran its mirror in triode (VSD 0.23 V, gm/gds
  2.4: psrr 38.9 dB at ss_cold, op failed at tt 1.08 V); 5u/10u units with XMPC 0.5u/15u (the
  mirror's VSD 0.28 V at tt) were kept: mismatch 1.21% schematic, 0.97% on the drawn blocks
  after the review's fixes.
- Also: XMBST, the boost copy of VG, as 7u/10u (the unit's L) hung 11x the gate on VG and slowed
  the wake at sf_hot to 9.30 us (READY 0.19 us early); it stays 2.1u/3u.

## F17. The TC at tt rested on the OTA's offset drift
- Seen: with the higher-gain OTA of the core-loop change, tc at tt rose from 79 to 92 to 85 to
  98 ppm/C (review RC-7).
- Cause: R2/R1 had been set with the first OTA's systematic offset drifting about +0.2 mV from
  -40 to 125 C (about +1.4 mV on Vref hot, since Vref moves about 7 mV per mV of offset); a
  higher gain drifts less.
- Fix: R2 34 units, R3 45.5 (F7's attempt 3): tt 86.8 to 87.8 ppm/C.

## F18. The zero resistor stepped VC at the start-up kick (RC-1)
- Seen (review of the core-loop change): wake at sf_hot, ready_margin -0.021 us (-0.101 us with
  -1.5 mV of offset); VBG overshot to 0.695 V and was still 12 mV low when PRE fell.
- Cause: the kick's current into VC now meets RZ before Cc, so VC steps by about I_kick x RZ
  (0.1 V) at once, which partly undoes F1's current limit.
- Fix so far: RZ 34 kOhm and READY after 28 counts instead of 24 (1 us later); keeping the
  kick's current out of RZ is open.
- Since (issue 12): a kick bounded by a replica of the driver held VBG's overshoot at ff_hot to
  0.60 V, but was not kept (F15, attempt 4).

## F19. Supply-good lets go below the core's regulation and, under mismatch, never releases (RV-9, SL-13)
- Seen (detector work, sg_dc bench: VDD swept down by .dc with the macro awake, commit 0938e20
  and again on 40150bc): supply-good lets go 148 mV (tt), 413 mV (ff_hot, VREF 211 mV low) and
  344 mV (sf_hot) below the supply at which the core stops regulating, 2 to 35 mV at the cold
  corners; over 30 mismatch seeds it did not release from 1.08 V up in 8 (tt), 14 (ss_cold) and
  15 (fs_cold) on 40150bc (9, 14, 14 on 0938e20). A 42.5 us brown-out bench at ff_hot: READY
  stayed high through a dip to 0.6 V.
- Cause: the level detector compares a replica of VA plus a VSG and a tail, which does not hold
  the mirror and cascode above VBG; its comparator is a 4:3 ratio between small thick-oxide
  mirrors.
- Attempts (scratch copies of pwr_hdr, never committed): a "test stack" (a copy of the VBG
  branch's mirror unit and cascode, with an exact copy of the cascode bias) drained through an
  rppd resistor into VOUT, against a reference stack into VSS, compared by an NMOS pair. (1)
  A 1115 um resistor, hysteresis by current into it: let-go 1.03 to 1.10 V, but the offset on
  VREF was 0.216 V (the IBP copy carries more than I/5), and the bias loop had a zero-current
  state: at ss_cold READY never rose. (2) Positive feedback on the comparator: it never
  released. (3) A latch holding supply-good while the core starts: a second DC state, op at
  ss_cold 1.32 V failed. (4) Hysteresis in the pair: operating points failed. (5) 465 and 510 um
  resistors: margins +5 to +57 mV, but false good readings deeper down (78 to 180 points). (6) A
  guard on VOUT's collapse: no help. (7) A capacitor for the keeper: 16 DC bench runs failed.
  (8) A sink taking the stack's current back out of VOUT: let-go 0.971 to 1.024 V at the five
  corners (+14 to +56 mV of margin, VREF at most 1.34 mV low), but four DC points still failed
  (op at tt 1.08 V, op at sf_hot 1.32 V, psrr at tt, loop_buf at tt 10 pF) and over 30 seeds the
  let-go spread by about 30 mV (-35 to +90 mV of margin).
- Next: hold the test stack's bottom at VOUT with a small NMOS-input follower (no current into
  VREF), larger IBP copies for less spread, and hysteresis the operating point tolerates.
  The rows sg_letgo and sg_release_mc (sg_dc bench) show the failing case at every corner.
- Fix (issue 12, the review's proposal RV-17, reviewed before landing: doc/design_review.rst,
  CD rows): a canary in dtm_core, one more mirror unit and a half-width cascode on VG and VCAS
  (half the VBG branch), sources I/2 into a string of 133 res_array units in pwr_hdr; a lv NMOS
  pair compares the string's tap with VBG through a 2:5 mirror (a built-in offset of n UT ln 2.5)
  and says good while the canary keeps its headroom. The regulating supply is now VREF's 1 mV
  deviation from its value at 1.08 V (RV-22). The tap's setting is F25; the figures are in
  doc/design_review.rst (CD rows) and the README's results.

## F20. The CI run stayed over 45 minutes: the transients' cost is the models' (RV-1, RV-16)
- Seen: CI-D took 63.1 minutes on 8 cores and the landing's run 67.6; the issue asks for 45.
  Single runs on the commit after CI-D (signoff sim, one bench at one corner, 4 to 8 runs side
  by side on this machine, 2026-12-26): a wake-up 790 to 960 s at the five corners (791 s alone,
  on the schematic), the supply bench 844 s, a 1 us ramp 975 s, the brown-out 1168 s, a rewake
  1519 s and a 100 us ramp 1914 s (sf_hot); an operating point 16 s. signoff starts the runs in
  the order of the rows, and the planted faults only after every row, so the 100 us ramps start
  behind the supply and wake runs and the fault phase adds one supply or brown-out run.
- Cause (perf and ngspice's counts on a 1.6 us wake-up at sf_hot): about two thirds of the time
  is the PSP model's evaluation and the maths it calls (592 MOS instances, 9 ms a Newton
  iteration); 2.9 iterations a time point, 34% of the time points rejected. A clock edge costs about 70 steps of 13 ps while the flops count and about
  17 while they are gated; between edges the 3 ns longest step (F9) sets the rest.
- Attempts (scratch copies of the signoff run folders, never committed):
  (1) trtol 20: the wake-up at tt and sf_hot in 54 to 55% of the time with the same figures
  (t_settle -26 and +0.2 ns, vout_peak +1.3 and -0.03 mV), but in signoff sim the supply bench at
  fs_cold, a wake-up at fs_cold with -1.5 mV, a rewake at ss_cold, a 1 us ramp at ss_cold with
  +1.5 mV and the brown-out at tt all stopped on 'timestep too small' at a clock edge (F9's stop).
  (2) Gear of order 2: half the steps of a 3 us wake-up, but the whole wake-up stopped the same
  way at ss_cold, ff_hot and sf_hot (and at tt and ss_cold with KLU).
  (3) A 25 ns longest step with a grid source (a breakpoint every 3 ns) over the counting window
  only: the wake-up at tt stopped inside the window at 5.35 us; after each breakpoint ngspice
  restarts from a tenth of the gap, so such a grid costs about four steps per 3 ns.
  Also measured: KLU 5 to 13% faster (not taken: the kit's own simulator set-up says it does not
  work for every simulation), device bypass 10% slower.
- Fix so far: the planted faults aim at short benches: dr7 (header D on) at a new row,
  idd_pd_boot (the sleep bench: 3 us from power-up, the macro never woken, 75 s a run), and dr8
  (no detector) at a new row, sg_floor (the sg_dc bench's DC sweep, under a minute a corner), in
  place of the 20 us supply bench at five corners and the 53 us brown-out; the project's long
  transient rows lead its own rows; the brown-out runs end 25 us after the supply returns (was
  35); sg_dc sweeps in 2 mV steps. CI-E (clean clone of d958d93): 7610 s, the rows 7304 s and
  the faults 210 s (CI-D's faults 952 s); the rows ran twice as long as CI-D's on the same
  commit's benches, as the single runs above did that day. In CI-E one of sg_release_mc's 90
  runs (fs_cold, seed 25) stopped: its sweep's transient fallback failed ('timestep too
  small'), a point the 1 mV steps of CI-D had passed. Open: a way past F9's stop that allows longer steps, or fewer model evaluations per
  wake-up (the sequencer's 422 transistors are 71% of the macro's 592).
- Since (issue 12, RV-16): the transients in which the sequencer counts run its RTL
  co-simulated (d_cosim, Icarus) with kit cells on VDDD at its pins, gear of order 2 and a 20 ns
  longest step (F22); the wake-up at tt took 52 s against 219 s for its transistor twin (same
  figures within 7 ns then). The landing CI of commit 5e2822a (before the canary detector; exit 2, its
  brown-out rows failing unlisted) took 22 min and 172 CPU-min with the brown-out rows at every
  corner and the 1 ms re-wake at the cold corners. CI-F (the canary detector, 2026-12-27) took 37 min and 247
  CPU-min on 8 cores: the sg_dc bench now runs three sweeps (down, up and the comparator's input
  at 1.08 V) in 95 runs, the cold corners' runs 40 to 60 s each and some seeds minutes where the
  operating point falls to ngspice's transient fallback; the wake-up's twin takes a 2 ns step
  (F9). The mismatch runs now leave out the down sweep and the input sweep is two thirds as
  long: CI-G (doc/design_review.rst) took 27 min (1642 s) and 196 CPU-min on 8 cores, inside
  issue 12's 30 minutes and 200 CPU-minutes; CI-H, on the same benches, counted 208 CPU-min
  (28 min): the CPU budget has no margin (open).

## F21. Halving only A and B moved Vref by 4% (RV-21)
- Seen: A and B drawn as two 2.5u/10u halves each (ABBA), the reference and VBG's output still one
  5u/10u unit each: vref 0.5759 V at tt, 1.2 V on the extraction (0.6004 V before), and 0.5757 V on
  the schematic.
- Cause: narrow width. In the kit's model two 2.5u/10u units carry 4.3% more than one 5u/10u unit
  at the same VSG (0.55 to 0.63 V at tt, a scratch deck; one 5u unit with ng=2 the same as the
  halves). The loop sets A's and B's current, so the reference and VBG's output carried 4% less.
- Fix: every side of the mirror (reference, VBG, A, B) is two 2.5u/10u units, drawn nested common
  centroid (R G A B B A G R) with a dummy at each end. vref 0.6003 V at tt, 1.2 V, within 0.15 mV of
  the earlier design at all five corners (27 C); the mismatch row's sigma/mean over 150 samples
  (seeds default, 2 and 3) 1.27% against 1.22% for the earlier design.

## F22. Backward Euler with d_cosim writes past an array of ngspice's (RV-16)
- Seen (scratch copies of the co-simulated wake deck at tt, 2026-12-26): with `.options
  method=gear maxord=1` (the transistor benches' backward Euler, F9) ngspice 45 aborted with
  'corrupted size vs. prev_size' as the transient started when the deck saved five vectors (it
  ran with three, four or six). valgrind showed four 8-byte writes just past a 61.5 kB block at
  the start of every such run, also in runs that went on to finish.
- Isolated: none with the sequencer on transistors; none with adc_bridge and dac_bridge alone in
  the same deck; none with d_cosim in a small deck; none without cshunt, rshunt or the nodesets
  changing it; none with gear of order 2 or with trap. The d_cosim instance in the whole macro
  together with maxord=1 is the condition.
- Fix: the co-simulated benches (wake, ramp, rewake) use gear of order 2 with a 20 ns longest
  step; the wake's transistor twin (wake_tr) uses gear of order 2 with the 3 ns step of F9, so the
  two differ only in the sequencer. At tt: co-simulated t_settle 5.428 us, t_ready 7.853 us,
  vout_peak 0.6215 V (52 s); twin 5.421 us, 7.853 us, 0.6216 V (219 s); backward Euler gave
  5.352 us on both (its damping), trap 5.419 us. valgrind reports no invalid write with gear of
  order 2.

## F23. Device comments that carried history (RV-23)
- Seen (review of the corners landing, RV-23): device comments in startup, vref_buf, dtm_core,
  err_ota and pwr_hdr held dates, scratch runs and review ids over several lines.
- Fix: each device keeps its size reason in a line or two; what the comments recorded is kept
  here, as they said it:
  - err_ota, RZ: at 41 kOhm (0.5u/40u bars) the cold corners crossed above the zero, where the
    loop gain is flat: gain margin 9.45 dB at fs_cold and 8.2 dB with rppd wcs; 34 kOhm gave
    64.6 deg and 10.6 dB at worst (review of the core-loop change, RC-3). The plain 5T OTA
    reached only 35 dB (the long NMOS load's gds at 0.35 V), F2.
  - vref_buf, XRZ: 40 squares gave 40 deg at a 41 MHz crossover boosted at ss_cold with I_IBN
    30% high; 28 squares keep a gain margin of at least 11.8 dB there; idle, the small
    right-half-plane zero costs 0.9 deg against 40 squares at 20 pF, ff_hot. XCC: 5 pF gave
    54 deg at 20 pF idle at ff_hot; 2 V/us of boosted slew would need 3.2 pF, which gave 45 to
    47 deg there. XMPD: a lone park switch gives -1.2 mV of offset at ff_hot from XMPK's leak.
    XPO: without it OUT stood at 0.45 V at tt, 10 pF (the parked N1's rise through Cc) and the
    buffer first pulled it back down while VBG was still at 0 V (DR-9); with it VREF was within
    1 mV of final 2.3 us (tt, fs_cold) and 3.2 us (ss_cold) after EN, before the boost ended,
    its highest value 0.601, 0.635 and 0.629 V (scratch wake decks, corners issue). Boosted IBN
    reaches 0.62 V with I_IBN 30% high, inside the start-up source's compliance (VDDB - 0.25 V).
  - startup: "never clamps VG, VC or VBG while awake" was review item DR-10. XMK: a 0.6 V kick
    drove VBG to 1.0 V and rang (F1). XMBST: a copy on the mirror unit's L (7u/10u) hung 11x the
    gate and 3x the drain overlap on VG, and its release slowed the wake-up at sf_hot from 7.45 to
    9.30 us (READY 0.19 us early; core-loop work of 2026-12-26, before the PMOS switch). XMSW: 1.65
    to 1.67 uA at the five corners (scratch deck of the source alone, VG from a 1.25 uA diode of
    the earlier 1.5u/3u unit, BOOST at 0.5 V), 3 mV across it, not measured again with the
    5u/10u reference diode (review RC-9); the NMOS switch in XMBST's drain that it replaced (gate
    at PRE) worked as a source follower at ss_cold and passed 1.17 uA there (RV-12). XMIP: a
    slower edge (0.15u/20u, about 1.5 us) spread the boost's end but moved VREF as far and
    settled later (scratch wake decks at tt, ss_cold, fs_cold: 7.1 to 8.1 us against 4.8 us).
    XMDY: at the boost's end VBG moved +22 mV in a scratch wake run at tt without it (with a
    trial buffer) and +6 mV with it (this buffer); not compared on one buffer.
  - dtm_core: VG one VSG below VDDA at every supply was DR-1, the bias branch DR-2 and the
    cascodes' equal VSD DR-3. XMDRV: L = 3 and 4 um cured VC's place under the load's floor at
    27 C but raised the TC at tt from 85 to 109 and 120 ppm/C, so L stayed 2 um (F12). XMBS and
    XMIBN: their 0.30 to 0.32 uA and 0.30 uA at tt came from the review of the core-loop change
    (RC-9).
  - pwr_hdr: header A at 60 um dropped 10.7 mV at fs_cold, 1.08 V (op bench), so 72 um (F13). The
    clock gate's mid-phase start was "the same recovery case as before" for sync1. CLKG driver:
    the thick-oxide inverter it replaced (2u/0.6u) took 5 ns to reach VDD/2 at ss_cold, a clock
    edge slow enough to stop the transient inside the flops (F9); a release of RST_N during the
    detector's snap stopped the transient (F9). XSG1P, XRSP2: in a brown-out to 0.6 V at fs_cold
    a thick-oxide PMOS (VT up to 0.7 V) took 1.7 us to lift sgi, RST_N stayed high through a 2 us
    dip and the sequencer kept READY_I. Supply-good, with the tap ktap 103.5 units above VSS
    (1.137 R3): ktap sat 60 to 82 mV above VBG at 1.08 V; the comparator tripped at 32 mV
    (ss_cold) to 63 mV (ff_hot) of ktap - VBG, when the canary's current had fallen 2 to 5% from
    its value at 1.08 V, and had 13 to 31 mV of input to spare at 1.08 V (sg_dc bench); in the
    hot collapse ktap sat 13% above a VBG under 0.3 V; 2.5 and 103.5 units put the trip about
    midway between the regulating supply and 1.08 V at ff_hot, where line regulation left 48 mV
    between them. XC1, XC2: eight such units on VBG raised VREF's peak at wake-up at ff_hot from
    0.75 to 0.88 V. XCZS: with the thick-oxide NMOS alone (VGS = VDDA, 0.46 V there) z stayed
    high through a 2 us dip to 0.6 V at tt. XDI1, XDI2: thick-oxide gates (VT 0.4 to 0.7 V) left
    SG high for the whole 2 us dip and the sequencer kept counting; on VDDA their current while z
    crossed dropped VDDA through header A by a few mV, which moved the canary and gave the trip a
    fold (two states over 2 to 8 mV of VDD, where a DC sweep stopped at fs_cold). Slope term, for
    issue 2's 100 us ramp: RST_N rose 5 to 12 us after a 100 us ramp and 9 to 19 us after a 1 us
    ramp (same decks); with XSLB, in the macro, READY came 11 to 18 us after a 100 us ramp and
    14 to 24 us after a 1 us ramp (CI run of 3ca4d9f, doc/design_review.rst). XSLX, XSLY: at
    W/L 0.5 the hold lasted 36 us after a 1 us ramp at sf_hot (review SL-2, SL-3); a sink from a
    reference that fell 2.5 times from fs_cold to sf_hot did the same (F11); the 4 nA 100 us
    after a power-up at ff_hot was review SL-9. XSLB: with no DC current at sx its operating
    point fell to ngspice's transient fallback at the cold corners. XSLM: 1.2 times XSLD gave the
    sink that XSLD's copy and the earlier detector's reference (2.4 to 6 nA) gave together, so
    S_th held.

## F24. READY kept through a brown-out at fs_cold: the reset chain on VDD is thick-oxide (open)
- Seen (ramp bench, brown-out to 0.6 and 0.3 V for 2 us with READY set, co-simulated sequencer,
  2026-12-27): at fs_cold ready_margin -5.63 us (0.6 V) and -5.52 us (0.3 V); the earlier
  detector gave -5.32 us there in CI; tt, ss_cold, ff_hot and sf_hot held (1.1 to 2.6 us).
  Reported again by the review of the canary detector (CD-5).
- Cause (the same run with inner nodes saved): supply-good fell within 1 us of the dip, but the
  RST_N chain on VDD (thick-oxide, VT up to 0.7 V at -40 C) moved at a few pA: sgi, lifted by a
  slow thick-oxide PMOS at a VSG of 0.6 V, took 1.7 us to rise, so RST_N stayed at VDD through
  the dip, the sequencer kept READY_I, and READY crossed VDD/2 as the supply came back (at 17.09
  us, VREF near 0.2 V) before RST_N fell at 17.3 us.
- Attempts (signoff sim runs and scratch decks, 2026-12-27): (1) the whole chain (RST_N's and
  READY's gates) thin-oxide: the brown-outs held at fs_cold (1.88 us), but a thin-oxide NMOS off
  at 1.32 V leaks about 20 nA at ff_hot (single devices: 19.5 nA at W/L 0.3/0.5, 12.8 nA at
  0.3/2; a thick-oxide one 0.01 nA): idd_pd_boot at ff_hot 72.4 nA with minimum lengths and
  47.9 nA at L 0.5 um, against 9.6 nA. (2) Only the three PMOS that pull toward reset and READY
  low thin-oxide (XSG1P, XRSP2, XRDP2): the brown-outs held at fs_cold (1.88 us at 0.6 and 0.3
  V) with the start-up of F15's attempt 4, and idd_pd_boot was 9.79 nA at ff_hot; with the
  landed start-up, in CI-F (doc/design_review.rst), the dip to 0.3 V and the 100 us ramp at
  fs_cold stopped on 'timestep too small' (20.6 us and 103 us), a run that can't finish. (3)
  Those three thick-oxide at ten and forty times the width (with F15's attempt-4 start-up): the
  dip to 0.3 V held (2.38 us), the dip to 0.6 V did not (-5.63 us).
- Kept: the thick-oxide chain, as before. Next: a reset that does not rest on the chain's
  switching at 0.6 V, for example supply-good's own thin-oxide output on VDDB pulling RST_N's
  gate low through a thin-oxide NMOS that is off (no voltage across it) asleep, and a look at
  why the thin-oxide pull-ups stop the transient at fs_cold (F9's class).

## F25. The canary detector never said good at ff_hot once the mirror units were identical
- Seen (sg_dc bench on the drawn core with the canary, 2026-12-27; and the review of the canary
  detector, CD-1, on the schematic): at ff_hot supply-good let go at 1.094 V going down and came
  back only at 1.096 V going up, so at 1.08 V it never said good (release_margin -3.5 mV); the
  same detector had released at every corner (release margin 2.6 mV at ff_hot, three sigma)
  when it was designed.
- Cause: it was designed on the earlier mirror, where the VBG branch was one 5u/10u unit and the
  canary one 2.5u/10u unit; in the kit's model the narrow unit carries 4.3% more at the same VSG
  (F21), which lifted the tap about 25 mV. With every side of the mirror made of identical
  2.5u/10u units (RV-21) the canary carries exactly half, and the tap's margin went.
- Attempts: the tap at 108 of 133 units (the lost 4.3% back): release margin 23.5 mV at ff_hot
  but the let-go 26 mV below the regulating supply there (sg_letgo -26 mV).
- Fix: the tap at 105.5 of 133 units: let-go 1.016 / 1.010 / 1.044 / 1.014 / 1.020 V at tt /
  ss_cold / ff_hot / sf_hot / fs_cold against a regulating supply of 0.970 / 0.970 / 1.028 /
  0.972 / 0.976 V; release margin 25.5 / 33.5 / 8.5 / 16.5 / 28.5 mV (sg_dc, nominal). A row,
  sg_on, now fails any corner at which supply-good does not turn good by 1.08 V. The mismatch
  rows run sg_dc without its down sweep (sweepdown = 0): in CI-F one seed of 30 at fs_cold
  stopped there at 0.752 V, below every let-go; without it the 30 seeds at fs_cold release, three
  sigma 12.2 mV under the mean (signoff sim, 2026-12-27).
- Still open (three tap settings tried: 103.5, 108 and 105.5 units): at ff_hot the two margins
  share 52 mV of supply and each mV of input moves the let-go about 4.5 mV, so the let-go's
  spread under mismatch is larger than that window: 30 seeds at ff_hot give a release margin of
  -0.86 mV three sigma under the mean (17.5 mV), at sf_hot 7.8 mV (CD-2). At the crossings
  (make crossings, 2026-12-27) the let-go lies 44 mV below to 74 mV above the regulating supply,
  and at ss_hot (ss, 125 C, 1.08 V, wcs) supply-good is not good from 1.08 to 1.116 V, so READY
  never rose: the canary's drain sits at 1.46 VBG, and with VBG at 0.631 V there (the process
  spread, F8) and the slow PMOS the canary has no headroom at 1.08 V. A single tap cannot serve
  both ends (ss_hot wants it lower, ff_hot_rcslow higher). Issue 19 reports, from its own runs
  (not repeated here), that READY also never rises at ss, 1.08 V, 60 and 85 C, and at fs, 1.08 V,
  27 C (rppd and cap_cmim bcs): supply-good says not good at 1.08 V there with the core working
  (signoff/pending, ready_slow_1v08). Next: the canary's drain nearer VBG (about 1.15 R3, as
  RV-17 proposed) with a comparator whose threshold does not grow with
  temperature, so that the canary loses headroom just before the VBG branch at every process;
  and VBG's trim (F8), which takes the process spread out of the canary's headroom.


## F26. Bench hooks shipped in the macro's top netlist (issue 18)
- Seen (issue 18; bench top_view, which counted 6 elements that are not subcircuit instances
  in spice/inigap.spice): the shipped inigap_brk held two 0 V sources, VOS between the core's
  node A and the error OTA's input and VSGI between VBG and the supply-good comparator's input,
  and the file also held the benches' wrappers with the co-simulation bridges (8 elements by the
  bench's present rule, which also counts the harness's two bare capacitors). At 0 V they set
  no figure electrically; an integrator's simulation or LVS netlist would take them in.
- Cause: the offset runs and sg_dc's release-margin sweep needed a source on those nets, and it
  was put where it was easiest to reach. spice/inigap.spice is not a signoff cell, so no check
  looked at its elements.
- Fix: inigap_brk brings VA/VAI and VBG/VBGS out as port pairs, which inigap joins with a plain
  net; the benches put both sources on those pairs (benches/inigap_tb.inc, with the co-simulated
  sequencer, and each bench on inigap_brk). The row top_ideal (bench top_view) fails on any ideal
  element in the file, and the planted fault is18_top_vos_source puts one back.
- First attempt: the sources only where a bench moves them (the offset runs, sg_dc's VSGI). The
  .op, .dc and .ac figures at tt were the same to five digits, the transients moved by up to
  0.3 us (READY one clock period earlier after 1 and 10 us of sleep), and in CI-I two runs
  stopped: the 100 us ramp at fs_cold on 'timestep too small' at 103.1 us (the co-simulated
  sequencer's edges, F22's class) and one sg_dc seed of 30 at tt, whose up sweep lost its
  point at the comparator's switch (1.019 V) and whose transient fallback failed. The shorted
  0 V sources change the simulator's matrix, and these two runs sit on a numerical edge. With
  both sources in every bench on inigap_brk, in the shipped order, the benches' matrix is again
  the one of CI-G: wake, rewake and loop_buf at tt printed CI-G's figures to the last digit, the
  ramp at fs_cold ran through and the 30 sg_dc seeds at tt released (signoff sim, 2026-12-27).
  Still open: a simulation of the shipped top alone (as an integrator's) has the matrix of
  CI-I, where those two runs stopped; the supply and sleep benches run it and passed.

## F27. The wake bench's node floor hid the first wake's later READY (issue 19)
- Seen (issue 19; scratch copies of the wake deck with and without rshunt, signoff sim at
  ss_cold, 2026-12-27): without the 1 TOhm floor RST_N rises 3.84 us and READY 9.60 us after EN
  (t_settle 6.67 us, VREF's peak 0.675 V); with it 2.54 and 8.35 us (5.82 us, 0.663 V).
- Cause: the floor holds the slope term's sense node sx near its awake level (0.66 V) in the
  sleeping operating point, where it really sits near VDD less a thick-oxide threshold (0.39 V);
  from there the slope term holds supply-good at the wake while sx recovers. The bench's figures
  are those of a wake that follows an earlier one.
- Fix: none to the design (ready_time holds); the README and the review table say which wake the
  figure is, and give the first wake's figure at ss_cold. The other corners were not run so.
