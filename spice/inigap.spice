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
XPWR VDD VSS EN CLK VDDA VDDB VDDD ENB PARKB CLKG RST_N PRE_DONE PRE READY_I READY VOUT IBP VBGS CAN pwr_hdr
* core on VDDA
XCORE VDDA VSS VCI VA VB QB VBG IBP IBN VG CAN dtm_core
XRES VA VB QB VBG VSS res_array
XOTA VDDA VSS VAI VB VCO IBP err_ota
VOS VAI VA dc {vos}
* VSGI joins VBG to the supply-good comparator's reference input (VBGS): 0 V in the macro; the
* sg_dc bench steps it at 1.08 V to find the input difference the comparator has to spare
VSGI VBGS VBG dc 0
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

* inigap_cs: the macro with the sequencer co-simulated (wake_seq_cs below) and an input offset
* vos on the error OTA, for the transients in which the sequencer counts (wake, ramp, rewake,
* brown-out): the RTL in Icarus costs no transistor evaluations and sets no 3 ns step at its
* clock edges (architecture, Benches; review of the corners landing, RV-16). With vos = 0 it is
* inigap with its sequencer's netlist replaced by the RTL; XBAD (a bench pin) is high once the
* RTL's state is unknown after a reset.
.subckt inigap_cs VDD VSS EN CLK VREF READY XBAD vos=0
X1 VDD VSS EN CLK VREF VREF VC VC READY CLKG RST_N PRE_DONE READY_I VDDD inigap_brk vos={vos}
XSEQ CLKG RST_N PRE_DONE READY_I VDDD VSS XBAD wake_seq_cs
.ends inigap_cs

* wake_seq_cs: rtl/wake_seq.sv (with tb/wake_seq_cosim.sv, compiled by make cosim) in ngspice's
* d_cosim, on the ports of the standard-cell netlist wake_seq. Kit cells on VDDD stand between
* the bridges and pwr_hdr, so every pin that pwr_hdr sees has a real driver and real edges.
* What it does not model: the logic's own supply current and leakage (the power-down benches
* keep the transistor netlist), and the loss of state when VDDD collapses: a co-simulated flop
* keeps its state until RST_N clears it, which is the worse case for READY's rows (an old READY
* outliving a sleep or brown-out), so the reset path stays on transistors up to the bridge.
.subckt wake_seq_cs CLK RST_N PRE_DONE READY_I VDDD VSS XBAD
* Inputs. CLKG and RST_N each drive a kit buffer on VDDD into the bridge, and a capacitor for the
* rest of their fan-out in the netlist: nine sg13g2_dfrbpq_1 clock pins of 2.8 fF (25 fF, less
* the buffer's 2.5 fF) and nine RESET_B pins of 5.1 fF (46 fF, less 2.5), by the kit's Liberty.
XBCK ckd CLK VDDD VSS sg13g2_buf_1
XBRS rsd RST_N VDDD VSS sg13g2_buf_1
CCK CLK VSS 22f
CRS RST_N VSS 43f
* The bridges read each buffer's output against half of VDDD, as the kit's Liberty times its cells
* at 50% of their own supply; a fixed threshold would not follow VDDD through ramps and dips. The
* 0.15 V floor keeps the inputs at 0 while VDDD is off (the reset read low, no clock edges). No
* delay of their own: the buffers' delays are real.
BTH vth VSS V = max(0.5*v(VDDD), 0.15)
ABR [%vd(ckd vth) %vd(rsd vth)] [dck drs] seq_adc
.model seq_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
* The RTL in Icarus. Its outputs change 0.2 ns after the clock, the kit's sg13g2_dfrbpq_1 clock
* to Q at light load and typical (0.15 to 0.19 ns).
ASEQ [dck drs] [dpd dri dxb] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wake_seq_cosim.vvp"] delay=0.2n
* Outputs: 50 ps edges, the flop's Q transition into one buffer input (17 to 30 ps, 20 to 80%,
* in the kit's Liberty); an unknown value shows as half the supply. Kit buffers on VDDD then drive
* PRE_DONE and READY_I into pwr_hdr, as the flops' Q pins do in the netlist, and fall with VDDD.
* XBAD (1 when the RTL's state is unknown after a reset) is read by the benches.
ADA [dpd dri dxb] [pdi rii XBAD] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
XBPD PRE_DONE pdi VDDD VSS sg13g2_buf_1
XBRI READY_I rii VDDD VSS sg13g2_buf_1
.ends wake_seq_cs
