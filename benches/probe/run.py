#!/usr/bin/env python3
"""Probe bench: the residue bench with the OTA core's nodes and branch currents, and their figures.

The branch currents are sums of the channel currents of the core's devices, found by what they
connect to, so the same bench reads the drawn core's extraction (one device a finger) and the
schematic (one device a branch).
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "probe"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "model"))  # first, so that "run" is the model bench

import analyse  # noqa: E402
import run as model_bench  # noqa: E402
import tail  # noqa: E402

DECK = ROOT / "benches" / "probe" / "probe.sp"
CORE = "ota_core"
INSTANCE = "xdut.xota"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CLAMP = "*clamp "  # the experiment's lines in the deck, commented out unless SIGNOFF_CLAMP is 1

# the branch of each device, from its gate and the node it shares with the named one
# (gate, node, branch); "TAIL" is the core's internal tail node
RULES = (
    ("VBP", "TAIL", "tail"),
    ("INN", "XP", "pair_xp"),
    ("INP", "XN", "pair_xn"),
    ("VBN", "XP", "sink_xp"),
    ("CMC", "XP", "sink_xp"),
    ("VBN", "XN", "sink_xn"),
    ("CMC", "XN", "sink_xn"),
    ("GXP", "OUTP", "ncas_p"),
    ("GXN", "OUTN", "ncas_n"),
    ("GYP", "OUTP", "pcas_p"),
    ("GYN", "OUTN", "pcas_n"),
    ("VBP", "YP", "load_p"),
    ("VBP", "YN", "load_n"),
)
BRANCHES = tuple(dict.fromkeys(branch for _, _, branch in RULES))


def subcircuit(text, name):
    """Lines of one subcircuit, continuations joined, with its port list first."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return lines[start:index]
    raise model_bench.BenchError(f"no subcircuit {name} in the netlist")


def branches(text):
    """{branch: [(instance, model)]} of the OTA core in a netlist's text."""
    lines = subcircuit(text, CORE)
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6:
            continue
        model = words[5].lower()
        if model in MODELS:
            drain, gate, source, _ = (word.upper() for word in words[1:5])
            devices.append((words[0], model, drain, gate, source))

    # the tail is where the input pair's sources meet
    tails = {node for _, _, drain, gate, source in devices if gate in ("INP", "INN")
             for node in (drain, source) if node not in ("XP", "XN")}
    if len(tails) != 1:
        raise model_bench.BenchError(f"{CORE}: the input pair meets at {sorted(tails) or 'no node'}")
    tail = tails.pop()

    found = {branch: [] for branch in BRANCHES}
    for instance, model, drain, gate, source in devices:
        if drain == source:
            continue  # a dummy, drain and source shorted
        ends = {"TAIL" if node == tail else node for node in (drain, source)}
        for rule_gate, node, branch in RULES:
            if gate == rule_gate and node in ends:
                found[branch].append((instance, model))
                break
        else:
            raise model_bench.BenchError(f"{CORE}: no branch for {instance} (gate {gate},"
                                         f" drain {drain}, source {source})")
    empty = [branch for branch, members in found.items() if not members]
    if empty:
        raise model_bench.BenchError(f"{CORE}: no device in {', '.join(empty)}")
    return found


def current(instance, model):
    return f"@n.{INSTANCE}.{instance.lower()}.n{model}[ids]"


def branch_lines(found):
    """The deck's saves of every device current, and the sums that it writes out."""
    names = [current(instance, model) for members in found.values() for instance, model in members]
    saves = [".save " + " ".join(names[k:k + 6]) for k in range(0, len(names), 6)]
    sums = []
    for branch, members in found.items():
        sums.append(f"let i_{branch} = 0*v(voutp)")
        sums += [f"let i_{branch} = i_{branch} + {current(*member)}" for member in members]
    sums.append("wrdata " + analyse.BRANCH_FILE + " " + " ".join(f"i_{branch}" for branch in found))
    return "\n".join(saves) + "\n", "\n".join(sums) + "\n"


def clamp():
    """The experiment's switch, 0 (off) unless a run sets SIGNOFF_CLAMP to 1."""
    text = os.environ.get("SIGNOFF_CLAMP", "0")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0, 1):
        raise model_bench.BenchError(f"SIGNOFF_CLAMP must be 0 or 1, got {text}")
    return int(value)


def parameters(header):
    """The header's .param lines. The deck includes the header ahead of its own defaults, so
    these go again at the end, where the later line wins, as signoff does for a plain deck."""
    return [line.strip() for line in Path(header).read_text().splitlines()
            if line.strip().lower().startswith(".param ")]


def deck_text(header, netlist, clamp_on=0, overrides=()):
    saves, sums = branch_lines(branches(Path(netlist).read_text()))
    replacements = [
        ("$SIGNOFF_HEADER", header),
        ("$SIGNOFF_NETLIST", netlist),
        ("* BRANCH SAVES\n", saves),
        ("* BRANCH SUMS\n", sums),
    ]
    if clamp_on:
        replacements.append(("\n" + CLAMP, "\n"))
    if overrides:
        replacements.append(("\n.end\n", "\n" + "\n".join(overrides) + "\n.end\n"))
    text = model_bench.substitute(DECK.read_text(), replacements, DECK)
    return text.replace("$ROOT", str(ROOT))


def run(text_of):
    """Runs the deck that text_of(header, netlist) gives in the run folder and analyses it."""
    folder, header, netlist = model_bench.environment()
    model_bench.prepare(folder)
    model_bench.ngspice(folder, "probe", text_of(header, netlist))
    return analyse.main([str(folder)]) or tail.main([str(folder)])


def exit_with(text_of):
    try:
        sys.exit(run(text_of))
    except (model_bench.BenchError, analyse.ProbeError, OSError) as error:
        print(f"probe: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    exit_with(lambda header, netlist: deck_text(header, netlist, clamp(), parameters(header)))
