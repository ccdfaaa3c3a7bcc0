"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the corners of the limits file."""

import argparse
import math
import re
import shlex
import sys
import time
from pathlib import Path

import numpy as np

from sizing import corners, spice

LENGTHS_UM = (0.13, 0.3, 0.5, 1.0, 2.0, 4.0)
DRAIN_VOLTAGES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
LINEAR_VDS = 0.05
SQUARE_CURRENT = 100e-9
WIDTH_UM = 10.0
GATE_STEP = 0.01
GATE_START = 0.02
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
COLUMNS = ("l_um", "vds", "vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w", "ft", "gm_gds", "vth")
OP_PARAMETERS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
BOLTZMANN_OVER_Q = 8.617333e-5


class TableError(ValueError):
    pass


# deck

def instance(device, l_index, vds_index):
    return f"x{device[0]}{l_index}_{vds_index}"


def op_vector(device, name, parameter):
    return f"@n.{name}.n{DEVICES[device]}[{parameter}]"


def deck(device, corner):
    cell = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [
        f"* gm/ID sweep of {cell}, corner {corner.name}",
        f".lib {spice.model_lib()} mos_{corner.process}",
        f".temp {corner.temp:g}",
        "vg g 0 0",
    ]
    for j, vds in enumerate(DRAIN_VOLTAGES):
        lines.append(f"vd{j} d{j} 0 {sign * vds:g}")
    lines.append(f"vdlin dlin 0 {sign * LINEAR_VDS:g}")
    saves = []
    for i, length in enumerate(LENGTHS_UM):
        for j in range(len(DRAIN_VOLTAGES)):
            name = instance(device, i, j)
            lines.append(f"{name} d{j} g 0 0 {cell} w={WIDTH_UM:g}u l={length:g}u ng=1")
            saves += [op_vector(device, name, parameter) for parameter in OP_PARAMETERS]

        # linear-region copy for the extrapolated threshold
        name = instance(device, i, "lin")
        lines.append(f"{name} dlin g 0 0 {cell} w={WIDTH_UM:g}u l={length:g}u ng=1")
        saves += [op_vector(device, name, parameter) for parameter in ("ids", "gm")]

    # Whole gate sweep in one dc run. The last point is pulled back a hair so
    # that rounding never drops the supply value itself.
    stop = sign * (corner.vdd + GATE_STEP / 10)
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "save " + " ".join(saves),
        f"dc vg {sign * GATE_START:g} {stop:.4f} {sign * GATE_STEP:g}",
        f"write {spice.RAW}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


# arithmetic

