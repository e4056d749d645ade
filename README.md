# Inigap: a duty-cycled 0.600 V reference for IHP SG13G2

Inigap is a voltage-reference hard macro: a DTMOST Banba bandgap core with an error OTA, a
start-up that senses the bandgap output and a precharge path, a two-stage buffer that drives
10 pF, power-down headers with a supply-good detector (on a canary copy of the core's VBG
branch, which runs out of headroom first, and, until READY, on whether the supply is still
rising), and a wake-up sequencer in SystemVerilog synthesised to
the kit's standard cells. Its specification: sleep at under 100 nA
and wake, settled to 1 mV, within 10 us, from 1.08 to 1.32 V and -40 to 125 C, with READY rising
only after VREF has settled. The core (dtm_core, err_ota, res_array) is drawn in Magic and
signed off with drc and lvs; the macro's rows run on its extraction. The table below shows where
the macro stands at every corner.

Macro pins: VDD, VSS, EN (high = awake), CLK (4 MHz), VREF, READY.

```
 VDD ──┬──────────────────────────────────────────────────────────────────────────┐
       │ pwr_hdr (always on): EN buffer, headers A/B/D, pull-downs, clock gate,    │
       │ supply-good detector (canary vs VBG, slope of VDD), RST_N = EN and SG     │
       │  header A ─▶ VDDA        header B ─▶ VDDB        header D ─▶ VDDD         │
       ▼                                                                          ▼
 ┌───────────┐ VC ┌─────────────────────────────┐ VBG ┌──────────────────┐ VOUT   wake_seq
 │ err_ota   │───▶│ dtm_core: NMOS driver, PMOS │────▶│ vref_buf         │──┬─▶ VREF  (sg13g2
 │ PMOS pair │◀VA─│ reference VG, cascoded      │ IBN │ NMOS pair, Miller│  │   cells on VDDD)
 │ cascoded  │◀VB─│ mirror, DTMOSTs 1:8, bias   │────▶│ boost on PRE     │◀─┘ INN  CLKG RST_N
 └───────────┘    │ res_array R1 R2a R2b R3     │     └────────▲─────────┘     │ PRE_DONE
                  └────────────▲────────────────┘              │ BOOST         │ READY_I
                               │ kick while VBG is low         │               ▼
                        ┌──────┴───────────────────────────────┴──┐    PRE, READY (pwr_hdr)
                        │ startup: senses VBG; boost source on PRE │
                        └──────────────────────────────────────────┘
```

## Results

From the last signoff run: `.ci/run` (make check) on a clean clone of commit 01ab21d (CI-J),
2026-12-27, at the five corners of the specification: each drawn block's configuration SIGNOFF
PASS (drc, lvs, its row, its planted fault), the macro SIGNOFF OPEN (every miss on the pending
list), its four planted faults caught, 23 minutes and 173 CPU-minutes on 8 cores (CI-K on
42652de printed the same figures in 21 minutes and 153 CPU-minutes; CI-G and CI-H, whose benches
had the same matrices: 27 and 28 minutes, 196 and 208 CPU-minutes; doc/design_review.rst names
the runs). Every figure of the macro's rows below is from the **extracted layout** of
dtm_core, err_ota and res_array with startup, vref_buf, pwr_hdr and wake_seq on their
**schematics** (signoff prints "on the schematic" while any block is); the transients run the
sequencer's RTL co-simulated. Worst figure over the corners, and the figure at tt; signoff's own
table for a run is build/signoff/inigap/spec/table.md.

