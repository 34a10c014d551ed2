import math
import subprocess

import numpy as np
import pytest

from cooqclk import measure
from cooqclk.measure import MeasureError

# ideal tank: 1 nH with 618 fF rings at 6.4024 GHz
INDUCTANCE = 1e-9
CAPACITANCE = 618e-15
ANALYTIC = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))

TANK = """ideal LC tank for the trapezoidal warping
l1 top 0 {inductance}
c1 top 0 {capacitance}
.ic v(top)=0.5
.options method=trap
.control
set num_threads=1
tran {step} 8n 0 {step} uic
set wr_singlescale wr_vecnames numdgt=12
wrdata {out} v(top)
quit
.endc
.end
"""


def ring(folder, step):
    deck = folder / f"tank_{step}.cir"
    out = folder / f"tank_{step}.txt"
    deck.write_text(TANK.format(inductance=INDUCTANCE, capacitance=CAPACITANCE, step=step, out=out))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    data = measure.read_wrdata(out)
    return data["time"], data["v(top)"]


@pytest.mark.parametrize("step", ["3p", "1.5p"])
def test_tank_corrected_to_analytic(tmp_path, step):
    t, v = ring(tmp_path, step)
    rises = measure.crossings(t, v, 0.0)[2:]
    read = (rises.size - 1) / (rises[-1] - rises[0])
    corrected = measure.true_frequency(t, read, rises[0], rises[-1])
    assert corrected == pytest.approx(ANALYTIC, rel=2e-4)
    if step == "3p":
        assert abs(read / ANALYTIC - 1) > 2e-4


def test_warp_fixed_step():
    t = np.arange(0, 1e-9, 3e-12)
    expected = (2 * math.pi * 6.4e9 * 3e-12) ** 2 / 12
    assert measure.trap_warp(t, 6.4e9) == pytest.approx(expected, rel=1e-9)


def test_warp_follows_cut_steps():
    # a third of the window at 1 ps, the rest at 3 ps
    t = np.concatenate([np.arange(0, 300e-12, 1e-12), np.arange(300e-12, 1200e-12, 3e-12)])
    h = np.diff(t)
    expected = (2 * math.pi * 5e9) ** 2 * np.sum(h ** 3) / (12 * np.sum(h))
    assert measure.trap_warp(t, 5e9) == pytest.approx(expected, rel=1e-9)
    assert measure.trap_warp(t, 5e9, 0, 299e-12) < measure.trap_warp(t, 5e9, 400e-12, 1200e-12)


@pytest.mark.parametrize("t, f, window", [
    ([0.0, 1e-12], -1.0, (None, None)),
    ([0.0, 1e-12], "x", (None, None)),
    ([0.0, 2e-12, 1e-12], 6e9, (None, None)),
    ([0.0, 1e-12, 2e-12], 6e9, (5e-12, 6e-12)),
])
def test_warp_rejects(t, f, window):
    with pytest.raises(MeasureError):
        measure.trap_warp(t, f, *window)
