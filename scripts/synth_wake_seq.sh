#!/usr/bin/env bash
# synth_wake_seq.sh: regenerate spice/wake_seq.spice from rtl/wake_seq.sv.
#
#   scripts/synth_wake_seq.sh [N_PRE=4] [N_READY=22] [SYNTH_DIR=folder]
#
# Make-style variables, from the command line or the environment. Run from the project root.
# Yosys reads the RTL, chparam sets N_PRE and N_READY, scripts/synth_wake_seq.ys maps it to the
# sg13g2 cells and writes a JSON netlist into SYNTH_DIR (a mktemp folder when unset); the Python
# step below writes the subcircuit with each cell's pins in the order of the kit's own
# sg13g2_stdcell.spice, the cells' VDD on VDDD and VSS on VSS.
set -euo pipefail

for a in "$@"; do
    case "$a" in
        N_PRE=*|N_READY=*|SYNTH_DIR=*) export "${a?}" ;;
        *) echo "usage: $0 [N_PRE=n] [N_READY=n] [SYNTH_DIR=folder]" >&2; exit 2 ;;
    esac
done
N_PRE=${N_PRE:-4}
N_READY=${N_READY:-22}
[ -n "${PDK_ROOT:-}" ] || { echo "synth_wake_seq: PDK_ROOT is not set (the folder that holds ihp-sg13g2)" >&2; exit 2; }
KIT_SPICE=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

rtl=rtl/wake_seq.sv
ys=scripts/synth_wake_seq.ys
out=spice/wake_seq.spice
for f in "$rtl" "$ys" "$KIT_SPICE" "$KIT_LIB"; do
    [ -f "$f" ] || { echo "synth_wake_seq: $f not found (run from the project root)" >&2; exit 2; }
done
[[ "$N_PRE" =~ ^[0-9]+$ && "$N_READY" =~ ^[0-9]+$ ]] || { echo "synth_wake_seq: N_PRE and N_READY must be integers" >&2; exit 2; }

root=$(pwd)
dir=${SYNTH_DIR:-}
[ -n "$dir" ] || dir=$(mktemp -d "${TMPDIR:-/tmp}/synth_wake_seq.XXXXXX")
mkdir -p "$dir"
# the Liberty that scripts/synth_wake_seq.ys reads from its working directory
ln -sf "$KIT_LIB" "$dir/sg13g2_stdcell_typ_1p20V_25C.lib"

# abc hangs with a long TMPDIR.
(cd "$dir" && TMPDIR=/tmp timeout 600 yosys -q -l yosys.log -p \
    "read_verilog -sv $root/$rtl; chparam -set N_PRE $N_PRE -set N_READY $N_READY wake_seq; script $root/$ys") \
    || { echo "synth_wake_seq: yosys failed, log in $dir/yosys.log" >&2; exit 1; }

yosys_version=$(yosys -V | awk '{print $1, $2}')

python3 - "$dir/wake_seq.json" "$KIT_SPICE" "$out.tmp" "$N_PRE" "$N_READY" "$yosys_version" <<'PY'
import json, re, sys

json_path, kit_path, out_path, n_pre, n_ready, yosys_version = sys.argv[1:7]
n_pre, n_ready = int(n_pre), int(n_ready)
PORTS = ["CLK", "RST_N", "PRE_DONE", "READY_I"]
RAILS = {"VDD": "VDDD", "VSS": "VSS"}

def die(msg):
    sys.exit("synth_wake_seq: " + msg)

# Pin order of every kit cell, from its .subckt line (with + continuations).
kit = {}
lines = open(kit_path).read().splitlines()
for i, line in enumerate(lines):
    if line.lower().startswith(".subckt"):
        words = line.split()
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            words += lines[j][1:].split()
            j += 1
        kit[words[1]] = [w for w in words[2:] if "=" not in w]

mod = json.load(open(json_path))["modules"]["wake_seq"]
if sorted(mod["ports"]) != sorted(PORTS):
    die("ports of the mapped module are %s" % sorted(mod["ports"]))

# Net names: ports first, then the RTL's own names, then n<bit>.
name = {}
for p in PORTS:
    bits = mod["ports"][p]["bits"]
    if len(bits) != 1 or not isinstance(bits[0], int):
        die("port %s is not one net (%s)" % (p, bits))
    if bits[0] in name:
        die("ports %s and %s are one net" % (name[bits[0]], p))
    name[bits[0]] = p
