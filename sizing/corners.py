"""Corners of the locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gadres.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"limits file not found: {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)

    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]),
                            float(entry["vdd"]), float(entry["temp"]), str(entry.get("cap", "typ")))
        except KeyError as missing:
            raise ValueError(f"{path}: corner without {missing}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise ValueError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        corners[corner.name] = corner
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return corners


def pick(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise KeyError(f"unknown corner {name!r}, expected one of {', '.join(corners)}")
    return corners[name]
