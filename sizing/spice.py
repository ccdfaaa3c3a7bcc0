"""Batch ngspice runner for the table generators."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

RAW = "out.raw"
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Lines of the ngspice log that stop a run. Warnings pass, anything that
# smells of a failed analysis or a bad netlist does not.
FAILURES = re.compile(
    r"error|fatal|aborted|too small|singular|failed|no such|not found|unknown|cannot|can't|unable",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"kit not found: {kit}")
    return kit


def model_lib(name="cornerMOSlv.lib"):
    lib = kit_root() / "libs.tech" / "ngspice" / "models" / name
    if not lib.is_file():
        raise SpiceError(f"corner library not found: {lib}")
    return lib


def osdi_lines():
    kit = kit_root()
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"kit spiceinit not found: {init}")

    found = {}
    for line in init.read_text().splitlines():
        match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
        if not match:
            continue
        path = match.group(1).replace("$PDK_ROOT", str(kit.parent)).replace("$PDK", kit.name)
        found[Path(path).stem] = Path(path)

    lines = []
    for model in OSDI_MODELS:
        path = found.get(model)
        if path is None or not path.is_file():
            raise SpiceError(f"osdi model {model} missing from {init}")
        lines.append(f"osdi '{path}'")
    return lines


def parse_raw(path):
    """Read an ngspice ASCII raw file into a dict of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file not written: {path}")
    text = path.read_text()

    header, marker, body = text.partition("Values:\n")
    if not marker:
        raise SpiceError(f"{path}: no Values section (binary raw file?)")
    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) < 2:
                raise SpiceError(f"{path}: bad variable line {line!r}")
            names.append(normal_name(parts[1]))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path}: complex data is not supported")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header without variable or point count") from None
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} variables listed, {count} announced")
    if points < 1:
        raise SpiceError(f"{path}: no data points")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise SpiceError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as bad:
        raise SpiceError(f"{path}: {bad}") from None
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def normal_name(name):
    """Lower-case a vector name and drop the i( ) or v( ) put around @ vectors."""
    name = name.lower()
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return match.group(1) if match else name


def run(deck_text, folder, vectors=(), timeout=600):
    """Run one deck in its own folder and return the vectors of its raw file.

    The deck must write its results with `write out.raw` in ASCII. Every name
    in `vectors` must be present, or the run fails.
    """
    if "set num_threads=1" not in deck_text:
        raise SpiceError("deck does not set num_threads=1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(osdi_lines()) + "\n")
    (folder / "deck.sp").write_text(deck_text)
    stale = folder / RAW
    if stale.exists():
        stale.unlink()

    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exit {result.returncode}\n{tail(log)}")
    bad = [line for line in log.splitlines() if FAILURES.search(line)]
    if bad:
        raise SpiceError(f"{folder}: ngspice reported\n" + "\n".join(bad[:10]))

    data = parse_raw(folder / RAW)
    missing = [name for name in vectors if normal_name(name) not in data]
    if missing:
        raise SpiceError(f"{folder}: vectors missing from {RAW}: {', '.join(missing[:5])}")
    return data


def tail(log, lines=15):
    return "\n".join(log.splitlines()[-lines:])


def run_parallel(work, jobs, workers, errors):
    """Run work(*job) for every job, one ngspice run a worker.

    Returns (done, failed): (job, result) pairs and (job, error) pairs for the errors listed.
    """
    done, failed = [], []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, *job) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                done.append((job, future.result()))
            except errors as error:
                failed.append((job, error))
    return done, failed
