"""CPU seconds by bench of one command, sampled from /proc (see doc/notes/ci-time.md).

Usage: python3 doc/cpu_by_bench.py [--period 0.25] [--table FILE] -- signoff run signoff/gadres.toml -j 4

The command keeps this process's output and working directory, and its exit code is passed on.
"""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
FAULT = re.compile(r"/faults/([\w.+-]+)")
ROW = re.compile(r"^(.*/spec/([\w.+-]+)/[^/]+)")
COPY = re.compile(r"^/var/tmp/signoff-[^/]+(/|$)")
REST = "rest"


class ProcError(Exception):
    pass


@dataclasses.dataclass
class Stat:
    pid: int
    ppid: int
    start: int
    own: float
    children: float


def parse_stat(text):
    """Fields of one /proc/PID/stat line, times in seconds."""
    head, bracket, tail = text.strip().rpartition(")")
    fields = tail.split()
    if not bracket or "(" not in head or len(fields) < 20:
        raise ProcError(f"garbled stat line: {text[:80]!r}")
    try:
        pid = int(head.split("(", 1)[0])
        ppid = int(fields[1])
        utime, stime, cutime, cstime = (int(field) for field in fields[11:15])
        start = int(fields[19])
    except ValueError:
        raise ProcError(f"garbled stat line: {text[:80]!r}") from None
    return Stat(pid, ppid, start, (utime + stime) / TICK, (cutime + cstime) / TICK)


def label_of(cwd, run_dir="", argv=()):
    """(label, run folder) of a process, or None when nothing marks it."""
    outs = [argv[index + 1] for index, word in enumerate(argv[:-1]) if word == "--out"]
    for path in (cwd, run_dir, *outs):
        if match := FAULT.search(path or ""):
            return f"fault {match.group(1)}", match.group(0)
    if COPY.match(cwd or ""):
        return "fault copies", ""
    for path in (cwd, run_dir):
        if match := ROW.match(path or ""):
            return match.group(2), match.group(1)
    return None


@dataclasses.dataclass
class Process:
    parent: tuple
    own: float = 0.0
    children: float = 0.0
    label: str = REST
    folder: str = ""
    marked: bool = False
    unseen: float = 0.0
    tail: float = 0.0
    alive: bool = True
    died: int = -1


class Tracker:
    """Charges the CPU time of a process tree, sample by sample, to labels.

    Time a parent gained from reaped children beyond what we last saw of them goes to the children
    that vanished in that period, or to the parent when none did (children too short to be seen).
    """

    def __init__(self, root):
        self.root = root
        self.processes = {}
        self.count = 0

    def update(self, stats, mark):
        """stats: {pid: Stat} of every process now; mark(pid): label_of(...) of a process, or None."""
        self.count += 1
        current = {stat.pid: (stat.pid, stat.start) for stat in stats.values()}
        for stat in sorted(stats.values(), key=lambda stat: stat.start):
            key = current[stat.pid]
            parent = current.get(stat.ppid)
            known = self.processes.get(key)
            if known is None:
                if stat.pid != self.root and parent not in self.processes:
                    continue
                known = self.processes[key] = Process(parent)
            known.own, known.children = stat.own, stat.children
            upper = self.processes.get(known.parent)
            found = mark(stat.pid)
            if upper is not None and upper.label.startswith("fault"):
                known.label, known.folder, known.marked = upper.label, upper.folder, True
            elif found:
                known.label, known.folder, known.marked = *found, True
            elif upper is not None and not known.marked:
                known.label, known.folder = upper.label, upper.folder

        alive = set(current.values())
        dead = {}
        for key, process in self.processes.items():
            if process.alive and key not in alive:
                process.alive, process.died = False, self.count
            if not process.alive:
                dead.setdefault(process.parent, []).append(key)

        # A child and its own children can end within one period, so a reaped child stands for
        # all we charged below it, not only for its last sample.
        below = {}

        def charged(key):
            if key not in below:
                process = self.processes[key]
                below[key] = process.own + process.unseen + process.tail + sum(map(charged, dead.get(key, ())))
            return below[key]

        for key, process in self.processes.items():
            if not process.alive:
                continue
            reaped = dead.get(key, [])
            unexplained = process.children - process.unseen - sum(map(charged, reaped))
            if unexplained <= 0:
                continue
            fresh = [self.processes[child] for child in reaped if self.processes[child].died == self.count]
            if not fresh:
                process.unseen += unexplained
                continue
            weights = [child.own + child.children for child in fresh]
            whole = sum(weights)
            for child, weight in zip(fresh, weights):
                child.tail += unexplained * (weight / whole if whole else 1 / len(fresh))

    def totals(self):
        """{label: CPU seconds}, {label: set of run folders}."""
        seconds, folders = {}, {}
        for process in self.processes.values():
            seconds[process.label] = seconds.get(process.label, 0.0) + process.own + process.unseen + process.tail
            if process.folder:
                folders.setdefault(process.label, set()).add(process.folder)
        return seconds, folders


