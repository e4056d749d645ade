* startup: zero-state escape of the core, sleep clamp of VC, and the wake-up precharge source.
* Ports: VDDA VSS VBG VC VG PRE BOOST ENB
*   senses VBG (0.6 V when working at every temperature, about 0.25 V or less in the false
*   state), so it can tell the two apart at every corner; lifts VC while VBG is low.
*   PRE (VDD level, high during precharge) switches a PMOS copy of the core current into BOOST.
*   ENB (VDD level, high while asleep) holds VC at VSS, so every wake starts from the zero state.
* Never clamps VG, VC or VBG while awake.
.subckt startup VDDA VSS VBG VC VG PRE BOOST ENB
* sense: NMOS on VBG against a weak long-channel PMOS pull-up -> X is high while VBG is low;
* the pull-up, 0.25 to 0.52 uA over the corners, is the only static current once the core runs
XMS1 X VBG VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMS2 X VSS VDDA VDDA sg13_lv_pmos w=0.3u l=30u ng=1 m=1
* kick: NMOS follower lifts VC while VBG is low and is cut off (VGS < 0) once X falls, so it
* leaves the core alone when started. A long PMOS limits its current to a few uA, so VC climbs
* on the OTA's 8 pF at about 0.3 V/us instead of stepping (doc/failures.md, F1, F18)
XMKL nk VSS VDDA VDDA sg13_lv_pmos w=0.3u l=3u ng=1 m=1
XMK nk X VC VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* sleep clamp of VC: on while EN is low
XMD VC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* precharge source: XMBST, a copy of VG at 7x the core's IBN copy in W/L (XMIBN 1u/10u: W/L 0.1
* against 0.7 here), sources about 1.75 uA into BOOST through the PMOS switch XMSW in its source;
* L 3u, not the mirror unit's 10u, to keep its gate and drain overlap off VG (F16). Off (PRE low)
* it leaks at most 4.9 nA into BOOST at ff_hot, 2% of IBN
* inverter on VDDA: asleep VDDA and PRE are both at VSS, so it draws nothing; its 0.15u/0.5u
* pull-up charges prb and XCPB (0.5 pF) in about 50 ns when PRE falls
XMIP prb PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMIN prb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XCPB prb VSS cap_cmim w=18u l=18u
* XMSW 4u/0.5u: W/L 8 for a few mV at 1.75 uA, with all of VDDA as drive (gate prb = not PRE);
* L 0.5 um rather than 0.13 um for an off leakage of nA, not tens of nA, at ff_hot
XMSW nsw prb VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMBST BOOST VG nsw VDDA sg13_lv_pmos w=2.1u l=3u ng=1 m=1
* charge dummy on VG: source and drain on prb, 1.4u/3u (2/3 of XMBST's gate area, a saturated
* channel's share): its channel forms as XMBST's vanishes, so the boost's end moves less charge
* on VG, the core's mirror gate
XMDY prb VG prb VDDA sg13_lv_pmos w=1.4u l=3u ng=1 m=1
.ends startup
