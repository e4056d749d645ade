* startup: zero-state escape of the core, sleep clamp of VC, and the wake-up precharge source.
* Ports: VDDA VSS VBG VC VG PRE BOOST ENB
*   senses VBG (0.6 V when working at every temperature, about 0.25 V or less in the false
*   state), so it can tell the two apart at every corner; lifts VC while VBG is low, but never
*   above about the driver's VGS at 1.45 to 2.8 times the core's current (a replica of the driver
*   sets the kick's gate).
*   PRE (VDD level, high during precharge) switches a PMOS copy of the core current into BOOST;
*   when PRE falls that copy's gate leaves VG and ramps to VDDA, so the boost fades over 0.5 to
*   2 us instead of stopping at once.
*   ENB (VDD level, high while asleep) holds VC at VSS, so every wake starts from the zero state.
* Never clamps VG, VC or VBG while awake (DR-10). Static current once the core runs: the sense's
* pull-up (0.25 to 0.52 uA over the corners, XMS2); nothing else draws from VDDA then.
.subckt startup VDDA VSS VBG VC VG PRE BOOST ENB

* --- sense and kick ---
* sense: NMOS on VBG against a weak long-channel PMOS pull-up -> X is high while VBG is low
XMS1 X VBG VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
* pull-up, gate at VSS: 0.16 to 0.46 uA into the replica stack below while VBG is low (least at
* 1.08 V, where it leaves saturation), then into XMS1; the only static current once started
XMS2 X VSS VDDA VDDA sg13_lv_pmos w=0.3u l=30u ng=1 m=1
* replica stack: while VBG is low, XMS2's current flows down XMRF and XMRD, so X = VGS of the
* kick follower plus VGS of the driver, and VC can rise only to about the driver's VGS at the
* current density of XMRD. XMRD is the driver (XMDRV in dtm_core, 1u/2u) at W/L 0.045, on a
* longer L, diode-connected: at XMS2's current it sits at the driver's VGS for 2.5 uA at tt (1.45
* to 2.8 times the core's 1.25 uA over the corners: 1.45x at sf_hot, where XMS2 is weakest, 2.8x
* at fs_cold, where it is strongest); it tracks the driver's threshold over process and
* temperature. X sits at 0.57 (ff_hot) to 0.88 V (ss_cold), below VDDA, so the kick's gate no
* longer rises to VDDA (the unbounded kick took VC to 0.44 V at ff_hot against its final 0.245 V,
* VBG to 1.0 V and VREF to 0.78 V)
XMRD R R VSS VSS sg13_lv_nmos w=0.15u l=3.3u ng=1 m=1
* follower replica: half of XMK's width, so that XMK, carrying a few times XMS2's current as VC
* rises, drops about the same VGS as XMRF; its source (R) sits near VC, so the body effect matches
XMRF X X R VSS sg13_lv_nmos w=0.25u l=1u ng=1 m=1
* kick: NMOS follower lifts VC while VBG is low and is cut off (VGS < 0) once X falls, so it
* leaves the core alone when started (56 pA from it into VC at ff_hot, 1 pA or less elsewhere).
* Its current is limited by a long PMOS (2.2 to 5 uA), so VC climbs on the OTA's 8 pF; with the
* replica stack it stops near the driver's working level: VC peaked 14 to 47 mV above its final
* value (never above it at sf_hot) and VBG at 0.55 to 0.81 V (0.73 to 1.14 V unbounded)
XMKL nk VSS VDDA VDDA sg13_lv_pmos w=0.3u l=3u ng=1 m=1
XMK nk X VC VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* sleep clamp of VC: on while EN is low. Off, it takes 13 nA from VC at ff_hot (1.5 nA at
* sf_hot, 60 pA at tt): the kit's off current at 125 C hardly falls with L or W here
XMD VC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* --- precharge source ---
* XMBST, a copy of the mirror at 7x the core's 0.25 uA IBN copy in W/L (XMIBN, w 1u l 10u: W/L 0.1
* against 0.7 here), sources 1.75 uA into BOOST while PRE is high. It stays on L 3u: a copy on the
* mirror unit's L (7u/10u) hung 11x the gate and 3x the drain overlap on VG, and its release
* slowed the wake-up at sf_hot from 7.45 to 9.30 us (READY 0.19 us early).
* Its gate (bg) follows VG through a PMOS switch while PRE is high. When PRE falls the switch
* opens and bg ramps up to VDDA from a small current into XCBG, so the copy's current fades
* (exponentially once it is in weak inversion) instead of stopping at once: a step of the boost
* makes the buffer's second stage move its gate by n UT ln 7.5 on its first stage's idle current,
* and lifted VREF 33 to 58 mV above its final value (0.672 V at ss_cold). The ramp is slow cold,
* where the buffer's error for a given rate is smallest but the output has the least room
* (VREF 0.634 V at ss_cold), and fast hot, where the buffer recovers slowest: 0.10 V/us at
* ss_cold, 0.16 at tt and fs_cold, 0.28 to 0.32 at ff_hot and sf_hot; the boost has gone 0.5 us
* (ff_hot) to 2 us (ss_cold) after PRE falls.
* Inverters on VDDA; asleep VDDA and PRE are both at VSS, so they draw nothing. prb = not PRE
* drives the gate switch XSWG and XMRC; pd = PRE delayed by two stages drives XMRS, which closes
* only after XSWG has opened (no charge from rp reaches VG).
XMIP prb PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMIN prb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMIP2 pd prb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMIN2 pd prb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* gate switch VG - bg: a PMOS on prb, so while PRE is high its VSG is VG itself, 0.43 (ss_cold)
* to 0.81 V (ff_hot): strong while VG falls from VDDA at the wake-up, weak but enough once VG
* settles, since bg draws no current (bg within 0.3 mV of VG 1 us before PRE falls at ss_cold);
* small, so its charge on VG's 3 pF is a fraction of a mV. Off, VSG = 0 with bg at VDDA: it lets
* 0.12 nA into VG at ff_hot on L 2u (0.46 nA on L 0.5u), which moves only VC by a hair (the core
* loop sets the mirror's current). An NMOS half beside it (gate PRE) also lost the operating
* point at ss_cold, 1.08 V. Since the copy's gate is no longer VG, the op bench's point at
* ss_cold, 1.32 V and at fs_cold comes from ngspice's transient fallback (its figures as before)
XSWG bg prb VG VDDA sg13_lv_pmos w=0.15u l=2u ng=1 m=1
* off (bg at VDDA) it leaks 0.8 nA into BOOST at ff_hot (5.5 nA through the earlier PMOS switch
* in its source), 0.3% of IBN
XMBST BOOST bg VDDA VDDA sg13_lv_pmos w=2.1u l=3u ng=1 m=1
* ramp capacitor: 0.22 pF (cap_cmim 12 x 12 um), about 0.27 pF with XMBST's gate; to VDDA, so
* that bg starts from VDDA (XMBST off) when the header raises VDDA
XCBG bg VDDA cap_cmim w=12u l=12u
* ramp current, two sources into rp, which XMRS joins to bg once PRE has fallen:
* XMRP, a copy of the mirror at W/L 0.01 (2% of the core current): 29 to 36 nA at every corner
XMRP rp VG VDDA VDDA sg13_lv_pmos w=0.15u l=15u ng=1 m=1
* XMT1/XMT2, a PMOS pair in series under VDDA - VBG: each has about half of it, so the pair is
* in weak inversion and its current rises steeply with temperature and PMOS speed: 0.01 nA at
* ss_cold, 2 nA at fs_cold, 10 nA at tt, 60 nA at sf_hot, 0.5 uA at ff_hot (0.75u/1u each,
* at the final VBG); the hot corners, where the buffer is slowest and VREF has 90 mV of room,
* end the boost in about 0.5 us
XMT1 tm tm VDDA VDDA sg13_lv_pmos w=0.75u l=1u ng=1 m=1
XMT2 rp VBG tm VDDA sg13_lv_pmos w=0.75u l=1u ng=1 m=1
* rp held at VDDA while PRE is high, so the ramp sources draw nothing then and bg starts from a
* known step (15 to 36 mV of charge sharing, 0.12 V at ff_hot with the pair's current)
XMRC rp prb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMRS bg pd rp VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
.ends startup
