"""Phase-domain model of the cooqclk loop."""

import itertools
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar


@dataclass(frozen=True)
class Loop:
    icp: float = 400e-6
    r: float = 11.4e3
    c1: float = 17.4e-12
    c2: float = 0.92e-12
    kvco: float = 150e6
    n: int = 32
    fref: float = 200e6
    td: float = 0.8e-9

    @property
    def t(self):
        return 1 / self.fref

    @property
    def cs(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)


# continuous open loop

def impedance(loop, s):
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * loop.cs))


def open_loop(loop, s, lag=True):
    g = loop.icp / (2 * np.pi) * impedance(loop, s) * (2 * np.pi * loop.kvco / s) / loop.n
    if lag:
        g = g * np.exp(-s * (loop.t / 2 + loop.td))
    return g


def unity_gain_hz(loop, lag=True):
    w = brentq(lambda w: abs(open_loop(loop, 1j * w, lag)) - 1, 1e3, 1e10)
    return w / (2 * np.pi)


def phase_margin_deg(loop, lag=True):
    w = 2 * np.pi * unity_gain_hz(loop, lag)
    return 180 + math.degrees(np.angle(open_loop(loop, 1j * w, lag)))


def worst_loop(points, window):
    """The bandwidth nearest to leaving the window and the least phase margin over (bw, pm) pairs."""
    if not points:
        raise ValueError("no lock points")
    low, high = window
    bw = min((p[0] for p in points), key=lambda value: min(value - low, high - value))
    return bw, min(p[1] for p in points)


# discrete charge-pump loop
#
# State x = [v1, v2, theta]: the voltage on C1, vctrl and the oscillator's excess
# phase in cycles, all as deviations from lock. Each reference edge delivers the charge
# icp * e as an impulse td later, and e = -theta / (n fref) is the time from the
# reference edge to the divider's.

def state_matrix(loop):
    return np.array([
        [-1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1), 0],
        [1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2), 0],
        [0, loop.kvco, 0],
    ])


def discrete_step(loop, cycles, error=100e-12, dv=0.0):
    """Phase error (s) at reference edges 0..cycles after a start with the error and vctrl dv off lock."""
    a = state_matrix(loop)
    whole, fraction = divmod(loop.td, loop.t)
    whole = int(whole)
    before = expm(a * fraction)
    after = expm(a * (loop.t - fraction))
    kick = np.array([0, 1 / loop.c2, 0])

    x = np.array([dv, dv, -error * loop.n * loop.fref])
    pending = [0.0] * whole
    errors = []
    for _ in range(cycles + 1):
        e = -x[2] / (loop.n * loop.fref)
        errors.append(e)
        pending.append(loop.icp * e)
        x = after @ (before @ x + kick * pending.pop(0))
    return np.array(errors)


# continuous step, for comparison

def closed_loop_error(loop, pade_order=4):
    """1/(1 + G(s)) as a rational function, with the lag and delay as a Pade approximant."""
    gain = loop.icp * loop.kvco / loop.n
    numerator = gain * np.array([loop.r * loop.c1, 1])
    denominator = np.polymul([loop.c1 + loop.c2, 0, 0], [loop.r * loop.cs, 1])
    delay_num, delay_den = pade(loop.t / 2 + loop.td, pade_order)
    loop_num = np.polymul(numerator, delay_num)
    loop_den = np.polymul(denominator, delay_den)
    return np.polymul(denominator, delay_den), np.polyadd(loop_den, loop_num)


def pade(tau, order):
    k = np.arange(order + 1)
    c = np.array([math.factorial(2 * order - j) * math.factorial(order)
                  / (math.factorial(2 * order) * math.factorial(j) * math.factorial(order - j))
                  for j in k])
    numerator = (c * (-tau) ** k)[::-1]
    denominator = (c * tau ** k)[::-1]
    return numerator, denominator


def continuous_step(loop, cycles, error=100e-12):
    num, den = closed_loop_error(loop)
    times = np.arange(cycles + 1) * loop.t
    _, response = signal.step((num, den), T=times)
    return error * response


# settling and fitting

def settled_cycle(errors, band=5e-12):
    """First cycle from which every error stays within band, or None."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > band)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


def fit_gain(loop, errors, dv=0.0):
    """Scale of icp that best fits a measured step response from the same start."""
    errors = np.asarray(errors)
    cycles = len(errors) - 1

    def misfit(scale):
        model = discrete_step(replace(loop, icp=loop.icp * scale), cycles, errors[0], dv)
        return float(np.sum((model - errors) ** 2))

    best = minimize_scalar(misfit, bounds=(0.2, 5.0), method="bounded", options={"xatol": 1e-4})
    if best.x < 0.21 or best.x > 4.9:
        raise ValueError(f"step response fit ran to its bound (scale {best.x:.3f})")
    return best.x


# corners

def corners(loop):
    """Every corner of Kvco +-20 %, Icp*R +-10 %, R +-10 % and C +-10 %."""
    for kvco, icp_r, r, c in itertools.product((0.8, 1.0, 1.2), (0.9, 1.0, 1.1),
                                               (0.9, 1.0, 1.1), (0.9, 1.0, 1.1)):
        yield (kvco, icp_r, r, c), replace(
            loop, kvco=loop.kvco * kvco, r=loop.r * r, icp=loop.icp * icp_r / r,
            c1=loop.c1 * c, c2=loop.c2 * c)


def sweep(loop):
    rows = []
    for factors, corner in corners(loop):
        settle = settled_cycle(discrete_step(corner, 400))
        rows.append((factors, unity_gain_hz(corner), phase_margin_deg(corner), settle))
    return rows


def main():
    loop = Loop()
    print(f"bw_mhz = {unity_gain_hz(loop) / 1e6:.3f}")
    print(f"pm_deg = {phase_margin_deg(loop):.2f}")
    print(f"settle_cycles = {settled_cycle(discrete_step(loop, 400))}")

    rows = sweep(loop)
    low = min(rows, key=lambda row: row[1])
    high = max(rows, key=lambda row: row[1])
    margin = min(rows, key=lambda row: row[2])
    slow = max(rows, key=lambda row: math.inf if row[3] is None else row[3])

    def label(factors):
        return "kvco x{} icp*r x{} r x{} c x{}".format(*factors)

    print(f"bw_min_mhz = {low[1] / 1e6:.3f}")
    print(f"* at {label(low[0])}")
    print(f"bw_max_mhz = {high[1] / 1e6:.3f}")
    print(f"* at {label(high[0])}")
    print(f"pm_min_deg = {margin[2]:.2f}")
    print(f"* at {label(margin[0])}")
    if slow[3] is None:
        raise SystemExit(f"a corner does not settle within 400 cycles: {label(slow[0])}")
    print(f"settle_cycles_max = {slow[3]}")
    print(f"* at {label(slow[0])}")


if __name__ == "__main__":
    main()
