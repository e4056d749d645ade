* startup: zero-state escape of the core, sleep clamp of VC, and the wake-up precharge source.
* Ports: VDDA VSS VBG VC VG PRE BOOST ENB
*   senses VBG (0.6 V when working at every temperature, about 0.25 V or less in the false
*   state), so it can tell the two apart at every corner; lifts VC while VBG is low.
*   PRE (VDD level, high during precharge) switches a PMOS copy of the core current into BOOST.
*   ENB (VDD level, high while asleep) holds VC at VSS, so every wake starts from the zero state.
* Never clamps VG, VC or VBG while awake (DR-10).
.subckt startup VDDA VSS VBG VC VG PRE BOOST ENB
* sense: NMOS on VBG against a weak long-channel PMOS pull-up (tens of nA) -> X is high while
* VBG is low; the only static current once the core runs
XMS1 X VBG VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMS2 X VSS VDDA VDDA sg13_lv_pmos w=0.3u l=30u ng=1 m=1
* kick: NMOS follower lifts VC while VBG is low and is cut off (VGS < 0) once X falls, so it
* leaves the core alone when started. Its current is limited by a long PMOS (a few uA), so VC
* climbs on the OTA's 8 pF at about 0.3 V/us and meets VBG's rise near VC's working level
* instead of overshooting it (a 0.6 V kick drove VBG to 1.0 V and rang, doc/failures.md)
XMKL nk VSS VDDA VDDA sg13_lv_pmos w=0.3u l=3u ng=1 m=1
XMK nk X VC VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* sleep clamp of VC: on while EN is low
XMD VC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* precharge source: XMBST, a copy of VG at 7x the core's 0.25 uA IBN copy in W/L (XMIBN, w 1u
* l 10u: W/L 0.1 against 0.7 here), sources 1.75 uA into BOOST through the PMOS switch XMSW in its
* source. XMBST stays on L 3u: a copy on the mirror unit's L (7u/10u) hung 11x the gate and 3x the
* drain overlap on VG, and its release slowed the wake-up at sf_hot from 7.45 to 9.30 us (READY
* 0.19 us early; core-loop work of 2026-12-26, before the PMOS switch). XMSW's gate is prb =
* not PRE, so it has all of VDDA as drive: 1.65 to 1.67 uA at the five corners (scratch deck of
* the source alone, VG from a 1.25 uA diode of the earlier 1.5u/3u unit, BOOST at 0.5 V), 3 mV
* across it; not measured again with the 5u/10u reference diode (review RC-9). The NMOS switch in
* XMBST's drain that it replaces (gate at PRE) worked as a source follower at ss_cold and passed
* 1.17 uA there (review item RV-12). Off (PRE low) it leaks at most 4.9 nA into BOOST (ff_hot),
* 2% of IBN.
* Inverter on VDDA; asleep VDDA and PRE are both at VSS, so it draws nothing. Its 0.15u/0.5u
* pull-up charges prb and XCPB (0.5 pF cap_cmim) in about 50 ns when PRE falls: a slower edge
* (0.15u/20u, about 1.5 us) spread the boost's end but moved VREF as far and settled later
* (scratch wake decks at tt, ss_cold, fs_cold: 7.1 to 8.1 us against 4.8 us).
XMIP prb PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMIN prb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XCPB prb VSS cap_cmim w=18u l=18u
* XMSW 4u/0.5u: W/L 8 for a few mV at 1.75 uA; L = 0.5 um rather than 0.13 um for an off
* leakage of nA, not tens of nA, at ff_hot
XMSW nsw prb VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMBST BOOST VG nsw VDDA sg13_lv_pmos w=2.1u l=3u ng=1 m=1
* charge dummy on VG: a PMOS with source and drain on prb, 1.4u/3u (2/3 of XMBST's gate area, the
* share of a saturated channel). Its channel forms as prb rises while XMBST's vanishes, and the
* reverse when PRE rises, so the end of the boost moves less charge on VG, the core's mirror
* gate: at the boost's end VBG moved +22 mV in a scratch wake run at tt without it (with a trial
* buffer, not this one) and +6 mV with it (this buffer); not yet compared on one buffer
XMDY prb VG prb VDDA sg13_lv_pmos w=1.4u l=3u ng=1 m=1
.ends startup
