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
*   IBP          the core's OTA-tail bias gate (a PMOS diode at about 0.3 uA): the bias of the
*                supply-good comparator and the slope term's sink
*   VBG          the core's 0.6 V node: the supply-good comparator's reference input (a gate)
*   CAN          the core's canary (dtm_core): a copy of the VBG branch's stack, loaded here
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
+ READY_I READY VOUT IBP VBG CAN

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
* A: the core side's current at under 10 mV: 72 um drops 8.9 mV at fs_cold, 1.08 V (op bench);
* off leakage scaled from 60 um: about 1.7 nA at ff_hot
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
* has taken its value; RST_N's asynchronous release may start CLKG mid-phase, a recovery case
* for sync1 (the synchroniser's job), while every other flop's D is at its reset value until
* sync2 is high. RST_N = not rsb, so cke = NOR(rsb, READY_I); READY_I is near 0 V while VDDD is
* off, and rsb is high asleep, so cke is held low.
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
* flops asleep. It drives the nine flops' clock pins (about 30 fF) in 0.2 to 0.5 ns: a slow edge
* there stops the transient inside the flops (doc/failures.md, F9). Asleep its NMOS gate
* sits at VDD with VDDD pulled down: 0.13 um2 of gate, under 1 nA at ff_hot.
XCKIP CLKG ckb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCKIN CLKG ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

*---- RST_N = EN and SG, SG's rise delayed ---------------------------------------
* SG reaches the gate through an RC of about 0.1 us and two inverters: the flops leave reset
* only once the detector has finished switching (doc/failures.md, F9), and a supply-good glitch
* shorter than that is ignored.
* EN still clears RST_N at once (eni goes straight to the gate). 300 kOhm x 0.33 pF.
* Thick-oxide throughout: in a brown-out to 0.6 V at fs_cold the slow PMOS (VT up to 0.7 V) do
* not turn the chain to reset within a 2 us dip (open: doc/failures.md, F24)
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

*---- supply-good detector, on VDDA (its logic on VDDB), both off asleep ----------
* SG is good while the core's VBG branch has headroom, judged on a copy of that branch: the canary
* (dtm_core XMK, XCK: half of XMG and XCG, on the same VG and VCAS, so at the same current density
* it sources I/2) drives the string below, 133 res_array units (1.462 R3 at half R3's current),
* so CAN sits at 1.46 VBG, 0.25 to 0.31 V above VBG. As VDDA falls, the canary's cascode and
* mirror run out of headroom before the VBG branch's, and its current falls. The tap ktap sits
* 105.5 of the 133 units from VSS. The comparator trips when ktap - VBG falls to its threshold:
* the pair's built-in offset (n UT ln 2.5, PTAT: below) and the pull-up's share.
* sg_dc bench on the extracted core, nominal     tt    ss_cold  ff_hot  sf_hot  fs_cold
*   let-go: VDD at which SG falls               1.016   1.010   1.044   1.014   1.020  V
*   regulating supply: VREF within 1 mV of
*   its 1.08 V value down to this VDD           0.970   0.970   1.028   0.972   0.976  V
*   release margin: the comparator's spare
*   input at 1.08 V                              25.5    33.5     8.5    16.5    28.5  mV
* The release margin is set by a ratio of like resistors and the logarithm of a device ratio,
* not by a precise current ratio; over 30 mismatch seeds its sigma is 8 to 11 mV at tt, ss_cold
* and fs_cold (12 to 17 mV left three sigma under the mean); the canary against XMG is its
* largest single share.
* With the core off or starting, VBG and CAN are near 0 V: the pair has no tail, the leaker XCL
* holds co high and SG says not good. Draws about 0.7 uA awake (the canary 0.65), nothing asleep.
* The string: the res_array unit (rppd 0.5u x 20u, and two half units beside the tap) one an
* instance, so that its ratio to R3 holds at every corner and temperature and each unit draws
* its own mismatch
XRK1 CAN nk1 VSS rppd w=0.5u l=20u b=0
XRK2 nk1 nk2 VSS rppd w=0.5u l=20u b=0
XRK3 nk2 nk3 VSS rppd w=0.5u l=20u b=0
XRK4 nk3 nk4 VSS rppd w=0.5u l=20u b=0
XRK5 nk4 nk5 VSS rppd w=0.5u l=20u b=0
XRK6 nk5 nk6 VSS rppd w=0.5u l=20u b=0
XRK7 nk6 nk7 VSS rppd w=0.5u l=20u b=0
XRK8 nk7 nk8 VSS rppd w=0.5u l=20u b=0
XRK9 nk8 nk9 VSS rppd w=0.5u l=20u b=0
XRK10 nk9 nk10 VSS rppd w=0.5u l=20u b=0
XRK11 nk10 nk11 VSS rppd w=0.5u l=20u b=0
XRK12 nk11 nk12 VSS rppd w=0.5u l=20u b=0
XRK13 nk12 nk13 VSS rppd w=0.5u l=20u b=0
XRK14 nk13 nk14 VSS rppd w=0.5u l=20u b=0
XRK15 nk14 nk15 VSS rppd w=0.5u l=20u b=0
XRK16 nk15 nk16 VSS rppd w=0.5u l=20u b=0
XRK17 nk16 nk17 VSS rppd w=0.5u l=20u b=0
XRK18 nk17 nk18 VSS rppd w=0.5u l=20u b=0
XRK19 nk18 nk19 VSS rppd w=0.5u l=20u b=0
XRK20 nk19 nk20 VSS rppd w=0.5u l=20u b=0
XRK21 nk20 nk21 VSS rppd w=0.5u l=20u b=0
XRK22 nk21 nk22 VSS rppd w=0.5u l=20u b=0
XRK23 nk22 nk23 VSS rppd w=0.5u l=20u b=0
XRK24 nk23 nk24 VSS rppd w=0.5u l=20u b=0
XRK25 nk24 nk25 VSS rppd w=0.5u l=20u b=0
XRK26 nk25 nk26 VSS rppd w=0.5u l=20u b=0
XRK27 nk26 nk27 VSS rppd w=0.5u l=20u b=0
XRK28 nk27 ktap VSS rppd w=0.5u l=10u b=0
XRK29 ktap nk29 VSS rppd w=0.5u l=10u b=0
XRK30 nk29 nk30 VSS rppd w=0.5u l=20u b=0
XRK31 nk30 nk31 VSS rppd w=0.5u l=20u b=0
XRK32 nk31 nk32 VSS rppd w=0.5u l=20u b=0
XRK33 nk32 nk33 VSS rppd w=0.5u l=20u b=0
XRK34 nk33 nk34 VSS rppd w=0.5u l=20u b=0
XRK35 nk34 nk35 VSS rppd w=0.5u l=20u b=0
XRK36 nk35 nk36 VSS rppd w=0.5u l=20u b=0
XRK37 nk36 nk37 VSS rppd w=0.5u l=20u b=0
XRK38 nk37 nk38 VSS rppd w=0.5u l=20u b=0
XRK39 nk38 nk39 VSS rppd w=0.5u l=20u b=0
XRK40 nk39 nk40 VSS rppd w=0.5u l=20u b=0
XRK41 nk40 nk41 VSS rppd w=0.5u l=20u b=0
XRK42 nk41 nk42 VSS rppd w=0.5u l=20u b=0
XRK43 nk42 nk43 VSS rppd w=0.5u l=20u b=0
XRK44 nk43 nk44 VSS rppd w=0.5u l=20u b=0
XRK45 nk44 nk45 VSS rppd w=0.5u l=20u b=0
XRK46 nk45 nk46 VSS rppd w=0.5u l=20u b=0
XRK47 nk46 nk47 VSS rppd w=0.5u l=20u b=0
XRK48 nk47 nk48 VSS rppd w=0.5u l=20u b=0
XRK49 nk48 nk49 VSS rppd w=0.5u l=20u b=0
XRK50 nk49 nk50 VSS rppd w=0.5u l=20u b=0
XRK51 nk50 nk51 VSS rppd w=0.5u l=20u b=0
XRK52 nk51 nk52 VSS rppd w=0.5u l=20u b=0
XRK53 nk52 nk53 VSS rppd w=0.5u l=20u b=0
XRK54 nk53 nk54 VSS rppd w=0.5u l=20u b=0
XRK55 nk54 nk55 VSS rppd w=0.5u l=20u b=0
XRK56 nk55 nk56 VSS rppd w=0.5u l=20u b=0
XRK57 nk56 nk57 VSS rppd w=0.5u l=20u b=0
XRK58 nk57 nk58 VSS rppd w=0.5u l=20u b=0
XRK59 nk58 nk59 VSS rppd w=0.5u l=20u b=0
XRK60 nk59 nk60 VSS rppd w=0.5u l=20u b=0
XRK61 nk60 nk61 VSS rppd w=0.5u l=20u b=0
XRK62 nk61 nk62 VSS rppd w=0.5u l=20u b=0
XRK63 nk62 nk63 VSS rppd w=0.5u l=20u b=0
XRK64 nk63 nk64 VSS rppd w=0.5u l=20u b=0
XRK65 nk64 nk65 VSS rppd w=0.5u l=20u b=0
XRK66 nk65 nk66 VSS rppd w=0.5u l=20u b=0
XRK67 nk66 nk67 VSS rppd w=0.5u l=20u b=0
XRK68 nk67 nk68 VSS rppd w=0.5u l=20u b=0
XRK69 nk68 nk69 VSS rppd w=0.5u l=20u b=0
XRK70 nk69 nk70 VSS rppd w=0.5u l=20u b=0
XRK71 nk70 nk71 VSS rppd w=0.5u l=20u b=0
XRK72 nk71 nk72 VSS rppd w=0.5u l=20u b=0
XRK73 nk72 nk73 VSS rppd w=0.5u l=20u b=0
XRK74 nk73 nk74 VSS rppd w=0.5u l=20u b=0
XRK75 nk74 nk75 VSS rppd w=0.5u l=20u b=0
XRK76 nk75 nk76 VSS rppd w=0.5u l=20u b=0
XRK77 nk76 nk77 VSS rppd w=0.5u l=20u b=0
XRK78 nk77 nk78 VSS rppd w=0.5u l=20u b=0
XRK79 nk78 nk79 VSS rppd w=0.5u l=20u b=0
XRK80 nk79 nk80 VSS rppd w=0.5u l=20u b=0
XRK81 nk80 nk81 VSS rppd w=0.5u l=20u b=0
XRK82 nk81 nk82 VSS rppd w=0.5u l=20u b=0
XRK83 nk82 nk83 VSS rppd w=0.5u l=20u b=0
XRK84 nk83 nk84 VSS rppd w=0.5u l=20u b=0
XRK85 nk84 nk85 VSS rppd w=0.5u l=20u b=0
XRK86 nk85 nk86 VSS rppd w=0.5u l=20u b=0
XRK87 nk86 nk87 VSS rppd w=0.5u l=20u b=0
XRK88 nk87 nk88 VSS rppd w=0.5u l=20u b=0
XRK89 nk88 nk89 VSS rppd w=0.5u l=20u b=0
XRK90 nk89 nk90 VSS rppd w=0.5u l=20u b=0
XRK91 nk90 nk91 VSS rppd w=0.5u l=20u b=0
XRK92 nk91 nk92 VSS rppd w=0.5u l=20u b=0
XRK93 nk92 nk93 VSS rppd w=0.5u l=20u b=0
XRK94 nk93 nk94 VSS rppd w=0.5u l=20u b=0
XRK95 nk94 nk95 VSS rppd w=0.5u l=20u b=0
XRK96 nk95 nk96 VSS rppd w=0.5u l=20u b=0
XRK97 nk96 nk97 VSS rppd w=0.5u l=20u b=0
XRK98 nk97 nk98 VSS rppd w=0.5u l=20u b=0
XRK99 nk98 nk99 VSS rppd w=0.5u l=20u b=0
XRK100 nk99 nk100 VSS rppd w=0.5u l=20u b=0
XRK101 nk100 nk101 VSS rppd w=0.5u l=20u b=0
XRK102 nk101 nk102 VSS rppd w=0.5u l=20u b=0
XRK103 nk102 nk103 VSS rppd w=0.5u l=20u b=0
XRK104 nk103 nk104 VSS rppd w=0.5u l=20u b=0
XRK105 nk104 nk105 VSS rppd w=0.5u l=20u b=0
XRK106 nk105 nk106 VSS rppd w=0.5u l=20u b=0
XRK107 nk106 nk107 VSS rppd w=0.5u l=20u b=0
XRK108 nk107 nk108 VSS rppd w=0.5u l=20u b=0
XRK109 nk108 nk109 VSS rppd w=0.5u l=20u b=0
XRK110 nk109 nk110 VSS rppd w=0.5u l=20u b=0
XRK111 nk110 nk111 VSS rppd w=0.5u l=20u b=0
XRK112 nk111 nk112 VSS rppd w=0.5u l=20u b=0
XRK113 nk112 nk113 VSS rppd w=0.5u l=20u b=0
XRK114 nk113 nk114 VSS rppd w=0.5u l=20u b=0
XRK115 nk114 nk115 VSS rppd w=0.5u l=20u b=0
XRK116 nk115 nk116 VSS rppd w=0.5u l=20u b=0
XRK117 nk116 nk117 VSS rppd w=0.5u l=20u b=0
XRK118 nk117 nk118 VSS rppd w=0.5u l=20u b=0
XRK119 nk118 nk119 VSS rppd w=0.5u l=20u b=0
XRK120 nk119 nk120 VSS rppd w=0.5u l=20u b=0
XRK121 nk120 nk121 VSS rppd w=0.5u l=20u b=0
XRK122 nk121 nk122 VSS rppd w=0.5u l=20u b=0
XRK123 nk122 nk123 VSS rppd w=0.5u l=20u b=0
XRK124 nk123 nk124 VSS rppd w=0.5u l=20u b=0
XRK125 nk124 nk125 VSS rppd w=0.5u l=20u b=0
XRK126 nk125 nk126 VSS rppd w=0.5u l=20u b=0
XRK127 nk126 nk127 VSS rppd w=0.5u l=20u b=0
XRK128 nk127 nk128 VSS rppd w=0.5u l=20u b=0
XRK129 nk128 nk129 VSS rppd w=0.5u l=20u b=0
XRK130 nk129 nk130 VSS rppd w=0.5u l=20u b=0
XRK131 nk130 nk131 VSS rppd w=0.5u l=20u b=0
XRK132 nk131 nk132 VSS rppd w=0.5u l=20u b=0
XRK133 nk132 nk133 VSS rppd w=0.5u l=20u b=0
XRK134 nk133 VSS VSS rppd w=0.5u l=20u b=0
* comparator: good when ktap > VBG. Bias: XCBP copies the core's IBP diode (W/L 0.5/7.5 against
* 2/4 at about 0.3 uA: 45 to 65 nA over the corners) into XCBN; XCT gives the pair the same.
* No current flows without the core, so every gate below defaults to "not good". The gates on
* IBP (the OTA's tail bias) are kept small: each pF there, as on VG and VBG, slows the core's
* recovery from the start-up kick and raises VREF's peak at wake-up
XCBP ncb IBP VDDA VDDA sg13_lv_pmos w=0.5u l=7.5u ng=1 m=1
XCBN ncb ncb VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1
XCT ctl ncb VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1
* tail switch on CAN (thick oxide): passes the tail while CAN is up (0.73 to 0.93 V near the trip;
* W/L 2 carries the tail at 0.35 to 0.67 V of VGS), and starves it once CAN has fallen to 0.5 V or
* less: the core collapsing at the cold corners (VBG 0.2 to 0.4 V, the canary at full current
* again), where ktap - VBG reaches the built-in offset below
XCS ct CAN ctl VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
* pair: lv NMOS 2u/16u each, 32 um^2 (sigma(VT) 0.7 mV), W/L 1/8 so that the pair's VGS, and
* with it co's low level, stays high enough at ff_hot; no larger, since VBG's pole is R3 times its
* capacitance and more gate on VBG raises VREF's peak at wake-up
XC1 co ktap ct VSS sg13_lv_nmos w=2u l=16u ng=1 m=1
XC2 cd VBG ct VSS sg13_lv_nmos w=2u l=16u ng=1 m=1
* load: PMOS mirror of 2u/8u units (sigma(VT) 0.55 mV), two (XCLD1, XCLD2) as the diode on VBG's
* side, five (XCLM1..5) on co's: co falls when XC1 carries more than 2.5 times XC2's current, so
* in weak inversion the pair balances at ktap - VBG = n UT ln 2.5, a built-in offset of about
* 32 mV at 27 C (24 at -40 C, 42 at 125 C; an error of 10% in the ratio moves it by 3 mV). The
* offset keeps "not good" once the core has collapsed deeper down at the hot corners, where the
* canary finds headroom again at the lower current, with VBG under 0.3 V; being PTAT, it also
* makes the hot corners, whose knee comes at more headroom, trip at a smaller loss of canary
* current. The ratio and the tap (ktap) are set together: the tap is set so that the release
* margin at 1.08 V holds at three sigma of mismatch at tt, ss_cold and fs_cold while the let-go
* stays above the regulating supply at every corner; at ff_hot, where line regulation leaves
* 52 mV between the regulating supply and 1.08 V, both margins are smallest
XCLD1 cd cd VDDA VDDA sg13_lv_pmos w=2u l=8u ng=1 m=1
XCLD2 cd cd VDDA VDDA sg13_lv_pmos w=2u l=8u ng=1 m=1
XCLM1 co cd VDDA VDDA sg13_lv_pmos w=2u l=8u ng=1 m=1
XCLM2 co cd VDDA VDDA sg13_lv_pmos w=2u l=8u ng=1 m=1
XCLM3 co cd VDDA VDDA sg13_lv_pmos w=2u l=8u ng=1 m=1
XCLM4 co cd VDDA VDDA sg13_lv_pmos w=2u l=8u ng=1 m=1
XCLM5 co cd VDDA VDDA sg13_lv_pmos w=2u l=8u ng=1 m=1
* leaker: holds co high (not good) while CAN is low (core off or starting: about 0.1 uA at VSG =
* VDDA); with the core running its VSG is VDDA - CAN, 0.5 V at most (ff_hot, 1.32 V), under a few
* nA against the pair's tail. Thick oxide, W/L 0.3/20, for that steep turn-off
XCL co CAN VDDA VDDA sg13_hv_pmos w=0.3u l=20u ng=1 m=1
* pull-up of 6 to 11 nA, an IBP copy (W/L 0.15/15): co goes high when the tail switch starves
* the pair; against the pair's tail it adds some 8 mV to the threshold
XCP co IBP VDDA VDDA sg13_lv_pmos w=0.15u l=15u ng=1 m=1
* wake guard: holds co high until PARKB rises (0.3 us after EN), while VDDA and the core come up
XCW co PARKB VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 m=1
* second stage, z = good: an lv PMOS (VT 0.3 to 0.45 V) against a sink of half the tail (XCZS,
* 25 to 35 nA) and a long thick-oxide NMOS, so its threshold sits high, above co's low level (up
* to 0.55 V at ff_hot, where the pair's VGS is near 0.1 V). The sink pulls z down within 0.1 us
* once co rises, down to VDDA of 0.4 V in a brown-out, where the thick-oxide NMOS alone (VGS =
* VDDA) is too weak. The NMOS holds z low while the core is off (no tail, no sink; co held high
* by XCL)
XCZP z co VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 m=1
XCZS z ncb VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1
XCZN z co VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1
* z's inverter and SG's NOR below are thin-oxide (their NMOS gates are 0.15 um^2, so one at
* 1.32 V leaks under 1 nA at ff_hot): in a brown-out to 0.6 V the comparator says "not good"
* with VDDA at 0.46 V, under thick-oxide VT (0.4 to 0.7 V). They run on VDDB (the buffer's rail,
* off asleep as VDDA is), so their current while z crosses does not drop VDDA through header A,
* move the canary and fold the trip
XDI1P sgb z VDDB VDDB sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XDI1N sgb z VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* SG = NOR(sgb, hold): good on the level above and, until READY_I is set, not rising (below).
* The gate drives only the 0.1 us RC below, so it is small; its series PMOS are twice the NMOS
* width
XDI2P sgm sgb VDDB VDDB sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XDI2Q SG hold sgm VDDB sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XDI2N SG sgb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XDI2M SG hold VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
*---- slope term: hold SG low while VDD still rises -------------------------------
* While VDD rises at S, VREF sits above its settled value (about +5.8 mV at 12 mV/us at tt:
* the buffer's Miller capacitor and the core follow the supply), so READY must wait until the
* supply has stopped rising, whatever the level above (doc/failures.md, F11).
* XSLX, a PMOS diode from VDD over XSLC (4 pF to VSS), carries C*S while VDD rises; XSLY copies
* it into rr against a sink I of 18 to 27 nA (XSLM below): rr is high while C*S exceeds it, so
* the rate threshold S_th = I/C is about 4.5 to 7 mV/us over the five corners, under the 11 to
* 13 mV/us of a 100 us ramp. When the supply stops, XSLX's current decays as about C*n*UT/t, so
* hold ends some n*UT/S_th later.
* XSLX and XSLY are W/L 4 and 16 um^2 each: a 1 us ramp's 4 to 5 uA keeps them in weak to
* moderate inversion, where the decay follows n*UT, and their mismatch moves S_th less.
* The sink is a copy of the core's current (IBP, nearly constant over temperature), so S_th
* holds over the corners (doc/failures.md, F11). Before the core runs rr has no sink and hold
* may be high; SG is low then in any case, since the level above is not good until the core runs.
* hold = rr and not READY_I: once READY is set, a supply step no longer touches SG, so READY
* never drops on supply noise; a real fall of the supply still clears it through the level.
* READY_I, the sequencer's own output, can switch hold off; that is safe only because SG is
* low (level not good) while VDDD and the flops come up, so the flops are in reset then.
* All on VDD are thick-oxide PMOS; asleep VDD stands still, so XSLX and XSLY carry only
* leakage (plus C*n*UT/t for a while after a power-up: about 4 nA 100 us after it at ff_hot),
* and XSLK holds rr at VSS while EN is low.
XSLX sx sx VDD VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
XSLC sx VSS cap_cmim w=52u l=52u
* a standing current of about 1 nA through XSLX while awake (W/L 0.3/20 on XSLD's gate, about a
* sixteenth of XSLD's 0.5/2), so sx has a DC operating point (with no DC current there the cold
* corners need ngspice's transient fallback: doc/failures.md, F14); XSLY copies it into rr,
* about 1/20 of the sink
XSLB sx sd VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XSLY rr sx VDD VDD sg13_hv_pmos w=8u l=2u ng=2 m=1
* sink: a copy of the core's IBP current: XSLP is W/L 0.3/14 against the IBP diode's 2/4 at about
* 0.3 uA (15 to 22 nA over the corners) into XSLD; XSLM is 1.2 times XSLD, 18 to 27 nA, the sink
* that sets S_th above
XSLP sd IBP VDDA VDDA sg13_lv_pmos w=0.3u l=14u ng=1 m=1
XSLD sd sd VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XSLM rr sd VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1 m=1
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
