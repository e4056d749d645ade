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

## F8. DTMOST spread over the process corners (DR-6, open)
- Seen: dtmost bench, VA at 27 C and Q1's current: tt 0.3365 V, ss 0.3754, ff 0.2959, sf 0.3162,
  fs 0.3559 (-41 to +39 mV). Vref moves with R3/R2 x dVA, about +-53 mV (+-9%), so the 5% vref
  row cannot be met untrimmed at ss and ff with this core; see signoff/pending.
- Fix: not yet (next issue: corners).
