"""Size the OTA input pair for a settling target under both settling models."""

import argparse
import math
import sys
from dataclasses import dataclass, fields

from sizing import corners, settling, tables

DEFAULT_TABLES = "build/tables"


@dataclass(frozen=True)
class Load:
    """Load of one output, in farads.

    The split of the 0.9 pF beside the next stage and Cf is a first-cut
    allocation, to be replaced by extracted figures.
    """
    next_stage: float = 1.0e-12
    sampling: float = 1.0e-12
    feedback: float = 1.0e-12
    input_parasitic: float = 0.35e-12
    cmfb_sense: float = 0.2e-12
    switches: float = 0.35e-12
    ota_drains: float = 0.2e-12
    wiring: float = 0.15e-12

    def feedback_series(self):
        """Cf in series with Cs and the summing-node parasitics."""
        rest = self.sampling + self.input_parasitic
        return self.feedback * rest / (self.feedback + rest)

    def beta(self):
        return self.feedback / (self.sampling + self.feedback + self.input_parasitic)

    def parts(self):
        return [
            ("next stage", self.next_stage),
            ("Cf in series with Cs + Cp", self.feedback_series()),
            ("CMFB sense capacitors", self.cmfb_sense),
            ("switch channels and junctions", self.switches),
            ("OTA drains", self.ota_drains),
            ("wiring", self.wiring),
        ]

    def total(self):
        return sum(value for _, value in self.parts())


OPTIONS = {
    "next_stage": "next-stage sampling capacitance",
    "sampling": "Cs",
    "feedback": "Cf",
    "input_parasitic": "OTA input and summing-node parasitics (Cin + Cp)",
    "cmfb_sense": "CMFB sense capacitors on one output",
    "switches": "on-switch channels and junctions on one output",
    "ota_drains": "OTA drain junctions on one output",
    "wiring": "wiring on one output",
}


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m sizing.sizer", description=__doc__)
    parser.add_argument("--ts", type=float, required=True, help="read time from the bench's P2 edge, s")
    parser.add_argument("--delay", nargs=2, action="append", required=True, metavar=("SECONDS", "SOURCE"),
                        help="a fixed delay of the stage taken out of --ts, with where its figure comes from;"
                             " repeat for each delay, 0 with a reason where there is none")
    parser.add_argument("--error", type=float, required=True, help="settling error e_SS,t, relative")
    parser.add_argument("--a0-db", type=float, help="DC gain; its error 1/(A0 beta) is taken out of --error")
    parser.add_argument("--vswing", type=float, required=True, help="largest output step, V differential")
    parser.add_argument("--beta", type=float, help="feedback factor (default: from Cs, Cf and Cp)")
    parser.add_argument("--cl", type=float, help="total load per side, F (default: sum of the parts)")
    for name, text in OPTIONS.items():
        parser.add_argument("--" + name.replace("_", "-"), type=float, default=getattr(Load, name),
                            help=f"{text}, F (default {getattr(Load, name):.3g})")

    device = parser.add_argument_group("input device")
    device.add_argument("--gm-id", type=float, help="gm/ID of the input pair, S/A")
    device.add_argument("--id-w", type=float, help="current density, A/m (uA/um), read gm/ID from --tables")
    device.add_argument("--tables", help=f"folder of gm/ID tables from sizing.tables (default {DEFAULT_TABLES})")
    device.add_argument("--corner", default="ss_hot", help="corner of the tables and of VDD")
    device.add_argument("--device", default="pmos", choices=sorted(tables.DEVICES))
    device.add_argument("--l", type=float, help="input device length, um, for the table lookups")
    device.add_argument("--vds", type=float, default=0.3, help="input device |VDS|, V, with --l")
    device.add_argument("--vdd", type=float, help="supply for the power figure (default: the corner's)")
    return parser


def positive(parser, args, names):
    for name in names:
        value = getattr(args, name)
        if value is not None and not (math.isfinite(value) and value > 0):
            parser.error(f"--{name.replace('_', '-')} must be positive, got {value:g}")


