* Inigap DTMOST source-to-well junction current
* Source-to-well junction current of one DTMOST unit at the core's bias, as a share
* of the unit's current. Drain, gate and well each have their own 0 V source, so the well's
* current is the source-well junction's (the drain-well junction sits at 0 V). The vertical path
* from the n-well to the substrate is not modelled by the kit, and is not in this figure.
* The unit carries Q1's current in the core, 0.33 uA x T/300 K. A single device has no working
* state to lose, so this bench prints no vref_v.
.param i27=0.33u
* the bias current comes from the supply rail, as the core's mirror output does
VDD vdd 0 {vdd}
BQ vdd va I = {i27}*(temper + 273.15)/300.15
XQ nd ng va nw sg13_lv_pmos w=4u l=4u ng=1 m=1
VD nd 0 0
VG ng 0 0
VW nw 0 0
.control
op
let itot = i(VD) + i(VG) + i(VW)
let pct = 100*i(VW)/itot
let va = v(va)
echo "va_v = $&va"
echo "ijunc_pct = $&pct"
.endc
.end
