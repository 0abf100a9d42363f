#!/usr/bin/env python3
"""Turn OpenROAD's CDL of the synthesised logic into an ngspice subcircuit with supply ports."""
import re
import sys

PORTS = ("VPWR VGND clk rst_n pol cond full test_mode "
         + " ".join(f"test_period_{bit}" for bit in range(8, -1, -1))
         + " flip_req discharge rect_en sample "
         + " ".join(f"quarter_{bit}" for bit in range(6, -1, -1)))


def convert(text, name):
    """Return the subcircuit text; fail on anything that is not the expected CDL."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [" ".join(line.split()) for line in joined.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].upper().startswith(".SUBCKT") or not lines[-1].upper().startswith(".ENDS"):
        raise ValueError("not a single CDL subcircuit")
    header = lines[0].split()
    declared = {re.sub(r"\[(\d+)\]", r"_\1", port) for port in header[2:]}
    wanted = set(PORTS.split()) - {"VPWR", "VGND"}
    if declared != wanted:
        raise ValueError(f"ports differ: {sorted(declared ^ wanted)}")
    body = [re.sub(r"(\w+)\[(\d+)\]", r"\1_\2", line) for line in lines[1:-1]]
    for line in body:
        if not line.startswith("X") or not line.split()[-1].startswith("sky130_fd_sc_hd__"):
            raise ValueError(f"unexpected line: {line}")
    return "\n".join([f".subckt {name} {PORTS}", *body, ".ends", ""])


if __name__ == "__main__":
    source, target, name = sys.argv[1:4]
    with open(source) as handle:
        text = convert(handle.read(), name)
    with open(target, "w") as handle:
        handle.write(text)
