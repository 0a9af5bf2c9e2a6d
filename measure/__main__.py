import os
import pathlib
import sys

from .benches import BENCHES, run
from .data import MeasureError


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(name, pathlib.Path(folder))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures:
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
