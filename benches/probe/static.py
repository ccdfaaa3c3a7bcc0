#!/usr/bin/env python3
"""The loop bench's circuit held in P2 at one sub-DAC code: its loops, transconductance and a small step."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "probe"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "model"))  # first, so that "run" is the model bench

import run as model_bench  # noqa: E402
import tail  # noqa: E402
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("probe_bench", ROOT / "benches" / "probe" / "run.py")
probe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(probe)

LOOP = ROOT / "benches" / "loop.sp"
STEP_FILE = "step_wave.txt"

# sub-DAC enables (EH, EZ, EL) for D = +1, 0, -1. D = +1 puts the outputs at VCM -+ 0.2 V
# (a -0.4 V residue), D = -1 at VCM +- 0.2 V.
ENABLES = {1: (1, 0, 0), 0: (0, 1, 0), -1: (0, 0, 1)}

# switches held on in P2, each shunted by 10 ohm when its bit is set
SHUNT_GROUPS = {1: "dac", 2: "feedback", 4: "next", 8: "nexttop"}
SHUNT_OHMS = 10

KICK_AMPS = 10e-6
KICK_START_NS = 2
KICK_NS = 1
STEP_STOP_NS = 40


def number_setting(name, default, allowed):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or value != int(value) or int(value) not in allowed:
        raise model_bench.BenchError(f"SIGNOFF_{name.upper()} must be one of {sorted(allowed)}, got {text}")
    return int(value)


def dac_code():
    return number_setting("dac", 0, ENABLES)


def shunt_mask():
    return number_setting("shunt", 0, range(16))


def shunt_pairs(mask, dac):
    """Node pairs of the switches that the mask shunts, in the loop bench's names."""
    level_p = {1: "vrefp", 0: "vcm", -1: "vrefn"}[dac]
    level_n = {1: "vrefn", 0: "vcm", -1: "vrefp"}[dac]
    groups = {
        "dac": [("xsampler.bsp", level_p), ("xsampler.bsn", level_n)],
        "feedback": [("xsampler.bfp", "outp"), ("xsampler.bfn", "outn")],
        "next": [("xnext.bsp", "outp"), ("xnext.bfp", "outp"), ("xnext.bsn", "outn"), ("xnext.bfn", "outn")],
        "nexttop": [("xnext.topp", "vcmi2"), ("xnext.topn", "vcmi2")],
    }
    return [pair for bit, name in SHUNT_GROUPS.items() if mask & bit for pair in groups[name]]


def replace_line(text, pattern, line):
    text, count = re.subn(pattern, line, text, count=1, flags=re.M)
    if count != 1:
        raise model_bench.BenchError(f"{LOOP}: no line matches {pattern}")
    return text


def circuit(header, netlist, dac, mask):
    """benches/loop.sp up to its control block, with our cells, code and shunts."""
    text = LOOP.read_text()
    if "\n.control\n" not in text:
        raise model_bench.BenchError(f"{LOOP}: no control block")
    text = text.split("\n.control\n")[0] + "\n"
    includes = [line for line in text.splitlines() if line.startswith(".include design/")]
    if not includes:
        raise model_bench.BenchError(f"{LOOP}: no design includes")
    text = text.replace(includes[0] + "\n", f".include {header}\n.include {netlist}\n", 1)
    for line in includes[1:]:
        text = text.replace(line + "\n", "", 1)
    text = model_bench.substitute(
        text, [(".include benches/nextstage.spice\n", f".include {ROOT}/benches/nextstage.spice\n"),
               (".include $ROOT/design/wiring.spice\n", f".include {ROOT}/design/wiring.spice\n")], LOOP)

    for name, on in zip(("eh", "ez", "el"), ENABLES[dac]):
        text = replace_line(text, rf"^V{name} {name} 0 .*$", f"V{name} {name} 0 {{{on}*vdd}}")
        text = replace_line(text, rf"^V{name}b {name}b 0 .*$", f"V{name}b {name}b 0 {{{1 - on}*vdd}}")

    pairs = shunt_pairs(mask, dac)
    if pairs:
        text += "\n* switch shunts, an experiment\n"
        text += "".join(f"Rshunt{k} {a} {b} {SHUNT_OHMS}\n" for k, (a, b) in enumerate(pairs))
    return text


