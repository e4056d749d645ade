* vref_buf: Miller-compensated two-stage unity-gain buffer that copies the core's VBG (INP,
* 0.600 V) to the macro output VREF (OUT), driving 10 pF of cap_cmim (stable for 1 to 20 pF).
* OUT is tied to INN one level up.
*
*   first stage : NMOS pair XM1/XM2 deep in weak inversion, PMOS mirror XM3/XM4, tail XMT
*   second stage: PMOS common source XM6 on N1, NMOS sink XMS
*   compensation: Cc (XCC) from N1 to OUT through the nulling resistor XRZ
*   bias        : the core sources I_IBN = 0.25 uA into IBN (diode XMB); tail = 3 units and
*                 sink = 10 units of the same NMOS. BOOST (about 7 x I_IBN from the start-up
*                 block during precharge, open otherwise) joins the same diode, so both
*                 stages scale by the same factor (7.5 simulated) and the phase margin holds
*                 while boosted.
*   park        : PARKB low parks N1 (and the mirror gate ND) at VDDB, so the output PMOS
*                 comes up off when the header raises VDDB, and holds OUT at VSS (XPO).
*
* Currents at the five signoff corners, I_IBN = 0.25 uA: tail 0.74 to 0.82 uA, sink 2.68 to
* 2.74 uA, 3.42 to 3.56 uA from VDDB idle and 25.9 to 26.2 uA boosted (x7.5). The figures in
* the comments below are simulated at those corners with I_IBN = 0.25 uA unless they say so.
*
.subckt vref_buf VDDB VSS INP INN OUT IBN BOOST PARKB

* --- bias ---------------------------------------------------------------------------------
* One unit is W/L = 1/8: long so the mirror error from the diode's low VDS (0.21 to 0.37 V)
* against the outputs' (0.34 to 0.6 V) stays within +10%, and narrow so the diode's VGS stays
* at or above 0.21 V (ff_hot), saturated with margin. Mirror ratio errors move currents only,
* not the offset, so the copies use m= (one mismatch draw for a mirror leg is harmless).
XMB  IBN IBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
* BOOST joins the IBN diode through a short rppd link (about 0.35 kOhm, under 1 mV at
* 1.75 uA) so the two pins stay distinct nets. Boosted IBN sits at 0.48 to 0.56 V (0.62 V
* with I_IBN 30% high), inside the start-up source's compliance (VDDB - 0.25 V = 0.83 V).
XRL  BOOST IBN VSS rppd w=1u l=1u b=0
* Tail, 3 units: 0.74 to 0.82 uA (0.75 budget plus the mirror's error).
XMT  TL  IBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=3
* Sink, 10 units rather than 11: the mirror's +7 to +10% at VDS = 0.6 V brings it to 2.7 uA
* (2.75 budget).
XMS  OUT IBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=10

* --- first stage --------------------------------------------------------------------------
* Input pair, W/L = 50 in 5 um fingers, 0.4 uA each (8 nA/square): VGS is 0.21 V at ss_cold,
* so the tail keeps VDS = 0.34 V idle and 0.29 V boosted (need >= 0.1 V). 50 um^2 each for
* 0.55 mV sigma of delvto per device. Matched: separate instances.
XM1  N1  INP TL  VSS sg13_lv_nmos w=50u l=1u ng=10 m=1
XM2  ND  INN TL  VSS sg13_lv_nmos w=50u l=1u ng=10 m=1
* Mirror load, W/L = 20, 20 um^2 for 0.49 mV sigma per device. Its current density equals
* XM6's (W ratio 6.5 against a current ratio of 6.7; their VSG agree within 3 mV), so N1 sits
* where XM6 needs it and the systematic offset is -0.02 to -0.11 mV. Matched: separate
* instances.
XM3  ND  ND  VDDB VDDB sg13_lv_pmos w=20u l=1u ng=4 m=1
XM4  N1  ND  VDDB VDDB sg13_lv_pmos w=20u l=1u ng=4 m=1

* --- second stage -------------------------------------------------------------------------
* Output PMOS, 26 fingers of the load's 5 um finger at L = 1 um: weak to moderate inversion
* for the most gm at 2.7 uA (60 to 103 uS; the 20 pF pole is gm6/CL). Boosted, its VSG rises
* 63 to 101 mV, which is how far N1 has to move back when the boost ends. Not matched.
XM6  OUT N1  VDDB VDDB sg13_lv_pmos w=130u l=1u ng=26 m=1
* Nulling resistor, 28 squares (about 7.3 kOhm typ): between 1/gm6 boosted (1.9 to 2.9 kOhm)
* and idle (9.7 to 16.9 kOhm). Boosted, its zero is in the left half plane and the loop gain
* above it flattens near 0 dB rather than well above it (gain margin >= 11.8 dB at 1 pF with
* I_IBN 30% high; 40 sq gave 40 deg at a 41 MHz crossover there, ss_cold). Idle, the small
* right-half-plane zero costs 0.9 deg against 40 sq at 20 pF, ff_hot.
XRZ  N1  NZ  VSS rppd w=0.5u l=14u b=0
* Miller capacitor, 6.0 pF (63.2 um square of cap_cmim, bottom plate on OUT): holds 57 deg at
* 20 pF idle at ff_hot (5 pF gave 54 deg). 2 V/us of boosted slew would need 3.2 pF, which
* gave 45 to 47 deg there; with 6 pF the boosted slew is 0.79 to 1.06 V/us (I_tail/Cc).
XCC  NZ  OUT cap_cmim w=63.2u l=63.2u

* --- park ---------------------------------------------------------------------------------
* PARKB low: XMPK pulls N1 to VDDB while the header raises VDDB in 0.1 us (24 to 66 uA at
* VSG = 0.6 V; N1 is within 35 mV of VDDB as the ramp ends and within 10 mV 50 ns later), so
* XM6 comes up off. XMPD parks the mirror gate ND likewise and, with PARKB high, balances
* XMPK's off leakage (about 13 nA at ff_hot): the mirror copies ND's leak to N1, and the
* offset that a lone switch gives at ff_hot (-1.2 mV) falls to -0.04 mV. Same size, so the
* two leak alike.
XMPK N1  PARKB VDDB VDDB sg13_lv_pmos w=8u l=0.3u ng=1 m=1
XMPD ND  PARKB VDDB VDDB sg13_lv_pmos w=8u l=0.3u ng=1 m=1
* Park of OUT: the parked N1 rises with VDDB, and Cc couples that rise into OUT (Cc/(Cc+CL) of
* VDDB: OUT stood at 0.45 V at tt, 10 pF, and the buffer first pulled it back down while VBG was
* still at 0 V; DR-9). XPO holds OUT at VSS while PARKB is low, so OUT starts from 0 V and rises
* once with VBG. pk = not PARKB, an inverter on VDDB (0.5u/0.5u each; it drives only XPO's
* 2 um^2 of gate). XPO 4u/0.5u takes the coupled Cc dVDDB/dt (about 70 uA for the 0.1 us rise)
* with OUT under 35 mV (scratch wake decks at tt, ss_cold, fs_cold). Awake its gate is at VSS;
* asleep VDDB and pk are at VSS. With it, VREF was within 1 mV of final 2.3 us (tt, fs_cold)
* and 3.2 us (ss_cold) after EN, before the boost ended, and its highest value before the end of
* the boost was 0.601, 0.635 and 0.629 V (tt, ss_cold, fs_cold: each about its final value).
XPKP pk  PARKB VDDB VDDB sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPKN pk  PARKB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XPO  OUT pk    VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1

.ends vref_buf
