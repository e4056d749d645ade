#!/usr/bin/env bash
# seq_bench.sh: command bench of the wake-up sequencer (figure seq.failures).
# Run from the project root. Compiles rtl/wake_seq.sv and tb/wake_seq_tb.sv with Icarus into
# $SIGNOFF_DIR (a fresh mktemp folder when unset), runs the bench, echoes its output and prints
# its `failures = N` line as the figure. Exits non-zero when iverilog or vvp fails or when no
# `failures = ` line appears: a bench that cannot run must not pass.
set -euo pipefail

rtl=rtl/wake_seq.sv
tb=tb/wake_seq_tb.sv
for f in "$rtl" "$tb"; do
    [ -f "$f" ] || { echo "seq_bench: $f not found (run from the project root)" >&2; exit 2; }
done

out=${SIGNOFF_DIR:-}
[ -n "$out" ] || out=$(mktemp -d "${TMPDIR:-/tmp}/seq_bench.XXXXXX")
mkdir -p "$out"

if ! iverilog -g2012 -Wall -o "$out/wake_seq_tb.vvp" "$rtl" "$tb" > "$out/iverilog.log" 2>&1; then
    cat "$out/iverilog.log" >&2
    echo "seq_bench: iverilog failed" >&2
    exit 1
fi
cat "$out/iverilog.log"

set +e
vvp -n "$out/wake_seq_tb.vvp" > "$out/vvp.log" 2>&1
rc=$?
set -e
# Everything but the failures line, then the figure once, as the last line.
grep -v '^failures = ' "$out/vvp.log" || true
if [ "$rc" -ne 0 ]; then
    echo "seq_bench: vvp exited with $rc" >&2
    exit 1
fi
fig=$(grep -E '^failures = [0-9]+$' "$out/vvp.log" || true)
if [ "$(printf '%s\n' "$fig" | grep -c .)" -ne 1 ]; then
    echo "seq_bench: expected exactly one 'failures = N' line from the bench" >&2
    exit 1
fi
echo "$fig"
