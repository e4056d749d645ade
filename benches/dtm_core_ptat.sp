* Inigap DTMOST pair's PTAT step at the drawn core's ports
* The DTMOST pair's PTAT step at the block's ports, against the same step of
* kit devices drawn nowhere. Q1 (one unit, VA) and Q2 (eight units, QB) each take the core's
* PTAT current from an ideal source, 0.33 uA x T/300 K (UT ln 8 / R1, as the dtmost bench), so
* Q2's units run at an eighth of Q1's density. A reference pair of the same units, one against
* eight, takes the same currents beside the block. At these currents the units sit in moderate
* inversion (the step is 1.35 to 1.52 times (kT/q) ln 8 over the corners), so the step is
* judged against the reference pair rather than against (kT/q) ln 8. The mirror is held off
* (VC = 0 V, VG on VDDA), so it adds nothing to VA but its leakage.
* One Q2 unit on VA instead of QB makes the ratio about 0.6 (ln 3.5 / ln 8 in weak inversion).
.param iq = 0.33u
VDD vdda 0 {vdd}
VC vc 0 0
VG vg vdda 0
BA vdda va I = {iq} * (temper + 273.15) / 300.15
BB vdda qb I = {iq} * (temper + 273.15) / 300.15
XDUT vdda 0 vc va vb qb vbg ibp ibn vg can dtm_core
* reference pair: the block's unit, W/L 4/4, gate = drain = well = 0 V
BR1 vdda ra I = {iq} * (temper + 273.15) / 300.15
BR2 vdda rb I = {iq} * (temper + 273.15) / 300.15
XR1 0 0 ra 0 sg13_lv_pmos w=4u l=4u ng=1 m=1
XR2 0 0 rb 0 sg13_lv_pmos w=4u l=4u ng=1 m=8
* (kT/q) ln 8 at the simulation's temperature
BUT ut 0 V = 8.617333262e-5 * (temper + 273.15) * ln(8)
.control
* figures:
*   ptat_ratio   (V(VA) - V(QB)) / (the reference pair's step), at the run's temperature
*   dv_mv        V(VA) - V(QB), mV
*   dv_ut        V(VA) - V(QB) over (kT/q) ln 8
op
let r = (v(va) - v(qb)) / (v(ra) - v(rb))
let dv = (v(va) - v(qb)) * 1000
let du = (v(va) - v(qb)) / v(ut)
echo "ptat_ratio = $&r"
echo "dv_mv = $&dv"
echo "dv_ut = $&du"
.endc
.end
