"""Lookups in the gm/ID tables written by bioisolink.sweep."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sweep import COLUMNS, CORNERS, DEVICES, table_name

DEFAULT_FOLDER = Path(__file__).resolve().parents[1] / "build" / "gmid"

LENGTH_TOLERANCE = 1e-4
VDS_TOLERANCE = 1e-3


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One bias point, with the units of the table columns."""

    vgs: float
    id_w: float
    gm_id: float
    gm_gds: float
    ft: float
    vth: float
    vdsat: float
    gmb_gm: float
    cgg_w: float


FIELDS = ("vgs", "id_w", "gm_id", "gm_gds", "ft", "vth", "vdsat", "gmb_gm", "cgg_w")


def read_table(path, device=None, corner=None):
    """Read one table and check every line of it."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"gm/ID table {path} not found, run python3 -m bioisolink.sweep --out {path.parent}")

    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise TableError(f"{path}:1: header must be {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: field that is not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: non-finite value in {line!r}")
        rows.append(values)
    if not rows:
        raise TableError(f"{path}: no data rows")

    data = np.array(rows)
    columns = {name: data[:, position] for position, name in enumerate(COLUMNS)}
    for name in ("l", "vgs", "id_w", "gm_id", "ft", "cgg_w"):
        if np.any(columns[name] < 0):
            raise TableError(f"{path}: negative {name}")
    return Table(columns, str(path), device, corner)


def load(device, corner, folder=None):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    folder = Path(folder) if folder is not None else DEFAULT_FOLDER
    return read_table(folder / f"{table_name(device, corner)}.csv", device, corner)


def steady_tail(values):
    """Index where the strictly rising run that ends the array starts, or None."""
    rising = np.diff(values) > 0
    start = len(rising)
    while start > 0 and rising[start - 1]:
        start -= 1
    return None if start == len(rising) else start


class Table:
    def __init__(self, columns, source, device=None, corner=None):
        self.source = source
        self.device = device
        self.corner = corner
        self.curves = {}
        keys = sorted(set(zip(columns["l"], columns["vds"])))
        for length, vds in keys:
            select = (columns["l"] == length) & (columns["vds"] == vds)
            order = np.argsort(columns["vgs"][select])
            curve = {name: columns[name][select][order] for name in FIELDS}
            if len(curve["vgs"]) < 3 or np.any(np.diff(curve["vgs"]) <= 0):
                raise TableError(f"{source}: L = {length:g} um, VDS = {vds:g} V needs three or more distinct vgs values")
            self.curves[(length, vds)] = curve

    def lengths(self):
        return sorted({length for length, _ in self.curves})

    def drain_voltages(self):
        return sorted({vds for _, vds in self.curves})

    def _vds(self, vds):
        available = self.drain_voltages()
        if vds is None:
            return available[-1]
        for value in available:
            if abs(value - vds) <= VDS_TOLERANCE:
                return value
        raise TableError(f"{self.source}: VDS = {vds:g} V not tabulated, have {available}")

    def curve(self, length, vds=None):
        vds = self._vds(vds)
        for tabulated in self.lengths():
            if abs(tabulated - length) <= LENGTH_TOLERANCE:
                return self.curves[(tabulated, vds)]
        raise TableError(f"{self.source}: L = {length:g} um not tabulated, have {self.lengths()}")

    def _by_length(self, length, evaluate):
        """Evaluate at length, interpolating in log L between tabulated lengths."""
        lengths = self.lengths()
        for tabulated in lengths:
            if abs(tabulated - length) <= LENGTH_TOLERANCE:
                return evaluate(tabulated)
        if not lengths[0] < length < lengths[-1]:
            raise TableError(f"{self.source}: L = {length:g} um outside {lengths[0]:g} to {lengths[-1]:g} um")
        upper = next(position for position, value in enumerate(lengths) if value > length)
        short, long = lengths[upper - 1], lengths[upper]
        weight = math.log(length / short) / math.log(long / short)
        first, second = evaluate(short), evaluate(long)
        return Point(*[(1 - weight) * getattr(first, name) + weight * getattr(second, name) for name in FIELDS])

    def _describe(self, length, vds):
        name = " ".join(part for part in (self.device, self.corner) if part)
        return f"{name or self.source} L = {length:g} um, VDS = {self._vds(vds):g} V"

    def at_gm_id(self, gm_id, length, vds=None):
        """Bias point on the falling part of gm/ID at the top of the sweep.

        The kit's pfet_01v8 has a shallow dip of gm/ID in moderate inversion
        at some lengths and corners, so the lookup only uses the part that
        falls steadily up to VGS = VDD and refuses a gm/ID above it.
        """

        def evaluate(tabulated):
            curve = self.curve(tabulated, vds)
            start = steady_tail(-curve["gm_id"])
            if start is None:
                raise TableError(f"{self._describe(tabulated, vds)}: gm/ID does not fall at the top of the sweep")
            branch = {name: values[start:] for name, values in curve.items()}
            ratio = branch["gm_id"]
            if not ratio[-1] <= gm_id <= ratio[0]:
                raise TableError(
                    f"{self._describe(tabulated, vds)}: gm/ID = {gm_id:g} /V outside {ratio[-1]:.3g} to {ratio[0]:.3g} /V"
                )
            return Point(*[float(np.interp(gm_id, ratio[::-1], branch[name][::-1])) for name in FIELDS])

        return self._by_length(length, evaluate)

    def at_vgs(self, vgs, length, vds=None):
        def evaluate(tabulated):
            curve = self.curve(tabulated, vds)
            if not curve["vgs"][0] <= vgs <= curve["vgs"][-1]:
                raise TableError(f"{self._describe(tabulated, vds)}: VGS = {vgs:g} V outside the sweep")
            return Point(*[float(np.interp(vgs, curve["vgs"], curve[name])) for name in FIELDS])

        return self._by_length(length, evaluate)

    def at_current_density(self, id_w, length, vds=None):
        """Bias point that carries id_w (A per um of width), interpolated in log ID."""

        def evaluate(tabulated):
            curve = self.curve(tabulated, vds)
            current = curve["id_w"]
            start = steady_tail(current)
            if start is None or current[start] <= 0:
                raise TableError(f"{self._describe(tabulated, vds)}: current does not rise at the top of the sweep")
            if not current[start] <= id_w <= current[-1]:
                raise TableError(
                    f"{self._describe(tabulated, vds)}: ID/W = {id_w:g} A/um outside {current[start]:.3g} to {current[-1]:.3g} A/um"
                )
            logarithm = np.log(current[start:])
            return Point(*[float(np.interp(math.log(id_w), logarithm, curve[name][start:])) for name in FIELDS])

        return self._by_length(length, evaluate)


def lookup(device, corner, length, gm_id, vds=None, folder=None):
    """id_w, vgs, gm_gds, ft and the rest at a given gm/ID."""
    return load(device, corner, folder).at_gm_id(gm_id, length, vds)


def gm_id_at(device, corner, length, vgs, vds=None, folder=None):
    return load(device, corner, folder).at_vgs(vgs, length, vds).gm_id
