* pwr_hdr: Inigap power-down headers, always-on enable logic and supply-good detector
*
* Ports
*   VDD VSS      always-on core supply and ground
*   EN           enable pin (VDD swing); low = power-down
*   CLK          bench clock (VDD swing), gated here to CLKG
*   VDDA         switched rail: core, OTA, start-up (about 7 uA)
*   VDDB         switched rail: output buffer (3.5 uA idle, about 28 uA boosted)
*   VDDD         switched rail: wake-up sequencer (standard cells, 4 MHz)
*   ENB          high (VDD) while EN is low, for other blocks' discharge switches
*   PARKB        low while EN is low and for about 0.3 us after EN rises, then high
*   CLKG         CLK, gated: runs only while RST_N is high and READY_I low
*   RST_N        EN and supply-good: resets the sequencer asynchronously
*   PRE_DONE     from the sequencer (VDDD domain, near 0 V while VDDD is off)
*   PRE          EN and not PRE_DONE
*   READY_I      from the sequencer (VDDD domain, near 0 V while VDDD is off)
*   READY        EN and READY_I
*   VOUT         the reference output (10 pF): pulled to VSS while EN is low
*   IBP          the core's OTA-tail bias gate (a PMOS diode at 0.25 uA): the slope term's sink
*
* Everything that is not on VDDA runs on the always-on VDD and must leak very
* little asleep (100 nA for the whole macro at ff, 125 C, 1.32 V). Measured at
* that corner (0.15 um wide, VDS = 1.32 V): an lv NMOS leaks 2.2 nA off, an lv
* PMOS 0.13 to 2.8 nA, and an lv NMOS gate that is on leaks 5.4 nA per um2
* through the thin oxide; sg13_hv devices leak 5 to 60 pA. So the always-on
* gates and all switches whose gate sits at VDD asleep are sg13_hv (thick
* oxide), with L of 0.6 to 1 um; their speed at 1.08 V, -40 C is ample here.
*
* Headers: sg13_hv_pmos, L = 1 um. Off leakage times on-resistance, per square,
* (ff 125 C 1.32 V leakage) x (ss -40 C 1.08 V resistance): lv L = 0.5 um
* 10.6 nA.kOhm, hv L = 1 um 1.55 nA.kOhm, so hv headers leak about 7 times less
* for the same drop. hv L = 1 um: 55 kOhm/sq (ss, -40 C, 1.08 V), 28 pA/um off
* (ff, 125 C, 1.32 V).

.subckt pwr_hdr VDD VSS EN CLK VDDA VDDB VDDD ENB PARKB CLKG RST_N PRE_DONE PRE
+ READY_I READY VOUT IBP

