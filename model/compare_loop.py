"""Run loop_behavioural.sp and hold its step response against the discrete model."""

import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cooqclk.model import Loop, discrete_step, fit_gain, phase_margin_deg, unity_gain_hz  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = "loop_behavioural.sp"

# the deck's start: 200.1 MHz reference, oscillator at 6.4 GHz on vmid, 100 ps behind
LOOP = Loop(fref=200.1e6)
START_ERROR = 100e-12
START_DV = -(32 * 200.1e6 - 6.4e9) / 150e6


def run_deck():
    run = subprocess.run(["ngspice", "-b", DECK], cwd=HERE, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"{DECK} failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return run.stdout


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def cycle_errors(text):
    rows = re.findall(r"^cycle (\d+) error_ps (\S+)$", text, re.M)
    if not rows or [int(k) for k, _ in rows] != list(range(len(rows))):
        raise RuntimeError(f"{DECK} printed no complete error log")
    return np.array([float(e) for _, e in rows]) * 1e-12


def main():
    text = run_deck()
    deck = figures(text)
    errors = cycle_errors(text)
    model = discrete_step(LOOP, len(errors) - 1, START_ERROR, START_DV)
    scale = fit_gain(LOOP, errors, START_DV)
    fitted = replace(LOOP, icp=LOOP.icp * scale)

    for name in ("correction_sign", "correction_ratio", "vlock", "vlock_expected", "settle_cycles"):
        print(f"{name} = {deck[name]:.6g}")
    print(f"settle_cycles_model = {np.flatnonzero(np.abs(model) > 5e-12)[-1] + 1}")
    print(f"bw_step_mhz = {unity_gain_hz(fitted) / 1e6:.3f}")
    print(f"bw_model_mhz = {unity_gain_hz(LOOP) / 1e6:.3f}")
    print(f"pm_step_deg = {phase_margin_deg(fitted):.2f}")
    print(f"difference_pct = {np.max(np.abs(model - errors)) / START_ERROR * 100:.2f}")


if __name__ == "__main__":
    main()