def main(argv=None):
    cli = parser()
    args = cli.parse_args(argv)
    positive(cli, args, ["ts", "error", "a0_db", "vswing", "beta", "cl", "gm_id", "id_w", "l", "vds",
                         "vdd", *OPTIONS])
    if args.a0_db is not None and args.a0_db <= 0:
        cli.error("--a0-db must be positive")

    try:
        corner = corners.pick(args.corner)
    except (KeyError, FileNotFoundError, ValueError) as error:
        cli.error(str(error))
    vdd = args.vdd or corner.vdd

    if (args.gm_id is None) == (args.id_w is None):
        if args.gm_id is None:
            cli.error("missing parameter: --gm-id (or --id-w with --l)")
        cli.error("give exactly one of --gm-id and --id-w")
    if args.id_w is not None and args.l is None:
        cli.error("--id-w needs --l")

    # Every gm/ID is checked against the tables, because the settling models take any number
    # and a value past the device's weak-inversion peak gives a tail that no device can give.
    folder = args.tables or DEFAULT_TABLES
    try:
        table = tables.load(folder, args.device, corner.name)
        if args.id_w is not None:
            gm_id = table.lookup(args.l, args.vds, "gm_id", "id_w", args.id_w)
        else:
            gm_id = args.gm_id
        low, high = table.gm_id_range(args.l, args.vds if args.l is not None else None)
        if not low <= gm_id <= high:
            where = f"L = {args.l:g} um, |VDS| = {args.vds:g} V" if args.l is not None else "any L and VDS"
            cli.error(f"--gm-id {gm_id:g} S/A is outside the tables: {args.device} at {corner.name}"
                      f" reaches {low:.3g} to {high:.3g} S/A ({where}, {table.path})")
        if args.l is not None:
            density = args.id_w or table.lookup(args.l, args.vds, "id_w", "gm_id", gm_id)
            ft = table.lookup(args.l, args.vds, "ft", "gm_id", gm_id)
    except tables.TableError as error:
        hint = "" if args.tables else " (run make tables, or give --tables)"
        cli.error(f"{error}{hint}")

    load = Load(**{field.name: getattr(args, field.name) for field in fields(Load)})
    beta = args.beta or load.beta()
    cl = args.cl or load.total()
    a0 = 10 ** (args.a0_db / 20) if args.a0_db is not None else None
    try:
        ts = settling.time_left(args.ts, args.delay)
        n, veff, results = settling.size(ts, args.error, beta, cl, args.vswing, gm_id, a0)
    except settling.SettlingError as error:
        cli.error(str(error))

    lines = ["Load per side"]
    lines += [f"  {name:<32} {value * 1e12:6.3f} pF" for name, value in load.parts()]
    lines.append(f"  {'sum of parts':<32} {load.total() * 1e12:6.3f} pF")
    lines.append(f"  {'CL used':<32} {cl * 1e12:6.3f} pF" + ("  (given)" if args.cl else ""))
    lines.append("")
    lines.append("Target")
    lines.append(f"  read {args.ts * 1e9:.2f} ns after P2")
    lines += [f"  less {float(value) * 1e9:.3f} ns: {source}" for value, source in args.delay]
    lines.append(f"  ts {ts * 1e9:.2f} ns, error {args.error:.3g}"
                 + (f", A0 {args.a0_db:g} dB" if a0 else ", A0 not given"))
    lines.append(f"  beta {beta:.4f}" + ("  (given)" if args.beta else f"  (Cf/(Cs+Cf+Cp))"))
    lines.append(f"  n = ln(1/e_SS) {n:.3f}, step {args.vswing:.3f} V, Veff/beta {veff / beta:.3f} V")
    lines.append(f"  gm/ID {gm_id:.2f} S/A, Veff = 2/(gm/ID) {veff * 1e3:.1f} mV")
    if args.l is not None:
        lines.append(f"  {table.cell} L {args.l:g} um, |VDS| {args.vds:g} V at {corner.name}:"
                     f" ID/W {density:.3f} uA/um, fT {ft / 1e9:.2f} GHz")
    lines.append("")

    header = f"  {'model':<13}{'GBW rad/s':>11}{'GBW MHz':>9}{'gm mS':>8}{'tail uA':>9}" \
             f"{'SR V/us':>9}{'t_LS ns':>9}{'t_SS ns':>9}{'P mW':>7}"
    lines += ["Input pair", header]
    for result in results.values():
        lines.append(f"  {result.model:<13}{result.gbw:>11.3e}{result.gbw_hz / 1e6:>9.1f}{result.gm * 1e3:>8.3f}"
                     f"{result.tail * 1e6:>9.1f}{result.slew_rate / 1e6:>9.1f}{result.slewing_time * 1e9:>9.2f}"
                     f"{result.small_signal_time * 1e9:>9.2f}"
                     f"{settling.power(vdd, result.tail) * 1e3:>7.3f}")
    revised, conventional = results["revised"], results["conventional"]
    lines.append(f"  difference {conventional.gbw - revised.gbw:.4e} rad/s, 1/(beta ts) {1 / (beta * ts):.4e} rad/s")
    lines.append(f"  revised tail is {1 - revised.tail / conventional.tail:.1%} below the conventional one")
    if args.l is not None:
        for result in results.values():
            width = result.tail / 2 / density
            gate = result.gm / (2 * math.pi * ft)
            lines.append(f"  {result.model} input device W {width * 1e6:.1f} um, Cgg {gate * 1e12:.3f} pF each")
    lines.append(f"  power is VDD {vdd:g} V ({corner.name}) times twice the tail (folded cascode), OTA core only")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
