import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import qdiv  # noqa: E402
from cooqclk.measure import MeasureError  # noqa: E402


def runs(settles_at):
    holds = []

    def run(hold):
        holds.append(hold)
        if hold < settles_at:
            raise MeasureError("the four phases do not settle")
        return hold

    return run, holds


def test_held_runs_once_when_settled():
    run, holds = runs(qdiv.SETTLED_STOP)
    assert qdiv.held("test", run) == qdiv.SETTLED_STOP
    assert holds == [qdiv.SETTLED_STOP]


def test_held_runs_again_for_the_long_hold():
    run, holds = runs(qdiv.LONG_STOP)
    assert qdiv.held("test", run) == qdiv.LONG_STOP
    assert holds == [qdiv.SETTLED_STOP, qdiv.LONG_STOP]
    assert qdiv.LONG_STOP > qdiv.SETTLED_STOP


def test_held_fails_when_the_long_hold_does_not_settle():
    run, holds = runs(2 * qdiv.LONG_STOP)
    with pytest.raises(MeasureError):
        qdiv.held("test", run)
    assert holds == [qdiv.SETTLED_STOP, qdiv.LONG_STOP]


def test_driven_loads_are_the_clock_squarers_without_the_bias_cell():
    driven = qdiv.neighbours(bias=False)
    assert driven.count("tspc_clock_squarer") == 4
    assert "xbias" not in driven and "tspc_dummy" not in driven
    assert "xbias" in qdiv.neighbours(bias=True)
