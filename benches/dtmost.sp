* Inigap DTMOST unit over temperature at the core's PTAT current
* One DTMOST unit of the core (sg13_lv_pmos w=4u l=4u, gate = well = drain = 0 V, the
* source is the anode) swept over temperature at Q1's current in the core, which is PTAT:
* I = 0.33 uA x T/300 K (UT ln 8 / R1 at 27 C). A single device has no working state to lose,
* so this bench prints no vref_v.
.param i27=0.33u
* the bias current comes from the supply rail, as the core's mirror output does
VDD vdd 0 {vdd}
BQ vdd va I = {i27}*(temper + 273.15)/300.15
XQ 0 0 va 0 sg13_lv_pmos w=4u l=4u ng=1 m=1
BQ8 vdd vb I = {i27}*(temper + 273.15)/300.15/8
XQ8 0 0 vb 0 sg13_lv_pmos w=4u l=4u ng=1 m=1
.control
* figures:
*   va_v        VA at 27 C
*   va_cold_v   VA at -40 C;  va_hot_v  VA at 125 C (second review case 4: at least 0.20 V)
*   dva_dt_mv   mean slope over -40..125 C, mV/K
*   bow_mv      VA at 41.25 C less the chord of the two ends (the curvature Vref inherits)
*   dv8_mv      VA less that of a unit at an eighth of the current (Q2's density), 27 C
dc temp -40 125 1.25
meas dc vc find v(va) at=-40
meas dc vh find v(va) at=125
meas dc vm find v(va) at=41.25
meas dc v27 find v(va) at=27.5
meas dc vb27 find v(vb) at=27.5
let slope = (vh - vc)/165*1000
let bow = (vm - (vc + vh)/2)*1000
let dv8 = (v27 - vb27)*1000
echo "va_v = $&v27"
echo "va_cold_v = $&vc"
echo "va_hot_v = $&vh"
echo "dva_dt_mv = $&slope"
echo "bow_mv = $&bow"
echo "dv8_mv = $&dv8"
.endc
.end
