"""The logic's trim search (rtl/qtrim.sv through Verilator) on measured trim curves."""

import re
from pathlib import Path

from cooqclk.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "qtrim.sv"
HARNESS = ROOT / "benches" / "qtrim_search.cpp"
MAX_CYCLES = 20000
CLASS_LISTS = ("VM_CLASSES_FAST", "VM_CLASSES_SLOW", "VM_SUPPORT_FAST", "VM_SUPPORT_SLOW")
GLOBAL_LISTS = ("VM_GLOBAL_FAST", "VM_GLOBAL_SLOW")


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


def make_lists(text):
    """File stems of each list in Verilator's classes makefile."""
    lists = {}
    for name, body in re.findall(r"(?m)^(VM_\w+) \+= \\\n((?:  \S+ \\\n)*)", text):
        lists.setdefault(name, []).extend(body.split()[::2])
    return lists


def unity_source(build, root, lists):
    """One translation unit with the Verilator runtime, the model and the harness."""
    if not lists.get("VM_CLASSES_FAST") or not lists.get("VM_GLOBAL_FAST"):
        raise MeasureError("Verilator's classes makefile lists no model or runtime files")
    files = [build / f"{stem}.cpp" for name in CLASS_LISTS for stem in lists.get(name, [])]
    files += [root / "include" / f"{stem}.cpp" for name in GLOBAL_LISTS for stem in lists.get(name, [])]
    missing = [str(name) for name in files if not name.exists()]
    if missing:
        raise MeasureError("Verilator left out " + ", ".join(missing))
    return "".join(f'#include "{name}"\n' for name in files + [HARNESS])


def build_search(runner):
    """Verilate qtrim and compile it with the harness as one file.

    Verilator's own makefile compiles its runtime, the model and the harness apart, and
    each parses the same headers again, which took 15 CPU-s. One translation unit
    takes about 6 s.
    """
    build = runner.folder / "qtrim"
    code, log = runner.command("qtrim_build", [
        "verilator", "--cc", "--top-module", "qtrim", "-Mdir", str(build), str(SOURCE)])
    if code != 0:
        raise MeasureError("verilator failed:\n" + "\n".join(log.splitlines()[-10:]))
    code, log = runner.command("qtrim_build", ["verilator", "--getenv", "VERILATOR_ROOT"])
    root = Path(log.strip().splitlines()[-1]) if code == 0 and log.strip() else None
    if root is None or not (root / "include" / "verilated.h").exists():
        raise MeasureError(f"no Verilator runtime found ({log.strip()[-200:]})")
    classes = build / "Vqtrim_classes.mk"
    if not classes.exists():
        raise MeasureError(f"{classes} is missing")
    unity = build / "qtrim_unity.cpp"
    unity.write_text(unity_source(build, root, make_lists(classes.read_text())))
    program = build / "qtrim_search"
    defines = [f"-D{name}=0" for name in ("VM_COVERAGE", "VM_SC", "VM_TIMING", "VM_TRACE", "VM_TRACE_FST",
                                          "VM_TRACE_VCD", "VM_TRACE_SAIF")]
    code, log = runner.command("qtrim_build", [
        "c++", "-O0", "-std=gnu++17", "-faligned-new", "-w", "-DVERILATOR=1", *defines,
        f"-I{build}", f"-I{root / 'include'}", f"-I{root / 'include' / 'vltstd'}",
        str(unity), "-o", str(program), "-pthread", "-lpthread", "-latomic"])
    if code != 0:
        raise MeasureError("the harness did not compile:\n" + "\n".join(log.splitlines()[-10:]))
    return program


def run_search(runner, curves, offsets, program=None):
    """Run the harness on the curves and return its result, building it first unless given."""
    if not SOURCE.exists():
        raise MeasureError(f"{SOURCE} is missing")
    program = program or build_search(runner)
    table = runner.folder / "trim_curves.txt"
    table.write_text(curve_table(curves, offsets))
    code, log = runner.command("qtrim_search", [str(program), str(table), str(MAX_CYCLES)])
    if code != 0:
        raise MeasureError(f"the trim search exited with {code}:\n{log[-500:]}")
    return parse(log)
