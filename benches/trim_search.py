"""Whole quadrature trim search on transistors at tt, against the split search of the qdiv bench."""

import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import qdiv  # noqa: E402
from cooqclk import cosim, measure, qtrim  # noqa: E402

CELLS = ("vco", "qdiv", "tspc_div2", "bias", "qdet", "latch_cmp")
LOGIC_PERIOD = 10e-9
RESET_END = 20e-9
START = 30e-9
# 2 x 3 x 6 search decisions and two tracking passes of up to 24 rounds, 4 cycles a decision
STOP = 8e-6

OUTPUTS = (["sel1", "sel0", "chop"] + [f"{prefix}{k}" for prefix in ("trq", "trib", "trqb") for k in range(5, -1, -1)]
           + ["done", "fail"])


def own_setup(folder, vdd=1.2, temp=25):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    header = ["* tt"] + [f".lib {models / name} {section}" for name, section in libs]
    header += [f".include {models / 'sg13g2_bondpad.lib'}", f'.include "{cells}"',
               ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    netlists = [f'.include "{ROOT / "build" / (cell + ".sp")}"' for cell in CELLS]
    (folder / "cells.spice").write_text("\n".join(netlists) + "\n")
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(vdd))


def build_logic(runner, folder):
    """qtrim_cosim.so in folder, through ngspice's vlnggen."""
    ngspice, script = cosim.vlnggen_script()
    shim = cosim.patched_shim(script, folder)
    (folder / ".spiceinit").write_text((folder / ".spiceinit").read_text()
                                       + f"set sourcepath = ( {shim} $sourcepath )\n")
    for name in ("qtrim_cosim.v", "qtrim.sv"):
        shutil.copy(HERE / name if name.endswith(".v") else ROOT / "rtl" / name, folder / name)
    code, log = runner.command("vlnggen", [ngspice, "-b", str(script), "qtrim_cosim.v", "qtrim.sv"])
    if code != 0 or not (folder / "qtrim_cosim.so").is_file():
        raise qdiv.BenchError("vlnggen failed:\n" + "\n".join(log.splitlines()[-10:]))


def search_deck(runner, tank):
    vdd = runner.vdd
    drive = qdiv.drive_deck(runner, tank, qdiv.NOMINAL, [(0.0, (32, 32, 32))], STOP, "search")
    body = drive.split(".control")[0]

    # the trim bits now come from the logic, and the detector is clocked
    body = "\n".join(line for line in body.split("\n")
                     if not line.startswith(("v_tr", "r_tr", "v_idle", "xqdet", "xcmp")))
    outputs = " ".join(f"{name}_d" for name in OUTPUTS)
    driven = " ".join(f"{name}_s" for name in OUTPUTS)
    pins = "\n".join(f"r_{name} {name}_s {name} 1k" for name in OUTPUTS if name not in ("done", "fail"))
    finals = "\n".join(f"meas tran final_{name} find v({name}_s) at={STOP - 1e-9:.6e}" for name in OUTPUTS)
    return f"""{body}
* detector and comparator on the four phases
xqdet vdd_load 0 lclk ck_i ck_q ck_ib ck_qb sel0 sel1 chop outp outn qdet
xcmp vdd_load 0 lclk outp outn cmp latch_cmp

* logic clock, reset and start
v_lclk lclk_src 0 pulse(0 {vdd} {LOGIC_PERIOD / 2:.4e} 50p 50p {LOGIC_PERIOD / 2 - 50e-12:.4e} {LOGIC_PERIOD:.4e})
xlclk lclk lclk_src vdd_load 0 sg13g2_buf_4
v_rst rst_src 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + 50e-12:.4e} {vdd})
v_start start_src 0 pwl(0 0 {START:.4e} 0 {START + 50e-12:.4e} {vdd})

* qtrim through d_cosim
a_in [lclk rst_src start_src cmp] [lclk_d rst_d start_d cmp_d] logic_in
a_qtrim [lclk_d rst_d start_d cmp_d] [{outputs}] qtrim_model
a_out [{outputs}] [{driven}] logic_out
.model logic_in adc_bridge(in_low={0.45 * vdd:.3f} in_high={0.55 * vdd:.3f} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model qtrim_model d_cosim(simulation="./qtrim_cosim")
{pins}

.control
option method=trap
* only what the measures read, since every node over 8 us would not fit in memory
save {driven} cmp
tran {qdiv.STEP} {STOP:.6e} 0 {qdiv.STEP} uic
meas tran done_time when v(done_s)={vdd / 2} rise=1
{finals}
.endc
.end
"""


def final_codes(log, vdd):
    values = {}
    for name in OUTPUTS:
        found = [line.split("=")[1].split()[0] for line in log.splitlines()
                 if line.strip().startswith(f"final_{name} ")]
        if not found:
            raise measure.MeasureError(f"no final value of {name}")
        values[name] = int(float(found[-1]) > vdd / 2)

    def code(prefix):
        return sum(values[f"{prefix}{k}"] << k for k in range(6))

    return (code("trq"), code("trib"), code("trqb")), values["done"], values["fail"]


def main():
    folder = ROOT / "build" / "trim_search"
    folder.mkdir(parents=True, exist_ok=True)
    own_setup(folder)
    runner = qdiv.Runner(detector=True)

    # the split search, as the qdiv bench makes it
    tank = qdiv.tank_run(runner)
    _, curves, _, wave = qdiv.curve_run(runner, tank)
    split = qtrim.run_search(runner, curves, qdiv.detector_offsets(runner, wave))
    print(f"* split search: codes {split['codes']}, done {split['done']}, fail {split['fail']}")

    # the whole search on transistors
    build_logic(runner, folder)
    (folder / "search.sp").write_text(search_deck(runner, tank))
    code, log = runner.command("search", ["ngspice", "-b", "search.sp"])
    if code != 0 or "Error" in log:
        raise qdiv.BenchError("the transistor search failed:\n" + "\n".join(log.splitlines()[-15:]))
    codes, done, fail = final_codes(log, runner.vdd)
    print(f"* transistor search: codes {codes}, done {done}, fail {fail}")
    print(f"search_code_difference = {max(abs(a - b) for a, b in zip(codes, split['codes']))}")
    print(f"search_cpu_s = {runner.cpu['search']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (qdiv.BenchError, measure.MeasureError, RuntimeError, OSError, ValueError) as fault:
        print(f"trim search failed: {fault}", file=sys.stderr)
        sys.exit(1)
