#!/usr/bin/env python3
"""Logic bench: the self-checking testbench and the reset test of ctrl, in Icarus."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in
       ("ctrl.sv", "div_count.sv", "band_search.sv", "lock_detect.sv", "qtrim.sv")]
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log_name}")
    return result.stdout


def compile_bench(folder, bench, output):
    command = ["iverilog", "-g2012", "-o", output, str(bench)] + [str(path) for path in RTL]
    run(command, folder, f"{output}.build.log")


def parse_cases(text):
    """Cases, failures and the case lines from the testbench output."""
    lines = [line for line in text.splitlines() if re.match(r"(PASS|MISS) \S+", line)]
    shown = [line for line in text.splitlines()
             if re.match(r"(PASS|MISS) \S+", line) or line.startswith("  ")]
    summary = {}
    for name in ("cases", "failures"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
        if match is None:
            raise BenchError(f"testbench printed no {name}")
        summary[name] = float(match.group(1))
    if int(summary["cases"]) != len(lines) or not lines:
        raise BenchError(f"testbench reports {summary['cases']:.0f} cases but lists {len(lines)}")
    misses = sum(line.startswith("MISS") for line in lines)
    if misses and summary["failures"] == 0:
        raise BenchError("cases listed as missed with no failed check")
    return int(summary["cases"]), int(summary["failures"]), shown


def parse_reset(text):
    """Unknown bits of each reset run, in reset and after release."""
    parts = re.findall(r"^unknown (\w+) in_reset (\d+) released (\d+)$", text, re.M)
    names = [name for name, _, _ in parts]
    if sorted(names) != ["warm_high", "warm_low"]:
        raise BenchError(f"reset test printed runs {names}")
    return {name: (int(in_reset), int(released)) for name, in_reset, released in parts}


def main():
    start = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        compile_bench(folder, BENCH, "logic.vvp")
        cases, failures, lines = parse_cases(run(["vvp", "-n", "logic.vvp"], folder,
                                                          "logic.log"))
        compile_bench(folder, RESET_BENCH, "reset.vvp")
        reset = parse_reset(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"))
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}")
        return 1

    for line in lines:
        print(line)
    unknown = 0
    for name, (in_reset, released) in sorted(reset.items()):
        print(f"# reset test {name}: {in_reset} unknown output bits in reset, "
              f"{released} after release")
        unknown += in_reset + released

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown = {unknown}")
    print(f"logic_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
