* err_ota: five-transistor error amplifier of the core loop, PMOS input, cascoded NMOS load.
* Ports: VDDA VSS INP INM OUT IBP.  INP = VA, INM = VB (the NMOS driver inverts, DR-1).
* Tail 6x the core's IBP diode (about 2.1 uA at tt: the diode carries about 0.30 uA).
* Compensation: Cc from OUT to VSS through RZ (XRZ1, XRZ2) makes OUT the loop's dominant pole and
* puts a zero near the loop's crossing, which cancels the phase of the mirror gate VG, whose large
* matched units put its pole there. The wide-swing cascode lifts the block's own gain to 43 to
* 46 dB over the corners (benches/err_ota_gain.sp) and holds both load devices at the same VDS,
* so the load's VDS mismatch does not move VA - VB over temperature (doc/failures.md, F2).
.subckt err_ota VDDA VSS INP INM OUT IBP
* tail: 6x the IBP diode (w 2u l 4u), as six parallel fingers; tail current needs no matching
XMT ntail IBP VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 m=6
* input pair: W/L 14/5.6 (2.5), near weak inversion at 1.07 uA (gm/Id about 15.5 /V at tt) for
* the lowest VSG (headroom above VA at ss_cold, DR-4); 78 um^2 each, sigma(VT) 0.25 mV, since
* Vref moves about seven times the input offset; both in one n-well on ntail (bulk = source),
* each drawn as two halves in common centroid (layout/err_ota.tcl)
XM1 nc1 INP ntail ntail sg13_lv_pmos w=14u l=5.6u ng=1 m=1
XM2 OUT INM ntail ntail sg13_lv_pmos w=14u l=5.6u ng=1 m=1
* NMOS cascodes on VNC: they hold the load pair at VNC - VGS (about 0.15 V, above 4 UT hot)
XM5 nc1 VNC nd1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XM6 OUT VNC nd2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* load mirror: W/L 3/15 (0.2, the first cut's density, so nc1 and VC keep their levels), 45 um^2
* each: sigma(VT) 0.58 mV, about 0.37 mV at the input (gm/Id 10 against the pair's 15.5); gates
* on the input cascode's drain
XM3 nd1 nc1 VSS VSS sg13_lv_nmos w=3u l=15u ng=1 m=1
XM4 nd2 nc1 VSS VSS sg13_lv_nmos w=3u l=15u ng=1 m=1
* cascode bias: one IBP copy (about 0.25 uA) into a long NMOS diode, VNC about 0.45 V
XMCP VNC IBP VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 m=1
XMCD VNC VNC VSS VSS sg13_lv_nmos w=0.6u l=20u ng=1 m=1
* Cc: 8 pF cap_cmim (73 x 73 um) at OUT, the core loop's dominant pole, in series with RZ: two
* rppd bars of 0.5u/33u (about 17 kOhm each, 34 kOhm) put the zero at 1/(2 pi RZ Cc), about
* 0.58 MHz, near the loop's crossing (0.18 to 0.78 MHz); a larger RZ lets the cold corners cross
* above the zero, where the gain is flat, and costs gain margin (doc/failures.md, F23)
XRZ1 nz nz1 VSS rppd w=0.5u l=33u b=0
XRZ2 nz1 VSS VSS rppd w=0.5u l=33u b=0
XCC OUT nz cap_cmim w=73u l=73u
.ends err_ota
