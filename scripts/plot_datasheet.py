"""Datasheet curves from a sign-off run of signoff/rubis.toml.

usage: python3 scripts/plot_datasheet.py RUN_SPEC_FOLDER DOC_FOLDER

RUN_SPEC_FOLDER is build/signoff/rubis/spec of a whole run. Writes DOC_FOLDER/iv_corners.png
(output current against output voltage at both codes, four corners, transistors and model,
from the model bench's comparison sweeps) and DOC_FOLDER/flag_corners.png (the flag and
the cascode gate against the output voltage, from the compliance bench's sweeps) and
DOC_FOLDER/loop_corners.png (the regulation loop's gain and phase in storage and in
stimulation, both codes, from the stability bench).
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rubis_meas.measure import column, read_table

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = (("fs", "500 uA"), ("low", "31 uA"))
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:green", "tab:orange", "tab:red")))


def stimulating(table):
    """Points of a comparison sweep taken while S2 is closed and the output has left vdd, so
    that the current's start at each pulse is left out."""
    stim = column(table, "stim")
    v_out = column(table, "v_out")
    return (stim > 0.5 * stim.max()) & (v_out < v_out.max() - 0.05)


def iv_corners(spec, image):
    figure, axes = plt.subplots(2, 4, figsize=(13, 6), sharex=True)
    for col, corner in enumerate(CORNERS):
        folder = spec / "model" / corner
        transistors = read_table(folder / "cmp_tr.dat")
        model = read_table(folder / "cmp_va.dat")
        for row, (code, label) in enumerate(CODES):
            axis = axes[row][col]
            for table, name, style in ((transistors, "transistors", "-"), (model, "model", "--")):
                keep = stimulating(table)
                axis.plot(column(table, "v_out")[keep], column(table, f"i_{code}")[keep] * 1e6, style,
                          color=COLOURS[corner] if name == "transistors" else "black", label=name)
            axis.set_title(f"{corner}, {label}")
            axis.grid(True, alpha=0.3)
            if col == 0:
                axis.set_ylabel("I(out) (uA)")
            if row == 1:
                axis.set_xlabel("V(out) (V)")
    axes[0][0].legend(loc="lower right")
    figure.suptitle("output current against output voltage: extracted core and fitted model")
    figure.tight_layout()
    figure.savefig(image, dpi=80)


def flag_corners(spec, image):
    figure, axes = plt.subplots(2, 2, figsize=(11, 6), sharex=True)
    for col, (code, label) in enumerate(CODES):
        for corner in CORNERS:
            table = read_table(spec / "compliance" / corner / f"compliance_{code}.dat")
            v_out = column(table, "v_out")
            colour = COLOURS[corner]
            axes[0][col].plot(v_out, column(table, "i_out") * 1e6, color=colour, label=corner)
            axes[1][col].plot(v_out, column(table, "vc"), color=colour, label=f"vc {corner}")
            axes[1][col].plot(v_out, column(table, "flag"), ":", color=colour, label=f"flag {corner}")
        axes[0][col].set_title(f"{label}: current and flag against the output, falling")
        axes[0][col].set_ylabel("I(out) (uA)")
        axes[1][col].set_ylabel("vc, flag (V)")
        axes[1][col].set_xlabel("V(out) (V)")
        axes[1][col].set_xlim(0, 0.8)
        for axis in axes[:, col]:
            axis.grid(True, alpha=0.3)
    axes[0][0].legend(loc="lower right")
    axes[1][1].legend(loc="upper right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


def loop(path):
    """Frequency, gain (dB) and phase (degrees) that the stability bench wrote with wrdata."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise SystemExit(f"{path}: not a table of frequency, gain, frequency and phase")
    return data[:, 0], data[:, 1], data[:, 3]


def loop_corners(spec, image):
    figure, axes = plt.subplots(2, 2, figsize=(11, 6), sharex=True)
    for col, phase_name in enumerate(("store", "stim")):
        for corner in CORNERS:
            for code, label, style in (("fs", "500 uA", "-"), ("low", "31 uA", "--")):
                frequency, gain, phase = loop(spec / "stab" / corner / f"loop_{phase_name}_{code}.dat")
                colour = COLOURS[corner]
                axes[0][col].semilogx(frequency, gain, style, color=colour, label=f"{corner}, {label}")
                axes[1][col].semilogx(frequency, phase, style, color=colour)
        axes[0][col].set_title("storage" if phase_name == "store" else "stimulation, 4 kohm")
        axes[0][col].set_ylabel("loop gain (dB)")
        axes[1][col].set_ylabel("loop phase (deg)")
        axes[1][col].set_xlabel("frequency (Hz)")
        axes[0][col].axhline(0, color="grey", linewidth=0.8)
        axes[1][col].axhline(-180, color="grey", linewidth=0.8)
        for axis in axes[:, col]:
            axis.grid(True, alpha=0.3, which="both")
    axes[0][0].legend(loc="lower left", fontsize=7, ncol=2)
    figure.suptitle("regulation loop, broken at vc (double injection)")
    figure.tight_layout()
    figure.savefig(image, dpi=80)


def main(spec, doc):
    spec, doc = Path(spec), Path(doc)
    iv_corners(spec, doc / "iv_corners.png")
    flag_corners(spec, doc / "flag_corners.png")
    loop_corners(spec, doc / "loop_corners.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
