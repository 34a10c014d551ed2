"""Model runs outside CI: the band sweep and the trim draws."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cooqclk import modelbench as mb
from cooqclk import qtrim
from cooqclk.measure import MeasureError

LOGIC_PERIOD = 2 / mb.F_REF
# the harness raises start in this logic cycle after reset
SEARCH_START = 4
SWEEP_TARGETS = tuple(195e6 + 0.25e6 * k for k in range(41))

# Offsets (deg) of q, ib and qb against i at code 32 in the qdiv bench's ten mismatch
# samples at tt, less those of the run without mismatch (signoff sim signoff/cooqclk.toml
# qdiv --corner tt --samples 10, curves at 6.4 GHz). The codes the samples settle on
# carry the detector's own mismatch as well, so the spread is read before the trim.
QDIV_SAMPLE_OFFSETS = ((-1.13, -1.22, -3.44), (-2.41, -4.64, 1.14), (-0.15, -3.59, -0.82),
                       (-3.76, 0.53, -2.99), (3.18, -1.91, -1.68), (-4.19, -3.99, -1.90),
                       (2.17, -4.55, -3.82), (0.37, 1.75, 1.67), (1.19, 2.53, 1.06),
                       (-1.36, 1.49, 0.69))
DRAWS = 1000
DETECTOR_LIMIT = 0.3
SEED = 1


def setup(folder, corner="tt"):
    """A run folder and the corner's header, as signoff would give them."""
    from cooqclk import loopbench

    folder = Path(folder).resolve()
    loopbench.own_setup(corner, folder)
    return mb.corner_from(dict(os.environ), folder)


# band sweep

def band_sweep(folder):
    """Cold starts from 195 to 205 MHz in 0.25 MHz steps, one after the other."""
    corner = setup(folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = mb.measure_blocks(corner, pool, cold=True, drift=False)
        results = mb.cold_starts(blocks, SWEEP_TARGETS, pool)
    figures = sweep_figures(SWEEP_TARGETS, results, corner.vmid)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"* cpu of the sweep: {sum(corner.cpu.values()):.0f} s, of which cold starts "
          f"{sum(v for k, v in corner.cpu.items() if k.startswith('cold_')):.0f} s")
    return figures


def sweep_figures(targets, results, vmid):
    """Worst |vctrl - vmid| at ready, failed locks and the worst time to ready."""
    if not results or len(results) != len(targets):
        raise mb.BenchError("the sweep gave no result for some targets")
    locked = [r for r in results if r.ready is not None]
    worst = max(locked, key=lambda r: abs(r.vctrl - vmid)) if locked else None
    where = targets[results.index(worst)] if worst else float("nan")
    return {"sweep_starts": len(results),
            "sweep_failed": len(results) - len(locked),
            "sweep_vctrl_offset_max_v": abs(worst.vctrl - vmid) if worst else float("nan"),
            "sweep_vctrl_offset_at_mhz": where / 1e6,
            "sweep_ready_max_us": max(r.ready for r in locked) * 1e6 if locked else float("nan")}


# trim draws

@dataclass
class Curves:
    codes: list
    angles: dict


def positions(fit, offsets, codes):
    """Edge positions of q, ib and qb after i (deg) at each code, moved by the mismatch offsets."""
    n = np.asarray(codes, float) - 32
    return np.array([c0 + offset + c1 * n + c2 * n * n for (c0, c1, c2), offset in zip(fit, offsets)])


def quadrature_error(q, ib, qb):
    """Largest deviation of the four spacings from 90 deg."""
    spacings = np.array([q, ib - q, qb - ib, 360 - qb])
    return float(np.max(np.abs(spacings - 90)))


def edge_sigma(offsets):
    """Spread of one edge's delay from the offsets of q, ib and qb against i.

    Each offset is the difference of two independent edge delays, so the three share
    the delay of i: their covariance is sigma^2 (I + 1 1^T).
    """
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 2 or offsets.shape[1] != 3 or offsets.shape[0] < 2:
        raise mb.BenchError("the edge spread needs offsets of q, ib and qb from at least two samples")
    inverse = np.linalg.inv(np.eye(3) + np.ones((3, 3)))
    return float(math.sqrt(np.mean(np.einsum("ij,jk,ik->i", offsets, inverse, offsets)) / 3))


def draw_parts(sigma, count, detector, seed=SEED):
    """Mismatch offsets of q, ib and qb and the six detector offsets of each draw."""
    rng = np.random.default_rng(seed)
    edges = rng.normal(0.0, sigma, size=(count, 4))
    offsets = edges[:, 1:] - edges[:, :1]
    detectors = rng.uniform(-detector, detector, size=(count, 2, 3))
    return offsets, detectors