| row | limit | worst (where) | tt | status |
|---|---|---|---|---|
| vref (27 C, 1.08/1.2/1.32 V) | 0.570 to 0.630 V | 0.5577 V (ff_hot), 0.6423 V (ss_cold) | 0.5999 to 0.6006 V | missed at the four outer corners (F8: three attempts) |
| tc | max 100 ppm/C | 126.7 (sf_hot, 1.08 V) | 87.0 to 87.4 | met at tt and ss_cold, missed at the other three (F7) |
| mismatch (sigma/mean, 50 samples) | max 1.5% | 1.24% | 1.24% | met |
| idd_active (tt, 1.2 V) | max 20 uA | | 13.80 uA | met |
| idd_pd | max 100 nA | 9.59 nA (ff_hot) | 0.29 nA | met |
| idd_pd_boot (project row) | max 100 nA | 9.57 nA (ff_hot) | 0.30 nA | met |
| wake (t_settle) | max 10 us | 6.39 us (sf_hot) | 5.45 us | met at the five corners (READY never rises at some supplies and temperatures between them: below) |
| ready_order | min 0 us | 1.96 us (sf_hot) | 2.16 us | met at the five corners (as wake) |
| ready_time | max 10 us | 8.35 us (ss_cold), for a wake that follows an earlier one; the first wake after power-up is later (Wake-up timing) | 7.60 us | met at the five corners (as wake) |
| psrr (1 kHz) | min 40 dB | 35.8 dB (ff_hot) | 47.7 dB | missed at ff_hot (F12) |
| pm_core (1 to 20 pF) | min 50 deg | 63.2 deg (fs_cold, 20 pF) | 74.1 deg | met |
| pm_buf (1 to 20 pF) | min 50 deg | 57.5 deg (ff_hot, 20 pF) | 58.5 deg | met |
| ramp_start (1 and 100 us) | 0.570 to 0.630 V | 0.6343 V (ss_cold), 0.5562 V (ff_hot), 0.5494 V (sf_hot; its 1 us run refused, not settled 20 us after) | 0.6003 V | missed at three corners (the spread of vref) |
| model_err | max 2 mV | | | not built yet |
| seq_bench | max 0 | | 0 | met |
| seq_setup, seq_hold, seq_drc | | | | not built yet |
| tc_typ (stretch) | max 40 ppm/C | | 87.0 | missed |
| wake_typ (stretch) | max 3 us | | 5.45 us | missed |

The project's own rows in the same run: the shipped top netlist (spice/inigap.spice) holds no
ideal source, switch, delay or amplifier (top_ideal, 0); the wake-up's transistor twin at tt within 33 ns of the
co-simulated wake-up (goals met); READY after sleeps of 100 ns to 10 us at least 2.46 us after
the settled output, and after a 1 ms sleep with the clock stopped at least 2.80 us (fs_cold);
headroom rows met at 27 C and at each corner's temperature but ota_out and ota_out_t at the hot
corners; pm_buf_boost at least 62.9 deg; vout_peak 0.855 V (ff_hot) against 0.65 V, missed;
ramp_vos 0.645 V at ss_cold with +1.5 mV of OTA offset, missed. Supply-good (the canary
detector): let-go 16 (ff_hot) to 46 mV (tt) above the supply down to which VREF holds its 1.08 V
value, good again by 1.011 to 1.046 V going up, no false "good" below the let-go; the brown-out
rows run at every corner: READY waits for the settled output after dips to 0.6 and 0.3 V at tt,
ss_cold, ff_hot and sf_hot (at least 1.99 us), not at fs_cold (-5.61 us; F24, open); under
mismatch (30 seeds at tt, ss_cold, fs_cold) every seed releases, with 12.2 to 17.3 mV to spare
three sigma under the mean. READY never rises at the slow process at 1.08 V over the upper part
of the temperature range, nor at the fs process at 1.08 V and 27 C: the canary has no headroom
there, so supply-good says "not good" at 1.08 V and the macro stays in precharge with the boost
on (doc/failures.md F25, open after three attempts; signoff/pending, ready_slow_1v08). At ss,
1.08 V, 125 C (rppd and cap_cmim wcs) make crossings showed it; at 60 and 85 C, and at fs, 1.08
V, 27 C (bcs), issue 19 reports it from its own runs, not repeated here. The wake, ready_order
and ready_time rows are met at the five corners of the specification, which put a slow PMOS at
1.08 V only at -40 C. The drawn blocks' own rows: ptat_ratio
1.000 to 1.0016, ota_gain 43.3 to 46.5 dB, r2a_r1 within 5e-5%.

