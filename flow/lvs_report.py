"""Mismatch count of a run of the kit's KLayout LVS deck."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

# Cross-reference section of the database, in the short or the long form
XREF_START = re.compile(r"^(?:Z|xref)\($", re.MULTILINE)
ERROR_ENTRY = re.compile(r"\b(?:M|message)\((?:E|error)\b")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def deck_verdict(log_text):
    """True when the deck's log says the netlists match, False when it says they don't."""
    match = MATCH_LINE in log_text
    mismatch = MISMATCH_LINE in log_text
    if match == mismatch:
        raise ReportError("the deck's log has no single verdict, so the comparison did not finish")
    return match


def logged_errors(database_text):
    """Errors in the comparison log, such as the deck's missing or renamed top-level ports."""
    start = XREF_START.search(database_text)
    if start is None:
        raise ReportError("the database has no cross-reference section")
    return len(ERROR_ENTRY.findall(database_text, start.end()))


def unmatched(path, top):
    """Circuits, nets, devices, pins and subcircuits that are not a clean match."""
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise ReportError(f"{path} holds no comparison")

    match = kdb.NetlistCrossReference.Match
    count = 0
    top_paired = False
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        if layout is not None and schematic is not None and layout.name == top:
            top_paired = True
        count += pair.status() != match
        for items in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair,
                      xref.each_subcircuit_pair):
            count += sum(item.status() != match for item in items(pair))
    if not top_paired:
        raise ReportError(f"{path} does not pair the layout's {top} with a schematic circuit")
    return count


def mismatches(database, log, top):
    verdict = deck_verdict(read_text(log))
    count = unmatched(database, top) + logged_errors(read_text(database))

    # A count of zero must never stand for a failed comparison.
    if not verdict and count == 0:
        raise ReportError("the deck reports a mismatch that the database does not show")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("database", help="the deck's .lvsdb")
    parser.add_argument("--log", required=True, help="the deck's KLayout log")
    parser.add_argument("--top", required=True, help="top cell of the layout")
    args = parser.parse_args(argv)
    try:
        count = mismatches(args.database, args.log, args.top)
    except ReportError as error:
        print(f"lvs_report: {error}", file=sys.stderr)
        return 1
    print(f"lvs_mismatches = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