def build_search(folder):
    build = Path(folder) / "qtrim"
    done = subprocess.run(["verilator", "--cc", "--exe", "--build", "-j", "1", "--top-module", "qtrim",
                           "-Mdir", str(build), "-o", "qtrim_search", str(qtrim.SOURCE), str(qtrim.HARNESS),
                           "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise mb.BenchError("verilator failed:\n" + done.stdout[-1000:] + done.stderr[-1000:])
    return build / "qtrim_search"


def search(program, folder, fit, offsets, detector):
    """The logic's search on one draw's curves: final codes, done, fail and cycles."""
    codes = list(range(64))
    angles = positions(fit, offsets, codes)
    curves = Curves(codes, {"q": angles[0], "ib": angles[1], "qb": angles[2]})
    table = Path(folder) / "draw.txt"
    table.write_text(qtrim.curve_table(curves, detector))
    done = subprocess.run([str(program), str(table), str(qtrim.MAX_CYCLES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise mb.BenchError(f"the trim search exited with {done.returncode}: {done.stderr[-300:]}")
    result = qtrim.parse(done.stdout)
    final = positions(fit, offsets, result["codes"])
    result["error"] = quadrature_error(*(final[j, j] for j in range(3)))
    result["untrimmed"] = quadrature_error(*positions(fit, offsets, [32])[:, 0])
    return result


def ready_time(result, ready, track):
    """The later of the model's ready and the end of this draw's trim, which starts with tracking."""
    return max(ready, track + (result["cycles"] - SEARCH_START) * LOGIC_PERIOD)


def trim_figures(results, ready, track, prefix):
    """Spread of the quadrature error after trim, trim_fail and the time to ready."""
    if not results:
        raise mb.BenchError("no trim draw gave a result")
    errors = np.array([r["error"] for r in results])
    # ready never rises after trim_fail, so only the draws that pass have a time
    good = [r for r in results if r["done"] and not r["fail"]]
    passed = np.array([r["error"] for r in good])
    times = np.array([ready_time(r, ready, track) for r in good]) if good else np.array([np.nan])
    return {f"{prefix}_draws": len(results),
            f"{prefix}_error_mean_deg": float(np.mean(errors)),
            f"{prefix}_error_max_deg": float(np.max(errors)),
            f"{prefix}_error_max_passed_deg": float(np.max(passed)) if passed.size else float("nan"),
            f"{prefix}_over_1deg_pct": 100 * float(np.mean(errors > 1)),
            f"{prefix}_over_2deg_pct": 100 * float(np.mean(errors > 2)),
            f"{prefix}_trim_fail": sum(r["fail"] for r in results),
            f"{prefix}_not_done": sum(1 - r["done"] for r in results),
            f"{prefix}_ready_mean_us": float(np.mean(times)) * 1e6,
            f"{prefix}_ready_max_us": float(np.max(times)) * 1e6}


def write_draws(path, offsets, detectors, results):
    lines = ["q_offset,ib_offset,qb_offset," + ",".join(f"detector_{chop}_{sel}" for chop in ("low", "high")
                                                       for sel in (1, 2, 3))
             + ",untrimmed_deg,trq,trib,trqb,done,fail,cycles,error_deg"]
    for offset, detector, r in zip(offsets, detectors, results):
        values = [*offset, *np.ravel(detector), r["untrimmed"], *r["codes"], r["done"], r["fail"],
                  r["cycles"], r["error"]]
        lines.append(",".join(f"{v:.4f}" if isinstance(v, float) else str(v) for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


def trim_draws(folder, draws=DRAWS):
    """The logic's trim on 1000 mismatch draws of the corner's modelled trim curves."""
    corner = setup(folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = mb.measure_blocks(corner, pool, cold=True, drift=False, trims=mb.TRIM_CURVE)
        (start,) = mb.cold_starts(blocks, (mb.F_REF,), pool)
    if start.ready is None or start.track is None:
        raise mb.BenchError("the cold start at 200 MHz did not reach ready")
    fit = blocks.divider["trim_fit"]
    program = build_search(corner.folder)

    # edge spread from the qdiv samples
    sigma = edge_sigma(QDIV_SAMPLE_OFFSETS)
    offsets, detectors = draw_parts(sigma, draws, DETECTOR_LIMIT)
    work = corner.folder / "draws"
    work.mkdir(exist_ok=True)
    nominal = search(program, work, fit, (0.0, 0.0, 0.0), np.zeros((2, 3)))
    print(f"* trim curves at tt (divider run): q {fit[0][1]:.3f} deg a code, ib {fit[1][1]:.3f}, "
          f"qb {fit[2][1]:.3f}; edge spread {sigma:.2f} deg from the qdiv samples")
    print(f"* cold start at 200 MHz (model run): tracking from {start.track * 1e6:.3f} us, ready at "
          f"{start.ready * 1e6:.3f} us; the search on the same curves takes {nominal['cycles']} logic cycles")
    samples = [quadrature_error(*p) for p in (positions(fit, o, [32])[:, 0]
                                              for o in QDIV_SAMPLE_OFFSETS)]
    untrimmed = [quadrature_error(*positions(fit, o, [32])[:, 0]) for o in offsets]
    print(f"* untrimmed error: qdiv samples as modelled {min(samples):.2f} to {max(samples):.2f} deg, "
          f"draws {np.percentile(untrimmed, 5):.2f} to {np.percentile(untrimmed, 95):.2f} deg "
          f"(5 to 95 %), worst {max(untrimmed):.2f} deg")

    figures = {}
    for prefix, detector in (("trim_ideal", np.zeros((draws, 2, 3))), ("trim_detector", detectors)):
        results = [search(program, work, fit, o, d) for o, d in zip(offsets, detector)]
        figures.update(trim_figures(results, start.ready, start.track, prefix))
        write_draws(work / f"{prefix}.csv", offsets, detector, results)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


COMMANDS = {"band-sweep": band_sweep, "trim-draws": trim_draws}


def main(argv):
    sys.stdout.reconfigure(line_buffering=True)
    if len(argv) != 3 or argv[1] not in COMMANDS:
        sys.exit("usage: python3 -m cooqclk.modelruns band-sweep|trim-draws FOLDER")
    try:
        COMMANDS[argv[1]](argv[2])
    except (mb.BenchError, MeasureError, KeyError, OSError, ValueError, RuntimeError) as fault:
        print(f"{argv[1]} failed: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