# devices of each switch that is on in P2 at code D, beside each other
SWITCHES = {
    "dac_p": {1: ("xsampler.xmdhp.nsg13_lv_pmos",),
              0: ("xsampler.xmdzpn.nsg13_lv_nmos", "xsampler.xmdzpp.nsg13_lv_pmos"),
              -1: ("xsampler.xmdlp.nsg13_lv_nmos",)},
    "dac_n": {1: ("xsampler.xmdhn.nsg13_lv_nmos",),
              0: ("xsampler.xmdznn.nsg13_lv_nmos", "xsampler.xmdznp.nsg13_lv_pmos"),
              -1: ("xsampler.xmdln.nsg13_lv_pmos",)},
    "feedback_p": ("xsampler.xmfpn.nsg13_lv_nmos", "xsampler.xmfpp.nsg13_lv_pmos"),
    "feedback_n": ("xsampler.xmfnn.nsg13_lv_nmos", "xsampler.xmfnp.nsg13_lv_pmos"),
    "next_p": ("xnext.xmspn.nsg13_lv_nmos", "xnext.xmspp.nsg13_lv_pmos"),
    "next_n": ("xnext.xmsnn.nsg13_lv_nmos", "xnext.xmsnp.nsg13_lv_pmos"),
    "next_top": ("xnext.xmtp.nsg13_lv_nmos",),
}


def switch_lines(dac):
    """Control lines that print the on-resistance of each switch of the amplify phase."""
    lines = []
    for name, devices in SWITCHES.items():
        if isinstance(devices, dict):
            devices = devices[dac]
        conductance = " + ".join(f"@n.{device}[gds]" for device in devices)
        lines += [f"let r_{name}_ohm = 1/({conductance})", f'echo "r_{name}_ohm = $&r_{name}_ohm"']
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, dac, mask):
    """The loop bench as it is, with its crossovers and the output levels printed too."""
    source = LOOP.read_text()
    control = "\n.control\n" + source.split("\n.control\n", 1)[1]
    control = model_bench.substitute(control, [
        ("\nsave topp topn ", "\nsave outp outn topp topn "),
        ("\n* differential loop, P2\n",
         "\nop\nlet output_diff_v = v(outp) - v(outn)\necho \"output_diff_v = $&output_diff_v\"\n"
         + switch_lines(dac) + "\n* differential loop, P2\n"),
    ], LOOP)
    names = {"diff_crossover_hz": "ac2", "boost_xp_crossover_hz": "ac4", "boost_xn_crossover_hz": "ac6",
             "boost_yp_crossover_hz": "ac8", "boost_yn_crossover_hz": "ac10", "cm_p2_crossover_hz": "ac12"}
    # meas has printed each crossing in Hz already, so ours go out in MHz under their own names
    echoes = ""
    for name, plot in names.items():
        mhz = name[:-3] + "_mhz"
        echoes += f"let {mhz} = {plot}.{name}/1e6\necho \"{mhz} = $&{mhz}\"\n"
    control = control.replace("\n.endc\n", "\n" + echoes + ".endc\n", 1)
    # the shunted switches are open in P1
    opens = "".join(f"alter rshunt{k} = 1e12\n" for k in range(len(shunt_pairs(mask, dac))))
    marker = "\n* common-mode loop, P1\n"
    control = model_bench.substitute(control, [(marker, marker + opens)], LOOP)
    lines = control.rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise model_bench.BenchError(f"{LOOP}: no .end after the control block")
    lines = lines[:-1] + probe.parameters(header) + [".end"]
    return circuit(header, netlist, dac, mask) + "\n".join(lines) + "\n"


