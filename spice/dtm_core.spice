* dtm_core: DTMOST current-mode (Banba) core with its mirror and bias branch.
* Ports: VDDA VSS VC VA VB QB VBG IBP IBN VG CAN
*   VC  : gate of the NMOS driver, from the error OTA (the core loop is broken here by loop_core)
*   VA, VB, QB, VBG : nodes of res_array (VA = Q1, QB = Q2's sources, VBG = 0.6 V output)
*   IBP : gate of the OTA's PMOS tail (a PMOS diode here, about 0.3 uA)
*   IBN : about 0.3 uA sourced into the buffer's NMOS bias diode
*   VG  : the mirror gate, taken out for the start-up's precharge current source
*   CAN : the canary, a half copy of the VBG branch's mirror and cascode, sourcing about I/2 into
*         the supply-good detector's resistor (pwr_hdr)
* The OTA holds VA = VB; the driver pulls the diode-connected PMOS reference so VG sits one VSG
* below VDDA at every supply. Three matched cascoded outputs feed A, B and VBG.
* Branch current I = VA/R2 + UT ln(8)/R1, about 1.25 uA at 27 C typical.
.subckt dtm_core VDDA VSS VC VA VB QB VBG IBP IBN VG CAN

* --- driver and reference ---
* driver: W/L 1/2 puts VC near 0.34 V at 1.3 uA, inside the OTA's output range at four corners;
* at ff_hot, 27 C, VC sits up to 4 mV under the cascoded load's floor (1.32 V), and at 125 C
* 30 to 80 mV under it at tt, sf_hot and ff_hot. L stays 2 um: a longer L holds VC above the floor
* at 27 C but raises the TC at tt, as the OTA's offset drift over temperature, which R2/R1 was set
* with, changes (doc/failures.md, F12)
XMDRV VG VC VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
* mirror: each side (reference, A, B, VBG) is two 2.5u/10u units drawn common-centroid about the
* canary's one unit XMK (REF G A B K B A G REF); one unit for all, as a 5u/10u unit carries 4% less
* at the same VSG (narrow width)
* reference diode: 50 um^2 a side, sigma(VT) 0.31 mV; W/L 0.5 a side at 1.3 uA, moderate inversion
* (gm/Id about 7.4 /V); its 0.4 pF of gate sets the VG pole, held by the OTA's zero (XRZ1, XRZ2)
XMREF1 VG VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
XMREF2 VG VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1

* --- three matched cascoded mirror outputs ---
* A and B: an A/B current error reaches Vref about sevenfold, so they take the row's middle (AB BA)
XMA1 na VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
XMA2 na VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
XMB1 nb VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
XMB2 nb VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
* VBG: its current error reaches Vref one to one
XMG1 ng VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
XMG2 ng VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
* cascodes: W/L 2/1, low current density so each needs little VSD; they hold the mirror
* VSD equal on all three outputs, which sets the supply rejection of VBG
XCA  VA  VCAS na VDDA sg13_lv_pmos w=4u l=2u ng=1 m=1
XCB  VB  VCAS nb VDDA sg13_lv_pmos w=4u l=2u ng=1 m=1
XCG  VBG VCAS ng VDDA sg13_lv_pmos w=4u l=2u ng=1 m=1

* --- canary for the supply-good detector: the VBG branch's stack at half its width ---
* Same L, same VG and VCAS, half of XMG's and XCG's W: the same current density, so the same VSD
* in each device and the same knee as the VBG branch. Its resistor in pwr_hdr puts CAN 0.25 to
* 0.31 V above VBG, so this stack runs out of headroom before the VBG branch as VDDA falls. Half
* rather than a full copy: 0.65 uA rather than 1.3 uA, and 0.2 pF rather than 0.4 pF more on VG,
* whose pole sits near the core loop's crossing (pm_core 2 deg lower with it) and which slows the
* recovery from the start-up kick; its current mismatch against XMG is the largest single share of
* the detector's spread (doc/design_review.rst, the detector's review)
XMK  nk VG VDDA VDDA sg13_lv_pmos w=2.5u l=10u ng=1 m=1
XCK  CAN VCAS nk VDDA sg13_lv_pmos w=2u l=2u ng=1 m=1

* --- DTMOSTs: sg13_lv_pmos, gate = well = drain = VSS, the source is the diode's anode ---
* unit W/L 4/4: long L keeps VA near 0.36 V at 27 C and above 0.2 V at ff 125 C (the
* dtmost bench), so the pair stays PTAT hot; 16 um^2 gives sigma(VT) 0.55 mV
* Q1: one unit at VA
XQ1  VSS VSS VA VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
* Q2: eight units at QB, each its own instance (3x3 common centroid with Q1 in the middle)
XQ2_1 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
XQ2_2 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
XQ2_3 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
XQ2_4 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
XQ2_5 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
XQ2_6 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
XQ2_7 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1
XQ2_8 VSS VSS QB VSS sg13_lv_pmos w=4u l=4u ng=1 m=1

* --- bias branch: 0.25 uA each, all from the core's own current ---
* W/L 1/10, a fifth of the reference's 0.5 on its L, aims at I/5 (0.26 uA); the copies carry
* about 0.30 to 0.32 uA at tt, as their VSD exceeds the reference diode's; bias currents need
* no matching
XMBS nbias VG VDDA VDDA sg13_lv_pmos w=1u l=10u ng=1 m=1
XMNB nbias nbias VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
* OTA tail reference: NMOS sinks about 0.3 uA from a PMOS diode at IBP (the OTA tail is 6x it)
XMNP IBP nbias VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMPB IBP IBP VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 m=1
* cascode bias: a PMOS diode at about 12x the cascodes' current density (0.32 uA in W/L 0.033
* against 1.3 uA in W/L 2) puts VCAS about 0.28 V below what the cascodes need, which is the
* mirror outputs' VSD (0.28 V at tt, 1.2 V: the mirror units' saturation, gm/gds about 50); the
* VBG cascode keeps about 0.17 V at ss_cold, 1.08 V (vbg_stack)
XMNC VCAS nbias VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMPC VCAS VCAS VDDA VDDA sg13_lv_pmos w=0.5u l=15u ng=1 m=1
* buffer bias: I/5 sourced into IBN, W/L 1/10 as XMBS; 0.30 uA at tt, above I/5 because its VSD
* (VDDA less the buffer's diode, about 0.4 V) exceeds the diode's
XMIBN IBN VG VDDA VDDA sg13_lv_pmos w=1u l=10u ng=1 m=1
.ends dtm_core
