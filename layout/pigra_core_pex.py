#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_core_pex.py : simulation netlist of the extracted core
# ----------------------------------------------------------------------------
# Magic's netlist loses two choices of the schematic. Its npn13g2 instances
# take the kit's default selft=1, whose thermal nodes stall the operating
# point (one per unit, under 0.2 uW each), so selft=0 is added as in the
# schematic. Its dummy units have every terminal on VSS, and their internal
# nodes make the matrix singular, so they are dropped, as LVS drops them.
# Every wiring capacitance is kept.
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(npn13g2|rppd|sg13_lv_nmos|cap_cmim)\b(.*)$", re.IGNORECASE)


def convert(text):
    lines, dropped, heated = [], 0, 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            nets = match.group(2).split()
            if len(set(nets)) == 1:
                dropped += 1
                continue
            if match.group(3).lower() == "npn13g2" and "selft" not in match.group(4).lower():
                line += " selft=0"
                heated += 1
        lines.append(line)
    if not any(line.lower().startswith(".subckt pigra_core") for line in lines):
        raise ValueError("no .subckt pigra_core in the extracted netlist")
    if heated == 0:
        raise ValueError("no npn13g2 instance in the extracted netlist")
    return "\n".join(lines) + "\n", dropped, heated


def main(source, target):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise SystemExit(f"pigra_core_pex: {source}: {error.strerror}")
    try:
        netlist, dropped, heated = convert(text)
    except ValueError as error:
        raise SystemExit(f"pigra_core_pex: {source}: {error}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(netlist)
    print(f"{target}: {heated} npn13g2 with selft=0, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: pigra_core_pex.py EXTRACTED.spice OUTPUT.spice")
    main(sys.argv[1], sys.argv[2])
