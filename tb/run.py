import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = (
    ("ldo_test_logic_tb", "errors"),
    ("ldo_test_logic_reset_tb", "unknown_outputs"),
)


def run_bench(top, figure, rtl, out):
    program = out / f"{top}.vvp"
    source = ROOT / "tb" / f"{top}.sv"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), str(source), *rtl],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SystemExit(f"{top}: iverilog exited with {compiled.returncode}")

    done = subprocess.run(["vvp", "-N", str(program)], capture_output=True, text=True, timeout=600)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"{top}: vvp exited with {done.returncode}")

    found = re.findall(rf"(?m)^{figure} = (\d+)$", done.stdout)
    if len(found) != 1:
        raise SystemExit(f"{top}: '{figure} = N' was printed {len(found)} times, not once")
    return int(found[0])


def main(arguments):
    if not arguments:
        raise SystemExit("usage: python3 tb/run.py OUT_DIR [RTL_FILE ...]")
    out = pathlib.Path(arguments[0])
    out.mkdir(parents=True, exist_ok=True)
    rtl = [str(pathlib.Path(name).resolve()) for name in arguments[1:]] or [str(name) for name in sorted((ROOT / "rtl").glob("*.sv"))]
    for name in rtl:
        if not pathlib.Path(name).is_file():
            raise SystemExit(f"no RTL file {name}")
    if not rtl:
        raise SystemExit("no RTL in rtl/")

    for top, figure in BENCHES:
        run_bench(top, figure, rtl, out)


if __name__ == "__main__":
    main(sys.argv[1:])