Rows that miss, and everything not built yet, are in `signoff/pending` with their figures and
reasons; design failures met on the way, with their attempts, are in `doc/failures.md`; each
review finding, its severity, the row or fault that covers it and its latest result is in
`doc/design_review.rst`, with the mismatch contribution table and the crossing runs.

## Set-up and the two commands

The project needs, on PATH: `signoff` (the project's sign-off tool), ngspice (45), Icarus
Verilog (iverilog, vvp), Yosys (with read_slang built in), Magic, python3 (with the klayout
module) and make; and the IHP SG13G2 kit under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`). A missing
tool or kit stops with a message.

    make sim      # the main job: builds the drawn blocks' layouts and the co-simulated
                  # sequencer, then the macro's wake-up at typical (no OTA offset): t_settle_us,
                  # t_ready_us, ready_margin_us, vout_peak_v, vref_v (about a minute)
    make check    # the tests: the drawn blocks' layouts, each block's signoff configuration
                  # (drc, lvs, its row), signoff run on signoff/inigap.toml, then the pending list

`.ci/run` installs what the scripts use (scipy, matplotlib, klayout) and runs `make check`
with an empty HOME; its last line gives the run's wall time and the CPU time of every process it
ran. `signoff run` ends with one verdict line: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

Other targets: `make layout` (build/gds/BLOCK.gds from each layout/BLOCK.tcl, never
committed), `make cosim` (the sequencer's RTL compiled for ngspice's d_cosim, which the
transient benches run), `make seq` (the sequencer's RTL bench alone), `make netlist` (regenerate
`spice/wake_seq.spice` from the RTL with Yosys; N_PRE and N_READY are make variables), `make
res` (regenerate `spice/res_array.spice`). Two sweeps outside CI, whose results
doc/design_review.rst records: `make crossings` (each block's shortest bench at the crossings
of the ranges, signoff/crossings.toml) and `make rewake-1ms` (a second wake-up after a 1 ms
sleep with the clock stopped, at tt and the cold corners; CI runs the cold corners).

The transient benches in which the sequencer counts (wake, ramp and brown-out, rewake) run its
RTL co-simulated: ngspice's d_cosim runs rtl/wake_seq.sv in Icarus, with kit cells on VDDD at
its pins (benches/inigap_tb.inc, wake_seq_cs). The power-down benches (supply, sleep), where the
logic's leakage is the figure, and one wake-up at typical (wake_tr, the co-simulated wake's
twin) simulate its standard-cell netlist on transistors.

## Wake-up timing

The sequencer (rtl/wake_seq.sv) counts rising CLK edges after the release of RST_N (edge 1 is
the first that sync1 captures as high): edge 1 sets sync1, edge 2 sync2 (cnt = 0), edge 2+k
makes cnt = k, edge 2+N_PRE sets PRE_DONE and edge 2+N_READY sets READY_I; the counter stops
at edge 1+N_READY and from then on no flop changes state until RST_N falls (pwr_hdr also gates
the clock off once READY_I is set). So PRE_DONE follows the release by (1+N_PRE) to (2+N_PRE)
clock periods plus clock-to-Q, READY_I likewise with N_READY; a release inside sync1's recovery
window may be counted from the next edge. At the 4 MHz clock and N_PRE = 4, N_READY = 22:
PRE_DONE 1.25 to 1.5 us and READY_I 5.75 to 6.0 us after RST_N rises. RST_N rises only once the
supply-good detector's canary says the core runs, so the count starts near the core's working
point.

The wake bench's figures are those of a wake that follows an earlier one, with the slope term's
sense node sx still near its awake level: the bench's 1 TOhm floor from every node to ground
holds sx there through the sleep (0.66 V at ss_cold). After a power-up with EN low, sx sits near VDD less a thick-oxide
threshold (0.39 V at ss_cold); at the wake the slope term holds supply-good while sx recovers,
so the first wake comes later. At ss_cold the wake deck without that floor gives RST_N 3.84 us
and READY 9.60 us after EN, t_settle 6.67 us and VREF's peak 0.675 V, against 2.54, 8.35, 5.82
us and 0.663 V with it (scratch: a copy of the wake deck with and without rshunt, on the drawn
blocks' extraction, signoff sim at ss_cold, 2026-12-27); the other corners were not run so.

N_READY was 36 until the wake bench at ss_cold gave READY 10.6 us after EN (doc/failures.md,
F13), then 32 with N_PRE 16; once the parked output was held at VSS, VREF settled before the
boost ended at the slowest corner and PRE fell after 10 counts; READY came after 24 until the
core loop's zero resistor slowed the final approach at sf_hot (READY 0.02 us early, review
RC-1), then after 28. With the canary detector (issue 12) RST_N rises once the core runs, so
PRE falls after 4 counts and READY after 22 (after 20 READY followed the settled output by 0.9
us at sf_hot; review of the detector, CD-4).

## Drawn blocks

Each block is one Magic Tcl script in `layout/` that places the kit's device generators and
wires them by hand-placed paint; `scripts/gds_post.py` adds the EXTBlock that Magic's IHP output
leaves out over rppd. Each has its own configuration `signoff/BLOCK.toml` (kind analog, the
macro's five corners) with drc, lvs and one row on the block alone, and a planted layout fault
where named. Pictures rendered by `scripts/plot_layout.py` (KLayout):

| block | placement | own row | planted fault |
|---|---|---|---|
| dtm_core (`doc/layout_dtm_core.png`) | nine DTMOSTs in a 3x3 common centroid, Q1 in the middle, each in its own n-well; mirror row of equal units, each side two of them in nested common centroid about the canary's one unit K (R G A B K B A G R), dummies at the ends; cascode row under it | ptat_ratio (the PTAT step against a reference pair) | one Q2 unit's source on VA (lvs) |
| err_ota (`doc/layout_err_ota.png`) | ABBA input pair in one n-well, common-centroid load mirror, dummies; six-finger tail; 8 pF Cc over the rows; RZ bars east | ota_gain (open-loop gain, at least 40 dB) | one input-pair half's gate on INM (lvs) |
| res_array (`doc/layout_res_array.png`) | one row of 134 rppd units interdigitated (R2A and R2B side by side, each string symmetric about the centre), a dummy at each end | r2a_r1 (R2A/R1 within 0.5% of its count ratio) | a dummy joined into R1 (lvs) |

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one leaf block a file (dtm_core, res_array, err_ota, startup, vref_buf, pwr_hdr), the generated sequencer netlist (wake_seq) and the top (inigap.spice: inigap and inigap_brk, not signoff cells; only the blocks' instances, no ideal element: row top_ideal) |
| `rtl/`, `tb/` | the wake-up sequencer, its Icarus bench and its wrapper for d_cosim |
| `benches/` | plain ngspice decks, one a bench: dtmost, junction, op, temp, psrr, loop_core, loop_buf, supply, sleep, wake and its twin wake_tr (their body wake.inc), rewake, ramp, sg_dc, and the drawn blocks' own (dtm_core_ptat, err_ota_gain, res_array_ratio); inigap_tb.inc, the benches' wrappers of the macro (an OTA offset, the co-simulated sequencer) |
| `layout/` | one Magic Tcl script a drawn block (dtm_core, err_ota, res_array) |
| `signoff/` | the configuration (inigap.toml), the drawn blocks' own (dtm_core, err_ota, res_array), the crossings' (outside CI), the locked limits and corners, the pending list |
| `scripts/` | the sequencer's bench and synthesis, the top netlist's bench (top_view), the resistor-array generator, the GDS post-step, the layout pictures |
| `tests/faults/` | planted faults (patches that signoff applies to a copy) |
| `doc/` | the design failures, the review table, the layout pictures |