*---- EN buffer (always on) --------------------------------------------------
* enb0 = not EN (small, fast: feeds PRE's NOR); eni = EN, clean internal enable
XEN1P enb0 EN VDD VDD sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
XEN1N enb0 EN VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
* eni also charges the PARKB RC: 2 um keeps its source resistance near 16 kOhm
* (ss, -40 C), small beside the 280 kOhm
XEN2P eni enb0 VDD VDD sg13_hv_pmos w=2u l=0.6u ng=1 m=1
XEN2N eni enb0 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
* ENB drives the header gates (260 um2 of hv gate) and the pull-downs: the
* 4 um NMOS brings ENB down in 5 to 15 ns; off asleep it leaks about 65 pA
* (ff, 125 C)
XEN3P ENB eni VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 m=1
XEN3N ENB eni VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1

*---- headers, gates at ENB ---------------------------------------------------
* A: the core side's current at 10 mV: 60 um dropped 10.7 mV at fs_cold, 1.08 V (op bench),
* so 72 um (8.9 mV there, op bench); off leakage scaled from 60 um: about 1.7 nA at ff_hot
XHA VDDA ENB VDD VDD sg13_hv_pmos w=72u l=1u ng=12 m=1
* B: 28 uA boosted at 30 mV needs under 1.07 kOhm; 80 um gives 0.75 kOhm
* (21 mV boosted, 2.6 mV idle at ss, -40 C, 1.08 V), 1.9 nA off
XHB VDDB ENB VDD VDD sg13_hv_pmos w=80u l=1u ng=16 m=1
* D: the sequencer's 100 uA, 1 ns clock-edge peaks come mostly from the decap
* below; 120 um (about 0.5 kOhm) refills it in about 1 ns and leaks 2.9 nA
* off (budget 10 nA)
XHD VDDD ENB VDD VDD sg13_hv_pmos w=120u l=1u ng=24 m=1
* VDDD decoupling: 1.94 pF; with the header it holds a 100 uA, 1 ns gulp to
* under 30 mV of droop
XCD VDDD VSS cap_cmim w=36u l=36u

*---- pull-downs while EN is low (gate ENB, on asleep: no leakage issue) -------
* 1 um / 0.45 um: about 6 kOhm (ss, -40 C), discharges a few pF in tens of ns
XPDA VDDA ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPDB VDDB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPDD VDDD ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* VOUT: 10 pF falls from 0.6 V to 1 mV in 0.6 to 2.0 us; off while awake it
* leaks some 10 pA at 0.6 V (ff, 125 C)
XPDO VOUT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1

*---- clock gate: CLKG = CLK and cke, cke = RST_N and not READY_I ----------------
* The sequencer's clock runs only while it has work: not in reset (asleep, or the supply not
* yet good) and not once READY_I is set, so its flops draw no clock power while the macro is
* awake and settled (nine flops at 4 MHz, about 0.8 uA). Glitches: READY_I rises one
* clock-to-Q after a rising edge, so CLKG only falls early in that high phase, after every flop
* has taken its value; RST_N's asynchronous release may start CLKG mid-phase, which is the same
* recovery case as before for sync1 (the synchroniser's job), while every other flop's D is at
* its reset value until sync2 is high. RST_N = not rsb, so cke = NOR(rsb, READY_I); READY_I is
* near 0 V while VDDD is off, and rsb is high asleep, so cke is held low.
XCEP1 cem rsb VDD VDD sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
XCEP2 cke READY_I cem VDD sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
XCEN1 cke rsb VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XCEN2 cke READY_I VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
* NAND with the enable NMOS on top and the CLK NMOS at VSS: asleep ckb is held at
* VDD by XCKPE, xc is held at VSS by the CLK NMOS, so no node charged from
* VDD swings with CLK
XCKPC ckb CLK VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XCKPE ckb cke VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XCKNE ckb cke xc VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XCKNC xc CLK VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
* CLKG driver: a thin-oxide inverter on the sequencer's own rail VDDD, so it is off with the
* flops asleep. It drives the nine flops' clock pins (about 30 fF) in 0.2 to 0.5 ns; the thick-
* oxide inverter it replaces (2u/0.6u) took 5 ns to reach VDD/2 at ss_cold, a clock edge slow
* enough to stop the transient inside the flops (doc/failures.md, F9). Asleep its NMOS gate
* sits at VDD with VDDD pulled down: 0.13 um2 of gate, under 1 nA at ff_hot.
XCKIP CLKG ckb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCKIN CLKG ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

*---- RST_N = EN and SG, SG's rise delayed ---------------------------------------
* SG reaches the gate through an RC of about 0.1 us and two inverters: the flops leave reset
* only once the detector has finished switching (a release during its snap stopped the
* transient: doc/failures.md, F9), and a supply-good glitch shorter than that is ignored.
* EN still clears RST_N at once (eni goes straight to the gate). 300 kOhm x 0.33 pF.
XSGR SG sgr VSS rppd w=0.5u l=577u b=0
XSGC sgr VSS cap_cmim w=15u l=15u
XSG1P sgi sgr VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XSG1N sgi sgr VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XSG2P sgd sgi VDD VDD sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
XSG2N sgd sgi VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XRSP1 rsb eni VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XRSP2 rsb sgd VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XRSN1 rsb eni rsx VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XRSN2 rsx sgd VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
* output stage sized for a sub-ns edge into the ten flops' RESET_B (a slow release edge left the
* flops between states, and the transient stalled there: doc/failures.md, F9)
XRSIP RST_N rsb VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 m=1
XRSIN RST_N rsb VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1

*---- PRE = EN and not PRE_DONE = NOR(enb0, PRE_DONE) ----------------------------
* enb0's PMOS sits at VDD in series with PRE_DONE's: asleep it is off, so a
* PRE_DONE left anywhere between the rails draws no crowbar current; enb0's
* NMOS holds PRE at VSS
XPRP1 prm enb0 VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
XPRP2 PRE PRE_DONE prm VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
XPRN1 PRE enb0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XPRN2 PRE PRE_DONE VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

*---- READY = EN and READY_I ---------------------------------------------------
* eni's NMOS in series with READY_I's: asleep the NAND output is held at VDD by
* eni's PMOS whatever READY_I does
XRDP1 rdb eni VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XRDP2 rdb READY_I VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XRDN1 rdb eni rdx VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XRDN2 rdx READY_I VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XRDIP READY rdb VDD VDD sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
XRDIN READY rdb VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

