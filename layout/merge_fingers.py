"""Merges the fingers of each MOS device in Magic's extracted netlist back into one instance.

Magic extracts every gate finger as a device of its own, so a switch drawn with 30 fingers is
simulated as 30 devices. Fingers that share all four terminals, their length and their width are
one device of the schematic, and the kit's model takes them as one instance with ng fingers: its
w is the sum, and its as, ad, ps and pd are the sums of the fingers' own, which the model then
uses as given (the kit's MOS subcircuit skips its own ng adjustment when as is set). Fingers that
face the other way have their source and drain areas swapped before the sums.

A device with every terminal on one net (a dummy finger, a dummy capacitor unit or resistor
segment with its ends tied) carries no current and no charge, and is dropped. Other capacitors and
resistors and the wiring capacitances pass through unchanged, so each cap_cmim unit stays its own
device.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """The netlist can't be read."""


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"can't read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined(lines):
    """The netlist's lines with continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(lines):
    """Returns the netlist with MOS fingers merged, and a count of (fingers read, devices written)."""
    out, groups, fingers, scope = [], {}, 0, None
    for line in joined(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope = words[1]
        if not words or words[0][0] not in "xX":
            out.append(line)
            continue
        model_at = max((i for i, word in enumerate(words) if "=" not in word), default=0)
        if model_at < 2:
            raise NetlistError(f"can't read the instance {line!r}")
        if not MOS.match(words[model_at]):
            if len(set(words[1:model_at])) > 1:
                out.append(line)
            continue
        if model_at != 5:
            raise NetlistError(f"{words[0]}: a MOS device needs four terminals")
        name, drain, gate, source, bulk, model = words[:6]
        parameters = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"{name}: can't read {word!r}")
            key, text = word.split("=", 1)
            parameters[key.lower()] = text
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                raise NetlistError(f"{name}: no {key}")
        if "m" in parameters or "ng" in parameters:
            raise NetlistError(f"{name}: already has m or ng, which this merge does not expect")
        fingers += 1
        if drain == gate == source == bulk:
            continue
        # the pair's orientation is that of its first finger; fingers merge only within one subcircuit
        width = round(value(parameters["w"]) * 1e9)
        key = (scope, model, gate, bulk, frozenset((drain, source)), parameters["l"], width)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{field: 0.0 for field in SUMMED}, "rest": {
                               k: v for k, v in parameters.items() if k not in SUMMED}}
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += 1
        group["w"] += value(parameters["w"])
        group["ad"] += value(parameters["as" if flipped else "ad"])
        group["as"] += value(parameters["ad" if flipped else "as"])
        group["pd"] += value(parameters["ps" if flipped else "pd"])
        group["ps"] += value(parameters["pd" if flipped else "ps"])
    text = []
    for entry in out:
        if isinstance(entry, str):
            text.append(entry)
            continue
        model, gate, bulk = entry[1], entry[2], entry[3]
        group = groups[entry]
        rest = " ".join(f"{k}={v}" for k, v in group["rest"].items())
        text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                    f"w={group['w'] * 1e6:.6g}u {rest} ng={group['count']} "
                    f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                    f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u")
    return text, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's netlist, as `signoff extract` writes it")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(args.netlist.read_text().splitlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 2
    if fingers == 0:
        print(f"merge_fingers: {args.netlist} has no MOS device", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* written by layout/merge_fingers.py from {args.netlist}: {fingers} fingers as "
                        f"{devices} devices\n" + "\n".join(text) + "\n")
    print(f"wrote {args.out}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
