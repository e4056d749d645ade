* vref_buf: Miller-compensated two-stage unity-gain buffer that copies the core's VBG (INP,
* 0.600 V) to the macro output VREF (OUT), driving 10 pF of cap_cmim (stable for 1 to 20 pF).
* OUT is tied to INN one level up.
*
*   first stage : NMOS pair XM1/XM2 deep in weak inversion, PMOS mirror XM3/XM4, tail XMT
*   second stage: PMOS common source XM6 on N1, NMOS sink XMS
*   compensation: Cc (XCC) from N1 to OUT through the nulling resistor XRZ
*   bias        : the core sources I_IBN = 0.25 uA into IBN (diode XMB); tail = 3 units and
*                 sink = 10 units of the same NMOS. BOOST (about 7 x I_IBN from the start-up
*                 block during precharge, open otherwise) joins the same diode, so both stages
*                 scale by the same factor and the phase margin holds while boosted.
*   park        : PARKB low parks N1 (and the mirror gate ND) at VDDB, so the output PMOS
*                 comes up off when the header raises VDDB, and holds OUT at VSS (XPO).
*
* Currents with I_IBN = 0.25 uA: tail 0.74 to 0.82 uA, sink 2.68 to 2.74 uA, 3.42 to 3.56 uA
* from VDDB idle and 25.9 to 26.2 uA boosted (x7.5) over the five corners.
.subckt vref_buf VDDB VSS INP INN OUT IBN BOOST PARKB

* --- bias ---------------------------------------------------------------------------------
* unit W/L 1/8: long, so the diode's low VDS (0.21 to 0.37 V) against the outputs' (0.34 to
* 0.6 V) costs at most 10% of mirror error; narrow, so the diode's VGS stays at or above 0.21 V
* (saturated). Ratio errors move currents only, not the offset, so the copies use m=
XMB  IBN IBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
* BOOST joins the IBN diode through a short rppd link (about 0.35 kOhm, under 1 mV at 1.75 uA),
* so the two pins stay distinct nets; boosted IBN is 0.48 to 0.56 V, inside the source's compliance
XRL  BOOST IBN VSS rppd w=1u l=1u b=0
* tail, 3 units: 0.74 to 0.82 uA (0.75 budget plus the mirror's error)
XMT  TL  IBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=3
* sink, 10 units rather than 11: the mirror's +7 to +10% at VDS = 0.6 V brings it to 2.7 uA
XMS  OUT IBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=10

* --- first stage --------------------------------------------------------------------------
* input pair, W/L 50 in 5 um fingers at 0.4 uA each (8 nA/square): VGS 0.21 V at ss_cold leaves
* the tail 0.34 V idle, 0.29 V boosted; 50 um^2 each, 0.55 mV sigma(VT); matched, own instances
XM1  N1  INP TL  VSS sg13_lv_nmos w=50u l=1u ng=10 m=1
XM2  ND  INN TL  VSS sg13_lv_nmos w=50u l=1u ng=10 m=1
* mirror load, W/L 20, 20 um^2 (0.49 mV sigma): its current density equals XM6's, so N1 sits
* where XM6 needs it (systematic offset -0.02 to -0.11 mV); matched, own instances
XM3  ND  ND  VDDB VDDB sg13_lv_pmos w=20u l=1u ng=4 m=1
XM4  N1  ND  VDDB VDDB sg13_lv_pmos w=20u l=1u ng=4 m=1

* --- second stage -------------------------------------------------------------------------
* output PMOS, 26 fingers of 5 um at L = 1 um: weak to moderate inversion, the most gm for
* 2.7 uA (60 to 103 uS); gm6/CL sets the 20 pF pole. Not matched
XM6  OUT N1  VDDB VDDB sg13_lv_pmos w=130u l=1u ng=26 m=1
* nulling resistor, 28 squares (about 7.3 kOhm): between 1/gm6 boosted (1.9 to 2.9 kOhm) and
* idle (9.7 to 16.9 kOhm), so the boosted zero sits in the left half plane (gain margin >= 11.8 dB)
XRZ  N1  NZ  VSS rppd w=0.5u l=14u b=0
* Miller capacitor, 6.0 pF (63.2 um square, bottom plate on OUT): 57 deg at 20 pF idle at ff_hot,
* where 5 pF gave 54; boosted slew I_tail/Cc 0.79 to 1.06 V/us
XCC  NZ  OUT cap_cmim w=63.2u l=63.2u

* --- park ---------------------------------------------------------------------------------
* XMPK pulls N1 to VDDB while PARKB is low (24 to 66 uA at VSG 0.6 V), so XM6 comes up off as
* the header raises VDDB; XMPD parks ND alike and, the same size, leaks as XMPK does when off
* (about 13 nA at ff_hot), so the mirror balances their leakage (offset -0.04 mV, not -1.2)
XMPK N1  PARKB VDDB VDDB sg13_lv_pmos w=8u l=0.3u ng=1 m=1
XMPD ND  PARKB VDDB VDDB sg13_lv_pmos w=8u l=0.3u ng=1 m=1
* pk = not PARKB, an inverter on VDDB (0.5u/0.5u each: it drives only XPO's 2 um^2 of gate)
XPKP pk  PARKB VDDB VDDB sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPKN pk  PARKB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* XPO holds OUT at VSS while parked: Cc couples the parked N1's rise with VDDB into OUT (about
* 70 uA for the 0.1 us rise), and 4u/0.5u keeps OUT under 35 mV, so OUT rises once, with VBG
XPO  OUT pk    VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1

.ends vref_buf
