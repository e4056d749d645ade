* inigap_tb.inc: the benches' wrappers of the macro. Never shipped: they put a bench's ideal
* elements (an offset source, the co-simulation bridges) on the port pairs that spice/inigap.spice
* leaves open in inigap_brk. A deck includes spice/inigap.spice, then this file.
* Every bench on inigap_brk puts both hooks on its port pairs, VOS (VA to VAI) and VSGI (VBG to
* VBGS), 0 V unless the bench moves them, in this order: the simulator's matrix is then the one
* the benches had while the shipped top held both sources. With a plain net in place of either,
* the 100 us ramp at fs_cold stopped on 'timestep too small' and one sg_dc seed at tt lost its
* up sweep at the comparator's switch (doc/failures.md, F26).

* inigap_vos: inigap with an input offset vos (V) on the error OTA (INP = VA + vos), for the
* offset runs (second review case 2); with vos = 0 it is inigap
.subckt inigap_vos VDD VSS EN CLK VREF READY vos=0
X1 VDD VSS EN CLK VREF VREF VC VC READY CLKG RST_N PRE_DONE READY_I VDDD VA VAI VBG VBGS inigap_brk
VOS VAI VA dc {vos}
VSGI VBGS VBG dc 0
XSEQ CLKG RST_N PRE_DONE READY_I VDDD VSS wake_seq
.ends inigap_vos

* inigap_cs: inigap with the sequencer co-simulated (wake_seq_cs below) and an input offset vos
* on the error OTA, for the transients in which the sequencer counts (wake, ramp, rewake,
* brown-out): the RTL in Icarus costs no transistor evaluations and sets no 3 ns step at its
* clock edges (architecture, Benches; review of the corners landing, RV-16). With vos = 0 it is
* inigap with its sequencer's netlist replaced by the RTL; XBAD (a bench pin) is high once the
* RTL's state is unknown after a reset.
.subckt inigap_cs VDD VSS EN CLK VREF READY XBAD vos=0
X1 VDD VSS EN CLK VREF VREF VC VC READY CLKG RST_N PRE_DONE READY_I VDDD VA VAI VBG VBGS inigap_brk
VOS VAI VA dc {vos}
VSGI VBGS VBG dc 0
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
