#!/usr/bin/env python3
"""Wire estimates of the analog core"""

import os
import re
import sys

CORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tacmir_core.spice")
BEGIN = "* wire estimates: begin"
END = "* wire estimates: end"
SLICES = range(1, 8)


def lines():
    """Capacitor lines for every long net of the core's floorplan."""
    out = [
        BEGIN,
        "* Typed out by ip/wire_estimates.py; edit that script, not these lines.",
        "* Floorplan: seven slices in a column, the splitter, reference and bias at its foot and the",
        "* logic beside the foot. Each capacitor is an estimate, wire_cap per um of routing over the",
        "* stated length: feed from the foot to the column, then slice_pitch for each slice passed.",
        ".param wire_cap=0.12f feed=50 slice_pitch=100",
        "",
        "* shared lines from the foot to the column; inside the column they belong to the slices",
    ]
    for net in ("n_gate", "iref", "p_casc"):
        out.append(f"Cw_{net} {net} vss {{feed*wire_cap}}")
    out += ["", "* splitter input, column pin and the steering and tap controls at the foot"]
    for net in ("tap_in", "iin", "input_en", "input_en_b", "tap_en", "tap0", "tap1", "tap2"):
        out.append(f"Cw_{net} {net} vss {{feed*wire_cap}}")
    out += ["", "* each slice's own bias and trim lines up the column, and its output back to the logic"]
    for k in SLICES:
        length = f"(feed+{k - 0.5:g}*slice_pitch)"
        nets = [f"trim_bias{k}", f"fvf_bias{k}", f"c{k}"] + [f"trim{5 * (k - 1) + bit}" for bit in range(5)]
        for net in nets:
            out.append(f"Cw_{net} {net} vss {{{length}*wire_cap}}")
    out.append(END)
    return out


def main():
    text = open(CORE).read()
    block = "\n".join(lines())
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if pattern.search(text):
        text = pattern.sub(lambda _: block, text)
    else:
        text, count = re.subn(r"^\.ends tacmir_core", block + "\n.ends tacmir_core", text, flags=re.M)
        if count != 1:
            raise SystemExit("wire_estimates: no .ends tacmir_core")
    open(CORE, "w").write(text)
    print(f"wire_estimates: wrote {len(lines()) - 2} lines into {CORE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
