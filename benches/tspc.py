#!/usr/bin/env python3
"""Feedback divider check: tspc_div16 on qdiv's ck_i, stopped and restarted by cnt_en."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cooqclk import divider, measure  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# process, passives, temperature, supply, and the tank's common mode and amplitude a side
# as the qdiv bench and its crossing runs measured them on band 16
CORNERS = {
    "tt": ("tt", "typ", 25, 1.20, 0.544, 0.495),
    "ss_hot": ("ss", "wcs", 105, 1.14, 0.531, 0.422),
    "ff_cold": ("ff", "bcs", -40, 1.26, 0.567, 0.557),
    "ss_cold": ("ss", "wcs", -40, 1.14, 0.538, 0.448),
    "ff_hot": ("ff", "bcs", 105, 1.14, 0.514, 0.464),
    "tt_wcs": ("tt", "wcs", 25, 1.20, 0.534, 0.476),
    "tt_bcs": ("tt", "bcs", 25, 1.20, 0.552, 0.515),
}

STEP = "2p"
STOP = 22e-9
EN_EDGES = ((10e-9, 0), (13e-9, 1), (18e-9, 0))
WINDOW = (12.9e-9, 21.9e-9)
RUNNING = (6e-9, 10e-9)
POWER = (6e-9, 22e-9)
SOURCE_R = 50
SPINE = "200f"


def header(corner, qdiv):
    process, passives, temp, vdd, _, _ = CORNERS[corner]
    lines = [f"* tspc_div16 check at {corner}"]
    lines += [f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
              f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
              f".lib {MODELS}/models/cornerRES.lib res_{passives}",
              f".lib {MODELS}/models/cornerCAP.lib cap_{passives}",
              f".lib {MODELS}/models/cornerHBT.lib hbt_{passives}",
              f".lib {MODELS}/models/cornerDIO.lib dio_{process}",
              f".temp {temp}",
              f".param vdd={vdd}"]
    files = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
             "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             qdiv, ROOT / "build" / "tspc_div2.sp"]
    files += [ROOT / "spice" / name for name in ("tspc_div16.sp", "wires.sp")]
    lines += [f'.include "{name}"' for name in files]
    return "\n".join(lines)


def enable_source(vdd):
    points = ["0", f"{vdd}"]
    level = vdd
    for time, high in EN_EDGES:
        points += [f"{time:.4e}", f"{level}", f"{time + 50e-12:.4e}", f"{high * vdd}"]
        level = high * vdd
    return f"v_en en_src 0 pwl({' '.join(points)})\nr_en en_src cnt_en 1k"


def deck(corner, clock_hz, qdiv):
    _, _, _, vdd, common, amplitude = CORNERS[corner]
    tank_hz = 2 * clock_hz
    code_32 = " ".join(["0"] * 5 + ["vdd_trim"])
    spines = "\n".join(f"c_spine_{p} ck_{p} 0 {SPINE}" for p in ("i", "q", "ib", "qb"))
    return f"""{header(corner, qdiv)}
