"""Count of mismatch samples whose loop, broken at one probe of the stability bench, starts with the wrong sign.

A negative-feedback loop gain starts between -135 and +45 degrees (measure.loop). One that
starts near -180 degrees has a regenerative loop inside it that the broken loop held.
"""
import math
import pathlib
import sys

from .benches import break_gain
from .data import MeasureError, read_wrdata, scale
from .loop import START_PHASE
from .spread import sample_folders


def start_phase(folder, probe):
    """Phase in degrees, from -180 to 180, of the loop gain broken at probe at the sweep's lowest frequency."""
    trace = read_wrdata(pathlib.Path(folder) / "stability.dat")
    scale(trace, "frequency", "stability.dat", strict=True)
    gain = break_gain(trace, probe)[0]
    return math.degrees(math.atan2(gain.imag, gain.real))


def wrong_sign(phase):
    return not START_PHASE[0] <= phase <= START_PHASE[1]


def count_rows(run, probe):
    """Per group: samples, samples that start with the wrong sign, samples without data."""
    groups = {}
    for group, _, entry in sample_folders(run, "stability"):
        try:
            phase = start_phase(entry, probe)
        except MeasureError:
            phase = None
        groups.setdefault(group, []).append(phase)
    rows = []
    for group, phases in groups.items():
        found = [phase for phase in phases if phase is not None]
        rows.append((group, len(phases), sum(wrong_sign(phase) for phase in found), len(phases) - len(found)))
    return rows


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.start PROBE RUN_FOLDER...", file=sys.stderr)
        return 2
    probe, runs = argv[0], argv[1:]
    try:
        rows = [row for run in runs for row in count_rows(run, probe)]
    except MeasureError as error:
        print(f"start: {error}", file=sys.stderr)
        return 1
    print(f"| Run | Samples | Start near -180 deg at {probe} | No data |")
    print("|---|---|---|---|")
    for group, count, wrong, void in rows:
        print(f"| {group} | {count} | {wrong} | {void} |")
    return 1 if any(void for *_, void in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
