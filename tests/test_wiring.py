import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("ota_core", "ota_boost", "cmfb", "bias", "sampler", "subadc", "logic")
WIRING = ROOT / "design" / "wiring.spice"
STAGE = ROOT / "design" / "gadres.spice"
DECKS = sorted(path for path in (ROOT / "benches").rglob("*") if path.suffix in (".sp", ".spice"))
GROUND = ("0", "gnd")


class Scope:
    """The elements of one level of a netlist: the top level, or the body of one subcircuit."""

    def __init__(self, name):
        self.name = name
        self.instances = []
        self.sources = []


def statements(text):
    """Netlist lines in lower case, continuations joined, less the title, comments and .control."""
    lines, control = [], False
    for raw in text.lower().splitlines()[1:]:
        line = re.sub(r"\s+(;|\$\s).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scopes(text):
    top, found, current = Scope(""), {}, None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            current = found[words[1]] = Scope(words[1])
            current.ports = [word for word in words[2:] if "=" not in word and word != "params:"]
        elif words[0] == ".ends":
            current = None
        elif words[0][0] in "xv":
            scope = current or top
            plain = [word for word in words if "=" not in word and word != "params:"]
            if words[0][0] == "x":
                scope.instances.append((words[0], plain[-1], plain[1:-1]))
            else:
                scope.sources.append((words[0], words[1], words[2], words[3:]))
    return top, found


def ports(cell, path=None):
    path = path or ROOT / "design" / f"{cell}.spice"
    return scopes(path.read_text())[1][cell].ports


def wiring_parts():
    return {name: scope.ports for name, scope in scopes(WIRING.read_text())[1].items()}


def zero_volt(words):
    """A source that is a plain probe in a wire: 0 V at DC, whatever it adds at AC or in a pulse."""
    return bool(words) and (words[0] == "0" or words[:2] == ["dc", "0"])


def connections(scope):
    """Each instance's nets, port by port, with nets that a zero-volt source joins taken as one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for _, plus, minus, words in scope.sources:
        if zero_volt(words) and plus not in GROUND and minus not in GROUND:
            parent[root(plus)] = root(minus)
    held = {root(plus if minus in GROUND else minus) for _, plus, minus, _ in scope.sources
            if (plus in GROUND) != (minus in GROUND)}
    return root, held


def covered():
    """For each wiring port, the block ports on the stage net of the same name."""
    _, found = scopes(STAGE.read_text())
    stage = found["gadres"]
    on_net = {}
    for name, cell, nets in stage.instances:
        if cell in BLOCKS:
            for port, net in zip(ports(cell), nets):
                on_net.setdefault(net, set()).add((cell, port))
    return {(part, port): on_net.get(port, set())
            for part, part_ports in wiring_parts().items() for port in part_ports if port != "vss"}


def problems(text, label):
    """Where the netlist joins two blocks on a net that the wiring cell covers, with no wiring on it."""
    parts, cover, found = wiring_parts(), covered(), []
    top, subcircuits = scopes(text)
    for scope in [top, *subcircuits.values()]:
        root, held = connections(scope)
        blocks = [(name, cell, nets) for name, cell, nets in scope.instances if cell in BLOCKS]
        wires = [(name, cell, nets) for name, cell, nets in scope.instances if cell in parts]
        for name, cell, nets in blocks:
            if len(nets) != len(ports(cell)):
                found.append(f"{label}: {name} has {len(nets)} nets for the {len(ports(cell))} ports of {cell}")
        for name, cell, nets in wires:
            if len(nets) != len(parts[cell]):
                found.append(f"{label}: {name} has {len(nets)} nets for the {len(parts[cell])} ports of {cell}")
        if blocks and wires and not re.search(r"(?im)^\.include\s+\S*wiring\.spice\b", text):
            found.append(f"{label}: instantiates the wiring cell without including design/wiring.spice")
        for (part, port), block_ports in cover.items():
            joined = {}
            for name, cell, nets in blocks:
                for block_port, net in zip(ports(cell), nets):
                    if (cell, block_port) in block_ports:
                        joined.setdefault(root(net), set()).add(name)
            loaded = {root(nets[parts[part].index(port)]) for _, cell, nets in wires if cell == part}
            for net, names in joined.items():
                if len(names) > 1 and net not in held and net not in GROUND and net not in loaded:
                    found.append(f"{label}: {net} joins {', '.join(sorted(names))} with no {part} on it ({port})")
    return found


def relative(path):
    return str(path.relative_to(ROOT))


# the wiring cell itself
def test_every_wiring_port_names_a_net_between_blocks():
    assert wiring_parts()
    for (part, port), block_ports in covered().items():
        assert len(block_ports) > 1, f"{part} port {port} is no net between blocks in gadres.spice"


def test_wiring_holds_only_wire_loads():
    for name, scope in scopes(WIRING.read_text())[1].items():
        assert scope.instances, name
        for instance, cell, nets in scope.instances:
            assert cell == "cparasitic" and nets[1] == "vss", f"{name}: {instance}"


def test_stage_includes_the_wiring_cell():
    assert re.search(r"(?m)^\.include wiring\.spice$", STAGE.read_text())


# the decks as they are
@pytest.mark.parametrize("path", [STAGE, *DECKS], ids=relative)
def test_deck_joins_blocks_with_their_wiring(path):
    assert problems(path.read_text(), relative(path)) == []


def test_the_decks_that_join_blocks_are_read():
    joined = [relative(path) for path in DECKS if any(cell in BLOCKS for _, cell, _ in scopes(path.read_text())[0].instances)]
    for name in ("benches/loop.sp", "benches/noise.sp", "benches/ota_ac.sp", "benches/model/clock.sp",
                 "benches/model/loop.sp", "benches/model/noise.sp", "benches/model/ota.sp"):
        assert name in joined


# cases that must fail
def wired(path):
    text = path.read_text()
    parts = wiring_parts()
    return [line for line in text.splitlines()
            if re.match(r"(?i)x\S+\s", line) and line.split()[-1].lower() in parts]


# Decks with one block and capacitors standing in for its neighbour. No rule finds their wiring,
# so each is checked by name.
STAND_INS = {"benches/tracking.sp": "wire_summing"}
WIRED = [(path, line) for path in [STAGE, *DECKS] for line in wired(path) if relative(path) not in STAND_INS]


@pytest.mark.parametrize("path, line", WIRED, ids=[f"{relative(path)}:{line.split()[0]}" for path, line in WIRED])
def test_deck_without_a_wiring_instance_fails(path, line):
    text = path.read_text().replace(line + "\n", "", 1)
    assert problems(text, relative(path))


@pytest.mark.parametrize("name", STAND_INS)
def test_stand_in_deck_keeps_its_wiring(name):
    assert any(line.split()[-1].lower() == STAND_INS[name] for line in wired(ROOT / name))


def test_wiring_on_the_wrong_net_fails():
    text = STAGE.read_text().replace("XWSUM TOPP TOPN VSS", "XWSUM TOPP VCMI VSS")
    assert any("topn" in problem for problem in problems(text, "gadres"))


def test_wiring_without_its_include_fails():
    text = (ROOT / "benches" / "loop.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if "wiring.spice" not in line)
    assert any("without including" in problem for problem in problems(text, "loop"))


def test_probe_source_in_the_summing_node_is_seen_through():
    deck = """* two blocks joined through a loop probe
Xs vinp vinn topp topn outp outn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ ph1 ph1b eh ehb ez ezb el elb vdd 0 sampler
Xo gn gp outp outn cmc xp xn yp yn gxp gxn gyp gyn vbp vbn vdd 0 ota_core
Vdiffp gp topp dc 0 ac 0
Vdiffn gn topn dc 0 ac 0 180
.end
"""
    found = problems(deck, "probe")
    assert any("topp" in problem or "gp" in problem for problem in found)
    assert any("outp" in problem for problem in found)


def test_net_held_by_an_ideal_source_needs_no_wiring():
    deck = """* two blocks on a clock that a source holds
Xs vinp vinn topp topn outp outn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ ph1 ph1b eh ehb ez ezb el elb vdd 0 sampler
Xc outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
Vph1 ph1 0 0
Vph1b ph1b 0 1.2
Vph2 ph2 0 1.2
Vph2b ph2b 0 0
Voutp outp 0 0.6
Voutn outn 0 0.6
.end
"""
    assert problems(deck, "held") == []
