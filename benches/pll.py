#!/usr/bin/env python3
"""The model and loop benches of cooqclk: python3 benches/pll.py model|loop."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cooqclk import blocks, measure  # noqa: E402

FAILURES = (blocks.BenchError, measure.MeasureError, KeyError, OSError, ValueError, RuntimeError)


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", blocks.ROOT / "build" / "pll"))


def model():
    from cooqclk import modelbench
    modelbench.model_figures(blocks.run_folder(folder()), dict(os.environ))


def loop():
    """The CI run: the top's core, with the codes and the pump enable from bench sources."""
    from cooqclk import loopbench
    loopbench.loop(folder(), logic=False)


def whole(corner="tt", cycles=None, name=None, settling=True):
    """The loop runs on the whole top, detector included, outside signoff."""
    from cooqclk import loopbench
    blocks.Top.detector = True
    out = blocks.ROOT / "build" / (name or f"whole_{corner}")
    loopbench.own_setup(corner, out)
    loopbench.loop(out, cycles=int(cycles or loopbench.TRANSISTOR_CYCLES), settling=settling)


def lock():
    """The 40-cycle typical run that the lock plot is drawn from."""
    from cooqclk import loopbench
    whole("tt", loopbench.LOCK_CYCLES, "lock")


def long_run(corner="ss_hot"):
    """150 cycles all on transistors, compared with the model cycle by cycle."""
    from cooqclk import loopbench
    whole(corner, loopbench.LONG_CYCLES, f"long_{corner}", settling=False)


def steps(corner="tt", band=16, middle=None):
    """One stepped run against lone fits of the same points, outside signoff."""
    from cooqclk import loopbench
    out = blocks.ROOT / "build" / f"steps_{corner}"
    loopbench.own_setup(corner, out)
    loopbench.compare_steps(out, int(band), None if middle is None else float(middle))


MODES = {"model": model, "loop": loop, "whole": whole, "lock": lock, "long": long_run, "steps": steps}


def main(argv):
    sys.stdout.reconfigure(line_buffering=True)
    if len(argv) < 2 or argv[1] not in MODES:
        sys.exit("usage: python3 benches/pll.py model|loop|lock|long [corner] | whole [corner [cycles]] | steps [corner [band [tank level]]]")
    try:
        MODES[argv[1]](*argv[2:])
    except ImportError as error:
        print(f"pll {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    except FAILURES as error:
        print(f"pll {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
