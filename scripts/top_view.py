#!/usr/bin/env python3
"""top_view.py: command bench of the macro's shipped top-level netlist (figure top_view.ideal_elements).

The specification: no ideal source, switch, delay or amplifier stands in or between the IP's
analog blocks. The leaf blocks are signoff cells; the top that joins them (spice/inigap.spice)
is not, so this bench reads it. Every subcircuit in the file is shipped (bench wrappers live
under benches/), and the file must define each subcircuit named on the command line.

An element of a shipped subcircuit passes only when it is a subcircuit instance (X): the
blocks, and the kit's devices, which IHP SG13G2 gives as subcircuits. Any other element is
counted and printed: V, I, E, F, G, H, B and A (ideal sources, controlled sources, behavioural
and XSPICE models), S and W (switches), T, O and U (delays), and a bare R, C, L, K, M, D or Q,
which would be an ideal part or a device outside the kit's wrappers. Prints one line
`ideal_elements = N`.

Exits non-zero, printing no figure, when the file or a named subcircuit is missing, when
.subckt and .ends do not pair, or when a line is none of a comment, an element, .subckt, .ends,
or a subcircuit's own .model or .param: a check that cannot read its input must not pass.

Usage: python3 scripts/top_view.py spice/inigap.spice inigap inigap_brk
"""
import sys

ALLOWED = set("X")


def main(argv):
    if len(argv) < 3:
        print("top_view: usage: top_view.py NETLIST SUBCKT [SUBCKT ...]", file=sys.stderr)
        return 2
    path, wanted = argv[1], argv[2:]
    try:
        with open(path, encoding="utf-8") as f:
            raw = f.read().splitlines()
    except OSError as e:
        print(f"top_view: cannot read {path}: {e}", file=sys.stderr)
        return 2

    # join continuation lines ('+') onto the line they continue, keeping its line number
    lines = []
    for n, text in enumerate(raw, 1):
        s = text.strip()
        if s.startswith("+"):
            if not lines:
                print(f"top_view: {path}:{n}: continuation with no line before it", file=sys.stderr)
                return 2
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((n, s))

    found = []
    ideal = []
    errors = []
    current = None
    for n, s in lines:
        if not s or s.startswith("*"):
            continue
        word = s.split()[0].lower()
        if word == ".subckt":
            parts = s.split()
            if current is not None:
                errors.append(f"{path}:{n}: .subckt inside {current}")
            if len(parts) < 2:
                errors.append(f"{path}:{n}: .subckt with no name")
                continue
            current = parts[1].lower()
            found.append(current)
        elif word == ".ends":
            if current is None:
                errors.append(f"{path}:{n}: .ends outside a subcircuit")
            current = None
        elif word in (".model", ".param") and current is not None:
            continue  # a subcircuit's own models and parameters are no element
        elif word.startswith("."):
            errors.append(f"{path}:{n}: control line '{word}' in the shipped netlist")
        elif current is None:
            errors.append(f"{path}:{n}: element outside a subcircuit: {s}")
        elif not word[0].isalpha():
            errors.append(f"{path}:{n}: unparsed line: {s}")
        elif word[0].upper() not in ALLOWED:
            ideal.append(f"{current}: {s.split()[0]} ({path}:{n}): {s}")
    if current is not None:
        errors.append(f"{path}: subcircuit {current} has no .ends")
    for w in wanted:
        if w.lower() not in found:
            errors.append(f"{path}: subcircuit {w} not found")

    if errors:
        for e in errors:
            print(f"top_view: {e}", file=sys.stderr)
        print("top_view: the shipped netlist could not be read: no figure", file=sys.stderr)
        return 1
    print(f"top_view: {path}: subcircuits {' '.join(found)}")
    for i in ideal:
        print(f"top_view: not a subcircuit instance: {i}")
    print(f"ideal_elements = {len(ideal)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
