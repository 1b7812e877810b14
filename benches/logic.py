#!/usr/bin/env python3
"""Runs the logic bench and the reset test of pufra_cal in Icarus and prints their figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "pufra_cal.sv"]
BENCH = ROOT / "benches" / "logic" / "pufra_cal_bench.sv"
RESET = ROOT / "benches" / "logic" / "pufra_cal_reset.sv"

# hang guard for one vvp run; the bench itself takes about 90 s
RUN_TIMEOUT = 1800

GROUP = re.compile(r"^group (\w+): (\d+) checks, (\d+) failed$")
SIMULATOR_ERROR = re.compile(
    r"^(ERROR|FATAL|VVP error|Error|error)\b|: (syntax )?error\b|Unable to (open|find)", re.MULTILINE
)


class BenchError(Exception):
    pass


def figure(text, name):
    """The one 'name = N' line of a log; anything else under that name is an error."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines start with '{name}'")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def check_errors(text):
    match = SIMULATOR_ERROR.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].splitlines()[0]
        raise BenchError(f"simulator error: {line!r}")


def parse_bench(text):
    """Failures of the logic bench; its group lines must add up to them."""
    check_errors(text)
    failures = figure(text, "failures")
    groups = [GROUP.match(line.strip()) for line in text.splitlines() if line.strip().startswith("group ")]
    if not groups:
        raise BenchError("no group lines")
    if not all(groups):
        raise BenchError("garbled group line")
    counted = sum(int(group.group(3)) for group in groups)
    if counted > failures:
        raise BenchError(f"the groups list {counted} failures, the bench {failures}")
    return failures, [group.group(0) for group in groups]


def parse_reset(text):
    check_errors(text)
    return figure(text, "unknown_outputs")


def project_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def simulate(top, source, folder):
    """Compile one top with the RTL and run it; returns its log text."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [project_path(path) for path in RTL + [source]],
        capture_output=True, text=True, cwd=ROOT,
    )
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=RUN_TIMEOUT, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {RUN_TIMEOUT} s") from None
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode} on {top}, see {log}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--reset", type=Path, default=RESET)
    args = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="pufra_logic_"))
        folder.mkdir(parents=True, exist_ok=True)

        bench_text = simulate("pufra_cal_bench", args.bench, folder)
        failures, groups = parse_bench(bench_text)
        for line in bench_text.splitlines():
            if line.startswith(("landing ", "known limit", "done after en", "FAIL")):
                print(line)
        for line in groups:
            print(line)

        reset_text = simulate("pufra_cal_reset", args.reset, folder)
        unknown_outputs = parse_reset(reset_text)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
