* Inigap error OTA open-loop gain, the drawn block alone
* Open-loop DC gain of the error OTA alone (signoff supplies its drawn netlist)
* Inputs at a common mode of {vcm} (VA and VB in the core); the tail biased as in the core: IBP
* from a PMOS diode (w 2u l 4u, as in dtm_core) fed by an ideal {ibias} sink, so the tail
* carries six times that. A DC servo (1 GH into 1 GF, open at the measuring frequency) moves
* INM until OUT sits at {vout}, near VC's level in the core (0.29 to 0.35 V), so the operating
* point is the one the core loop holds; the AC drive is then open loop.
* Working state: OUT within 5 mV of {vout} (the servo holds it, which it cannot with the
* inputs' sense reversed) and |vos| under 20 mV.
.param vcm=0.36 vout=0.36 ibias=0.25u
VDD vdda 0 {vdd}
XDUT vdda 0 inp inm out ibp err_ota
XD ibp ibp vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
IB ibp 0 {ibias}
VCM cm 0 {vcm}
VP inp cm dc 0 ac 0.5
VM inm x dc 0 ac 0.5 180
* the servo: at DC, INM = cm + v(out) - vout; at 1 mHz the 1 GF holds sv at ground
VS vs 0 {vout}
ES s1 0 out vs 1
LS s1 sv 1G
CS sv 0 1G
EX x cm sv 0 1
.control
* figures:
*   gain_db   20 log10 of v(OUT)/v(INP - INM) at 1 mHz (Cc's pole is near 20 Hz), refused when
*             its sign is wrong (INP must be the non-inverting input) or off the working state
*   vos_mv    INP - INM at that operating point (systematic offset)
*   vtail_v   VDDA - ntail, the tail's VSD
op
let vo = v(out)
let vos = (v(inp) - v(inm))*1000
let vtail = v(vdda) - v(xdut.ntail)
let ok = (abs(vo - v(vs)) lt 5m) & (abs(vos) lt 20)
set ok_op = $&ok
set vos_op = $&vos
set vo_op = $&vo
set vtail_op = $&vtail
ac lin 1 1m 1m
let av = real(v(out)/(v(inp) - v(inm)))
let avv = av
if $ok_op
  echo "vos_mv = $vos_op"
  echo "vtail_v = $vtail_op"
  if avv gt 1
    let gdb = 20*log10(avv)
    echo "gain_db = $&gdb"
  else
    echo "err_ota_gain: gain $&avv at 1 mHz, not a positive gain above 1: gain_db refused"
  end
else
  echo "err_ota_gain: not in its working state (OUT $vo_op V, INP - INM $vos_op mV): figures refused"
end
.endc
.end
