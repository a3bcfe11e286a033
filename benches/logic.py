#!/usr/bin/env python3
"""Logic bench: the sequencer's self-checking testbench in Icarus, at the product parameters and at the
short dwell and READY count that the transistor benches use."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
SOURCES = ["rtl/trimseq.sv", "rtl/trimseq_bench.sv"]

# product values first, then the transistor benches' one step each 50 ns
PARAMETER_SETS = {
    "product": {},
    "short": {"DWELL": 2, "READY_COUNT": 8},
}

COUNT = re.compile(r"^(checks|failures) = (\d+)$")


class BenchError(Exception):
    pass


def run_bench(folder, name, parameters, sources=None, defines=()):
    """Compile and run the testbench; returns (checks, failures, failure lines)."""
    binary = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    command += [f"-Ptrimseq_bench.{key}={value}" for key, value in parameters.items()]
    command += [f"-D{define}" for define in defines]
    command += [os.path.join(ROOT, source) for source in (sources or SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog ({name}): {result.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp ({name}) exited with {result.returncode}")
    checks, failures = testbench_counts(result.stdout, name)
    messages = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    return checks, failures, messages


def testbench_counts(text, name):
    """The testbench's checks and failures, from exactly one line of each; no checks at all is an error."""
    counts = {"checks": [], "failures": []}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match:
            counts[match.group(1)].append(int(match.group(2)))
    if len(counts["checks"]) != 1 or len(counts["failures"]) != 1:
        raise BenchError(f"{name}: the testbench printed {len(counts['checks'])} checks lines and "
                         f"{len(counts['failures'])} failures lines, not one each")
    if counts["checks"][0] == 0:
        raise BenchError(f"{name}: the testbench made no checks")
    return counts["checks"][0], counts["failures"][0]


def run_folder(argv, bench):
    """The run folder from --work or $SIGNOFF_DIR, made absolute and created; None if neither is given."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.work or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench}: no run folder (--work or SIGNOFF_DIR)", file=sys.stderr)
        return None
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    return folder


def main(argv=None):
    folder = run_folder(argv, "logic")
    if folder is None:
        return 2

    total_checks = total_failures = 0
    try:
        for name, parameters in PARAMETER_SETS.items():
            checks, failures, messages = run_bench(folder, name, parameters)
            for message in messages:
                print(f"{name}: {message}")
            print(f"checks_{name} = {checks}")
            print(f"failures_{name} = {failures}")
            total_checks += checks
            total_failures += failures
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"checks = {total_checks}")
    print(f"failures = {total_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
