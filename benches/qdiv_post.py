"""Quadrature, duty cycle and divide ratio from the qdiv testbench's waveforms."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cooqclk import measure  # noqa: E402

FREQUENCIES = ["6.24e9", "6.4e9", "6.6e9"]
PHASES = ["i", "q", "ib", "qb"]

# Feedback rppd and coupling cap of a phase buffer, about 11.6 kOhm x 106 fF
BUFFER_TAU = 1.2e-9


def read_run(folder, freq, vdd):
    data = measure.read_wrdata(folder / f"qdiv_{freq}")
    t = data["time"]
    waves = {phase: data[f"v(ck_{phase})"] for phase in PHASES}
    level = vdd / 2

    start = measure.settled_start(t, waves, level, window_cycles=8, gap_s=BUFFER_TAU)
    stop = t[-1]
    edges = {phase: measure.crossings(t, waves[phase], level) for phase in PHASES}

    # divide ratio, from the tank's own zero crossings in the same window
    tank = data["v(clkp)"]
    tank_rises = measure.crossings(t, tank, float(np.mean(tank[t >= start])))
    tank_rises = tank_rises[tank_rises >= start]
    if tank_rises.size < 17:
        raise measure.MeasureError(f"{freq}: {tank_rises.size} tank edges after settling")
    f_tank = (tank_rises.size - 1) / (tank_rises[-1] - tank_rises[0])
    f_out = {}
    for phase in PHASES:
        rises = edges[phase][edges[phase] >= start]
        if rises.size < 9:
            raise measure.MeasureError(f"{freq}: {rises.size} {phase} edges after settling")
        f_out[phase] = (rises.size - 1) / (rises[-1] - rises[0])
    ratio = {phase: f_tank / value for phase, value in f_out.items()}
    if any(abs(value - 2.0) > 1e-3 for value in ratio.values()):
        raise measure.MeasureError(f"{freq}: divide ratio {ratio}, not 2")

    spacing = measure.spacings_deg(edges, start, stop)
    duty = [measure.duty_cycle(t, waves[phase], level, start, stop) for phase in PHASES]
    window = t >= start
    power_mw = 1e3 * vdd * np.trapezoid(data["supply_current"][window], t[window]) / (stop - start)
    return {
        "start": start, "f_tank": f_tank, "ratio": float(np.mean(list(ratio.values()))),
        "spacing": spacing, "quad": float(np.max(np.abs(spacing - 90.0))),
        "duty": duty, "power_mw": power_mw,
    }


def cpu_seconds(folder):
    """CPU time of the deck's transients, which `rusage time` reports after each."""
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {log}: {error}") from None
    found = re.findall(r"Total analysis time \(seconds\) = *([0-9.eE+-]+)", text)
    if len(found) != len(FREQUENCIES):
        raise measure.MeasureError(f"{log} reports {len(found)} transients, {len(FREQUENCIES)} expected")
    return sum(float(value) for value in found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    try:
        for freq in FREQUENCIES:
            results[freq] = read_run(folder, freq, vdd)
    except measure.MeasureError as error:
        print(f"qdiv bench failed: {error}", file=sys.stderr)
        return 1

    for freq, result in results.items():
        print(f"* {float(freq) / 1e9:.2f} GHz: settled at {result['start'] * 1e9:.2f} ns, "
              f"tank {result['f_tank'] / 1e9:.4f} GHz, ratio {result['ratio']:.5f}, "
              f"spacings {' '.join(f'{value:.2f}' for value in result['spacing'])} deg, "
              f"quad {result['quad']:.3f} deg, duty {' '.join(f'{value:.2f}' for value in result['duty'])} %, "
              f"power {result['power_mw']:.2f} mW")
    print(f"quad_untrimmed_deg = {max(result['quad'] for result in results.values()):.4f}")
    print(f"duty_min_pct = {min(min(result['duty']) for result in results.values()):.3f}")
    print(f"duty_max_pct = {max(max(result['duty']) for result in results.values()):.3f}")
    print(f"qdiv_power_mw = {results['6.4e9']['power_mw']:.3f}")
    try:
        print(f"qdiv_cpu_s = {cpu_seconds(folder):.1f}")
    except measure.MeasureError as error:
        print(f"qdiv bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
