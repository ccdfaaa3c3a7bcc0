#!/usr/bin/env python3
"""Builds and runs the correction logic testbenches in Icarus and prints their figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

BENCHES = {
    "correction_tb": ["tb/correction_tb.sv", "rtl/gadres_correction.sv"],
    "correction_reset_tb": ["tb/correction_reset_tb.sv", "rtl/gadres_correction.sv"],
}

EXPECTED = [
    ("correction_tb", "failures"),
    ("correction_reset_tb", "failures"),
    ("correction_reset_tb", "unknown_outputs"),
]

RESULT = re.compile(r"^RESULT (\w+) (\w+) (\d+)\s*$")


def stop(message):
    print(f"error: {message}")
    sys.exit(1)


def run_bench(name, sources, work):
    build_log = work / f"{name}.build.log"
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", name, "-o", str(image),
               "-y", str(ROOT / "model"), "-Y", ".sv", "-I", str(ROOT / "model")]
    command += [str(ROOT / source) for source in sources]
    built = subprocess.run(command, cwd=work, capture_output=True, text=True)
    build_log.write_text(" ".join(command) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        print(built.stdout + built.stderr)
        stop(f"{name} did not build (see {build_log})")

    # vvp -n turns $stop into $finish, so a stray $stop cannot wait for input.
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    log = work / f"{name}.log"
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        print(ran.stdout[-2000:] + ran.stderr[-2000:])
        stop(f"{name} exited with {ran.returncode} (see {log})")

    results = {}
    for line in ran.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            results[(match.group(1), match.group(2))] = int(match.group(3))
        elif line.startswith("FAIL") or line.startswith(name + ":"):
            print(line)
    return results


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    work.mkdir(parents=True, exist_ok=True)

    results = {}
    for name, sources in BENCHES.items():
        results.update(run_bench(name, sources, work))

    missing = [f"{bench} {figure}" for bench, figure in EXPECTED if (bench, figure) not in results]
    if missing:
        stop("no result for " + ", ".join(missing))

    failures = results[("correction_tb", "failures")] + results[("correction_reset_tb", "failures")]
    print(f"failures = {failures}")
    print(f"unknown_outputs = {results[('correction_reset_tb', 'unknown_outputs')]}")


if __name__ == "__main__":
    main()
