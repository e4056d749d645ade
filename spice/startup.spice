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
* precharge source: 7x the core's 0.25 uA IBN copy in W/L (XMIBN, w 1u l 10u: W/L 0.1 against
* 0.7 here), 1.75 uA, into BOOST
* through an NMOS switch on PRE; BOOST sits near 0.4 V so the switch has 0.8 V of drive at tt.
* At ss_cold it passes 1.12 uA, not 2.14 uA: with PRE at 1.08 V it works as a source follower
* there (review item RV-12, open; doc/design_review.rst). XMBST stays on L 3u: a copy on the
* mirror unit's L (7u/10u) hung 11x the gate and 3x the drain overlap on VG, and its release
* slowed the wake-up at sf_hot from 7.45 to 9.30 us (READY 0.19 us early)
XMBST nbst VG VDDA VDDA sg13_lv_pmos w=2.1u l=3u ng=1 m=1
XMSW nbst PRE BOOST VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends startup
