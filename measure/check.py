import numpy as np

from .data import MeasureError

MARGIN = 0.1
VOUT_RANGE = (1.0, 1.4)


def checked_nets(trace):
    """The macro's own nets: every v(...) column but the supply."""
    return [name for name in trace if name.startswith("v(") and name != "v(vin)"]


def operating_check(trace, source, settled=False):
    """Every own net within -0.1 V and vin + 0.1 V at every sample.

    A settled trace (a DC sweep or the operating point of an AC bench) must
    also hold vout within 1.0 to 1.4 V, because res_xhigh_po can converge to a
    false operating point far outside the rails.
    """
    if "v(vin)" not in trace:
        raise MeasureError(f"{source}: no column v(vin)")
    nets = checked_nets(trace)
    if not nets:
        raise MeasureError(f"{source}: no checked net")
    if settled and "v(vout)" not in nets:
        raise MeasureError(f"{source}: no column v(vout)")

    vin = trace["v(vin)"]
    for name in nets:
        values = trace[name]
        bad = np.flatnonzero((values < -MARGIN) | (values > vin + MARGIN))
        if bad.size:
            k = bad[0]
            raise MeasureError(
                f"{source}: {name} = {values[k]:.4g} V with vin = {vin[k]:.4g} V at sample {k}, "
                f"outside -{MARGIN} V to vin + {MARGIN} V"
            )

    if settled:
        vout = trace["v(vout)"]
        low, high = VOUT_RANGE
        bad = np.flatnonzero((vout < low) | (vout > high))
        if bad.size:
            k = bad[0]
            raise MeasureError(
                f"{source}: v(vout) = {vout[k]:.4g} V at sample {k}, outside {low} to {high} V"
            )