def derive(vgs, ids, gm, gds, cgg, width):
    """Table columns from operating-point values, all taken as magnitudes."""
    vgs, ids, gm, gds, cgg = (np.abs(np.asarray(value, dtype=float)) for value in (vgs, ids, gm, gds, cgg))
    if np.any(ids <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
        raise TableError("drain current, gds and gate capacitance must be non-zero")
    return {
        "vgs": vgs,
        "id": ids,
        "gm": gm,
        "gds": gds,
        "cgg": cgg,
        "gm_id": gm / ids,
        "id_w": ids / width,
        "ft": gm / (2 * math.pi * cgg),
        "gm_gds": gm / gds,
    }


def square_current_vth(vgs, ids, squares):
    """Gate voltage at which the drain current reaches 100 nA per square (W/L)."""
    vgs, ids = np.abs(vgs), np.abs(ids)
    if np.any(np.diff(ids) <= 0) or np.any(np.diff(vgs) <= 0):
        raise TableError("drain current must rise with the gate voltage")
    target = SQUARE_CURRENT * squares
    if not ids[0] < target < ids[-1]:
        raise TableError(f"{target:.3g} A is outside the swept current")
    return float(np.interp(np.log(target), np.log(ids), vgs))


def extrapolated_vth(vgs, ids, gm, vds):
    """Linear-extrapolated threshold: tangent at the gm peak, less VDS/2."""
    vgs, ids, gm = np.abs(vgs), np.abs(ids), np.abs(gm)
    peak = int(np.argmax(gm))
    return float(vgs[peak] - ids[peak] / gm[peak] - abs(vds) / 2)


def numeric_gm(vgs, ids):
    return np.gradient(np.abs(ids), np.abs(vgs))


def check_gm(vgs, ids, gm, where):
    """Compare the model's gm with the slope of its own drain current.

    Only moderate and strong inversion above the gm/ID peak is compared,
    because a 10 mV step is too coarse for an exact slope in deep weak
    inversion, and below the peak the current is junction leakage.
    """
    slope = numeric_gm(vgs, ids)
    gm = np.abs(gm)
    gm_id = gm / np.abs(ids)
    inside = (gm_id > 3) & (gm_id < 20)
    inside[: int(np.argmax(gm_id)) + 1] = False
    inside[-1] = False
    if not inside.any():
        raise TableError(f"{where}: no point between gm/ID 3 and 20")
    error = np.max(np.abs(slope[inside] / gm[inside] - 1))
    if error > 0.15:
        raise TableError(f"{where}: operating-point gm and d(ID)/d(VGS) differ by {error:.0%}")


def check_gm_id(gm_id, temp, where):
    limit = 1 / (BOLTZMANN_OVER_Q * (temp + 273.15))
    if np.max(gm_id) > 1.02 * limit:
        raise TableError(f"{where}: gm/ID {np.max(gm_id):.1f} above q/kT = {limit:.1f}")


def sweep(device, corner, folder):
    """Return the table rows and the extrapolated threshold at each length."""
    text, saves = deck(device, corner)
    data = spice.run(text, folder, vectors=saves + ["v(v-sweep)"])
    vgs = data["v(v-sweep)"]

    def vector(name, parameter):
        return data[spice.normal_name(op_vector(device, name, parameter))]

    rows = []
    thresholds = []
    for i, length in enumerate(LENGTHS_UM):
        name = instance(device, i, "lin")
        thresholds.append(extrapolated_vth(vgs, vector(name, "ids"), vector(name, "gm"), LINEAR_VDS))
        for j, vds in enumerate(DRAIN_VOLTAGES):
            name = instance(device, i, j)
            value = {parameter: vector(name, parameter) for parameter in OP_PARAMETERS}
            where = f"{DEVICES[device]} {corner.name} L={length:g}u VDS={vds:g}"
            gate = value["cgg"] + value["cgsol"] + value["cgdol"]
            columns = derive(vgs, value["ids"], value["gm"], value["gds"], gate, WIDTH_UM * 1e-6)
            check_gm(vgs, value["ids"], value["gm"], where)
            check_gm_id(columns["gm_id"], corner.temp, where)
            columns["l_um"] = np.full(vgs.size, length)
            columns["vds"] = np.full(vgs.size, vds)
            columns["vth"] = np.full(vgs.size, square_current_vth(vgs, value["ids"], WIDTH_UM / length))
            rows.append(np.column_stack([columns[column] for column in COLUMNS]))
    return np.vstack(rows), thresholds


# file format

def table_path(folder, device, corner_name):
    return Path(folder) / f"gmid_{device}_{corner_name}.csv"


def write(path, device, corner, rows, command):
    header = [
        f"# generated by: {command} (do not edit)",
        f"# device {DEVICES[device]}, W {WIDTH_UM:g} um, corner {corner.name}"
        f" ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), PMOS values as magnitudes",
        "# units: um, V, V, A, S, S, F, S/A, A/m (uA/um), Hz, 1, V;"
        f" cgg with overlap, vth at {SQUARE_CURRENT * 1e9:g} nA per square",
        ",".join(COLUMNS),
    ]
    body = [",".join(f"{value:.6e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(header + body) + "\n")


META = re.compile(r"# device (\S+), W ([\d.]+) um, corner (\S+) \((\w+), ([-\d.]+) V, ([-\d.]+) C\)")


class Table:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"table not found: {self.path}")
        lines = self.path.read_text().splitlines()
        if len(lines) < 5 or not lines[0].startswith("# generated by:"):
            raise TableError(f"{self.path}: not a generated table")
        meta = META.match(lines[1])
        if not meta:
            raise TableError(f"{self.path}: bad device line {lines[1]!r}")
        self.cell, width, self.corner, self.process, vdd, temp = meta.groups()
        self.width_um, self.vdd, self.temp = float(width), float(vdd), float(temp)
        if tuple(lines[3].split(",")) != COLUMNS:
            raise TableError(f"{self.path}: columns {lines[3]!r}, expected {','.join(COLUMNS)}")

        rows = []
        for number, line in enumerate(lines[4:], start=5):
            cells = line.split(",")
            if len(cells) != len(COLUMNS):
                raise TableError(f"{self.path}:{number}: {len(cells)} fields, expected {len(COLUMNS)}")
            try:
                rows.append([float(cell) for cell in cells])
            except ValueError:
                raise TableError(f"{self.path}:{number}: not a number in {line!r}") from None
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise TableError(f"{self.path}: non-finite values")
        if np.any(data[:, 1:] < 0):
            raise TableError(f"{self.path}: negative magnitudes")
        self.data = {column: data[:, index] for index, column in enumerate(COLUMNS)}

    def curve(self, length_um, vds):
        pick = np.isclose(self.data["l_um"], length_um) & np.isclose(self.data["vds"], vds)
        if pick.sum() < 3:
            raise TableError(f"{self.path}: no sweep at L = {length_um:g} um, VDS = {vds:g} V")
        order = np.argsort(self.data["vgs"][pick])
        return {column: values[pick][order] for column, values in self.data.items()}

    def above_peak(self, length_um, vds):
        """The curve from its gm/ID peak up in VGS, where gm/ID no longer folds back on leakage."""
        curve = self.curve(length_um, vds)
        start = int(np.argmax(curve["gm_id"]))
        return {column: values[start:] for column, values in curve.items()}

    def lookup(self, length_um, vds, column, by, value):
        """Interpolate `column` where `by` equals `value`, above the gm/ID peak.

        Below the peak gm/ID folds back on leakage, so only the branch from the
        peak up in VGS is used, where gm/ID falls and ID/W rises monotonically.
        The interpolation is done on logarithms, where the curves are nearly
        straight, so a 10 mV grid is fine enough.
        """
        branch = self.above_peak(length_um, vds)
        x = branch[by]
        y = branch[column]
        if x.size < 2:
            raise TableError(f"{self.path}: too few points above the gm/ID peak")
        if np.all(np.diff(x) < 0):
            x, y = x[::-1], y[::-1]
        elif not np.all(np.diff(x) > 0):
            raise TableError(f"{self.path}: {by} is not monotonic above the gm/ID peak")
        if not x[0] <= value <= x[-1]:
            raise TableError(f"{by} = {value:g} outside {x[0]:.4g} to {x[-1]:.4g}"
                             f" at L = {length_um:g} um, VDS = {vds:g} V, {self.corner}")
        if value <= 0 or np.any(y <= 0):
            raise TableError(f"{self.path}: lookup needs positive {by} and {column}")
        return float(np.exp(np.interp(np.log(value), np.log(x), np.log(y))))

    def gm_id_range(self, length_um=None, vds=None):
        """Lowest and highest gm/ID on the branches above the peak, of one curve or of all."""
        if length_um is None:
            keys = sorted(set(zip(self.data["l_um"], self.data["vds"])))
        else:
            keys = [(length_um, vds)]
        low, high = math.inf, -math.inf
        for length, drain in keys:
            branch = self.above_peak(length, drain)["gm_id"]
            low, high = min(low, branch.min()), max(high, branch.max())
        return float(low), float(high)


def load(folder, device, corner_name):
    return Table(table_path(folder, device, corner_name))


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.tables", description=__doc__)
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--corners", nargs="*", help="corner names (default: all in the limits file)")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs, at most 4")
    parser.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the corners")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")

    available = corners.load(args.limits)
    names = args.corners or list(available)
    unknown = [name for name in names if name not in available]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = "python3 -m sizing.tables " + shlex.join(argv if argv is not None else sys.argv[1:])

    def job(device, corner):
        rows, thresholds = sweep(device, corner, out / "runs" / f"{device}_{corner.name}")
        path = table_path(out, device, corner.name)
        write(path, device, corner, rows, command.strip())
        return path, thresholds

    begin = time.monotonic()
    jobs = [(device, available[name]) for name in names for device in DEVICES]
    done, failed = spice.run_parallel(job, jobs, args.jobs, (spice.SpiceError, TableError))
    for (device, corner), error in failed:
        print(f"FAILED {device} {corner.name}: {error}", file=sys.stderr)
    summary = []
    for (device, corner), (path, thresholds) in done:
        print(f"wrote {path}")
        summary += [f"{corner.name},{device},{length:g},{vth:.4f}"
                    for length, vth in zip(LENGTHS_UM, thresholds)]
    failures = len(failed)

    header = [f"# generated by: {command.strip()} (do not edit)",
              f"# linear-extrapolated threshold at |VDS| = {LINEAR_VDS * 1e3:g} mV, W {WIDTH_UM:g} um,"
              " VSB 0, magnitudes",
              "corner,device,l_um,vth"]
    (out / "vth.csv").write_text("\n".join(header + summary) + "\n")
    print(f"{len(jobs) - failures} of {len(jobs)} tables in {time.monotonic() - begin:.1f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
