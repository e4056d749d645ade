# Inigap: make sim (the macro's wake-up at typical), make check (the whole sign-off).
# signoff is the project's sign-off tool; only a last line SIGNOFF PASS is signed off.
CONFIG  := signoff/inigap.toml
N_PRE   ?= 4
N_READY ?= 22

.PHONY: sim check seq netlist res tools layout cosim crossings rewake-1ms

# the wake-up at tt (sequencer co-simulated, no OTA offset): t_settle_us, t_ready_us,
# ready_margin_us, vout_peak_v, vref_v
sim: tools layout cosim
	signoff sim $(CONFIG) wake --corner tt --at vos=0

# every check: each drawn block's own configuration (drc, lvs, its row, its planted layout fault),
# then the macro's (every row, on the drawn blocks' extractions), then the list of what is not met
check: tools layout cosim
	rc=0; for c in $(DRAWN:%=signoff/%.toml) $(CONFIG); do signoff run $$c || rc=1; done; \
	echo "---- signoff/pending (not met yet, each with its reason) ----"; \
	cat signoff/pending; exit $$rc

# the sequencer's RTL bench alone (Icarus)
seq:
	bash scripts/seq_bench.sh

# the sequencer's RTL compiled for the transient benches, which run it in ngspice's d_cosim
# (Icarus through ivlng; benches/inigap_tb.inc, wake_seq_cs), with the netlist's N_PRE and N_READY
COSIM := build/cosim/wake_seq_cosim.vvp
cosim: $(COSIM)
$(COSIM): rtl/wake_seq.sv tb/wake_seq_cosim.sv Makefile
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s wake_seq_cosim -P wake_seq_cosim.N_PRE=$(N_PRE) \
	  -P wake_seq_cosim.N_READY=$(N_READY) -o $@ rtl/wake_seq.sv tb/wake_seq_cosim.sv

# regenerate the sequencer's standard-cell netlist (spice/wake_seq.spice) from the RTL
netlist:
	bash scripts/synth_wake_seq.sh N_PRE=$(N_PRE) N_READY=$(N_READY)

# the drawn blocks: each layout/BLOCK.tcl places the kit's device generators in Magic and writes
# build/gds/BLOCK.gds (never committed); scripts/gds_post.py then adds the layers that Magic's
# GDS output leaves out on IHP (EXTBlock over rppd)
DRAWN    := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@test -f "$(MAGICRC)" || { echo "missing kit: $(MAGICRC) (PDK_ROOT=$(PDK_ROOT))"; exit 1; }
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/gds/$*.magic.log 2>&1 < /dev/null \
	  || { tail -20 build/gds/$*.magic.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 build/gds/$*.magic.log; exit 1; }
	python3 scripts/gds_post.py $@

# outside CI: each block's shortest bench at the crossings of the ranges (signoff/crossings.toml);
# the table goes to build/crossings.txt, and doc/design_review.rst records it
crossings: tools layout cosim
	signoff sim signoff/crossings.toml op psrr loop_core loop_buf dtm_core_ptat gain res_array_ratio \
	  -j 6 --out build/crossings 2>&1 | tee build/crossings.txt
	signoff sim signoff/crossings.toml wake -j 6 --out build/crossings_wake 2>&1 | tee -a build/crossings.txt

# a second wake-up after a 1 ms sleep with the clock stopped (second review case 1) at tt and the
# cold corners (about 3 minutes a run); CI runs the cold corners (row rewake_1ms); the figures go
# to build/rewake_1ms.txt
rewake-1ms: tools layout cosim
	signoff sim $(CONFIG) rewake --corner tt,ss_cold,fs_cold --at tsleep=1m --at ckstop=1 \
	  -j 3 --out build/rewake_1ms 2>&1 | tee build/rewake_1ms.txt

# regenerate the resistor array (spice/res_array.spice)
res:
	python3 scripts/gen_res_array.py


tools:
	@for t in signoff ngspice iverilog vvp yosys magic python3; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README, Set-up)"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2 (PDK_ROOT=$$PDK_ROOT)"; exit 1; }
