#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_dac_array.py  writes the DAC unit array netlist
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

BITS = 8
REFERENCE_UNITS = 8

# Unit devices (width, length in um)
SOURCE  = (5.0, 10.0)
CASCODE = (2.0, 1.0)
SWITCH  = (1.0, 0.5)

RULE = "* " + "-" * 78


def device(name, drain, gate, source, size):
    width, length = size
    return f"x{name:<12} {drain:<10} {gate:<4} {source:<10} vss sg13_hv_nmos w={width:g}u l={length:g}u"


def stack(tag, output, on, off):
    tail, top = f"ns_{tag}", f"nc_{tag}"
    return [
        device(f"s_{tag}", tail, "vbn", "vss", SOURCE),
        device(f"c_{tag}", top, "vbc", tail, CASCODE),
        device(f"on_{tag}", output, on, top, SWITCH),
        device(f"off_{tag}", "vdd", off, top, SWITCH),
    ]


def unit(bit, index):
    return stack(f"b{bit}_u{index:03d}", "iout", f"b{bit}", f"bb{bit}")


def reference(index):
    """A unit held on into vbn: the diode leg that sets vbn for the array."""
    return stack(f"ref_u{index:03d}", "vbn", "vdd", "vss")


def netlist():
    ports = " ".join(["iout vbn vbc", *(f"b{k}" for k in range(BITS)), *(f"bb{k}" for k in range(BITS)), "vdd vss"])
    lines = [
        RULE,
        "* swale_dac_array.spice  DAC unit array and reference leg, generated",
        RULE,
        "* Generated file: edit scripts/gen_dac_array.py and run it again.",
        "*",
        f"* Source {SOURCE[0]:g}/{SOURCE[1]:g} um: 50 um2 of gate keeps sigma(I)/I near 0.8 % at 1.25 uA.",
        f"* Cascode {CASCODE[0]:g}/{CASCODE[1]:g} um: holds the source VDS with iout down to 1.1 V.",
        f"* Switches {SWITCH[0]:g}/{SWITCH[1]:g} um: fully on with the gate at vdd, a few mV of drop.",
        "* Every unit is its own instance so that each draws its own mismatch.",
        "* The reference leg is eight units held on into vbn, drawn inside the array's",
        "* centroid, because their match to the array sets the full-scale ratio.",
        "",
        f".subckt swale_dac_array {ports}",
    ]
    for bit in range(BITS):
        lines += ["", RULE, f"* Bit {bit}, {2 ** bit} unit{'s' * (bit > 0)}", RULE]
        for index in range(2 ** bit):
            lines += unit(bit, index)
    lines += ["", RULE, f"* Reference leg, {REFERENCE_UNITS} units", RULE]
    for index in range(REFERENCE_UNITS):
        lines += reference(index)
    lines += ["", ".ends swale_dac_array", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write circuits/swale_dac_array.spice")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent.parent / "circuits" / "swale_dac_array.spice")
    arguments = parser.parse_args()
    arguments.out.write_text(netlist())


if __name__ == "__main__":
    main()