v_sup vdd 0 {vdd}
v_trim vdd_trim 0 {vdd}
v_div vdd_div 0 {vdd}
v_bn vbn 0 0.45
v_tankp tankp 0 sin({common} {amplitude} {tank_hz:.6e})
v_tankn tankn 0 sin({common} {-amplitude} {tank_hz:.6e})
r_tankp tankp clkp {SOURCE_R}
r_tankn tankn clkn {SOURCE_R}
xqdiv vdd 0 clkp clkn vbn {code_32} {code_32} {code_32} ck_i ck_q ck_ib ck_qb qdiv
{spines}
{enable_source(vdd)}
v_pin ck_i ck_pin 0
xdiv vdd_div 0 ck_pin cnt_en div s0 s1 s2 s3 tspc_div16
xdummyq vdd_div 0 ck_q tspc_dummy
xdummyib vdd_div 0 ck_ib tspc_dummy
xdummyqb vdd_div 0 ck_qb tspc_dummy
xwdiv 0 div cnt_en s0 s1 s2 s3 wires_div
xpfd_load q_pfd qb_pfd div vdd vdd vdd 0 sg13g2_dfrbp_1
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
tran {STEP} {STOP:.4e} 0 {STEP} uic
wrdata tspc.txt v(ck_i) v(xdiv.ck) v(xdiv.gclk) v(s0) v(s1) v(s2) v(s3) v(div) i(v_div) i(v_pin)
.endc
.end
"""


def figures(wave, corner, clock_hz):
    vdd = CORNERS[corner][3]
    t = wave["time"]
    mid = vdd / 2
    rises = {name: measure.crossings(t, wave[f"v({name})"], mid)
             for name in ("ck_i", "xdiv.gclk", "s0", "s1", "s2", "s3", "div")}

    def word_at(time):
        return divider.stage_word([np.interp(time, t, wave[f"v(s{k})"]) for k in range(4)], vdd)

    t0, t1 = WINDOW
    div_rises = divider.edges_between(rises["div"], t0, t1)
    count = divider.fine_count(div_rises, word_at(t0), word_at(t1))
    gated = divider.edges_between(rises["xdiv.gclk"], t0, t1)
    result = {"gclk_rises": gated, "fine_count": count, "count_ok": int(count == gated and gated > 0)}
    try:
        result["delay_ns"] = 1e9 * divider.ripple_delay(
            rises["ck_i"], rises["xdiv.gclk"], [rises[f"s{k}"] for k in range(4)], rises["div"])
    except measure.MeasureError as error:
        result["delay_ns"] = float("nan")
        print(f"# no delay: {error}")

    result["power_uw"] = 1e6 * divider.supply_power(t, wave["i(v_div)"], vdd, *POWER)
    result["ck_load_ff"] = 1e15 * divider.pin_capacitance(t, wave["i(v_pin)"], wave["v(ck_i)"],
                                                          *RUNNING, clock_hz)
    for node, name in (("xdiv.ck", "ck_duty_pct"), ("xdiv.gclk", "gclk_duty_pct")):
        try:
            result[name] = measure.duty_cycle(t, wave[f"v({node})"], mid, *RUNNING)
        except measure.MeasureError:
            result[name] = float("nan")
    running = (t >= RUNNING[0]) & (t <= RUNNING[1])
    result["ck_i_low_v"] = float(np.min(wave["v(ck_i)"][running]))
    result["ck_i_high_v"] = float(np.max(wave["v(ck_i)"][running]))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("ghz", type=float, help="phase clock frequency in GHz")
    parser.add_argument("--out", help="run folder (default build/tspc/CORNER_GHZ)")
    parser.add_argument("--qdiv", default=str(ROOT / "build" / "qdiv.sp"),
                        help="qdiv netlist, the schematic or an extraction (default build/qdiv.sp)")
    args = parser.parse_args()
    clock_hz = args.ghz * 1e9
    folder = Path(args.out or ROOT / "build" / "tspc" / f"{args.corner}_{args.ghz:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + [f"osdi '{MODELS / 'osdi' / name}'" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "tspc.sp").write_text(deck(args.corner, clock_hz, Path(args.qdiv).resolve()))

    done = subprocess.run(["ngspice", "-b", "tspc.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "tspc.log").write_text(log)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    if done.returncode != 0 or "Error" in log or "Timestep too small" in log:
        print("\n".join(log.splitlines()[-15:]))
        print(f"tspc bench failed: ngspice exited with {done.returncode}")
        return 1
    try:
        result = figures(measure.read_wrdata(folder / "tspc.txt", merge_repeats=True),
                         args.corner, clock_hz)
    except measure.MeasureError as error:
        print(f"tspc bench failed: {error}")
        return 1
    print(f"# {args.corner} at {args.ghz:g} GHz, {folder}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"tspc_cpu_s = {cpu:.1f}")
    return 0 if result["count_ok"] else 2


if __name__ == "__main__":
    sys.exit(main())
