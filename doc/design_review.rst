Design review table
===================

The project's own review table: each finding of each review, the case that fails without its
fix, its severity, the fix (or the reason there is none yet), the bench row, printed figure or
planted fault that covers it, and its latest result with the run that made it.

Runs named below:

- **CI-K**: ``.ci/run`` on a clean clone of commit 42652de (CI-J's benches; top_view passes
  subcircuit instances only; documents and pending), 2026-12-27, 8 cores, empty HOME: the three
  drawn blocks SIGNOFF PASS, the macro SIGNOFF OPEN (36 of 50), its four planted faults caught,
  exit 0; wall time 1277 s (21 min), CPU time of every process it ran 9203 s (153 CPU-min); the
  figures checked against CI-J (idd_pd, idd_pd_boot, wake, ready_time, vout_peak,
  brownout_order, top_ideal) were the same to the last digit printed.
- **CI-J**: ``.ci/run`` on a clean clone of commit 01ab21d (issue 18: the shipped top without
  ideal elements, the benches with both 0 V hooks on its port pairs; issue 19's documents),
  2026-12-27, 8 cores, empty HOME: dtm_core, err_ota and res_array SIGNOFF PASS; the macro
  SIGNOFF OPEN (36 of 50 spec items met, every miss on the pending list), its four planted
  faults caught; exit 0; wall time 1436 s (23 min), CPU time of every process it ran 10439 s
  (173 CPU-min). It printed CI-G's figures to three significant digits for every row quoted
  from CI-G below, but for idd_pd (9.587 nA at ff_hot) and idd_pd_boot (9.572 nA), whose benches
  run the shipped top, now without the sources.
- **CI-I**: the same on commit 2ffed7c (the benches without the 0 V hooks): SIGNOFF FAIL, exit
  2, 25 min, 191 CPU-min: the 100 us ramp at fs_cold stopped on 'timestep too small' and one
  sg_dc seed at tt lost its up sweep (doc/failures.md, F26).
- **CI-H**: ``.ci/run`` on a clean clone of commit d72e023 (CI-G's benches and netlists; only
  comments and documents changed), 2026-12-27, 8 cores, empty HOME: exit 0, SIGNOFF OPEN; wall
  time 1699 s (28 min), CPU time of every process it ran 12530 s (208 CPU-min), over the 200
  CPU-minutes where CI-G counted 196: the CPU budget has no margin (signoff/pending, ci_time).
- **CI-G**: ``.ci/run`` on a clean clone of commit a0bd23c (issue 12: the canary detector, the
  co-simulated sequencer, the earlier start-up, the thick-oxide reset chain), 2026-12-27, 8
  cores, empty HOME: dtm_core, err_ota and res_array SIGNOFF PASS;
  the macro SIGNOFF OPEN (35 of 49 spec items met, every miss on the pending list), its three
  planted faults caught; exit 0; wall time 1642 s (27 min), CPU time of every process it ran
  11801 s (196 CPU-min). Against CI-F it printed the same figures to three significant digits
  for the rows quoted from CI-F below, but for idd_pd and idd_pd_boot (9.58 nA at ff_hot, against
  9.84 and 9.81 nA with CI-F's thin-oxide pull-ups), brownout_order at fs_cold (-5.61 us after
  the 0.6 V dip and -5.50 us after 0.3 V, against 3.41 us and a stopped run) and the sg_dc
  mismatch rows, which CI-F could not finish.
- **CI-F**: ``.ci/run`` on a clean clone of commit 91f3434, 2026-12-27, 8 cores, empty HOME:
  dtm_core, err_ota and res_array SIGNOFF PASS; the macro SIGNOFF FAIL, exit 2: three runs
  stopped before their end (the brown-out to 0.3 V and the 100 us ramp at fs_cold on 'timestep
  too small' with the thin-oxide pull-ups of doc/failures.md F24, and one sg_dc seed at fs_cold
  in its down sweep, F25), every other miss on the pending list, the three planted faults
  caught; wall time 2267 s (37 min), CPU time of every process it ran 14878 s (247 CPU-min). The
  commit after it (a0bd23c) changed the reset chain back to thick-oxide and the sg_dc mismatch
  runs; where CI-G printed another figure for a row quoted from CI-F below, CI-G's entry says so.
- **CI-E**: ``.ci/run`` on a clean clone of commit d958d93, 2026-12-26, 8 cores, empty HOME:
  dtm_core, err_ota (now with its planted fault) and res_array SIGNOFF PASS; the macro SIGNOFF
  OPEN, its three planted faults caught; exit 0; wall time 7610 s (126.8 min: the macro's rows
  7304 s, its faults 210 s). The same rows ran 2.0 times as long as in CI-D: single runs on
  this machine that day took 3.5 times F9's figure for the same wake-up at tt (791 s against
  229 s) (F20). Later commits changed only documents, the pending list and the reasons printed
  by the configuration.
- **CI-D**: ``.ci/run`` (``make check``: make layout, the three drawn blocks' configurations,
  then ``signoff run signoff/inigap.toml``) on a clean clone of commit ea96983, 2026-12-26, 8
  cores, empty HOME: dtm_core, err_ota and res_array SIGNOFF PASS; the macro SIGNOFF OPEN; exit
  0; wall time 3788 s (63.1 min: the macro's rows 2798 s, its planted faults 952 s, the blocks
  under a minute). Later commits changed only documents, the pending list's reasons, the README
  and two layout scripts whose GDS is unchanged (XOR area 0).
- **CI-C**: ``.ci/run`` (``make check``, ``signoff run signoff/inigap.toml``) on a clean clone of
  commit 3ca4d9f, 2026-12-26, 8 cores, empty HOME: SIGNOFF OPEN, exit 0, wall time 2548 s (42.5
  min: the rows 1777 s, the planted faults 769 s). Later commits changed only this table,
  doc/failures.md, signoff/pending and the README.
- **CI-B**: the same on commit bce2db1 (2879 s, 48 min: rows 1963 s, faults 914 s). Between
  the two only the ramp bench's window (45 to 35 us after the ramp) and the supply bench's
  length (28 to 20 us) changed: CI-C printed the same figure as CI-B for every row but
  idd_active and idd_pd, whose CI-C figures are given below; the figures marked CI-B are
  therefore CI-C's as well, and the planted faults were caught in both.
- **CI-A**: the clean-clone run of commit 7998687, 2026-12-25 (the first landing), for figures
  not run again since.
- **scratch**: a deck run by hand with the kit's corner models, named where it is used.

Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 125 C), sf_hot (1.08 V,
125 C), fs_cold (1.32 V, -40 C). Severity: *blocks* (a locked row or the landing fails),
*degrades* (a margin or a project row), *note*.

Review of the plan (DR-1 to DR-11)
----------------------------------

