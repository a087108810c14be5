#!/usr/bin/env python3
# Synthetic run folder for the plot tests
import os
import shutil

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = os.path.join(HERE, "runs", "spec")

TITLES = {
    "tt": "* run at tt, 3.3 V, 27 C",
    "slow": "* run at ss, 3 V, -40 C, res wcs, cap wcs, hbt wcs",
    "fast": "* run at ff, 3.6 V, 105 C, res bcs, cap bcs, hbt bcs",
}
CELLS = """* chop_in, extracted by the project
* chop_in
.subckt chop_in inp inn ga1 ga2 p1 p2 vss
.ends chop_in
* bias
.subckt bias vdd vss ibias
.ends bias
"""

# INL in %FS of a pure bow at 0 and 200 mV common mode
INL = {"tt": (0.05, 0.02), "slow": (0.03, 0.04), "fast": (0.08, 0.01)}

# Offset samples in uV at 0 mV common mode, 200 mV adds 0.5 uV
OFFSETS = {
    "tt": [10, 12, 14, 16, 18],
    "slow": [-20, -25, -15, -22, -18],
    "fast": [12, -12, 10, -10, 1],
}

# Loop gain at DC, first and second pole in Hz, for phase 1 and phase 2
LOOPS = {
    "tt": ((1e4, 10, 1e6), (1e4, 10, 300e3)),
    "slow": ((1e4, 10, 300e3), (1e4, 10, 1e6)),
    "fast": ((1e4, 10, 2e6), (1e4, 10, 2e6)),
}


def folder(bench, corner, title_corner=None):
    path = os.path.join(SPEC, bench, corner)
    os.makedirs(path)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(TITLES[title_corner or corner] + "\n.end\n")
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    return path


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# Write the transfer run with a 0.2 % gain error and a 2 mVpp square ripple at 100 kHz
def transfer():
    t = np.arange(0, 801) * 250e-9
    vshunt = np.where(t < 10e-6, 0, np.where(t < 11e-6, 40e-3 * (t - 10e-6) / 1e-6, 40e-3))
    vshunt = np.where(t < 160e-6, vshunt, 40e-3 * np.cos(2 * np.pi * 1e3 * (t - 160e-6)))
    ripple = np.where(np.round(t / 250e-9).astype(int) % 40 < 20, 1e-3, -1e-3)
    vout = 21 * 1.002 * vshunt + ripple
    write_table(os.path.join(folder("transfer", "tt"), "transfer.txt"), ["time", "vshunt", "vout"], [t, vshunt, vout])


# Write the INL sweeps with the whole bow in phase 1 and a phase offset that averages out
def inl():
    vin = np.linspace(-50e-3, 50e-3, 51)
    spread = np.max(vin ** 2) - np.mean(vin ** 2)
    for corner, targets in INL.items():
        path = folder("inl", corner)
        for common, target in zip(("cm0", "cm200"), targets):
            bow = target / 100 * 2.1 / spread * vin ** 2
            for phase, share, offset in (("ph1", 2, 3e-3), ("ph2", 0, -3e-3)):
                vout = 21 * vin + share * bow + offset
                write_table(os.path.join(path, f"inl_{common}_{phase}.txt"), ["v-sweep", "vdiff", "vout"],
                            [vin, vin, vout])


# Write one post.log for each mismatch sample
def offset():
    for corner, values in OFFSETS.items():
        for number, value in enumerate(values, start=1):
            path = folder("offset", f"{corner}_sample_{number}", corner)
            with open(os.path.join(path, "post.log"), "w") as handle:
                handle.write(f"cm0: offset {value:.3f} uV\n")
                handle.write(f"offset_uv = {value:g}\noffset_cm200_uv = {value + 0.5:g}\nshift_uv = 0.5\n")


# Write Tian probe runs whose loop gain is a two-pole response, with run 2 left at zero
def loop():
    frequency = np.logspace(0, 8, 81)
    for corner, phases in LOOPS.items():
        path = folder("loop", corner)
        for phase, (gain, first, second) in zip(("ph1", "ph2"), phases):
            s = 1j * frequency
            loop_gain = gain / ((1 + s / first) * (1 + s / second))
            v1 = loop_gain / (1 + loop_gain)
            zero = np.zeros_like(frequency)
            write_table(os.path.join(path, f"loop_{phase}.txt"),
                        ["frequency", "v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im"],
                        [frequency, v1.real, v1.imag, zero, zero, zero, zero, zero, zero])


# Write a 40 nV/rtHz floor with a 10 kHz flicker corner
def noise():
    path = folder("noise", "tt")
    frequency = np.logspace(1, 7, 61)
    density = 40e-9 * np.sqrt(1 + 1e4 / frequency)
    write_table(os.path.join(path, "noise_spectrum.txt"), ["frequency", "inoise_spectrum"], [frequency, density])
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(f"unit_noise_nv = 1.75\nvn_ph1_nv = {40 * np.sqrt(1.1):.6f}\nvn_ph2_nv = 41.9\n")
        handle.write("Total analysis time (seconds) = 1.5\n")


def main():
    shutil.rmtree(os.path.join(HERE, "runs"), ignore_errors=True)
    for step in (transfer, inl, offset, loop, noise):
        print(f"cases: writing {step.__name__}")
        step()
    print(f"cases: wrote {SPEC}")


main()
