import csv
import math
import pathlib
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "sizing"

COLUMNS = [
    "l_um", "vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds", "ft_hz",
    "cgg_f_per_um", "cgs_f_per_um", "cgd_f_per_um",
]

# interpolated on a log scale, in gm/ID and in L
LOGARITHMIC = {"id_w_a_per_um", "ft_hz"}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    id_w: float
    gm_gds: float
    ft: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    vgs: float


FIELDS = {
    "id_w": "id_w_a_per_um",
    "gm_gds": "gm_gds",
    "ft": "ft_hz",
    "cgg_w": "cgg_f_per_um",
    "cgs_w": "cgs_f_per_um",
    "cgd_w": "cgd_f_per_um",
    "vgs": "vgs_v",
}


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (run make tables)")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(x) for x in row]
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable number")
            if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
                raise TableError(f"{path}:{number}: expected {len(COLUMNS)} finite values")
            rows.append(values)
    if not rows:
        raise TableError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


class Table:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        data = read_table(self.path)
        self.curves = {}
        for length in np.unique(data["l_um"]):
            rows = data["l_um"] == length
            order = np.argsort(data["vgs_v"][rows])
            curve = {name: data[name][rows][order] for name in COLUMNS}
            self.curves[float(length)] = strong_branch(curve)

    @property
    def lengths(self):
        return sorted(self.curves)

    def gm_id_range(self, length):
        gm_id = self.curves[length]["gm_id_per_v"]
        return float(gm_id.min()), float(gm_id.max())

    def at_length(self, length, gm_id):
        curve = self.curves[length]
        low, high = self.gm_id_range(length)
        if not low <= gm_id <= high:
            raise ValueError(
                f"{self.path.name}: gm/ID {gm_id} outside {low:.3g} to {high:.3g} at L = {length} um"
            )
        # gm/ID falls as VGS rises, so reverse it for np.interp
        x = curve["gm_id_per_v"][::-1]
        values = {}
        for name in COLUMNS[1:]:
            y = curve[name][::-1]
            if name in LOGARITHMIC:
                values[name] = math.exp(np.interp(gm_id, x, np.log(y)))
            else:
                values[name] = float(np.interp(gm_id, x, y))
        return values

    def lookup(self, length, gm_id):
        lengths = self.lengths
        if not lengths[0] <= length <= lengths[-1]:
            raise ValueError(
                f"{self.path.name}: L = {length} um outside {lengths[0]} to {lengths[-1]} um"
            )
        if length in self.curves:
            values = self.at_length(length, gm_id)
        else:
            upper = next(k for k in lengths if k > length)
            lower = max(k for k in lengths if k < length)
            share = math.log(length / lower) / math.log(upper / lower)
            below = self.at_length(lower, gm_id)
            above = self.at_length(upper, gm_id)
            values = {}
            for name in below:
                if name in LOGARITHMIC:
                    values[name] = math.exp(
                        (1 - share) * math.log(below[name]) + share * math.log(above[name])
                    )
                else:
                    values[name] = (1 - share) * below[name] + share * above[name]
        return Point(**{field: values[column] for field, column in FIELDS.items()})


def strong_branch(curve, tolerance=0.05):
    """Keep the points on which gm/ID rises steadily from the top of the sweep down.

    A small dip from a model bin edge is stepped over. A larger one ends the
    branch, because short devices at ff_hot leak enough that gm/ID falls and
    rises again at low VGS, where it is no longer single-valued.
    """
    gm_id = curve["gm_id_per_v"]
    keep = [len(gm_id) - 1]
    for k in range(len(gm_id) - 2, -1, -1):
        highest = gm_id[keep[-1]]
        if gm_id[k] > highest:
            keep.append(k)
        elif gm_id[k] < highest * (1 - tolerance):
            break
    if len(keep) < 2:
        raise TableError("gm/ID curve has fewer than two points on its strong-inversion branch")
    keep.reverse()
    return {name: values[keep] for name, values in curve.items()}


_cache = {}


def load(device, corner, folder=FOLDER):
    path = pathlib.Path(folder) / f"gmid_{short_name(device)}_{corner}.csv"
    key = path.resolve()
    if key not in _cache:
        _cache[key] = Table(path)
    return _cache[key]


def lookup(device, corner, length, gm_id, folder=FOLDER):
    """ID/W (A/um), gm/gds, fT (Hz), cgg/W, cgs/W, cgd/W (F/um) and |VGS| (V).

    L is in um and gm/ID in 1/V, both interpolated between table points. The
    tables hold |VDS| = 0.6 V and VSB = 0.
    """
    return load(device, corner, folder).lookup(length, gm_id)
