* vref_buf on its own: operating point and loop gain, tt, 27 C, 1.20 V
*
* The loop is broken at INN by a 0 V source between OUT and INN (DC loop closed) and measured
* with Tian's two runs: an AC voltage in that source, then an AC current into INN.
*   Tv = -v(OUT)/v(INN)                 (voltage run)
*   Ti = -i_drv/(1 + i_drv)             (current run; i_drv flows from OUT into INN)
*   T  = (Tv Ti - 1)/(Tv + Ti + 2)
* Load cl (cap_cmim) and boost (0 idle, 1 with 7 x I_IBN into BOOST) are parameters.
* Prints vout_v, vos_mv, tail_vds_v, idd_ua, then pm_deg, ugf_khz and dcgain_db; the loop
* figures are refused (not printed) when OUT is not within 10 mV of INP.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/vref_buf.spice
.temp 27

.param vdd=1.2 cl=10p boost=0 ibn=0.25u
.param cside={sqrt(cl/1.5e-15)*1e-6}
.param ii=0

VDDB vddb 0 {vdd}
VINP inp  0 0.6
IIBN 0 ibn {ibn}
IBST 0 boost {7*ibn*boost}
VPK  parkb 0 {vdd}
XDUT vddb 0 inp inn out ibn boost parkb vref_buf
XCL  out 0 cap_cmim w={cside} l={cside}
VINJ inn out 0 ac {1-ii}
IINJ 0 inn 0 ac {ii}

.control
set num_threads=1
op
let vout_v = v(out)
let vos_mv = (v(out) - v(inp))*1000
let tail_vds_v = v(xdut.tl)
let idd_ua = -i(vddb)*1e6
print vout_v vos_mv tail_vds_v idd_ua
if abs(vos_mv) < 10
  ac dec 40 10 1e9
  let tv = -v(out)/v(inn)
  alterparam ii=1
  reset
  ac dec 40 10 1e9
  let idrv = -i(vinj)
  let ti = -idrv/(1 + idrv)
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_hz when tdb=0 fall=last
  meas ac phu find tph at=ugf_hz
  meas ac dcgain_db find tdb at=10
  let pm_deg = 180 + phu
  let ugf_khz = ugf_hz/1000
  print pm_deg ugf_khz dcgain_db
else
  echo "vref_buf_unit: OUT is not at INP, loop figures refused"
end
.endc
.end