for n, v in sorted(mod["netnames"].items()):
    if v["hide_name"]:
        continue
    for b in v["bits"]:
        if isinstance(b, int) and b not in name:
            base = re.sub(r"[^A-Za-z0-9_]", "_", n).strip("_")   # cnt[3] -> cnt_3
            if base in name.values():
                base = "%s_n%d" % (base, b)
            name[b] = base
def net(b):
    if not isinstance(b, int):
        die("constant %r on a cell pin (hilomap should have tied it)" % b)
    if b not in name:
        name[b] = "n%d" % b
    return name[b]

cells = mod["cells"]
flops, logic, ties = [], [], []
for cname, c in cells.items():
    t = c["type"]
    if t not in kit:
        die("cell type %s is not in %s" % (t, kit_path))
    for pin in c["connections"]:
        if pin not in kit[t]:
            die("pin %s of %s is not in the kit's subcircuit" % (pin, t))
    if t.startswith("sg13g2_df"):
        flops.append(c)
    elif t.startswith("sg13g2_tie"):
        ties.append(c)
    else:
        logic.append(c)

# Glitch-free outputs: PRE_DONE and READY_I must each be a flop's Q, not a decode.
for p in ("PRE_DONE", "READY_I"):
    b = mod["ports"][p]["bits"][0]
    if not any(c["connections"].get("Q") == [b] for c in flops):
        die("%s is not driven directly by a flop" % p)

cw = max(1, (n_ready - 1).bit_length())
if len(flops) != 4 + cw:
    die("%d flops, expected 4 + %d for N_READY = %d" % (len(flops), cw, n_ready))

def inst_line(iname, c):
    t = c["type"]
    conn = []
    for pin in kit[t]:
        if pin in RAILS:
            conn.append(RAILS[pin])
        elif pin in c["connections"]:
            bits = c["connections"][pin]
            if len(bits) != 1:
                die("pin %s of %s is %d bits" % (pin, iname, len(bits)))
            conn.append(net(bits[0]))
        else:
            conn.append("nc_%s_%s" % (iname, pin))   # unused cell output
    return "X%s %s %s" % (iname, " ".join(conn), t)

out = []
for c in flops:
    q = c["connections"].get("Q")
    out.append((("ff_" + net(q[0])) if q else "ff", c))
for k, c in enumerate(ties):
    out.append(("tie%d" % k, c))
for k, c in enumerate(logic):
    out.append(("g%d" % k, c))
# Flops named by their Q net; unique names are checked, not assumed.
inames = [i for i, _ in out]
if len(set(inames)) != len(inames):
    die("instance names collide: %s" % inames)

count = {}
for _, c in out:
    count[c["type"]] = count.get(c["type"], 0) + 1

with open(out_path, "w") as f:
    f.write("* wake_seq.spice: GENERATED FILE, DO NOT EDIT BY HAND.\n")
    f.write("* Generated by scripts/synth_wake_seq.sh (Yosys script scripts/synth_wake_seq.ys, %s)\n" % yosys_version)
    f.write("* from rtl/wake_seq.sv with N_PRE = %d, N_READY = %d.\n" % (n_pre, n_ready))
    f.write("* Regenerate: scripts/synth_wake_seq.sh N_PRE=%d N_READY=%d\n" % (n_pre, n_ready))
    f.write("* Cells of the IHP SG13G2 standard-cell library (sg13g2_stdcell.spice, not included here:\n")
    f.write("* the simulator supplies the kit cells), pins in the kit's order, VDD on VDDD, VSS on VSS.\n")
    f.write("* %d cells: %s\n" % (len(out), ", ".join("%d %s" % (n, t) for t, n in sorted(count.items()))))
    f.write("\n.subckt wake_seq %s VDDD VSS\n" % " ".join(PORTS))
    for iname, c in out:
        f.write(inst_line(iname, c) + "\n")
    f.write(".ends wake_seq\n")
PY
mv "$out.tmp" "$out"
echo "synth_wake_seq: wrote $out (N_PRE = $N_PRE, N_READY = $N_READY; Yosys files in $dir)"
grep '^\* [0-9]* cells' "$out"
