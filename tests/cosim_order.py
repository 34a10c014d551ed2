"""Known-pattern check of the d_cosim bit order of ctrl_cosim (make cosim-order)."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cooqclk import cosim  # noqa: E402

# held inputs, all distinct when read backwards
PATTERN = {"div": 0, "wide": 0, "cmp": 0, "stage": 0b1001,
           "band_in": 0b10110, "trq_in": 0b000101, "trib_in": 0b110000, "trqb_in": 0b000011}

# in reset with warm low, in reset with warm high (stored codes on the pins), then
# after the warm start has taken the codes and enabled the pump
EXPECTED = {
    12e-9: {"pd": 1, "en": 0, "preset": 1, "cnt_en": 0, "ready": 0, "cal_fail": 0, "trim_fail": 0,
            "chop": 0, "sel": 0, "band": 16, "trq": 32, "trib": 32, "trqb": 32},
    22e-9: {"pd": 0, "en": 0, "preset": 0, "cnt_en": 1, "band": 0b10110, "trq": 0b000101,
            "trib": 0b110000, "trqb": 0b000011},
    57e-9: {"pd": 0, "en": 1, "preset": 0, "cnt_en": 1, "ready": 0, "cal_fail": 0, "trim_fail": 0,
            "chop": 0, "sel": 0, "band": 0b10110, "trq": 0b000101, "trib": 0b110000, "trqb": 0b000011},
    75e-9: {"sel": 1, "trq": 0b000101},
}


def input_levels():
    levels = {}
    for name in ("div", "wide", "cmp"):
        levels[name] = PATTERN[name]
    for name, width in (("stage", 4), ("band_in", 5), ("trq_in", 6), ("trib_in", 6), ("trqb_in", 6)):
        prefix = "s" if name == "stage" else name
        for i in range(width):
            levels[f"{prefix}{i}"] = (PATTERN[name] >> i) & 1
    return levels


def deck(library):
    lines = ["* d_cosim bit order of ctrl_cosim", ""]
    lines.append("vclk aclk 0 pulse(0 1.2 10n 0.1n 0.1n 4.9n 10n)")
    lines.append("vrst arst_n 0 pwl(0 0 25n 0 25.1n 1.2)")
    lines.append("vwarm awarm 0 pwl(0 0 15n 0 15.1n 1.2)")
    for name, level in input_levels().items():
        lines.append(f"v{name} a{name} 0 {1.2 * level}")
    lines.append(f"a_in [{' '.join('a' + n for n in cosim.INPUTS)}] [{' '.join(cosim.INPUTS)}] adc")
    lines.append(f"a_ctrl [{' '.join(cosim.INPUTS)}] [{' '.join(cosim.OUTPUTS)}] ctrl_model")
    lines.append(f"a_out [{' '.join(cosim.OUTPUTS)}] [{' '.join('o' + n for n in cosim.OUTPUTS)}] dac")
    for name in cosim.OUTPUTS:
        lines.append(f"r{name} o{name} 0 1meg")
    lines += [
        ".model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)",
        ".model dac dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)",
        f'.model ctrl_model d_cosim(simulation="{library}")',
        ".control",
        "set num_threads=1",
        "tran 0.1n 100n",
    ]
    for time in EXPECTED:
        step = int(round(time * 1e9))
        for name in cosim.OUTPUTS:
            lines.append(f"meas tran {name}_at_{step} find v(o{name}) at={step}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = ROOT / "build" / "cosim_order"
    library = cosim.build_logic(folder)
    (folder / "order.cir").write_text(deck(library))
    result = subprocess.run(["ngspice", "-b", "order.cir"], cwd=folder, capture_output=True,
                            text=True, check=False)
    (folder / "order.log").write_text(result.stdout + result.stderr)
    values = re.findall(r"^(\w+)_at_(\d+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    if result.returncode != 0 or len(values) != len(EXPECTED) * len(cosim.OUTPUTS):
        print(f"ngspice failed or printed {len(values)} values, see {folder / 'order.log'}")
        return 1
    bits = {(name, int(step)): int(float(v) > 0.6) for name, step, v in values}
    errors = 0
    for time, expected in EXPECTED.items():
        step = int(round(time * 1e9))
        for name, value in expected.items():
            width = sum(1 for o in cosim.OUTPUTS if re.fullmatch(name + r"\d?", o))
            nodes = [name] if width == 1 else [f"{name}{i}" for i in range(width - 1, -1, -1)]
            read = 0
            for node in nodes:
                read = (read << 1) | bits[(node, step)]
            status = "ok" if read == value else "WRONG"
            errors += read != value
            print(f"{time * 1e9:5.0f} ns  {name:9s} read {read:#x} expected {value:#x}  {status}")
    print(f"order_errors = {errors}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
