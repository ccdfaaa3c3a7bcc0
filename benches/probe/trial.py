"""Probe bench with an experiment on the amplify phase that is no part of the stage."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "probe"))

import analyse  # noqa: E402
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("probe_bench", ROOT / "benches" / "probe" / "run.py")
probe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(probe)
model_bench = probe.model_bench

# Each switch gets 100 mS beside it, scaled by its enable (VDD for the next stage's top-plate
# switch, which is always on), so the shunt follows the switch without a step in the deck.
SHUNTS = {
    1: [("xdut.xsampler.bsp", "vrefp", "v(xdut.eh)"), ("xdut.xsampler.bsn", "vrefn", "v(xdut.eh)"),
        ("xdut.xsampler.bsp", "vcmpin", "v(xdut.ez)"), ("xdut.xsampler.bsn", "vcmpin", "v(xdut.ez)"),
        ("xdut.xsampler.bsp", "vrefn", "v(xdut.el)"), ("xdut.xsampler.bsn", "vrefp", "v(xdut.el)")],
    2: [("xdut.xsampler.bfp", "voutp", "v(xdut.ph2)"), ("xdut.xsampler.bfn", "voutn", "v(xdut.ph2)")],
    4: [("xnext.bsp", "voutp", "v(samp)"), ("xnext.bfp", "voutp", "v(samp)"),
        ("xnext.bsn", "voutn", "v(samp)"), ("xnext.bfn", "voutn", "v(samp)")],
    8: [("xnext.topp", "vcmi2", "v(vdd)"), ("xnext.topn", "vcmi2", "v(vdd)")],
}
SIEMENS = 0.1

# held from 3 ns before the probed conversion's P2
HELD = ("vx", "vy", "vbn", "vbp", "vbb", "vcmi", "vcmref")
HOLD_BEFORE_NS = 3

# an ideal common-mode loop beside the CMFB
CM_SIEMENS = 0.01


def shunt_lines(mask):
    lines = []
    for bit, members in SHUNTS.items():
        if mask & bit:
            for k, (a, b, gate) in enumerate(members):
                lines.append(f"BSHUNT{bit}_{k} {a} {b} i = {SIEMENS} * max(0, {gate}) / {{vdd}}"
                             f" * (v({a}) - v({b}))")
    return lines


def hold_lines(cycle):
    """Track each bias line on a capacitor until the hold time, then pin the line to it."""
    when = f"{{{cycle}*per + half - {HOLD_BEFORE_NS}e-9}}"
    lines = []
    for name in HELD:
        node = f"xdut.{name}"
        lines += [f"BTRACK{name} track{name} 0 i = (time < {when} ? 1e-3 : 0) * (v(track{name}) - v({node}))",
                  f"CTRACK{name} track{name} 0 1p",
                  f"EHELD{name} held{name} 0 track{name} 0 1",
                  f"BHOLD{name} {node} held{name} i = (time > {when} ? 1 : 0) * (v({node}) - v(held{name}))"]
    return lines


def cm_lines():
    error = "(v(vcmpin) - (v(voutp) + v(voutn))/2)"
    return [f"BCMP 0 voutp i = {CM_SIEMENS} * {error}", f"BCMN 0 voutn i = {CM_SIEMENS} * {error}"]


def setting(name, top):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "0")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or value != int(value) or not 0 <= value <= top:
        raise model_bench.BenchError(f"SIGNOFF_{name.upper()} must be 0 to {top}, got {text}")
    return int(value)


def experiment_lines(mask, hold, cmideal, cycle=analyse.CYCLE):
    lines = shunt_lines(mask) + (hold_lines(cycle) if hold else []) + (cm_lines() if cmideal else [])
    if not lines:
        return ""
    return "* experiment, no part of the stage\n" + "\n".join(lines) + "\n"


def deck_text(header, netlist, mask, hold, cmideal):
    text = probe.deck_text(header, netlist, probe.clamp(), probe.parameters(header))
    lines = experiment_lines(mask, hold, cmideal)
    return model_bench.substitute(text, [("\n.control\n", "\n" + lines + "\n.control\n")], probe.DECK)


if __name__ == "__main__":
    probe.exit_with(lambda header, netlist: deck_text(
        header, netlist, setting("shunt", 15), setting("hold", 1), setting("cmideal", 1)))