One reading of the architecture before any circuit existed (the plan's own review). Each fix
was built as the plan says unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 7 18 15 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - DR-1
     - the 5T OTA's output cannot reach the mirror gate
     - a PMOS-input 5T output stays near 0.74 V against 0.85 V needed at tt, 1.32 V
     - blocks
     - NMOS driver into a diode-connected PMOS reference; cascoded OTA load
     - ota_out (op.m_ota_out_lo_v >= 0), vref, tc
     - ota_out -0.013 V at ff_hot, 1.32 V and -0.003 V at 1.08 V; +0.024 to +0.121 V at the other corners (CI-B); open at ff_hot, F12
   * - DR-2
     - biases with no source
     - VCAS, IBP and IBN had no circuit
     - blocks
     - a 0.25 uA bias branch in dtm_core
     - the op bench's mirror, cascode and driver margins
     - all positive at every corner (CI-A: mirror >= 0.106 V, cascode >= 0.106 V, driver >= 0.336 V)
   * - DR-3
     - the OTA's gain left out of the supply budgets
     - 40 to 46 dB of loop gain leaves 26 to 32 dB of supply rejection
     - blocks
     - diode reference on VDDA, cascoded VBG branch
     - psrr; loop_core prints the DC gain
     - psrr tt 46.8, ss_cold 41.9, sf_hot 40.5, fs_cold 50.0, ff_hot 34.0 dB (CI-B); open at ff_hot (RV-2, RV-13)
   * - DR-4
     - VA too high for the OTA's tail cold
     - VA 0.48 to 0.52 V at -40 C in the plan
     - blocks
     - VA 0.336 V at 27 C (wide, low-density DTMOSTs)
     - ota_tail
     - +0.135 V at worst (ss_cold, 1.08 V), met (CI-B)
   * - DR-5
     - no tail headroom in the buffer's NMOS pair cold
     - 50 to 100 mV left for the tail at ss_cold
     - degrades
     - pair in deep weak inversion, W/L 50
     - buf_tail
     - +0.283 V at worst (sf_hot, 1.08 V), met (CI-B)
   * - DR-6
     - 3% Vref spread out of reach
     - lv PMOS corners move VA by about 40 mV
     - blocks
     - measure one DTMOST at five corners (dtmost bench); the 5% row kept
     - dtmost bench; vref
     - confirmed: VA at 27 C tt 0.3365, ss_cold 0.3754, ff_hot 0.2959, sf_hot 0.3162, fs_cold
       0.3559 V (-41 to +39 mV, CI-A and CI-B alike); vref tt 0.5989 to 0.5998 V, met; 0.5569 V (ff_hot, 1.08 V) to 0.6416 V (ss_cold, 1.32 V) at the outer corners (CI-B), open (F8, RV-5)
   * - DR-7
     - a powered sequencer breaks the power-down row
     - about 1 uA of clocked flops against 100 nA
     - blocks
     - sequencer on VDDD behind header D, clamped while EN is low; clock gated
     - idd_pd with CLK running (after a wake-up) and idd_pd_boot (from power-up, never woken);
       fault dr7_header_d_on, aimed at idd_pd_boot (the 3 us sleep bench) since RV-1
     - idd_pd tt 0.48, ss_cold 0.14, fs_cold 4.92, sf_hot 5.30, ff_hot 9.95 nA (limit 100), met (CI-C); fault caught: idd_pd 25.0 to 100.3 uA at the five corners (CI-C); idd_pd_boot 0.28 nA at tt and 9.61 nA at ff_hot, and 52.8 uA at tt with the fault (signoff sim, 2026-12-26)
   * - DR-8
     - no power-on reset for the sequencer
     - on a supply ramp the flops come up in any state
     - blocks
     - supply-good detector into RST_N (level, and since this issue a slope term)
     - ramp_start, ramp_order, brownout_order, brownout_vref, sg_floor; fault dr8_no_detector,
       aimed at sg_floor (the sg_dc bench's DC sweep) since RV-1
     - ramp_order 1.74 us (sf_hot) to 3.02 us (fs_cold) on 1 and 100 us ramps at every corner, met (tt 2.56 us on both); READY 14.1 to 24.1 us after a 1 us ramp ends and 11.1 to 18.1 us after a 100 us ramp; brownout_order 2.56 us at tt, met; brownout_vref 0.5995 V at tt, met (CI-B); fault
       caught in CI-B: after the brown-out at tt READY rose 2.96 us before VREF settled, so vref_v was refused; with the brown-out run ending 25 us after the return, the fault still gives READY 2.76 us before VREF settles at tt, and in the sg_dc bench RST_N stays good down to 0.314 V (ss_cold), 0.388 V (fs_cold) and to the sweep's 0.3 V bottom at tt, ff_hot and sf_hot, against sg_floor's 0.5 V (the design: 0.551 to 0.968 V) (signoff sim, 2026-12-26)
   * - DR-9
     - headers come on before PRE
     - the output PMOS drives 10 pF toward VDDB at wake
     - degrades
     - PMOS gates parked at their rail; PARKB delay
     - vout_peak (project limit 0.65 V)
     - sf_hot 0.600, ss_cold 0.663, tt 0.699, ff_hot 0.733, fs_cold 0.806 V (limit 0.65 V) (CI-B); open: the Miller capacitor couples the parked gate's rise into VOUT and
       VBG overshoots as the start-up lets go
   * - DR-10
     - the precharge had no source; clamping VG stops the core
     - a held VG cannot settle
     - blocks
     - both buffer stages boosted by the same factor on PRE; VG never clamped
     - pm_buf, pm_buf_boost
     - pm_buf 56.4 to 84.8 deg, pm_buf_boost 61.2 to 111.0 deg, pm_core 69.5 to 84.8 deg, all met (CI-B)
   * - DR-11
     - the wake-up timeline did not add up at the slowest corner
     - 9.5 to 10.5 us at sf_hot against READY at 9 us
     - blocks
     - N_PRE 16 and N_READY 32 from the slowest measured corner
     - wake, ready_order, ready_time
     - wake tt 6.29, ss_cold 6.90, ff_hot 6.23, sf_hot 7.37, fs_cold 5.58 us, met; ready_order 1.73 us (sf_hot) to 3.02 us, met; ready_time 8.60 to 9.60 us (ss_cold), met (CI-B)

Second review of the plan (R2-1 to R2-4)
----------------------------------------

Four cases from a second reading of the plan, with nothing simulated; each held for the plan as
it then stood.

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 7 20 13 20

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - R2-1
     - a short sleep keeps the sequencer's state
     - after 100 ns of sleep the flops keep PRE_DONE and READY_I, so READY rises with EN
     - blocks
     - RST_N = EN and SG, cleared with EN; VDDD pulled down asleep
     - rewake_order, rewake_time (100 ns: tt, ss_cold, fs_cold), rewake_order_long (1, 10 us at
       tt)
     - rewake_order 2.56 to 3.02 us, met; rewake_time 8.75 to 9.25 us, met; rewake_order_long 2.56 us, met (CI-B). Sleeps
       of 1 ms: not run (pending, rewake_1ms)
   * - R2-2
     - a start-up that lets go on VA cannot tell the working state from the false one
     - VA runs from 0.43 V cold to 0.17 V hot; no threshold separates the states
     - blocks
     - the start-up senses VBG
     - wake_vos, ramp_vos (+-1.5 mV on the OTA's input device, ss_cold and fs_cold)
     - wake_vos 5.57 to 6.92 us, met; ramp_vos 0.618 to 0.644 V; 0.644 V at ss_cold with +1.5 mV, over 0.630 V (open) (CI-B); the start-up let go into the working
       state in every run
   * - R2-3
     - READY before regulation on a slow ramp
     - a detector on the logic rail releases near 0.7 V
     - blocks
     - level detector on VDDA (replica of the OTA path) and, since this issue, the slope term
       (SL rows)
     - ramp_order (1 and 100 us)
     - as DR-8
   * - R2-4
     - the DTMOST pair is not PTAT when hot
     - with too little VA the pair's difference loses UT ln(1 + 7 exp(-VA/UT))
     - degrades
     - VA floor of 0.20 V at ff_hot 125 C
     - va_floor; junction
     - va_floor 0.2555 V at ff_hot (0.2555 to 0.3352 V over the corners), met (CI-B)

Review of the first landing (RV-1 to RV-15)
-------------------------------------------

The review of the built macro (commit 5a6917c). Items that belong to the corners-and-layout
issue are listed with their state; the repairs made so far are named.

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 7 22 12 16

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - RV-1
     - CI time
     - 101 min on 8 cores (CI-A); 170 min with shared cores
     - blocks
     - gated sequencer clock, plain pulse sources, no dense time points (F9); faults aimed at
       short benches
     - the clean-clone run's wall time
     - CI-E: 7610 s (126.8 min) on this machine on a slow day (single runs 2 to 3.5 times their earlier times, F20) (rows 7304 s, faults 210 s
       against CI-D's 952: the faults now run the sleep bench, sg_dc and loop_buf), not within
       45 minutes (open, F20: three simulator attempts). CI-D: 3788 s (63.1 min), not within 45 minutes (open; CI-C 2548 s before the drawn
       blocks). What it added: the extraction, the settled check's 20 us transient in every op
       and ac run (the mismatch row's 50 included), the 40 us transient fallback at the cold
       corners, the sg_dc bench (5 runs and 90 mismatch runs), and planted faults that now take
       952 s (the brown-out at tt and the supply bench at five corners); the long transients
       (ramp, rewake, brown-out) start only after the rows before them in the configuration's
       order. Since: the faults aimed at short benches (idd_pd_boot, sg_floor), the project's
       long rows first among its own, sg_dc in 2 mV steps, brown-outs 10 us shorter. Next:
       fewer model evaluations (the sequencer is 71% of the MOS) or a way past F9's stop
   * - RV-2
     - low core loop gain sets line regulation
     - 46 dB at tt, 21.7 dB at ff_hot; READY 17 to 47 us before VREF on 100 us ramps
     - blocks
     - open (corners issue) for the gain; the 100 us ramp's ordering is now the slope term's
       (F11): the dominant error on a ramp is dynamic, not the DC gain (AR-1)
     - psrr, ramp_order
     - as DR-3 and DR-8
   * - RV-3
     - mismatch 3.12%, led by the mirror
     - mirror and cascodes off: 1.45%
     - blocks
     - mirror units 5u/10u with a zero resistor in the core loop's compensation, OTA pair
       14u/5.6u and load 3u/15u (reviewed first: RC rows); shares after it: mirror 0.85%, OTA
       0.71%, DTMOSTs 0.38% (schematic, one group at a time, core-loop work)
     - mismatch
     - met: 0.97% over the 50 samples on the drawn blocks' extraction (signoff sim of 40150bc)
   * - RV-4
     - a size comment the netlist contradicts
     - XMREF's comment said 2u/10u, 20 um^2
     - note
     - size comments read against every device in dtm_core, err_ota, vref_buf and startup
       (pwr_hdr and the generated res_array not read for this); mended: XMREF, XMBS, XMPC, the
       start-up's capacitor figure and boost copy
     - reading
     - mended in b03c662
   * - RV-5
     - Vref's process spread
     - 0.557 to 0.642 V
     - blocks
     - open (corners issue: find the NMOS term, three recorded attempts)
     - vref
     - as DR-6
   * - RV-6
     - a scratch deck with a machine path; the synthesis scripts' Liberty path
     - benches/vref_buf_unit.sp; synth_wake_seq.ys and .sh
     - note
     - the deck removed; the scripts take the kit from PDK_ROOT and stop when it is unset
     - scripts/synth_wake_seq.sh run again: spice/wake_seq.spice unchanged but for its Yosys line, 2026-12-26
     - mended in b03c662
   * - RV-7
     - two documents folders
     - doc/ and docs/
     - note
     - docs/review.md folded into this table; failures moved to doc/failures.md; docs/ removed
     - reading
     - mended
   * - RV-8
     - ideal bench sources on the pins
     - the ramp bench's clock straight on CLK
     - note
     - CLK and EN through 1 kOhm with 1 ns edges in every transient bench
     - the benches
     - mended in 9f4a42a
   * - RV-9
     - the supply-good replica leaves out the VBG branch
     - SG high down to VDDA 0.54 V at ff_hot
     - blocks
     - open: a replica of the VBG branch's mirror and cascode was prototyped (doc/failures.md,
       F19) but lost operating points and spread 30 mV under mismatch, so it did not land
     - sg_letgo (a DC sweep of VDD at every corner, sg_dc bench), sg_deep (printed); brownout
       rows at tt
     - sg_letgo -155 mV at tt, -413 mV at ff_hot, -35 mV at fs_cold, +10 mV at ss_cold (signoff
       sim of the final commit); open, on signoff/pending
   * - RV-10
     - phase margins that cannot fail
     - a folded phase printed 340 deg for -200 deg
     - blocks
     - phase against its 10 Hz value with no wrap, last 0 dB crossing, pm refused outside 0..180
       deg, gain margin printed; fault rv10_buf_cc_tenth (Miller capacitor a tenth of its area)
     - pm_core, pm_buf, pm_buf_boost; the fault
     - fault caught in CI-B: pm_buf 16.8 to 24.1 deg at 10 and 20 pF at every corner (CI-B); scratch at tt: with the fault pm_buf 22.4 deg at 10 pF, 17.6 deg at
       20 pF
   * - RV-11
     - headroom rows only at 27 C
     - ota_out -0.082 V at ff_hot 125 C
     - degrades
     - the five headroom rows run again at each corner's own temperature (rows ota_tail_t,
       buf_tail_t, vbg_stack_t, ota_out_t, hdr_a_drop_t, at 1.08 and 1.32 V); F12 judged there
     - ota_tail_t, buf_tail_t, vbg_stack_t, ota_out_t, hdr_a_drop_t
     - scratch signoff sim on 0938e20: ota_out_t -0.082 V at ff_hot, 1.32 V, 125 C (open, on
       signoff/pending with ota_out); the other four met (least: ota_tail_t 0.092 V, vbg_stack_t
       0.188 V, buf_tail_t 0.262 V at ss_cold, 1.08 V, -40 C; hdr_a_drop_t 8.46 mV at fs_cold)
   * - RV-12
     - the boost switch works as a source follower at ss_cold
     - 1.12 uA instead of 2.14 uA
     - degrades
     - the boost source reaches BOOST through a PMOS switch in its source, driven by an
       inverter of PRE on VDDA (commit 7501af4): 1.65 to 1.67 uA at the five corners, 3 mV
       across it (scratch deck of the source alone); off it leaks at most 4.9 nA (ff_hot)
     - pm_buf_boost
     - met: 61.7 to 112.9 deg (start-up and buffer work, signoff sim at the five corners)
   * - RV-13
     - line regulation worst hot
     - 4.9 mV over 1.08 to 1.32 V at ff_hot 125 C
     - degrades
     - open (corners issue)
     - psrr, ramp rows
     - as DR-3
   * - RV-14
     - the end of the boost costs most of the wake-up
     - VREF jumps 37 mV as PRE falls at tt
     - degrades
     - part mended (commit 7501af4): the parked output is held at VSS, so VREF settles before
       the boost ends, and the boost ends earlier (N_PRE 10, N_READY 24); the jump at the
       boost's end (30 to 40 mV) is open: its error integral is set by the idle first stage
       (doc/failures.md, F15)
     - wake, wake_typ, vout_peak
     - wake 4.08 (fs_cold) to 5.91 us (sf_hot), tt 4.77 us; vout_peak 0.672 V at ss_cold and
       0.659 V at fs_cold, open; wake_typ 4.77 us against 3 us, open (start-up and buffer
       work, signoff sim and scratch harness)
   * - RV-15
     - operating points only from the transient fallback
     - loop_buf at ss_cold 20 pF: the fallback itself stopped (F14)
     - blocks
     - guesses of the core's and buffer's nodes and a 1 TOhm node floor in the .op/.ac benches;
       a power-down guess in the transients (F14)
     - signoff's notes in the run
     - 7 of the run's 130 .op/.ac/.dc points still came from the transient fallback: loop_buf boosted at ss_cold (1, 10, 20 pF), op at ss_cold 1.08 V and temp at 1.08 V at tt, ss_cold and sf_hot. The temp points match the op bench's Vref within 10 uV, so they are settled; the op point at ss_cold 1.08 V draws 16.5 uA against 13.4 uA at 1.2 V, so it is not (its headroom figures are close to the 1.2 V ones). Open (CI-B)

Review of the corners landing (RV-16 to RV-23)
----------------------------------------------

The review of the macro as landed at commit 5ad3f74 (the corners and layout work). RV-19 and
RV-20 belong to the temperature-coefficient and supply-rejection issue and stay open here; RV-18
stays open after a fourth attempt; the others were repaired in issue 12. Latest results are CI-F's unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 7 22 12 16

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - RV-16
     - CI at 93% of the landing's limit; one more bench and it fails
     - the landing's run 6695 s of 7200; CI-E 7610 s
     - blocks
     - the sequencer runs co-simulated (its RTL through d_cosim and Icarus, kit cells on VDDD at
       its pins) in every transient in which it counts: wake, ramp and brown-out, rewake and
       their offset runs; a 20 ns longest step there (no flop on transistors); the wake-up's
       transistor twin at tt (wake_tr) and the power-down benches keep the netlist on
       transistors (doc/failures.md, F20, F22); the brown-out rows at every corner and the 1 ms
       re-wake at the cold corners now run in CI
     - .ci/run's time line (wall and CPU time); rows wake_twin, ready_time_twin (goals
       twin_settle_ns, twin_ready_ns: at most 50 ns between the twins)
     - CI-F: 2267 s (37 min) and 247 CPU-min on 8 cores, exit 2 (three runs that stopped: F24, F25); CI-G: 1642 s (27 min) and 196 CPU-min, exit 0; CI-H, the same benches: 1699 s (28 min) and 208 CPU-min; CI-J: 1436 s (23 min) and 173 CPU-min; CI-K: 1277 s (21 min) and 153 CPU-min. Wall time within 30 minutes; CPU time at the 200 CPU-minutes, over it in CI-H: open (signoff/pending, ci_time). The twins: wake_twin 5.4806 us against the co-simulated 5.4478 us (32.8 ns), ready_time_twin 7.60323 against 7.60328 us (goals twin_settle_ns and twin_ready_ns met, CI-F)
   * - RV-17
     - supply-good never releases in some dies
     - 8, 14 and 15 of 30 seeds at tt, ss_cold and fs_cold never released (old detector)
     - blocks
     - the canary detector (F19, F25), reviewed before landing (CD rows below)
     - sg_release_margin (three sigma over 30 seeds at tt, ss_cold, fs_cold), sg_release_mc,
       sg_on
     - sg_release_mc: every one of the 90 seeds released; sg_release_margin 12.4 mV (tt), 17.3 mV (ss_cold) and 12.2 mV (fs_cold) three sigma under the mean (means 37.7, 50.0 and 43.9 mV) (CI-G)
   * - RV-18
     - the start-up kick sets vout_peak hot
     - ff_hot: VC to 0.434 V (final 0.245 V), VBG 0.998 V, VREF 0.776 V (CI-E)
     - degrades
     - open. Tried (F15, attempt 4, branch kick): the kick's gate bounded by a replica of the
       driver and a boost that fades over 0.5 to 2 us; vout_peak met at every corner (0.579 to
       0.642 V, also with the canary detector), but the fade's ramp left three nodes with no DC
       current, and with the canary detector sg_dc's operating points failed in 7 of 25 seeds at
       fs_cold, so it was not kept; on signoff/pending (vout_peak, four attempts)
     - vout_peak at every corner, wake_vos
     - vout_peak 0.855 V (ff_hot), 0.822 V (fs_cold), 0.662 V (ss_cold), 0.614 V (tt), 0.608 V (sf_hot) (CI-F): open, on signoff/pending with four attempts
   * - RV-19
     - psrr at ff_hot is the core's DC line regulation; the driver's level is why
     - psrr 35.3 dB at ff_hot
     - blocks
     - open: the driver's degeneration with the curvature term and a refit (the next core
       issue); on signoff/pending (psrr, ota_out, ota_out_t)
     - psrr, ota_out, ota_out_t
     - psrr 35.8 dB at ff_hot (CI-F): open
   * - RV-20
     - the tc row's attempts left out the curvature term
     - tc 126.7 ppm/C at sf_hot, 1.08 V
     - blocks
     - open: a curvature term (the next core issue); on signoff/pending (tc)
     - tc, tc_typ
     - tc 126.7 ppm/C at sf_hot, 1.08 V (CI-F): open
   * - RV-21
     - the mirror's A and B units not common centroid
     - XMA, XMB single units three pitches apart
     - degrades
     - every side of the mirror two 2.5u/10u units (F21), drawn nested common centroid with the
       canary unit at the row's centre: Dm R G A B K B A G R Dm, dummies at the ends; the canary's
       cascode beside XCB
     - dtm_core's drc, lvs, ptat_ratio and its planted fault
     - dtm_core SIGNOFF PASS (CI-F): drc clean, lvs 30 devices and 11 ports, ptat_ratio 1.000 to 1.0016, q2_source_on_va caught by lvs; the macro's mismatch row 1.24% (limit 1.5%)
   * - RV-22
     - sg_dc's let-go judged against a knee that line regulation can set
     - ff_hot: VREF moves 4.9 mV over 1.08 to 1.32 V
     - degrades
     - the regulating supply is where VREF leaves its own 1.08 V value by more than 1 mV, not a
       line through 1.08 and 1.32 V
     - sg_letgo at every corner
     - sg_letgo 16 mV (ff_hot) to 46 mV (tt) at the five corners, sg_on 1.011 to 1.046 V (CI-F); at the crossings ff_hot_rcslow -44 mV (signoff/pending, crossings)
   * - RV-23
     - comments carry history
     - device comments with dates, runs and review ids; wake_seq.sv opened with a page of timing;
       benches opened with their outputs
     - note
     - a size reason beside each device in a line or two; history to doc/failures.md (F23),
       timing to the README ("Wake-up timing"); benches open with a title
     - no tool checks it
     - done: the device comments of err_ota, vref_buf, startup, dtm_core and pwr_hdr rewritten
       (their netlists' device lines unchanged), wake_seq.sv's opening and every bench's first
       line; the other netlists' comments were not gone through again

The issue's other items: ``make sim`` on a fresh clone builds the layout and the co-simulated
sequencer and runs the one wake-up at tt (vos = 0) (a fresh clone of a0bd23c, 2026-12-27, with HOME empty: 74 s, t_settle 5.448 us, t_ready 7.603 us, ready margin 2.155 us, vout_peak 0.614 V); ``make crossings`` was run again
on the co-simulated wake-up (Crossings, below).

Review of the canary supply-good detector (CD-1 to CD-7)
--------------------------------------------------------

Change (issue 12, RV-17): the level detector of supply-good is a canary of the core's VBG branch.
dtm_core has one more mirror unit (XMK, 2.5u/10u, at the mirror row's centre) and a half-width
cascode (XCK) on VG and VCAS: half the VBG branch, sourcing I/2 into port CAN. In pwr_hdr CAN
drives a string of 133 res_array units to VSS; a thin-oxide NMOS pair compares the tap (105.5
units up) with VBG through a 2:5 PMOS mirror (a built-in offset of n UT ln 2.5), with its tail
from an IBP copy and switched by CAN, a leaker that holds "not good" while CAN is low, and a
wake guard on PARKB; its second stage and inverters run on VDDB. The sequencer counts 4 and 22
cycles (N_PRE, N_READY), since RST_N now rises only once the core runs. Reviewed before it
landed by a helper that had no part in it, on the schematic of commit 0056840 (the tap then 103.5
units, N_READY 20), with the specification, the change and concrete cases at the worst corner
for each; its runs are scratch copies of the signoff decks (signoff sim --schematic). The fixes
came after the review; their latest results are CI-F's unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 7 22 12 16

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - CD-1
     - never says good at ff, 125 C, 1.08 V
     - sg_dc at ff_hot: let-go 1.094 V going down, good again only at 1.096 V going up; a wake-up
       at ff_hot and 1.08 V settled VREF at 0.5521 V and READY never rose. The rows missed it:
       sg_letgo passed with 66 mV and the release rows run at tt, ss_cold and fs_cold only
     - blocks
     - the tap moved from 103.5 to 105.5 of 133 units (doc/failures.md, F25: the canary had been
       sized on the earlier mirror, whose narrow unit carried 4.3% more); a new row sg_on
       (supply-good good at or below 1.08 V going up, every corner)
     - sg_on, sg_letgo, sg_release_mc
     - sg_on 1.011 (ss_cold) to 1.046 V (ff_hot) at the five corners (CI-F); at ff_hot the release margin is 8.5 mV (sg_dc, signoff sim 2026-12-27); at the ss_hot crossing supply-good is still not good at 1.08 V (Crossings, below; open)
   * - CD-2
     - sf_hot and ff_hot under mismatch; a soft let-go
     - sf_hot, 30 seeds: release margin mean less three sigma -3.56 mV; each mV of input moves
       the let-go about 4.5 mV of VDD, against 52 mV between the regulating supply and 1.08 V at
       ff_hot; at ss_cold, 1.08 V the canary's cascode has 32 mV of VSD against 220 mV in XCG
     - degrades
     - the tap (CD-1) lifts the hot corners' margins: 30 seeds at sf_hot 7.8 mV and at ff_hot
       -0.86 mV (mean 17.5 mV) three sigma under the mean (signoff sim 2026-12-27, with F15's attempt-4 start-up). Open: a sharper knee (the
       canary's drain nearer VBG, about 1.15 R3 as RV-17 proposed, or the branch's own cascode
       VSD sensed) and a threshold that does not grow with temperature; on signoff/pending
       (sg_release_hot)
     - sg_release_margin (tt, ss_cold, fs_cold); ff_hot and sf_hot by the run named
     - open: signoff/pending, sg_release_hot and crossings
   * - CD-3
     - three sigma over 30 seeds is weak evidence
     - sigma known to about 13% with 30 samples; a 99.865% bound at 95% confidence needs about
       3.9 sigma; the VSGI sweep's 1 mV steps
     - note
     - none: the row's statistic is the issue's; the margins at the three corners are given
       with their sigma so that a 4.5 sigma reading can be made from them
     - sg_release_margin
     - sg_release_mc: every one of the 90 seeds released; sg_release_margin 12.4 mV (tt), 17.3 mV (ss_cold) and 12.2 mV (fs_cold) three sigma under the mean (means 37.7, 50.0 and 43.9 mV) (CI-G)
   * - CD-4
     - loop and overshoot fine; READY's margin smaller
     - pm_core 1.5 to 2.5 deg lower; ready_margin sf_hot 1.71 to 0.90 us, ss_cold 1.92 to 1.23
       us; RST_N rises 3.19 us after EN at sf_hot with VBG still 17 mV low
     - degrades
     - N_READY 22 (was 20): READY 0.5 us later at every corner
     - ready_order, ready_time, ramp_order, brownout_order, wake_vos
     - ready_order at least 1.96 us (sf_hot), ready_time at most 8.35 us (ss_cold; for a wake that follows an earlier one, the first wake after power-up 9.60 us there: IS-19), wake_vos at most 5.90 us (CI-F)
   * - CD-5
     - READY kept through a brown-out at fs_cold (not caused by the change)
     - fs_cold, dips to 0.6 and 0.3 V: ready_margin -5.62 and -5.52 us; RST_N stayed at VDD
       through the dip
     - blocks
     - tried: the three PMOS that pull the chain toward reset thin-oxide (the dips held at fs_cold,
       1.88 us, but with the landed start-up two fs_cold transients stopped on 'timestep too
       small' in CI-F), and thick-oxide ones ten and forty times wider (the 0.6 V dip still
       missed); kept thick-oxide (doc/failures.md, F24, three attempts); the brown-out rows run
       at every corner
     - brownout_order, brownout_vref at every corner; idd_pd_boot (the thin-oxide devices'
       leakage asleep)
     - open: the chain stays thick-oxide (three attempts, F24); brownout_order -5.61 and -5.50 us at fs_cold, met at the other four corners (signoff sim 2026-12-27), on signoff/pending; idd_pd_boot 9.81 nA at ff_hot (CI-F)
   * - CD-6
     - start-up states clean
     - wake-ups at five corners; DC sweeps up from 0.3 V at ss_cold, fs_cold and ff_hot reach the
       working state; no point above 0.6 V with the core off and supply-good good
     - note
     - none needed
     - sg_deep (false_good), wake, ramp rows
     - sg_deep 0 at every corner; wake, ready_order and ready_time met at every corner (CI-F)
   * - CD-7
     - other points
     - sleep 9.57 nA at ff_hot (9.65 before); thin-oxide gates at up to 1.31 V are 0.15 um^2 and
       powered only awake; the string nearly doubles the resistor area (res_array has 139
       units); about 0.75 uA more awake
     - note
     - none: the string stays until the sharper knee of CD-2 (a full-width canary into 67 units,
       or the branch's VSD sensed, would need no string)
     - idd_pd, idd_pd_boot, idd_active
     - idd_pd 9.84 nA and idd_pd_boot 9.81 nA at ff_hot, idd_active 13.80 uA at tt (CI-F; 13.50 uA in CI-D)

The bench's figure was fed a known bad case before its pass was trusted: the detector as
designed for the earlier mirror, on the drawn core with identical units (sg_dc at ff_hot,
released 0, release_margin -3.5 mV, sg_on with no value), which is CD-1 itself.
Not run by the review: the supply bench, psrr, temp, op, rewake, the 100 us ramps, wake_vos,
ramp_vos, sg_dc under mismatch at tt, ss_cold and fs_cold, brown-outs at ff_hot and sf_hot and
any run on the extracted layout; CI-F runs all of them.

Review of a proposed change: level-shift resistors and a VREF-against-VDDA detector (AR-1 to AR-13)
---------------------------------------------------------------------------------------------------

Proposal (not built): A, resistors between the A and B cascode drains and VA and VB to flatten
the line regulation's knee; C, a comparator of VREF against k VDDA as a second supply-good
term. Reviewed by a helper that had no part in it (scratch copies of commit 9f4a42a, signoff sim
and scratch decks at the five corners, 2026-12-25). Neither was built; AR-1 led to the slope
term below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case and figure
     - severity
     - fix or disposition
     - covered by
   * - AR-1
     - neither A nor C orders READY on 100 us ramps: VREF sits +3.9 to +8.9 mV above its settled
       value while the supply rises (+4.6 mV of +5.8 at tt from the buffer's Miller capacitor);
       margins with A and C computed -12 to -30 us
     - blocks
     - a supply-settled term in SG: built as the slope term (SL rows)
     - ramp_order at 100 us
   * - AR-2
     - C gives a false READY pulse on a slow ramp at ff_hot (READY high 54.4 to 55.9 us with VREF
       38 mV low); the bench took READY's last rise and missed it
     - degrades
     - C not built; the ramp bench now takes READY's first rise
     - ramp_order
   * - AR-3
     - C is one-sided: in a dip VREF falls below k VDDA and reads good
     - blocks
     - C not built; RV-9's replica is the corners issue's
     - brownout rows
   * - AR-4
     - wake overshoot against k VDDA at 1.08 V (2.3 mV of margin at fs, -40 C)
     - blocks
     - C not built
     - none needed
   * - AR-5
     - C's margin at ss_cold 1.08 V: 2.2 sigma at today's mismatch
     - blocks
     - C not built
     - none needed
   * - AR-6
     - C's comparator input range and output levels: defaults to good with no current
     - degrades
     - C not built; the slope term's output defaults to hold when VDD rises and no sink exists
     - SL-review rows
   * - AR-7
     - A adds a pole: pm_core -1.3 to -3.1 deg
     - note
     - A not built
     - pm_core
   * - AR-8
     - A equalises the VSDs at 27 C tt only: TC at fs_cold 1.08 V 101.7 to 110.5 ppm/C
     - degrades
     - A not built
     - tc
   * - AR-9
     - A raises vout_peak at tt from 0.690 to 0.718 V
     - degrades
     - A not built
     - vout_peak
   * - AR-10
     - C's divider adds 0.55 to 0.71 uA through header A (drop 9.52 mV of 10 at fs_cold)
     - degrades
     - C not built
     - hdr_a_drop
   * - AR-11
     - ready_time at ss_cold has 0.40 us left
     - degrades
     - the slope term must not delay RST_N at wake: it stays low with VDD steady (SL rows)
     - ready_time
   * - AR-12
     - errors in the proposal's text (unit resistance, mismatch figure)
     - note
     - the proposal was not built
     - none
   * - AR-13
     - operating points at ss_cold fell to the transient fallback and stopped
     - degrades
     - F14's guesses and node floor
     - RV-15

Review of the slope term (SL rows)
----------------------------------

Change: in pwr_hdr, SG = NOR(level not good, hold), hold = (VDD rising faster than I/C) and not
READY_I (doc/failures.md, F11). Reviewed by a helper that had no part in it, with the
specification and the change, on a scratch copy with the change applied, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - id
     - failing case and figure (from the review's runs on the change as first proposed)
     - severity
     - fix or disposition
     - covered by, latest result
   * - SL-1
     - the new node sx has no DC path: loop_core at fs_cold lost its operating point at 1 and 10
       pF (pm_core refused); op, psrr and loop_core at ss_cold fell to the transient fallback
     - blocks
     - guesses for sx and rr in every .op/.ac bench, beside the 1 TOhm node floor (F14)
     - op, temp, psrr, loop_core, loop_buf at every corner: as RV-15: 7 fallbacks, none failed; pm_core at fs_cold 69.5 deg at every load (CI-B)
   * - SL-2
     - after fast ramps the hold lasted longer than n UT/S_th: XSLX (W/L 0.5) ends a fast ramp in
       moderate or strong inversion; at sf_hot RST_N rose 36.4 us after a 1 us ramp and READY
       came 0.40 us before the ramp bench's window closed; in 17 of 29 mismatch samples later
     - blocks
     - XSLX and XSLY W/L 4, 16 um^2 each; the sink mostly a copy of the core's current (IBP),
       which moves little over temperature. pwr_hdr alone (scratch decks, ideal IBP): RST_N 9 to
       19 us after a 1 us ramp and 5 to 12 us after a 100 us ramp at the five corners
     - ramp_order at 1 and 100 us, every corner: met at every corner, 1.74 to 3.02 us; READY 14.1 to 24.1 us after a 1 us ramp (CI-B)
   * - SL-3
     - the threshold's spread under mismatch: sigma(ln S_th) 0.32 at fs_cold, 0.22 at sf_hot; the
       100 us ramp undetected from about +2.4 sigma at fs_cold
     - degrades
     - the larger sense pair and the core-current sink answer part of it; not run again under
       mismatch: no row runs mismatch on a transient yet (open, corners issue)
     - none yet
   * - SL-4
     - nominal range adequate (margin 1.97 at fs_cold on the first sizing); no hysteresis at rr;
       ramps slower than about 200 us to 1.32 V went undetected at fs_cold
     - note
     - with the new sink S_th is 4.1 to 4.7 mV/us (pwr_hdr alone, before the standing 1 nA of
       XSLB, which lowers it by some 3 to 9%), so ramps slower than about
       250 to 320 us to full supply are timed by the level detector alone; no hysteresis added
       (open)
     - ramp rows
   * - SL-5
     - every start-up after a ramp waits longer than VREF needs (READY 17 to 35 us after a 100 us
       ramp)
     - note
     - to be stated in the datasheet (model and datasheet issue)
     - ramp rows
   * - SL-6
     - in the transients sx's starting state came from ngspice's fallback: idd_pd at ss_cold
       10.28 nA against 0.205 nA
     - degrades
     - 1 TOhm node floor and guesses for sx and rr in the transient benches (F14)
     - supply at ss_cold: idd_pd 0.14 nA, met (CI-C)
   * - SL-7
     - wake-up with VDD steady unchanged (t_ready tt 8.853, ss_cold 9.604, sf_hot 9.104 us), also
       through 5 Ohm of source resistance
     - note
     - none needed
     - wake, ready_time: as DR-11
   * - SL-8
     - no chatter from 10 mV of 4 MHz ripple; a 20 mV step just after hold ends restarts the count;
       after READY a 100 mV step leaves SG alone
     - note
     - none needed
     - scratch decks of the review
   * - SL-9
     - power-down current unchanged in steady state; after a power-up XSLX's decaying current adds
       24.8 nA 10 to 20 us after a ramp and 3.9 nA 100 us after it at ff_hot
     - note
     - none needed (limit 100 nA)
     - idd_pd
   * - SL-10
     - CI time grows: full-macro transient time per run from 865 to 1265 us; stale texts in the
       configuration
     - degrades
     - the ramp window 35 us after the ramp (READY came at most 25 us after it in CI-B), the supply bench 20 us in place of 28; the configuration's texts updated
     - CI-C wall time 2548 s (rows 1777 s, faults 769 s); CI-B 2879 s
   * - SL-11
     - fail-safe: hold rises before the level detector releases at every corner and rate tried;
       READY_I can disable hold, which is safe only because SG is low while VDDD comes up
     - note
     - that condition written beside the hold gate in pwr_hdr
     - reading
   * - SL-12
     - no planted fault covers the new term; the new capacitor (2704 um^2) is larger than all of
       pwr_hdr's others together
     - note
     - not planted yet: a fault aimed at ramp_order reruns ten transients of 36 to 135 us at
       every corner, which the CI time budget (RV-1) does not hold now; a shorter bench for it is
       the corners issue's (open)
     - none yet
   * - SL-13
     - outside the change: under the kit's mismatch the level detector never released in 11 of 30
       seeds at ss_cold, 7 of 30 at fs_cold and 5 of 20 at tt (its comparator's 4:3 ratio between
       small thick-oxide mirrors), so READY never rises
     - blocks
     - not mended (F19); the row sg_release_mc runs the sg_dc bench over 30 seeds at tt,
       ss_cold and fs_cold
     - sg_release_mc: not released in 8, 14 and 15 of 30 seeds (signoff sim of the final
       commit); open, on signoff/pending


Findings filed as issues (IS rows)
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 7 22 12 16

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - latest result
   * - IS-18
     - 0 V bench sources VOS, VSGI in the shipped inigap_brk
     - top_view: 6 ideal elements
     - note
     - port pairs VA/VAI, VBG/VBGS; sources in benches only (F26)
     - row top_ideal; fault is18_top_vos_source
     - CI-J: 0; the fault caught
   * - IS-19
     - READY never rises: ss, 1.08 V, 60 to 125 C; fs, 1.08 V, 27 C. First wake after power-up slower
     - make crossings (ss_hot)
     - degrades
     - none yet (F25); documented
     - pending ready_slow_1v08
     - open; first wake READY 9.60 us, ss_cold (scratch)

Process spread of VA (DR-6)
---------------------------

The dtmost bench measures one DTMOST unit at 27 C and Q1's current at the five corners: tt
0.3365 V, ss 0.3754, ff 0.2959, sf 0.3162, fs 0.3559 V, -41 to +39 mV about tt (CI-A; CI-B the
same). The architecture's estimate of about 40 mV (5% of Vref at ss and ff) is confirmed.

Vref's process spread: the term and the bound (RV-5)
----------------------------------------------------

What moves Vref at the four outer corners (op bench, 27 C, 1.2 V, commit 0938e20, schematic
and drawn blocks alike): ss +41.8 mV, ff -42.2, sf -38.6, fs +39.8 about tt's 0.5996 V.

- The DTMOST's own step: VA of one unit moves -41 to +39 mV at ss and ff, and half as far at sf
  and fs, because the kit's skewed corners set each MOS type midway between tt and its extreme
  (read in the kit's lv MOS corner file: sf's PMOS dphibo 1.070 between tt's 0.905 and ff's
  1.235). Vref takes it times R3/R2 (1.35): a = about 54 mV.
- The term earlier called "an NMOS term" is the resistor corner. Scratch op runs with the kit's
  lv MOS parameters mixed by hand (NMOS of one corner, PMOS of another, rppd typical) moved Vref
  by 0.13 mV between NMOS ss, tt and ff; the corners pair ss and sf with rppd wcs, ff and fs with
  bcs, and a higher rppd lowers the core current and VA: b = about -11 mV (wcs) and +13 mV (bcs).
- Bound: the four corners give a + b, -(a + b), -a/2 + b and a/2 - b; the widest is least at
  b = -a/4, where it is 0.75 a, that is +-41 mV today (the design sits near that optimum). The
  row's +-30 mV needs a at most 40 mV, 32 mV with margin: a CTAT term whose process step is at
  most about 5% of its 0 K value (the lv DTMOST's is 9%, VA0 = 0.44 +-0.04 V).
- Three attempts are in doc/failures.md (F8): the core's current level (best 6.4%, not kept), a
  junction (pnpMPA) core (step about 1 mV, but no headroom for the PMOS-input OTA and the
  cascoded mirror at ss_cold), a thick-oxide DTMOST (VA0 0.682 V +-5.3%, predicts about +-4%,
  also needs an NMOS-input OTA). The vref row stays on signoff/pending with its best figure.

Mismatch: each matched group's share (RV-3)
-------------------------------------------

Sigma/mean of Vref over the mismatch row's 50 samples (tt, 27 C, 1.2 V) with only one group's
mismatch on (every other device given mm_ok = 0), scratch runs of ``signoff sim signoff/inigap.toml
op --samples 50`` on the schematics of commit 06e2c29:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - group
     - share
     - note
   * - all devices (the row)
     - 2.44%
     - CI-C: 2.44%
   * - mirror units XMREF, XMA, XMB, XMG (W/L 1.5u/3u)
     - 2.47%
     - the G output against A and B reaches Vref one to one
   * - error OTA, all
     - 1.05%
     - its load XM3/XM4 0.96%, its pair XM1/XM2 0.58%, its cascodes 0.16%, its bias 0.01%;
       Vref moves about 6 mV per mV of input offset (node B's small-signal resistance, R1 plus
       Q2's in parallel with R2, is about twice node A's)
   * - DTMOSTs Q1, Q2
     - 0.41%
     -
   * - resistors
     - 0.23%
     -
   * - buffer (vref_buf)
     - 0.16%
     -
   * - cascodes XCA, XCB, XCG
     - 0.12%
     -
   * - other bias devices, start-up, power headers
     - 0.03%
     -

Review of the core-loop change (RC-1 to RC-12)
----------------------------------------------

Change: matched mirror units 5u/10u (from 1.5u/3u) for the mismatch row, made stable by a new
term in the core loop's compensation, a zero resistor RZ in series with the OTA's 8 pF Cc;
cascode bias XMPC 0.5u/15u; OTA pair 14u/5.6u and load 3u/15u. Reviewed by a helper that had no
part in it, on a copy of commit d576427 merged onto 5ab01ce, before it landed (signoff sim of
op, temp, psrr, loop_core, loop_buf, wake and ramp at the corners named below, scratch decks for
device points, RZ at its resistor corners and a 100 nA step into VC). What landed (commit
40150bc) takes the fixes marked below; figures after the fixes are from signoff sim of that
commit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - id
     - failing case and figure (as reviewed)
     - severity
     - fix or disposition
     - covered by, latest result
   * - RC-1
     - wake at sf_hot: ready_margin -0.021 us (settled 7.125 us, READY 7.105 us), -0.101 us
       with -1.5 mV of offset; the start-up kick's current lands on RZ and steps VC by about
       0.1 V, VBG overshoots to 0.695 V and approaches slowly
     - blocks
     - N_READY 24 to 28 (READY 1 us later); keeping the kick's current out of RZ is open
     - ready_order, ready_time at every corner (wake); see the CI run
   * - RC-2
     - loop_buf boosted at ss_cold: the point from the 10 us transient fallback drifted
       0.275 mV, so pm_buf_boost had no figure there
     - blocks
     - the fallback runs 40 us (optran 1 1 1 10n 40u 0) in op, temp, psrr, loop_core, loop_buf
     - pm_buf_boost: 62.1 to 113.7 deg, all 15 runs (signoff sim of 40150bc)
   * - RC-3
     - gain margin 9.45 dB at fs_cold (was 15.6), 8.2 dB with RZ at +22%; the cold corners cross
       above the zero
     - degrades
     - RZ 34 kOhm (two 0.5u/33u bars)
     - pm_core 64.6 deg at worst, gain margin at least 10.5 dB at every corner and load
       (loop_core, signoff sim of 40150bc)
   * - RC-4
     - a 100 nA step into VC at fs_cold: VBG overshoots 9.5% and settles to 2% in 0.90 us (was
       2.0%, 0.47 us)
     - degrades
     - as RC-3 (not simulated again)
     - scratch step deck (review only)
   * - RC-5
     - ss_cold, -40 C, 1.08 V: the mirror units keep only 30 mV above saturation (VSD 0.2275 V,
       Vdsat 0.198 V); the op bench's 0.1 V allowance does not show it
     - note
     - not mended: a mirror-saturation figure in the op bench is wanted, but the macro's rows run
       on the extracted dtm_core, whose devices signoff renumbers, so a device's vdsat
       (@m...[vdsat]) is readable only on the schematic; vbg_stack_t's 0.25 V allowance stands in.
       XMPC stays (a longer one would take the VBG cascode's 85 mV)
     - vbg_stack_t, ota_tail_t
   * - RC-6
     - ota_out_t -0.080 V at ff_hot, 125 C (not this change's: -0.082 V before); the row was not
       on signoff/pending
     - note
     - listed on signoff/pending (F12 open)
     - ota_out_t
   * - RC-7
     - tc at tt 98.0 ppm/C at 1.08 V (was at most 91.5)
     - degrades
     - R2 34 units and R3 45.5 (from 33 and 44.4): tc at tt 86.8 to 87.8 ppm/C, ss_cold now met
       (92 to 97), worst corner 126.4 ppm/C at fs_cold (was 140.9 at sf_hot); F7, F17
     - tc (temp, signoff sim of 40150bc at the five corners)
   * - RC-8
     - mismatch on the extracted blocks 1.093% over the 50 samples
     - note
     - accepted
     - mismatch: 0.97% after R2/R3 (signoff sim of 40150bc, extracted blocks)
   * - RC-9
     - comments that contradict their devices: XMIBN carries 0.302 uA, not 0.25 (OTA tail 2.13
       uA); the boost-current figure in startup was measured with the old diode; the Cc plate no
       longer shields the wiring under it
     - note
     - IBN, tail and Cc-plate comments corrected; the boost current was not measured again (its
       comment names the old diode)
     - reading
   * - RC-10
     - dtm_core and err_ota SIGNOFF PASS; err_ota has no planted layout fault
     - note
     - err_ota's planted fault added: XM1b's gate on the INM track (an outer half of the ABBA
       pair wired to the wrong input), caught by lvs (signoff run of signoff/err_ota.toml,
       2026-12-26: SIGNOFF PASS, the fault caught)
     - signoff/dtm_core.toml, signoff/err_ota.toml
   * - RC-11
     - 1 us ramp at ss_cold with +-1.5 mV: 0.6240 to 0.6447 V, READY 2.08 to 2.13 us after the
       settled output
     - note
     - none (the spread is F8's)
     - ramp_start, ramp_vos
   * - RC-12
     - two op points from the fallback with impossible supply currents (-0.98 and 43.5 uA);
       vref_v passed the settled check
     - note
     - op.idd_ua is not read from such points (no row uses it)
     - RV-15

Crossings (corners issue, "Crossings")
--------------------------------------

``make crossings`` (signoff/crossings.toml: each corner's own temperature and supply) on the
design of commit 91f3434 but for its start-up, which was then spice/startup.spice as at commit
094970d (doc/failures.md, F15's attempt 4, which did not land: the landed start-up is the
earlier one, and the crossings were not run again on it) with the drawn blocks extracted,
outside CI, 2026-12-27: the DC and small-signal benches and each drawn
block's own bench. ss_cold_hi = ss, -40 C, 1.32 V, rppd/cap wcs; ff_hot_lo = ff, 125 C, 1.08 V,
bcs; ss_cold_rcfast = ss, -40 C, 1.08 V, bcs; ff_hot_rcslow = ff, 125 C, 1.32 V, wcs; ss_hot =
ss, 125 C, 1.08 V, wcs; ff_cold = ff, -40 C, 1.32 V, bcs; sf_hot_hi = sf, 125 C, 1.32 V, bcs;
fs_cold_lo = fs, -40 C, 1.08 V, wcs. vref here is at the crossing's own temperature (the vref
row's 27 C does not apply). pm_core and pm_buf are the least over 1 to 20 pF.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 24

   * - crossing
     - vref (V)
     - ota_out (V)
     - psrr (dB)
     - pm_core (deg)
     - pm_buf (deg)
     - misses
   * - tt
     - 0.6003
     - 0.059
     - 47.62
     - 74.4
     - 58.5
     -
   * - ss_cold_hi
     - 0.6351
     - 0.183
     - 48.32
     - 70.8
     - 60.6
     - vref (F8)
   * - ff_hot_lo
     - 0.5523
     - -0.075
     - 34.72
     - 76.8
     - 57.9
     - vref, ota_out, psrr (F8, F12)
   * - ss_cold_rcfast
     - 0.6537
     - 0.194
     - 43.66
     - 66.1
     - 58.7
     - vref (F8)
   * - ff_hot_rcslow
     - 0.5262
     - -0.081
     - 34.68
     - 84.8
     - 58.8
     - vref, ota_out, psrr (F8, F12)
   * - ss_hot
     - 0.6312
     - 0.009
     - 34.27
     - 80.6
     - 58.3
     - vref, psrr (F8, F12)
   * - ff_cold
     - 0.5483
     - 0.070
     - 51.07
     - 63.8
     - 58.7
     - vref (F8)
   * - sf_hot_hi
     - 0.5818
     - -0.032
     - 44.27
     - 74.4
     - 56.7
     - ota_out (F12)
   * - fs_cold_lo
     - 0.6091
     - 0.111
     - 46.78
     - 72.3
     - 60.2
     -

Met at all nine: vbg_stack (least 0.167 V, ss_cold_rcfast), ota_tail (0.075 V, ss_cold_rcfast),
buf_tail (0.271 V, ss_cold_hi), hdr_a_drop (at most 9.45 mV, ss_cold_rcfast), pm_core (at least
63.8 deg, ff_cold, 20 pF), pm_buf (56.7 deg, sf_hot_hi, 20 pF), and the drawn blocks' own rows
(ptat_ratio 1.000 to 1.0016, ota_gain 43.3 to 46.5 dB, r2a_r1 within 5e-5%). The misses are
the open rows' own (vref, ota_out, psrr); psrr slow and hot (ss_hot, 34.3 dB) is a case the
five corners do not show.

The wake bench at the same nine crossings (``signoff sim signoff/crossings.toml wake``, the
target's second half, same design and day), co-simulated sequencer: t_settle (EN to VREF within
1 mV of final), t_ready, READY's margin after the settled output, and the wake-up's peak.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - crossing
     - t_settle (us)
     - t_ready (us)
     - margin (us)
     - vout_peak (V)
     - misses
   * - tt
     - 6.49
     - 8.10
     - 1.61
     - 0.613
     -
   * - ss_cold_hi
     - 6.94
     - 8.10
     - 1.16
     - 0.642
     -
   * - ff_hot_lo
     - 6.31
     - 8.60
     - 2.30
     - 0.588
     -
   * - ss_cold_rcfast
     - 6.07
     - 8.60
     - 2.53
     - 0.662
     - vout_peak
   * - ff_hot_rcslow
     - 6.83
     - 8.60
     - 1.77
     - 0.573
     -
   * - ss_hot
     - 
     - never
     -
     -
     - READY never rose: supply-good never said good (below)
   * - ff_cold
     - 4.57
     - 7.35
     - 2.78
     - 0.568
     -
   * - sf_hot_hi
     - 5.26
     - 7.85
     - 2.59
     - 0.653
     - vout_peak
   * - fs_cold_lo
     - 7.12
     - 8.60
     - 1.49
     - 0.618
     -

The run at ff_cold, which stopped on 'timestep too small' on the transistor sequencer before,
ran through on the co-simulated sequencer. vout_peak missed at two crossings with that start-up
(0.662 V at ss_cold_rcfast, 0.653 V at sf_hot_hi; five with the landed start-up's kick in the
earlier run, up to 0.754 V). At ss_hot READY never rose. The sg_dc
bench at the nine crossings (a scratch copy of signoff/crossings.toml with the sg_dc bench and
the sg_letgo and sg_on rows added, same design and day) shows why: at ss_hot supply-good lets go
at 1.116 V going down and turns good again only from 1.117 V going up, so from 1.08 to 1.116 V
it never says good (release margin -15.5 mV; the core regulates down to 1.042 V); at sf_hot_hi the release margin is 0.5 mV
(good from 1.080 V); at ff_hot_rcslow it lets go 44 mV below the regulating supply (0.982
against 1.026 V); the other crossings release (margins 8.5 to 45.5 mV) and let go 16 to 60 mV
above the regulating supply; the run at fs_cold_lo stopped on 'timestep too small' (its
operating point). The canary's drain sits at 1.46 VBG, so at ss_hot, with VBG at 0.631 V (the
process spread, F8) and the slow PMOS, it has no headroom left at 1.08 V (doc/failures.md,
F25). Listed on signoff/pending as ready_slow_1v08.

Layout of dtm_core, err_ota and res_array
-----------------------------------------

Each block is one Magic Tcl script in layout/ (the kit's device generators, hand-placed paint,
sizes in variables at the top, placement from the generated bounding boxes); ``make layout``
writes build/gds/BLOCK.gds and scripts/gds_post.py adds EXTBlock over rppd as the kit's own
PCell draws it (checked against a KLayout PCell of the same rppd: XOR area 0). Each block has
its own configuration (signoff/BLOCK.toml, kind analog, the macro's five corners) with drc, lvs,
pex and one row on the block alone; the macro's configuration simulates their extraction. Figures
from the blocks' own signoff runs in CI-D, and for dtm_core in CI-F:

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 20 20

   * - block
     - placement
     - own row
     - planted layout fault
     - area
   * - dtm_core
     - nine DTMOSTs 3x3 common centroid, Q1 in the middle, each in its own n-well with its own
       tie; mirror row of 2.5u/10u units nested common centroid with the supply-good canary at
       its centre (dummy, R G A B K B A G R, dummy; RV-21, issue 12), cascode row under it with
       the canary's half-width cascode beside XCB; NMOS row over a substrate-tie stripe
     - ptat_ratio: the PTAT step against a reference pair of the same kit devices, 1.000 to
       1.0016 at the five corners (CI-F)
     - one Q2 unit's source on VA: caught by lvs
     - 5758 um^2 (3593 before issue 12: single mirror units; 30 devices and 11 ports now)
   * - err_ota
     - ABBA input pair in one n-well, ABBA load mirror (each device in two halves) with dummies,
       whole cascodes between dummies, six-finger tail, 8 pF Cc over the rows, RZ bars east
     - ota_gain: 43.3 to 46.5 dB (at least 40)
     - XM1b's gate on the INM track: caught by lvs
     - 8107 um^2
   * - res_array
     - one row of 134 rppd units and the short R3 unit, interdigitated so each string is
       symmetric about the centre (R2A beside R2B throughout), a dummy at each end
     - r2a_r1: R2A/R1 against 34/23 within 5e-5%
     - a dummy joined into R1: caught by lvs
     - 4067 um^2

The ports sit on metal in the top cell; the latch-up tie distance (LU.b) and the wide-line rules
are met by construction (the kit's full deck passed). Not drawn in this issue: startup,
vref_buf, pwr_hdr and wake_seq (signoff/pending, layout).
