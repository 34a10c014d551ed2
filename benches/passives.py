#!/usr/bin/env python3
"""One bench at tt with the kit's wcs or bcs passives: python3 benches/passives.py BENCH wcs|bcs."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PASSIVES = ("wcs", "bcs")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


def header(passives):
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", f"res_{passives}"),
            ("cornerCAP.lib", f"cap_{passives}"), ("cornerHBT.lib", f"hbt_{passives}"), ("cornerDIO.lib", "dio_tt")]
    lines = [f"* tt, {passives} passives"] + [f".lib {MODELS / name} {section}" for name, section in libs]
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}", f'.include "{STDCELLS}"',
              ".option seed=1", ".temp 25", ".param vdd=1.2"]
    return "\n".join(lines) + "\n"


def bench_entry(name, config=ROOT / "signoff" / "cooqclk.toml"):
    """The bench's entry, with every cell of the project where it names none (a deck bench)."""
    settings = tomllib.loads(Path(config).read_text())
    for bench in settings["bench"]:
        if bench["name"] == name:
            return {"cell": settings["library"]["cells"]} | bench
    raise CrossingError(f"no bench {name} in {config}")


def inline(path, seen=()):
    """A deck with its project includes written out, so it runs from any folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        target = match and ROOT / match.group(1)
        if target and target.is_file() and target not in seen:
            lines.append(inline(target, seen + (target,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def setup(name, passives, folder):
    if passives not in PASSIVES:
        raise CrossingError(f"passives must be one of {PASSIVES}, not {passives}")
    if not MODELS.is_dir():
        raise CrossingError(f"kit models not found at {MODELS}")
    bench = bench_entry(name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(passives))
    cells = [ROOT / "build" / f"{cell}.sp" for cell in bench["cell"]]
    missing = [str(cell) for cell in cells if not cell.is_file()]
    if missing:
        raise CrossingError(f"netlists missing (run make netlists): {' '.join(missing)}")
    (folder / "cells.spice").write_text("".join(f'.include "{cell}"\n' for cell in cells))
    osdi = MODELS.parent / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    return bench


def run(name, passives, folder):
    bench = setup(name, passives, folder)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD="1.2", OMP_NUM_THREADS="1")
    log = folder / "run.log"
    if "command" in bench:
        command = bench["command"].split()
    elif "deck" in bench:
        deck = folder / "run.sp"
        deck.write_text(f"{inline(ROOT / bench['deck']).splitlines()[0]}\n"
                        f'.include "{folder / "header.spice"}"\n.include "{folder / "cells.spice"}"\n'
                        + "\n".join(inline(ROOT / bench["deck"]).splitlines()[1:]) + "\n")
        command = ["ngspice", "-b", str(deck)]
    else:
        raise CrossingError(f"bench {name} has neither command nor deck")
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT if "command" in bench else folder, env=env,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    print(text if "command" in bench else "\n".join(
        line for line in text.splitlines() if re.match(r"^\s*[a-z0-9]+_[a-z_0-9]+\s+=\s+\S+\s*$", line)))
    if status != 0 or re.search(r"\berror\b", text, re.IGNORECASE) and "command" not in bench:
        raise CrossingError(f"bench {name} at tt with {passives} passives failed (exit {status}, {log})")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 benches/passives.py BENCH wcs|bcs")
    name, passives = argv[1], argv[2]
    try:
        run(name, passives, ROOT / "build" / "cross" / f"{name}_tt_{passives}")
    except (CrossingError, OSError, KeyError) as error:
        sys.exit(f"passives: {error}")


if __name__ == "__main__":
    main(sys.argv)
