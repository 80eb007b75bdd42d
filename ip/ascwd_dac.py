#!/usr/bin/env python3
"""Write ip/ascwd_dac.spice, the quiescent-current DAC, one unit stack per line group"""

from pathlib import Path

BITS = (1, 2, 4, 8)
BASE_UNITS = 8


def unit(name, gate, first=False):
    """Mirror, cascode and switch of one 0.5 uA unit."""
    notes = (" $ long for matching at 0.5 uA", " $ holds the mirror drain as vbq moves with code and corner",
             " $ minimum size, to halve the gate kick onto vbq at wake") if first else ("", "", "")
    return [
        f"XMU{name} u{name} pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1{notes[0]}",
        f"XMC{name} c{name} pcas u{name} vdd sg13_hv_pmos w=1u l=1u ng=1{notes[1]}",
        f"XMS{name} vbq {gate} c{name} vdd sg13_hv_pmos w=0.5u l=0.45u ng=1{notes[2]}",
    ]


def netlist():
    lines = [
        "* ascwakedriver quiescent-current DAC, written by ip/ascwd_dac.py",
        ".subckt ascwd_dac vdd vss vbq pbias pcas en_n bit_n0 bit_n1 bit_n2 bit_n3",
        "",
        "* base current",
        "* Eight units of 0.5 uA. M7 runs near 7.7 x I_DAC at mid-rail, so code 0 idles near 31 uA for phase",
        "* margin and 60 uA falls mid-range. Every unit is its own mirror, cascode and switch, so that each",
        "* draws its own mismatch and the common-centroid array shares no inner net.",
    ]
    for index in range(1, BASE_UNITS + 1):
        lines += unit(f"base{index}", "en_n", first=index == 1)

    # binary bits
    for bit, count in enumerate(BITS):
        lines += ["", f"* bit {bit}, {count} unit{'s' if count > 1 else ''}"]
        for index in range(1, count + 1):
            lines += unit(f"b{bit}_{index}", f"bit_n{bit}")

    lines += [
        "",
        "* power-down pull-down",
        "* holds vbq, and through MSW the QFG node, at VSS while disabled",
        "XMPD vbq en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1",
        ".ends ascwd_dac",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_suffix(".spice")
    target.write_text(netlist())
    print(f"wrote {target}")