def table(seconds, folders, total, wall, period, command):
    """Markdown table, benches by CPU time, then faults, then the rest and the total."""
    labelled = {label: value for label, value in seconds.items() if label != REST}
    benches = sorted((label for label in labelled if not label.startswith("fault")), key=lambda label: (-labelled[label], label))
    faults = sorted((label for label in labelled if label.startswith("fault")), key=lambda label: (-labelled[label], label))
    rest = total - sum(labelled.values())
    lines = [f"Command: `{command}`", "",
             f"Wall time {wall:.0f} s, CPU time {total:.0f} s, sampled every {period:g} s "
             f"(each process's share is good to about one period of its CPU time).", "",
             "| bench | CPU s | share | runs |", "|---|---:|---:|---:|"]
    for label in [*benches, *faults]:
        share = 100 * labelled[label] / total if total else 0.0
        lines.append(f"| {label} | {labelled[label]:.0f} | {share:.1f}% | {len(folders.get(label, ()))} |")
    lines.append(f"| rest | {rest:.0f} | {100 * rest / total if total else 0.0:.1f}% | |")
    lines.append(f"| total | {total:.0f} | 100% | {sum(len(folders.get(label, ())) for label in labelled)} |")
    return "\n".join(lines) + "\n"


def read_text(path):
    try:
        return Path(path).read_bytes().decode(errors="replace")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None


def snapshot(proc="/proc"):
    """Stat of every process now. Processes that end while we read are left out."""
    stats = {}
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        text = read_text(f"{entry.path}/stat")
        if text is None:
            continue
        stat = parse_stat(text)
        stats[stat.pid] = stat
    return stats


def mark(pid, proc="/proc"):
    try:
        cwd = os.readlink(f"{proc}/{pid}/cwd")
    except OSError:
        cwd = ""
    environ = read_text(f"{proc}/{pid}/environ") or ""
    run_dir = next((item[len("SIGNOFF_DIR="):] for item in environ.split("\0") if item.startswith("SIGNOFF_DIR=")), "")
    argv = (read_text(f"{proc}/{pid}/cmdline") or "").split("\0")
    return label_of(cwd, run_dir, argv)


def measure(command, period):
    started = time.monotonic()
    child = subprocess.Popen(command)
    tracker = Tracker(child.pid)
    while True:
        tracker.update(snapshot(), mark)
        # The command stays a zombie until we wait for it, so its last sample still holds its children.
        done, status, usage = os.wait4(child.pid, os.WNOHANG)
        if done:
            break
        time.sleep(period)
    child.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    return tracker, usage.ru_utime + usage.ru_stime, wall, child.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds by bench of one command")
    parser.add_argument("--period", type=float, default=0.25, help="sampling period in seconds")
    parser.add_argument("--table", type=Path, help="also write the table here")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    if not 0.05 <= args.period <= 2:
        parser.error("the period must lie between 0.05 and 2 s")

    tracker, total, wall, code = measure(command, args.period)
    seconds, folders = tracker.totals()
    text = table(seconds, folders, total, wall, args.period, " ".join(command))
    print(text, end="")
    if args.table:
        args.table.write_text(text)
    return code


if __name__ == "__main__":
    sys.exit(main())
