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

REPLICA_COLUMNS = [
    "vsg_v", "irep_v", "repd_v", "pass_unit_id_a", "pass_unit_gm_s", "pass_unit_gds_s",
    "replica_id_a", "replica_gm_s", "replica_gds_s", "cascode_gm_s", "cascode_gds_s", "cascode_gmbs_s",
]

# positive at every point and interpolated on a log scale
REPLICA_POSITIVE = REPLICA_COLUMNS[3:]


class TableError(Exception):
    pass


@dataclass(frozen=True)
class ReplicaPoint:
    vsg: float
    drain: float
    repd: float
    pass_id: float
    pass_gm: float
    pass_gds: float
    replica_id: float
    replica_gm: float
    replica_gds: float
    cascode_gm: float
    cascode_gds: float
    cascode_gmbs: float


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


def read_table(path, columns=COLUMNS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (run make tables)")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise TableError(f"{path}: header is not {','.join(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(x) for x in row]
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable number")
            if len(values) != len(columns) or not all(map(math.isfinite, values)):
                raise TableError(f"{path}:{number}: expected {len(columns)} finite values")
            rows.append(values)
    if not rows:
        raise TableError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(columns)}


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


class ReplicaTable:
    """Currents and small-signal values of the replica and its cascode over the pass
    gate's VSG and the cascode's drain (irep), with one pass unit beside them."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        data = read_table(self.path, REPLICA_COLUMNS)
        self.vsg = np.unique(data["vsg_v"])
        self.drain = np.unique(data["irep_v"])
        shape = (len(self.vsg), len(self.drain))
        if min(shape) < 2 or len(data["vsg_v"]) != shape[0] * shape[1]:
            raise TableError(f"{self.path}: not a full grid of VSG and irep levels")
        order = np.lexsort((data["irep_v"], data["vsg_v"]))
        self.grid = {name: data[name][order].reshape(shape) for name in REPLICA_COLUMNS}
        if not (np.array_equal(self.grid["vsg_v"], np.repeat(self.vsg[:, None], shape[1], axis=1))
                and np.array_equal(self.grid["irep_v"], np.repeat(self.drain[None, :], shape[0], axis=0))):
            raise TableError(f"{self.path}: a grid point is missing or repeated")
        for name in REPLICA_POSITIVE:
            if not np.all(self.grid[name] > 0):
                raise TableError(f"{self.path}: {name} is not positive everywhere")
        self.pass_current = self.grid["pass_unit_id_a"][:, 0]
        if not np.all(np.diff(self.pass_current) > 0):
            raise TableError(f"{self.path}: pass unit current does not rise with VSG")

    def vsg_at(self, pass_current):
        """VSG at which one pass unit carries pass_current (A)."""
        low, high = self.pass_current[0], self.pass_current[-1]
        if not low <= pass_current <= high:
            raise ValueError(f"{self.path.name}: pass unit current {pass_current:.3g} A outside {low:.3g} to {high:.3g} A")
        return float(np.interp(math.log(pass_current), np.log(self.pass_current), self.vsg))

    def at(self, vsg, drain):
        for value, axis, name in ((vsg, self.vsg, "VSG"), (drain, self.drain, "irep")):
            if not axis[0] <= value <= axis[-1]:
                raise ValueError(f"{self.path.name}: {name} {value:.4g} V outside {axis[0]:.4g} to {axis[-1]:.4g} V")
        i = min(int(np.searchsorted(self.vsg, vsg, side="right")) - 1, len(self.vsg) - 2)
        j = min(int(np.searchsorted(self.drain, drain, side="right")) - 1, len(self.drain) - 2)
        s = (vsg - self.vsg[i]) / (self.vsg[i + 1] - self.vsg[i])
        t = (drain - self.drain[j]) / (self.drain[j + 1] - self.drain[j])
        weights = np.array([[(1 - s) * (1 - t), (1 - s) * t], [s * (1 - t), s * t]])
        values = {}
        for name in REPLICA_COLUMNS[2:]:
            corners = self.grid[name][i:i + 2, j:j + 2]
            if name in REPLICA_POSITIVE:
                values[name] = math.exp(float(np.sum(weights * np.log(corners))))
            else:
                values[name] = float(np.sum(weights * corners))
        return ReplicaPoint(
            vsg=vsg, drain=drain, repd=values["repd_v"], pass_id=values["pass_unit_id_a"],
            pass_gm=values["pass_unit_gm_s"], pass_gds=values["pass_unit_gds_s"], replica_id=values["replica_id_a"],
            replica_gm=values["replica_gm_s"], replica_gds=values["replica_gds_s"],
            cascode_gm=values["cascode_gm_s"], cascode_gds=values["cascode_gds_s"],
            cascode_gmbs=values["cascode_gmbs_s"],
        )


_cache = {}


def load(device, corner, folder=FOLDER):
    path = pathlib.Path(folder) / f"gmid_{short_name(device)}_{corner}.csv"
    key = path.resolve()
    if key not in _cache:
        _cache[key] = Table(path)
    return _cache[key]


def load_replica(corner, folder=FOLDER):
    path = pathlib.Path(folder) / f"replica_{corner}.csv"
    key = path.resolve()
    if key not in _cache:
        _cache[key] = ReplicaTable(path)
    return _cache[key]


def lookup(device, corner, length, gm_id, folder=FOLDER):
    """ID/W (A/um), gm/gds, fT (Hz), cgg/W, cgs/W, cgd/W (F/um) and |VGS| (V).

    L is in um and gm/ID in 1/V, both interpolated between table points. The
    tables hold |VDS| = 0.6 V and VSB = 0.
    """
    return load(device, corner, folder).lookup(length, gm_id)
