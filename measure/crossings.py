import pathlib
import sys

from .data import MeasureError

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def table_rows(path):
    """Rows of a spec/table.md that signoff sim leaves, as dictionaries keyed by its header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise MeasureError(f"{path}: header is {header}, expected {COLUMNS}")
    if set(lines[1].replace("|", "").strip()) - set("-: "):
        raise MeasureError(f"{path}: second line is not a rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells for {len(COLUMNS)} columns")
        rows.append(dict(zip(COLUMNS, cells)))
    if not rows:
        raise MeasureError(f"{path}: no row")
    return rows


def crossing_rows(root):
    """Every judged row of ROOT/CORNER/BENCH/spec/table.md, with its corner and bench."""
    root = pathlib.Path(root)
    runs = sorted(root.glob("*/*/spec/table.md"))
    if not runs:
        raise MeasureError(f"{root}: no run with a spec/table.md")
    rows = []
    for path in runs:
        corner, bench = path.parts[-4], path.parts[-3]
        for row in table_rows(path):
            rows.append({"Corner": corner, "Bench": bench, **row})
    return rows


def missing_runs(root, corners, benches):
    root = pathlib.Path(root)
    return [
        f"{corner}/{bench}" for corner in corners for bench in benches
        if not (root / corner / bench / "spec" / "table.md").is_file()
    ]


def table(rows):
    columns = ["Corner", "Bench", "Row", "Limit", "Worst", "Least", "Greatest", "Unit", "Status"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in rows:
        lines.append("| " + " | ".join(row[column] for column in columns) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m measure.crossings ROOT BENCH[,BENCH...] CORNER[=VDD]...", file=sys.stderr)
        return 2
    root, benches = argv[0], argv[1].split(",")
    corners = [corner.split("=")[0] for corner in argv[2:]]
    try:
        rows = crossing_rows(root)
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    missing = missing_runs(root, corners, benches)
    unmet = [row for row in rows if not row["Status"].startswith("met") and "stretch" not in row["Status"]]
    for run in missing:
        print(f"crossings: {run} left no table", file=sys.stderr)
    for row in unmet:
        print(f"crossings: {row['Corner']} {row['Bench']}: {row['Row']}: {row['Status']}", file=sys.stderr)
    return 1 if missing or unmet else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