def gm_deck(header, netlist, dac, mask):
    """Output current into AC-shorted outputs over the input difference: the folding-node corner."""
    text = circuit(header, netlist, dac, mask)
    text = model_bench.substitute(text, [
        ("\nXota gn gp outp outn ", "\nXota gn gp outpo outno "),
    ], LOOP)
    text += """
* output current sense, outputs shorted at AC
Vsensep outpo outp 0
Vsensen outno outn 0
Cshortp outp 0 1
Cshortn outn 0 1

.control
set num_threads=1
save gp gn vsensep#branch vsensen#branch
alter vdiffp acmag = 1
alter vdiffn acmag = 1
ac dec 40 10k 10g
let gm = (i(vsensen) - i(vsensep))/2/(v(gp) - v(gn))
let gmmag = mag(gm)
let gmrel = gmmag/gmmag[0]
let gm_ms = 1e3*gmmag[0]
let gm_corner_hz = 0
meas ac gm_corner_hz when gmrel=0.70711 fall=1
let gm_corner_mhz = gm_corner_hz/1e6
echo "gm_ms = $&gm_ms"
echo "gm_corner_mhz = $&gm_corner_mhz"
.endc
"""
    return text + "\n".join(probe.parameters(header)) + "\n.end\n"


def step_deck(header, netlist, dac, mask):
    """A small differential charge into the summing nodes, and the output after it."""
    start, stop = KICK_START_NS, KICK_START_NS + KICK_NS
    text = circuit(header, netlist, dac, mask)
    text += f"""
* 10 fC a side into the summing nodes over 1 ns
Ikickp 0 gp pwl(0 0 {start}n 0 {start + 0.05}n {KICK_AMPS} {stop}n {KICK_AMPS} {stop + 0.05}n 0)
Ikickn 0 gn pwl(0 0 {start}n 0 {start + 0.05}n {-KICK_AMPS} {stop}n {-KICK_AMPS} {stop + 0.05}n 0)

.control
set num_threads=1
save outp outn
tran 10p {STEP_STOP_NS}n 0 0.05n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata {STEP_FILE} vout
.endc
"""
    return text + "\n".join(probe.parameters(header)) + "\n.end\n"


FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def log_figures(path, names):
    """Values of the named figures in an ngspice log, each present exactly once."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise model_bench.BenchError(f"{path}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise model_bench.BenchError(f"{path}: no {', '.join(missing)}")
    return found


LOOP_FIGURES = ("output_diff_v", *(f"r_{name}_ohm" for name in SWITCHES), "pm_deg", "cm_pm_deg",
                "boost_pm_deg", "diff_crossover_mhz", "boost_xp_crossover_mhz", "boost_xn_crossover_mhz",
                "boost_yp_crossover_mhz", "boost_yn_crossover_mhz", "cm_p2_crossover_mhz")


def loop_figures(folder, header, netlist, dac, mask):
    log = model_bench.ngspice(folder, "loop", loop_deck(header, netlist, dac, mask))
    found = log_figures(log, LOOP_FIGURES)
    log = model_bench.ngspice(folder, "gm", gm_deck(header, netlist, dac, mask))
    found.update(log_figures(log, ("gm_ms", "gm_corner_mhz")))
    if found["gm_corner_mhz"] <= 0 or found["diff_crossover_mhz"] <= 0:
        raise model_bench.BenchError("a crossing was not found")
    return found


def step_figures(folder, header, netlist, dac, mask, tamp_ns):
    model_bench.ngspice(folder, "step", step_deck(header, netlist, dac, mask))
    table = np.loadtxt(folder / STEP_FILE, skiprows=1, ndmin=2)
    if table.shape[1] != 2:
        raise model_bench.BenchError(f"{folder / STEP_FILE}: expected time and vout")
    times = (table[:, 0] * 1e9) - KICK_START_NS
    tau, final, amplitude = tail.tail_fit(times, table[:, 1], tail.FIT_FROM_NS, tamp_ns)
    return {"step_tau_ns": tau, "step_final_mv": 1e3 * final,
            "step_error_6ns_mv": 1e3 * (np.interp(tail.FIT_FROM_NS, times, table[:, 1]) - final)}


def main(argv):
    if len(argv) != 1 or argv[0] not in ("loop", "step"):
        raise model_bench.BenchError("usage: static.py loop|step")
    folder, header, netlist = model_bench.environment()
    model_bench.prepare(folder)
    dac, mask = dac_code(), shunt_mask()
    if argv[0] == "loop":
        result = loop_figures(folder, header, netlist, dac, mask)
    else:
        tamp = float(os.environ.get("SIGNOFF_TAMP", "13.3e-9")) * 1e9
        result = step_figures(folder, header, netlist, dac, mask, tamp)
    model_bench.print_figures(result)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (model_bench.BenchError, tail.TailError, OSError, ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        sys.exit(1)
