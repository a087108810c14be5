#!/usr/bin/env python3
# Feedback string writer
"""Types out cells/fbnet.spice, the 84-unit feedback string, from the unit size below."""
import os
import sys

UNITS = 84
TAP21 = 4
TAP84 = 1
UNIT_W = "11u"
UNIT_L = "105.5u"
CF_UNITS = 8
CD_UNITS = 4
CAP_SIDE = "66.5u"

HEADER = """\
* Feedback network
* Written by cells/fbnet.py, edit the script and run it again instead of editing this file.
.subckt fbnet out tap21 tap84 vref vss

* string of 84 equal units from vref to out
* Every unit is the same rppd of about 2.5 kohm, so both divider ratios rest on unit matching. At 84 V/V
* R1 is a single unit and its area sets the ratio mismatch: 11 um x 105.5 um gives the rppd sheet and
* width terms 0.045 % sigma together, 0.13 % at 3 sigma for 1 + R2/R1. The 210 kohm total keeps the
* divider current at 5 uA with out at 2.55 V.
"""

FOOTER = """
* Cf across the upper 80 units, eight 6.6 pF units
* Cf = 53 pF puts the output bandwidth 1/(2 pi R2 Cf) at 15 kHz in both ranges and filters the 100 kHz
* chopping ripple. The bottom plates sit on out, the low-impedance side, so their substrate parasitic
* stays off the tap.
{cf}
* Cd from the 21 V/V tap to vref, four units of the same size
* Cd = 26.5 pF is about 90 times the 0.3 pF Cgg of a pair B gate, so the charge that S2 takes from the
* tap at each edge comes from Cd and not from out. Units equal to those of Cf fix the high-frequency
* feedback factor Cf/(Cf + Cd) at 2/3 by ratio, which the out_amp compensation is designed for.
{cd}
* estimated wire loads
cw_out out vss 10f
cw_tap21 tap21 vss 8f
cw_tap84 tap84 vss 8f
cw_vref vref vss 5f
.ends fbnet
"""


# Name of the node below unit k, counted from vref
def node(k):
    if k == 0:
        return "vref"
    if k == UNITS:
        return "out"
    if k == TAP21:
        return "tap21"
    if k == TAP84:
        return "tap84"
    return f"s{k}"


def netlist():
    lines = [HEADER]
    labels = {
        UNITS: "units from out down to the 21 V/V tap",
        TAP21: "units from the 21 V/V tap down to the 84 V/V tap",
        TAP84: "unit from the 84 V/V tap down to vref",
    }
    for k in range(UNITS, 0, -1):
        if k in labels:
            lines.append(f"\n* {labels[k]}\n")
        lines.append(f"xr{k} {node(k)} {node(k - 1)} vss rppd w={UNIT_W} l={UNIT_L} b=0\n")
    cf = "".join(f"xcf{k} tap21 out cap_cmim w={CAP_SIDE} l={CAP_SIDE}\n" for k in range(1, CF_UNITS + 1))
    cd = "".join(f"xcd{k} tap21 vref cap_cmim w={CAP_SIDE} l={CAP_SIDE}\n" for k in range(1, CD_UNITS + 1))
    lines.append(FOOTER.format(cf=cf, cd=cd))
    return "".join(lines)


def main(argv):
    target = argv[1] if len(argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "fbnet.spice")
    with open(target, "w") as handle:
        handle.write(netlist())
    print(f"fbnet: wrote {UNITS} units to {target}")


if __name__ == "__main__":
    main(sys.argv)
