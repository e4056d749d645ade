* inigap: top of the duty-cycled 0.600 V reference. Not a signoff cell: the benches include it,
* and signoff supplies the leaf blocks (dtm_core res_array err_ota startup vref_buf pwr_hdr
* wake_seq). Macro pins: VDD VSS EN CLK VREF READY.
*
* inigap_brk is the macro with both loops open at ports, so that a bench can break either one
* level up: the core loop at VC (VCO = err_ota output, VCI = NMOS driver gate and start-up kick),
* the buffer loop at INN (VOUT = buffer output, INN = its inverting input). The sequencer sits
* outside it, on ports CLKG RST_N PRE_DONE READY_I VDDD: with no clock its flops are bistable, so
* the .op, .dc and .ac benches drive PRE_DONE and READY_I as the settled sequencer would (both
* high), while the transient benches run the sequencer's cells. inigap joins it all.
* VOS joins the core's node A to the error OTA's non-inverting input (VAI): 0 V in the macro,
* the offset vos in the benches' offset runs (inigap_vos), so that an input offset reaches a
* drawn OTA too (a threshold shift by alter needs the schematic's device names, which an
* extracted netlist does not keep).
.subckt inigap_brk VDD VSS EN CLK VOUT INN VCO VCI READY CLKG RST_N PRE_DONE READY_I VDDD vos=0
* always-on: EN buffer, headers A/B/D, pull-downs, clock gate, supply-good detector, clamps
XPWR VDD VSS EN CLK VDDA VDDB VDDD ENB PARKB CLKG RST_N PRE_DONE PRE READY_I READY VOUT IBP pwr_hdr
* core on VDDA
XCORE VDDA VSS VCI VA VB QB VBG IBP IBN VG dtm_core
XRES VA VB QB VBG VSS res_array
XOTA VDDA VSS VAI VB VCO IBP err_ota
VOS VAI VA dc {vos}
XSU VDDA VSS VBG VCI VG PRE BOOST ENB startup
* buffer on VDDB, unity gain (INN joined to VOUT by inigap)
XBUF VDDB VSS VBG INN VOUT IBN BOOST PARKB vref_buf
.ends inigap_brk

.subckt inigap VDD VSS EN CLK VREF READY
X1 VDD VSS EN CLK VREF VREF VC VC READY CLKG RST_N PRE_DONE READY_I VDDD inigap_brk
* wake-up sequencer on VDDD (Yosys netlist of sg13g2 cells, spice/wake_seq.spice)
XSEQ CLKG RST_N PRE_DONE READY_I VDDD VSS wake_seq
.ends inigap

* inigap_vos: the macro with an input offset vos (V) on the error OTA (INP = VA + vos), for the
* benches' offset runs (second review case 2); with vos = 0 it is inigap
.subckt inigap_vos VDD VSS EN CLK VREF READY vos=0
X1 VDD VSS EN CLK VREF VREF VC VC READY CLKG RST_N PRE_DONE READY_I VDDD inigap_brk vos={vos}
XSEQ CLKG RST_N PRE_DONE READY_I VDDD VSS wake_seq
.ends inigap_vos
