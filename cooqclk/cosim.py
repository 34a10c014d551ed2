"""The control logic as an ngspice d_cosim library, built by Verilator."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
WRAPPER = RTL / "ctrl_cosim.v"
SOURCES = ["ctrl.sv", "div_count.sv", "band_search.sv", "lock_detect.sv", "qtrim.sv"]


def _bits(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


# node names of din and dout, highest bit first, as d_cosim takes them
INPUTS = (["clk", "div", "rst_n", "warm", "wide", "cmp"] + _bits("s", 4) + _bits("band_in", 5)
          + _bits("trq_in", 6) + _bits("trib_in", 6) + _bits("trqb_in", 6))
OUTPUTS = (["pd", "en", "preset", "cnt_en", "ready", "cal_fail", "trim_fail", "chop"]
           + _bits("sel", 2) + _bits("band", 5) + _bits("trq", 6) + _bits("trib", 6)
           + _bits("trqb", 6))


def vlnggen_script():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    script = Path(ngspice).resolve().parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
    if not script.is_file():
        raise RuntimeError(f"vlnggen not found at {script}")
    return ngspice, script


def patched_shim(script, folder):
    """Copy ngspice's Verilator shim into folder/shim with 64-bit bit masks."""
    source = script.parent / "src"
    shim = folder / "shim"
    shim.mkdir(exist_ok=True)
    text = (source / "verilator_shim.cpp").read_text()
    fixed = text.replace("(1 << (msb - index))", "(1ULL << (msb - index))").replace(
        "(1 << i)", "(1ULL << i)")
    if fixed.count("1ULL") != 6:
        raise RuntimeError(f"unexpected verilator_shim.cpp in {source}")
    (shim / "verilator_shim.cpp").write_text(fixed)
    shutil.copy(source / "verilator_main.cpp", shim / "verilator_main.cpp")
    headers = shim / "ngspice"
    if not headers.exists():
        headers.symlink_to(source / "ngspice")
    return shim


def build_logic(folder):
    """Build ctrl_cosim.so in folder and return its path; raise if the build fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice, script = vlnggen_script()

    # The stock shim masks bits with an int (1 << bit), so bits 31 and 32 of our
    # 33-bit vectors are lost. vlnggen takes the first shim on sourcepath, and
    # ngspice reads .spiceinit from the folder it starts in.
    shim = patched_shim(script, folder)
    (folder / ".spiceinit").write_text(f"set sourcepath = ( {shim} $sourcepath )\n")
    library = folder / "ctrl_cosim.so"
    if library.exists():
        library.unlink()

    # vlnggen names the library after the first .v file and refuses to run beside
    # a stale inputs.h, which a failed build leaves behind
    stale = folder / "inputs.h"
    if stale.exists():
        stale.unlink()
    sources = [str(WRAPPER)] + [str(RTL / name) for name in SOURCES]
    command = [ngspice, "-b", str(script)] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ), check=False)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not library.is_file():
        raise RuntimeError(f"vlnggen failed (exit {result.returncode}), see {folder / 'vlnggen.log'}")
    return library
