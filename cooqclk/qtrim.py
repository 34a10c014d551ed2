"""The logic's trim search (rtl/qtrim.sv through Verilator) on measured trim curves."""

import re
from pathlib import Path

from cooqclk.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "qtrim.sv"
HARNESS = ROOT / "benches" / "qtrim_search.cpp"
MAX_CYCLES = 20000


def curve_table(curves, offsets):
    """offsets[chop][sel - 1] in degrees of B lateness, then the angles of each measured code."""
    values = [offsets[chop][sel] for chop in (0, 1) for sel in range(3)]
    lines = [" ".join(f"{value:.6f}" for value in values)]
    for index, code in enumerate(curves.codes):
        angles = " ".join(f"{curves.angles[phase][index]:.6f}" for phase in ("q", "ib", "qb"))
        lines.append(f"{code:g} {angles}")
    return "\n".join(lines) + "\n"


def parse(text):
    """Final codes, done, fail and cycles from the harness's output."""
    found = dict(re.findall(r"(?m)^(trq|trib|trqb|done|fail|cycles) = (\d+)$", text))
    missing = [name for name in ("trq", "trib", "trqb", "done", "fail", "cycles") if name not in found]
    if missing:
        raise MeasureError("the trim search printed no " + ", ".join(missing))
    return {"codes": (int(found["trq"]), int(found["trib"]), int(found["trqb"])),
            "done": int(found["done"]), "fail": int(found["fail"]), "cycles": int(found["cycles"])}


def run_search(runner, curves, offsets):
    """Build the harness into the run folder, run it on the curves and return its result."""
    if not SOURCE.exists():
        raise MeasureError(f"{SOURCE} is missing")
    build = runner.folder / "qtrim"
    code, log = runner.command("qtrim_build", [
        "verilator", "--cc", "--exe", "--build", "-j", "1", "--top-module", "qtrim",
        "-Mdir", str(build), "-o", "qtrim_search", str(SOURCE), str(HARNESS),
        "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"])
    if code != 0:
        raise MeasureError("verilator failed:\n" + "\n".join(log.splitlines()[-10:]))
    table = runner.folder / "trim_curves.txt"
    table.write_text(curve_table(curves, offsets))
    code, log = runner.command("qtrim_search", [str(build / "qtrim_search"), str(table), str(MAX_CYCLES)])
    if code != 0:
        raise MeasureError(f"the trim search exited with {code}:\n{log[-500:]}")
    return parse(log)
