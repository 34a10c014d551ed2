"""Datasheet plots from bench run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cooqclk import measure


def read_errors(path):
    rows = Path(path).read_text().split("\n")[1:]
    values = [line.split() for line in rows if line.strip()]
    return np.array([int(v[0]) for v in values]), np.array([float(v[1]) for v in values])


def lock(folder, out):
    folder = Path(folder)
    settle = measure.read_wrdata(folder / "settling" / "settle.txt")
    loop = measure.read_wrdata(folder / "transistor" / "loop.txt")
    cycles_s, errors_s = read_errors(folder / "settling_errors.txt")
    cycles_t, errors_t = read_errors(folder / "transistor_errors.txt")

    figure, axes = plt.subplots(3, 1, figsize=(7, 8))

    # phase error by reference cycle
    axes[0].plot(cycles_s, errors_s, ".-", label="settling run (fitted oscillator)")
    axes[0].plot(cycles_t, errors_t, "o", mfc="none", label="all transistors")
    axes[0].axhspan(-5, 5, color="0.9")
    axes[0].set_xlabel("reference cycle")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].legend(fontsize=8)

    # control voltage
    axes[1].plot(settle["time"] * 1e9, settle["v(vctrl)"], label="settling run")
    axes[1].plot(loop["time"] * 1e9, loop["v(vctrl)"], label="all transistors")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("vctrl (V)")
    axes[1].legend(fontsize=8)

    # four phases at the end of the transistor run
    t = loop["time"]
    window = t > t[-1] - 1.0e-9
    for phase in ("i", "q", "ib", "qb"):
        axes[2].plot(t[window] * 1e9, loop[f"v(ck_{phase})"][window], label=f"ck_{phase}")
    axes[2].set_xlabel("time (ns)")
    axes[2].set_ylabel("V")
    axes[2].legend(fontsize=8, ncol=4)

    figure.suptitle("cooqclk lock at tt (loop bench, qdiv extracted)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def read_bands(log):
    """The band table that the vco bench prints as comment lines."""
    rows = []
    table = False
    for line in Path(log).read_text().splitlines():
        if line.startswith("* code  f at vctrl low"):
            table = True
            continue
        fields = line.split()
        if table and len(fields) == 4 and fields[0] == "*":
            rows.append((int(fields[1]), float(fields[2]), float(fields[3])))
        elif table:
            table = False
    if len(rows) != 32:
        raise measure.MeasureError(f"{log}: {len(rows)} band rows, 32 expected")
    return np.array(rows)


def tuning(logs, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for offset, (corner, log) in enumerate(logs):
        bands = read_bands(log)
        codes = bands[:, 0] + 0.25 * (offset - 1)
        axis.vlines(codes, bands[:, 1], bands[:, 2], lw=2.5, color=f"C{offset}", label=corner)
    axis.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axis.set_xlabel("band code")
    axis.set_ylabel("true frequency over vctrl 0.3 V to vdd - 0.3 V (GHz)")
    axis.legend(fontsize=8)
    figure.suptitle("cooqclk oscillator bands (vco bench, qdiv extracted)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "lock":
        lock(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "tuning":
        tuning([(Path(log).parent.name, log) for log in sys.argv[2:-1]], sys.argv[-1])
    else:
        sys.exit("usage: python3 -m cooqclk.plots lock RUN_FOLDER OUT.png\n"
                 "       python3 -m cooqclk.plots tuning VCO_RUN_LOG... OUT.png")
