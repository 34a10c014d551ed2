import math

import numpy as np
import pytest

from cooqclk import modelbench as mb
from cooqclk import modelruns as mr

LINEAR = ((90.0, 0.25, 0.0), (180.0, 0.25, 0.0), (270.0, 0.25, 0.0))


# quadrature error

def test_quadrature_error_of_one_late_phase():
    assert mr.quadrature_error(90, 180, 270) == pytest.approx(0)
    # ib 2 deg late widens q->ib and narrows ib->qb by 2 deg
    assert mr.quadrature_error(90, 182, 270) == pytest.approx(2)
    assert mr.quadrature_error(93, 180, 270) == pytest.approx(3)
    assert mr.quadrature_error(90, 180, 266) == pytest.approx(4)


def test_positions_move_with_code_and_offset():
    angles = mr.positions(LINEAR, (1.0, -2.0, 0.5), [32, 36, 0])
    assert angles.shape == (3, 3)
    assert angles[0].tolist() == pytest.approx([91.0, 92.0, 83.0])
    assert angles[1].tolist() == pytest.approx([178.0, 179.0, 170.0])


# edge spread from the qdiv samples

def test_edge_sigma_recovers_a_known_spread():
    rng = np.random.default_rng(5)
    edges = rng.normal(0, 1.5, size=(20000, 4))
    offsets = edges[:, 1:] - edges[:, :1]
    assert mr.edge_sigma(offsets) == pytest.approx(1.5, rel=0.02)
    assert mr.edge_sigma(2 * offsets) == pytest.approx(3.0, rel=0.02)


def test_edge_sigma_refuses_too_few_samples():
    with pytest.raises(mb.BenchError):
        mr.edge_sigma([[1.0, 2.0, 3.0]])
    with pytest.raises(mb.BenchError):
        mr.edge_sigma([[1.0, 2.0], [3.0, 4.0]])


def test_draws_share_the_edge_of_i():
    offsets, detectors = mr.draw_parts(2.0, 20000, 0.3, seed=3)
    assert np.std(offsets[:, 0]) == pytest.approx(2.0 * math.sqrt(2), rel=0.03)
    assert np.cov(offsets[:, 0], offsets[:, 1])[0, 1] == pytest.approx(4.0, rel=0.06)
    assert detectors.shape == (20000, 2, 3)
    assert np.max(np.abs(detectors)) <= 0.3
    again, _ = mr.draw_parts(2.0, 20000, 0.3, seed=3)
    assert np.array_equal(offsets, again)


# figures

def start(ready, vctrl):
    return mb.ColdStart(ready, 15, vctrl, 4e-6 if ready else None)


def test_sweep_figures_pick_the_worst_in_both_orders():
    targets = (195e6, 200e6, 205e6)
    results = [start(7e-6, 0.55), start(6.9e-6, 0.70), start(7.2e-6, 0.58)]
    figures = mr.sweep_figures(targets, results, 0.6)
    assert figures["sweep_vctrl_offset_max_v"] == pytest.approx(0.10)
    assert figures["sweep_vctrl_offset_at_mhz"] == pytest.approx(200)
    assert figures["sweep_ready_max_us"] == pytest.approx(7.2)
    assert figures["sweep_failed"] == 0
    figures = mr.sweep_figures(targets[::-1], results[::-1], 0.6)
    assert figures["sweep_vctrl_offset_max_v"] == pytest.approx(0.10)
    assert figures["sweep_ready_max_us"] == pytest.approx(7.2)


def test_sweep_figures_count_a_failed_lock():
    results = [start(7e-6, 0.55), start(None, 0.0)]
    figures = mr.sweep_figures((195e6, 196e6), results, 0.6)
    assert figures["sweep_failed"] == 1
    assert figures["sweep_vctrl_offset_max_v"] == pytest.approx(0.05)
    with pytest.raises(mb.BenchError):
        mr.sweep_figures((195e6, 196e6), results[:1], 0.6)


def test_trim_figures():
    results = [{"error": 0.5, "cycles": 1000, "fail": 0, "done": 1},
               {"error": 2.5, "cycles": 1100, "fail": 1, "done": 1},
               {"error": 1.5, "cycles": 900, "fail": 0, "done": 1},
               {"error": 0.2, "cycles": 1000, "fail": 0, "done": 0}]
    figures = mr.trim_figures(results, 7e-6, 1e-6, "trim")
    assert figures["trim_error_mean_deg"] == pytest.approx(1.175)
    assert figures["trim_error_max_deg"] == pytest.approx(2.5)
    assert figures["trim_error_max_passed_deg"] == pytest.approx(1.5)
    assert figures["trim_over_1deg_pct"] == pytest.approx(50)
    assert figures["trim_over_2deg_pct"] == pytest.approx(25)
    assert figures["trim_trim_fail"] == 1
    assert figures["trim_not_done"] == 1
    # the trim starts with tracking at 1 us and runs 996 logic cycles of 10 ns, and the
    # failed and unfinished draws never reach ready
    assert figures["trim_ready_max_us"] == pytest.approx(10.96)
    assert figures["trim_ready_mean_us"] == pytest.approx((10.96 + 9.96) / 2)
    # a short trim leaves the model's own ready time
    assert mr.ready_time({"cycles": 104}, 7e-6, 1e-6) == pytest.approx(7e-6)
    with pytest.raises(mb.BenchError):
        mr.trim_figures([], 7e-6, 1e-6, "trim")
