* inigap: top of the duty-cycled 0.600 V reference. Not a signoff cell: the benches include it,
* and signoff supplies the leaf blocks (dtm_core res_array err_ota startup vref_buf pwr_hdr
* wake_seq). Macro pins: VDD VSS EN CLK VREF READY. This file holds only what ships: kit devices
* and the blocks' instances, no ideal element (bench top_view, row top_ideal). The benches'
* wrappers (an OTA offset, the co-simulated sequencer) are in benches/inigap_tb.inc.
*
* inigap_brk is the macro with four nets open at port pairs, so that a bench can break or drive
* one of them a level up; inigap joins each pair with a plain net:
*   VCO, VCI     the core loop: err_ota's output, the NMOS driver's gate and the start-up kick
*   VOUT, INN    the buffer loop: the buffer's output, its inverting input
*   VA, VAI      the core's node A, the error OTA's non-inverting input (an input offset in the
*                offset runs: it reaches a drawn OTA too, where a threshold shift by alter
*                would need the schematic's device names)
*   VBG, VBGS    the core's VBG, the supply-good comparator's reference input (stepped by
*                sg_dc to find the input the comparator has to spare at 1.08 V)
* The sequencer sits outside it, on ports CLKG RST_N PRE_DONE READY_I VDDD: with no clock its
* flops are bistable, so the .op, .dc and .ac benches drive PRE_DONE and READY_I as the settled
* sequencer would (both high), while the transient benches run the sequencer.
.subckt inigap_brk VDD VSS EN CLK VOUT INN VCO VCI READY CLKG RST_N PRE_DONE READY_I VDDD
+ VA VAI VBG VBGS
* always-on: EN buffer, headers A/B/D, pull-downs, clock gate, supply-good detector, clamps
XPWR VDD VSS EN CLK VDDA VDDB VDDD ENB PARKB CLKG RST_N PRE_DONE PRE READY_I READY VOUT IBP VBGS CAN pwr_hdr
* core on VDDA
XCORE VDDA VSS VCI VA VB QB VBG IBP IBN VG CAN dtm_core
XRES VA VB QB VBG VSS res_array
XOTA VDDA VSS VAI VB VCO IBP err_ota
XSU VDDA VSS VBG VCI VG PRE BOOST ENB startup
* buffer on VDDB, unity gain (INN joined to VOUT by inigap)
XBUF VDDB VSS VBG INN VOUT IBN BOOST PARKB vref_buf
.ends inigap_brk

.subckt inigap VDD VSS EN CLK VREF READY
X1 VDD VSS EN CLK VREF VREF VC VC READY CLKG RST_N PRE_DONE READY_I VDDD VA VA VBG VBG inigap_brk
* wake-up sequencer on VDDD (Yosys netlist of sg13g2 cells, spice/wake_seq.spice)
XSEQ CLKG RST_N PRE_DONE READY_I VDDD VSS wake_seq
.ends inigap
