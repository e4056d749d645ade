# Review table

Each finding of the design review of the plan (DR-1 to DR-11) and each case of the second review
(R2-1 to R2-4, see doc/design_review.rst), with what covers it and its latest result. Unless a
line says otherwise, figures come from one run: `.ci/run` (make check, `signoff run
signoff/inigap.toml`) on a clean clone of commit 7998687, 2026-12-25, signoff 1.6c, called "the
CI run" below; later commits changed only this table, the pending list, the README and the
failure notes. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 125 C),
sf_hot (1.08 V, 125 C), fs_cold (1.32 V, -40 C); the op-bench rows run at 27 C and 1.08 and
1.32 V with each corner's process.

| id | finding | covered by | latest result (the CI run unless named) |
|---|---|---|---|
| DR-1 | 5T OTA output cannot reach the mirror gate | NMOS driver and PMOS reference in dtm_core; cascoded OTA load; rows ota_out (op.m_ota_out_lo_v >= 0), vref, tc | ota_out +0.024 to +0.121 V at tt, ss_cold, sf_hot and fs_cold; -0.003 to -0.013 V at ff_hot (open, docs/failures.md F12: the core loop's DC gain falls to 21.7 dB there) |
| DR-2 | biases with no source | bias branch in dtm_core (cascode bias, IBP, IBN); the op bench prints each mirror, cascode and driver margin | all positive at every corner: m_mirror_a_v >= 0.106 V, m_casc_g_v >= 0.106 V, m_driver_v >= 0.336 V |
| DR-3 | OTA gain left out of the supply budgets | row psrr (1 kHz, buffered output); loop_core prints the core loop's DC gain | psrr tt 46.8 dB, ss_cold 41.9, sf_hot 40.5, fs_cold 50.0; ff_hot 34.0 dB (open, with DR-1 at ff_hot) |
| DR-4 | VA too high for the OTA tail cold | VA 0.336 V at 27 C tt; row ota_tail (tail VSD less 0.1 V) | ota_tail >= +0.135 V (ss_cold, 1.08 V), met at every corner |
| DR-5 | buffer tail headroom cold | row buf_tail (tail VDS less 0.1 V) | buf_tail >= +0.283 V (sf_hot, 1.08 V), met at every corner |
| DR-6 | 3% Vref spread out of reach | dtmost bench (one unit, five corners); row vref | confirmed: VA at 27 C and Q1's current tt 0.3365 V, ss_cold 0.3754, ff_hot 0.2959, sf_hot 0.3162, fs_cold 0.3559 V (-41 to +39 mV). vref at 27 C: tt 0.5989 to 0.5998 V, met; ss_cold 0.6404 to 0.6416, fs_cold 0.6386 to 0.6397, ff_hot 0.5569 to 0.5577, sf_hot 0.5603 to 0.5611 V (open) |
| DR-7 | powered sequencer breaks power-down | header D and its pull-down; row idd_pd with the clock running; planted fault dr7_header_d_on | idd_pd tt 0.18 nA, ss_cold 0.11, fs_cold 1.58, sf_hot 5.09, ff_hot 9.33 nA (limit 100), met; the fault was caught by idd_pd in the first CI run (25 to 100 uA at the five corners); in the CI run the faults had not run when this table was written |
| DR-8 | no power-on reset | supply-good detector on VDDA into RST_N; rows ramp_start, ramp_order, brownout_order, brownout_vref; planted fault dr8_no_detector | ramps of 1 us: ready_margin 1.75 (sf_hot) to 3.04 us (fs_cold) at every corner, met. Ramps of 100 us: READY at 79.9 us at tt while VREF came within 1 mV of its final value only at 100.7 us, as the ramp ended (ready_margin -20.8 us; -17.5 at fs_cold, -33.5 at sf_hot, -47.1 at ff_hot; open: docs/failures.md, F11, found first at fs_cold in the first CI run). Brown-out to 0.6 V at tt: READY fell with the reset and rose again 2.58 us after VREF had settled, vref 0.5995 V 20 us after the return, met. The planted fault (detector removed), run by signoff sim on a patched copy of commit 7998687 at tt (2026-12-25): READY rose with the returning supply at 17.0 us, 2.89 us before VREF settled, so brownout_order fails: caught. Brown-out to 0.3 V at tt: ready_margin 2.58 us, vref 0.5995 V, met (before the F9 fix both brown-outs stopped on 'timestep too small') |
| DR-9 | headers on before PRE | PMOS gates parked at their rail; PARKB delay; row vout_peak (the project's own limit 0.65 V) | vout_peak sf_hot 0.601 V, ss_cold 0.664, tt 0.688, ff_hot 0.719, fs_cold 0.784 V (open). A wake-up at tt with VREF and VBG saved (scratch run, 2026-12-25) shows two causes: the Miller capacitor couples the parked PMOS gate's rise with VDDB into VOUT (0.45 V in the first 0.1 us), and VBG itself overshoots to 0.70 V as the start-up kick lets go (at 2.5 us); VOUT follows VBG |
| DR-10 | precharge had no source; clamping VG stops the core | boost of both buffer stages on PRE, VG never clamped; rows pm_buf and pm_buf_boost | pm_buf idle 56.4 to 84.8 deg, boosted 61.0 to 111 deg over 1 to 20 pF at every corner; pm_core 69.5 to 84.7 deg, met |
| DR-11 | wake-up timeline at the slowest corner | rows wake, ready_order, ready_time; N_PRE = 16, N_READY = 32 | t_settle tt 6.27, ss_cold 6.89, ff_hot 6.46, sf_hot 7.36, fs_cold 5.82 us; t_ready 8.85 to 9.61 us (ss_cold); ready_margin 1.75 us (sf_hot) to 3.04 us, all met. N_READY was 36 until the first CI run gave t_ready 10.61 us at ss_cold (docs/failures.md, F13) |
| R2-1 | short sleep keeps the sequencer's state | RST_N = EN and SG (cleared with EN), VDDD pull-down; rewake bench; rows rewake_order, rewake_time (100 ns at tt, ss_cold, fs_cold), rewake_order_long (1 and 10 us at tt) | after 100 ns: ready_margin tt 2.58, ss_cold 2.72, fs_cold 3.04 us, and t_ready 8.75 to 9.26 us, so READY waited for the settled output again; after 1 us at tt: margin 2.58 us, t_ready 8.85 us. After 10 us at tt: margin 2.58 us, met (this run had stopped on 'timestep too small' in the first CI run, F9) |
| R2-2 | start-up letting go on VA | start-up senses VBG; rows wake_vos, ramp_vos (+-1.5 mV on the OTA's input device at ss_cold and fs_cold) | ramp_vos (first CI run): the start-up let go into the working state in all four runs (ready_margin 3.70 to 4.06 us), but vref is 0.6443 V at ss_cold and 0.6395 V at fs_cold with +1.5 mV, over 0.630 V (open). wake_vos (first CI run): t_settle 5.80 to 6.91 us, met. In the CI run: wake_vos t_settle 5.80 to 6.91 us in the three runs finished when this table was written, met; ramp_vos at ss_cold with -1.5 mV: vref 0.6236 V, ready_margin 2.70 us |
| R2-3 | READY before regulation on a slow ramp | detector threshold from a replica of the OTA path on VDDA; the ramp bench refuses vref_v when READY leads the settled output | detector threshold (VDDA rising, pwr_hdr alone, scratch decks at each corner, 2026-12-25): tt 0.817, ss_cold 0.984, ff_hot 0.553, sf_hot 0.596, fs_cold 0.949 V. On ramps of 1 us READY waits for the settled output at every corner; on ramps of 100 us it does not: ready_margin -17.5 us at fs_cold, -20.8 at tt, -33.5 at sf_hot, -47.1 at ff_hot (F11, open) |
| R2-4 | DTMOST pair not PTAT when hot | VA floor; row va_floor (dtmost.va_hot_v >= 0.20 V) | va_floor 0.2555 V at ff_hot (0.2555 to 0.3352 V over the corners), met; junction 0.0011% at 27 C and 0.68% at 125 C (tt) |

Other figures of the CI run: tc tt 78.7 to 91.4 ppm/C (met), 103.9 to 133.1 ppm/C at the other
corners (open, F7); mismatch sigma/mean 3.12% over 50 samples (open; not yet a goal); idd_active
15.63 uA (met); seq failures 0 (met).

Sleeps longer than 10 us (the second review names 1 ms) were not simulated: on transistors at
the 1 ns step that the benches need (docs/failures.md, F9) 1 ms is 10^6 steps. While EN is low
RST_N is low, which clears the sequencer's flops asynchronously, and VDDD is pulled down; a
longer sleep only leaves the rails lower. It stays on the pending list as rewake_1ms.