*---- PARKB: EN delayed by about 0.3 us ----------------------------------------
* R C = 280 kOhm x 1.4 pF = 0.39 us; the NAND's threshold near VDD/2 gives
* about 0.3 us. XPKD empties the capacitor while EN is low, so a short sleep
* still gets the full delay; the NAND with eni makes PARKB fall with EN at once
XPKR eni rcn VSS rppd w=0.5u l=538u b=0
XPKC rcn VSS cap_cmim w=30.5u l=30.5u
XPKD rcn ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XPKP1 pkb eni VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XPKP2 pkb rcn VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XPKN1 pkb eni pkx VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XPKN2 pkx rcn VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XPKIP PARKB pkb VDD VDD sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
XPKIN PARKB pkb VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

*---- supply-good detector, on VDDA only ------------------------------------------
* SG rises once VDDA exceeds a replica of the core's tightest path, the error
* OTA: VA (DTMOST) + VSG (PMOS input pair) + its tail's headroom. The replica
* runs at a current that does not depend on VDDA (a self-cascode reference),
* so it sees one current density at every VDDA. The detector's gates may see
* VDD-domain signals (pkb); it draws current only from VDDA: 0.1 to 0.25 uA.
*
* Reference: XDNA (4 x XDNB) over XDR, whose gate is n1: a self-cascode whose
* current I (about 10 to 25 nA) is set by XDR. No device here has VDDA on a
* thin gate (an lv NMOS gate at 1.32 V, 125 C leaks 5 nA per um2).
XDPA pa pa VDDA VDDA sg13_hv_pmos w=1u l=4u ng=2 m=1
XDPB n1 pa VDDA VDDA sg13_hv_pmos w=1u l=4u ng=2 m=1
XDNB n1 n1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4 m=1
XDNA pa n1 r VSS sg13_hv_nmos w=8u l=2u ng=16 m=1
XDR r n1 VSS VSS sg13_lv_nmos w=0.15u l=36u ng=1 m=1
* start-up and guard: while the reference is off or weak (4 I below the
* current of the hv leaker XDSU, a few nA near the threshold), st is high:
* XDSK pulls pa low and XDZK holds z ("not good"). XDSU is thick-oxide: a
* long lv leaker loses its channel current to gate leakage at 125 C. XDSC
* lifts st with each VDDA step. At wake, pkb (high until PARKB rises) also
* kicks pa hard through XDSK2 and holds z through XDZK2, so the reference is
* up well before pkb falls and SG cannot glitch while it settles
XDSU st VSS VDDA VDDA sg13_hv_pmos w=0.15u l=60u ng=1 m=1
XDSC VDDA st cap_cmim w=8u l=8u
XDSD st n1 VSS VSS sg13_hv_nmos w=8u l=2u ng=16 m=1
XDSK pa st VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1
XDSK2 pa pkb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
* tail replica: XDMT sources 2 I, biased through its own diode XDPM so that it
* never turns fully on when the reference is weak
XDNM pm n1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4 m=1
XDPM pm pm VDDA VDDA sg13_hv_pmos w=1u l=4u ng=2 m=1
XDMT s pm VDDA VDDA sg13_hv_pmos w=2u l=4u ng=4 m=1
* pair replica XDMP (diode) and its copy XDMP3, lv PMOS at about 3.6 times the
* current density of a W/L = 10 pair at 0.75 uA (a conservative VSG); DTMOST
* replica XDMD (gate = bulk = drain = VSS) near the core DTMOST's density: its
* VA is within 25 mV of the core's (w=5u l=2u, 0.5 uA) at the five corners
XDMP d d s VDDA sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XDMP3 xn d s VDDA sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XDMD VSS VSS d VSS sg13_lv_pmos w=0.5u l=10u ng=1 m=1
* comparator: XDMP3's current (I once the tail has headroom) is copied into z
* with gain 4 (XDNX, XDNY, XDPY, XDPY2) against 3 I (XDNZ): z rises when the
* tail delivers more than 3/4 of its current. While SG is low a further I/4
* (XDNH via XDNS) raises the trip point to 13/16: about 30 mV of hysteresis
XDNX xn xn VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XDNY py xn VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XDPY py py VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XDPY2 z py VDDA VDDA sg13_hv_pmos w=2u l=2u ng=4 m=1
XDNZ z n1 VSS VSS sg13_hv_nmos w=6u l=2u ng=12 m=1
XDNH zh n1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XDNS z sgb zh VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XDZK z st VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XDZK2 z pkb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XDI1P sgb z VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XDI1N sgb z VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
* SG = NOR(sgb, hold): good on the level above and, until READY_I is set, not rising (below).
* The gate drives only the 0.1 us RC below, so it is small; its series PMOS are twice as wide as
* the inverter's single one it replaced
XDI2P sgm sgb VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
XDI2Q SG hold sgm VDDA sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
XDI2N SG sgb VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XDI2M SG hold VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
*---- slope term: hold SG low while VDD still rises (issue 2's 100 us ramp) ------------
* While VDD rises at S, VREF sits above its settled value (about +5.8 mV at 12 mV/us at tt:
* the buffer's Miller capacitor and the core follow the supply), so READY must wait until the
* supply has stopped rising, whatever the level above (doc/failures.md, F11).
* XSLX, a PMOS diode from VDD over XSLC (4 pF to VSS), carries C*S while VDD rises; XSLY copies
* it into rr against a sink of about 17 to 19 nA: rr is high while C*S exceeds it, so the rate
* threshold S_th = I/C is 4.1 to 4.7 mV/us over the five corners (scratch decks, pwr_hdr alone
* with an ideal 0.25 uA IBP, measured before XSLB below was added; its copy in rr lowers S_th
* by some 3 to 9%), under the 11 to 13 mV/us of a 100 us ramp. When the supply
* stops, XSLX's current decays as about C*n*UT/t, so hold ends some n*UT/S_th later: RST_N rose
* 5 to 12 us after a 100 us ramp and 9 to 19 us after a 1 us ramp (same decks); with XSLB, in
* the macro, READY came 11 to 18 us after a 100 us ramp and 14 to 24 us after a 1 us ramp (CI
* run of 3ca4d9f, doc/design_review.rst).
* XSLX and XSLY are W/L 4 and 16 um^2 each: a 1 us ramp's 4 to 5 uA keeps them in weak to
* moderate inversion, where the decay follows n*UT (at W/L 0.5 the hold lasted 36 us after a
* 1 us ramp at sf_hot), and their mismatch moves S_th less (review SL-2, SL-3).
* The sink is mostly a copy of the core's current (IBP, nearly constant over temperature):
* the detector's own reference (gate n1) falls 2.5 times from fs_cold to sf_hot, and with it
* alone hold lasted 36 us after a 1 us ramp at sf_hot (doc/failures.md, F11). A quarter of
* that reference stays in, so rr has a sink at wake before the core runs.
* hold = rr and not READY_I: once READY is set, a supply step no longer touches SG, so READY
* never drops on supply noise; a real fall of the supply still clears it through the level.
* READY_I, the sequencer's own output, can switch hold off; that is safe only because SG is
* low (level not good) while VDDD and the flops come up, so the flops are in reset then.
* All on VDD are thick-oxide PMOS; asleep VDD stands still, so XSLX and XSLY carry only
* leakage (plus C*n*UT/t for a while after a power-up: about 4 nA 100 us after it at ff_hot,
* review SL-9), and XSLK holds rr at VSS while EN is low.
XSLX sx sx VDD VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XSLC sx VSS cap_cmim w=52u l=52u
* a standing I/16 (about 1 nA) through XSLX while awake, so sx has a DC operating point: with no
* DC current there its operating point fell to ngspice's transient fallback at the cold corners
* (review SL-1); XSLY copies it into rr, 1/12 to 1/30 of the 17 to 19 nA sink
XSLB sx n1 VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1
XSLY rr sx VDD VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
* sink: a quarter of XDNB (I/4, 2.4 to 6 nA) and a copy of the core's IBP current: XSLP is
* W/L 0.3/14 against the IBP diode's 2/4 at 0.25 uA (about 13 nA), into the XSLD/XSLM mirror
XSLN rr n1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XSLP sd IBP VDDA VDDA sg13_lv_pmos w=0.3u l=14u ng=1 m=1
XSLD sd sd VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XSLM rr sd VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
* clamp of rr while asleep (gate ENB at VDD then, so thick-oxide); rr moves at tens of nA, so
* this switch and the inverter and NOR after it are the smallest thick-oxide logic used here
XSLK rr ENB VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XSIP rrb rr VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XSIN rrb rr VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
* hold = NOR(rrb, READY_I); series PMOS twice the NMOS width, as in SG's NOR
XSHP hm rrb VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
XSHQ hold READY_I hm VDDA sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
XSHN hold rrb VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XSHM hold READY_I VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1

.ends pwr_hdr
