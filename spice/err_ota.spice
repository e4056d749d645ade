* err_ota: five-transistor error amplifier of the core loop, PMOS input, cascoded NMOS load.
* Ports: VDDA VSS INP INM OUT IBP.  INP = VA, INM = VB (the NMOS driver inverts, DR-1).
* Tail 6x the core's IBP diode (about 1.5 uA). Compensation: Cc from OUT to VSS makes OUT the
* loop's dominant pole. The plain 5T reached only 35 dB (the long NMOS load's gds at 0.35 V):
* the VDS mismatch of its load then moved VA - VB by 2 mV over temperature, which reached Vref
* as TC (doc/failures.md); the wide-swing cascode lifts the gain past 50 dB and holds both
* load devices at the same VDS.
.subckt err_ota VDDA VSS INP INM OUT IBP
* tail: 6x the IBP diode (w 2u l 4u), as six parallel fingers; tail current needs no matching
XMT ntail IBP VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 m=6
* input pair: W/L 10/4, weak inversion at 0.75 uA for the lowest VSG (headroom above VA at
* ss_cold, DR-4); 40 um^2 each for sigma(Vos) about 0.5 mV; each in its own well, bulk = source
XM1 nc1 INP ntail ntail sg13_lv_pmos w=10u l=4u ng=1 m=1
XM2 OUT INM ntail ntail sg13_lv_pmos w=10u l=4u ng=1 m=1
* NMOS cascodes on VNC: they hold the load pair at VNC - VGS (about 0.15 V, above 4 UT hot)
XM5 nc1 VNC nd1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XM6 OUT VNC nd2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* load mirror: W/L 2/10, 20 um^2 each for matching; gates on the input cascode's drain
XM3 nd1 nc1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XM4 nd2 nc1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
* cascode bias: one IBP copy (about 0.25 uA) into a long NMOS diode, VNC about 0.45 V
XMCP VNC IBP VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 m=1
XMCD VNC VNC VSS VSS sg13_lv_nmos w=0.6u l=20u ng=1 m=1
* Cc: 8 pF cap_cmim (73 x 73 um) at OUT, the core loop's dominant pole (PM 60 deg or more)
XCC OUT VSS cap_cmim w=73u l=73u
.ends err_ota
