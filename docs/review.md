# Review table

Each finding of the design review of the plan (DR-1 to DR-11) and each case of the second review
(R2-1 to R2-4, see doc/design_review.rst), with what covers it and its latest result. Unless a
line says otherwise, figures come from one run: `.ci/run` (make check, `signoff run
signoff/inigap.toml`) on a clean clone of commit f09a67b, 2026-12-25, signoff 1.6c, called "the
CI run" below. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 125 C),
sf_hot (1.08 V, 125 C), fs_cold (1.32 V, -40 C); the op-bench rows run at 27 C and 1.08 and
1.32 V at each corner's process.

| id | finding | covered by | latest result (the CI run) |
|---|---|---|---|
| DR-1 | 5T OTA output cannot reach the mirror gate | NMOS driver and PMOS reference in dtm_core; cascoded OTA load; row ota_out (op.m_ota_out_lo_v >= 0), vref, tc | ota_out: +0.047 to +0.121 V at tt, ss_cold, sf_hot, fs_cold; -0.003 to -0.013 V at ff_hot (open, signoff/pending: the core loop's gain falls to 21.7 dB there) |
| DR-2 | biases with no source | bias branch in dtm_core (VCAS diode, IBP, IBN); op bench prints each mirror and cascode margin | all printed margins positive at every corner (m_mirror_a_v >= 0.106 V, m_casc_g_v >= 0.104 V, m_driver_v >= 0.334 V) |
| DR-3 | OTA gain left out of the supply budgets | row psrr (1 kHz, buffered output); loop_core prints the core loop's DC gain | psrr: tt 46.8 dB, ss_cold 41.8, sf_hot 40.4, fs_cold 50.0, ff_hot 34.0 dB (open: ff_hot, with DR-1's headroom loss there) |
| DR-4 | VA too high for the OTA tail cold | VA 0.336 V at 27 C tt; row ota_tail (tail VSD less 0.1 V) | ota_tail >= +0.134 V (ss_cold, 1.08 V); met at every corner |
| DR-5 | buffer tail headroom cold | row buf_tail (tail VDS less 0.1 V) | buf_tail >= +0.283 V (sf_hot, 1.08 V); met at every corner |
| DR-6 | 3% Vref spread out of reach | dtmost bench (one unit, five corners); row vref | confirmed: VA at 27 C and Q1's current tt 0.3365 V, ss 0.3754, ff 0.2959, sf 0.3162, fs 0.3559 (-41 to +39 mV; dtmost bench, signoff sim at each corner, 2026-12-25). vref at 27 C: tt 0.5989 to 0.5998 V; ss_cold 0.6404 to 0.6416; fs_cold 0.6386 to 0.6397; ff_hot 0.5569 to 0.5577; sf_hot 0.5603 to 0.5611 V: the 0.570 to 0.630 V row misses at all four skewed and extreme corners (open) |
| DR-7 | powered sequencer breaks power-down | header D and its pull-down; row idd_pd with the clock running; planted fault dr7_header_d_on | idd_pd: tt 0.26 nA, ss_cold 0.19, fs_cold 1.66, sf_hot 4.97, ff_hot 9.10 nA (limit 100); the fault: FAULT_DR7 |
| DR-8 | no power-on reset | supply-good detector on VDDA into RST_N; rows ramp_start, ramp_order, brownout_order, brownout_vref; planted fault dr8_no_detector | ramp of 1 us at tt: vref 0.5994 V, ready_margin 3.58 us; at ss_cold, fs_cold, sf_hot and ff_hot (1 us) margins 2.75 to 4.04 us where the run finished; 100 us at ss_cold +2.97 us, at fs_cold -16.3 us (open: docs/failures.md, F11); the 100 us runs at tt, ff_hot and sf_hot, the 1 us run at ss_cold and both brown-outs (0.3 and 0.6 V, tt) stopped on 'timestep too small' (F9). The fault is therefore not caught: its row has no figure without it either (open, signoff/pending) |
| DR-9 | headers on before PRE | PMOS gates parked at their rail; PARKB delay; row vout_peak (project's own limit 0.65 V) | vout_peak: sf_hot 0.601 V, ss_cold 0.664, tt 0.688, ff_hot 0.720, fs_cold 0.786 V (open: the output rises past its final value before its loop settles) |
| DR-10 | precharge had no source; clamping VG stops the core | boost of both buffer stages on PRE, VG never clamped; rows pm_buf and pm_buf_boost | pm_buf idle 56.4 to 84.8 deg, boosted 61.2 to 111 deg over 1 to 20 pF at every corner; wake met at every corner (t_settle 5.81 to 7.36 us) |
| DR-11 | wake-up timeline at the slowest corner | rows wake, ready_order, ready_time; N_PRE = 16, N_READY = 36 | t_settle: tt 6.27, ss_cold 6.88, ff_hot 6.46, sf_hot 7.36, fs_cold 5.81 us; ready_margin >= 2.75 us; ready_time: tt 9.85 us, but ss_cold 10.61 and sf_hot 10.11 us (open: N_READY was set from the typical count, not the slowest corner's; the detector's release is later there; with 2.75 us of margin at sf_hot, a count shorter by 3 cycles meets both rows) |
| R2-1 | short sleep keeps the sequencer's state | RST_N = EN and SG (cleared with EN), VDDD pull-down; rewake bench; rows rewake_order, rewake_time (100 ns, every corner), rewake_order_long (1 and 10 us, tt) | after 100 ns (the rerun once the rewake bench's own fault, F10, was mended: signoff sim rewake at every corner, 2026-12-25): ready_margin 2.75 to 4.04 us at every corner, so READY waited for the settled output; t_ready 9.75 to 9.76 us, but 10.26 us at ss_cold (open, with ready_time). After 1 us at tt: margin 3.58 us. After 10 us at tt: no figure, the run stopped (F9) |
| R2-2 | start-up letting go on VA | start-up senses VBG; rows wake_vos, ramp_vos (+-1.5 mV on the OTA's input device, ss_cold and fs_cold) | wake_vos: t_settle 5.80 to 6.91 us at ss_cold and fs_cold with -1.5 and +1.5 mV, met; the start-up let go into the working state in every run. ramp_vos (1 us ramp): the start-up let go in all four runs (ready_margin 3.70 to 4.06 us), but vref is 0.6443 V at ss_cold and 0.6395 V at fs_cold with +1.5 mV, over 0.630 V (open: the cold corners' Vref plus the offset times R3/R1) |
| R2-3 | READY before regulation on a slow ramp | detector threshold from a replica of the OTA path on VDDA; the ramp bench refuses vref_v when READY leads | detector threshold (VDDA rising, pwr_hdr alone, scratch decks at each corner): tt 0.817, ss_cold 0.984, ff_hot 0.553, sf_hot 0.596, fs_cold 0.949 V; rows: see DR-8 |
| R2-4 | DTMOST pair not PTAT when hot | VA floor; row va_floor (dtmost.va_hot_v >= 0.20 V) | va_floor: 0.2555 V at ff_hot, 0.2555 to 0.3352 V over the corners (dtmost at every corner, signoff sim, 2026-12-25, after the bench took its bias from {vdd}: the CI run could not judge it, F12), met; junction: 0.0011% at 27 C, 0.68% at 125 C at tt |

Sleeps longer than 10 us (the second review names 1 ms) were not simulated: on transistors with
the 1 ns step the benches need (docs/failures.md, F9) 1 ms is 10^6 steps. With EN low the
sequencer's state is cleared by RST_N, which falls with EN, and VDDD is pulled down; the 100 ns
run shows the state already gone, and a longer sleep only leaves the rails lower. It stays on
the pending list as rewake_1ms.
