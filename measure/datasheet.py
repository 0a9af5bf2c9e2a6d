"""Writes the datasheet's generated tables and curves from the sign-off's runs.

    python3 -m measure.datasheet BUILD doc

BUILD holds signoff/bidlo and signoff/ldo_core (`make check`), review/noise (`make noise`) and
model_records (`make model-records`).
"""
import csv
import json
import math
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .benches import break_gain, system
from .data import MeasureError, column, read_wrdata, scale
from .signals import first_crossing, settling_time

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SOURCES = {
    "model": "model against the extracted core",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow on sky130hd",
}


def spec_rows(root):
    """Every [[spec]] row of signoff/bidlo.toml and the files it includes, in order."""
    rows = []

    def read(path):
        data = tomllib.loads((root / path).read_text())
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            read(name)
        rows.extend(data.get("spec", []))

    read("signoff/bidlo.toml")
    return rows


def read_values(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing; run make check first")
    values = {}
    for record in csv.DictReader(path.open()):
        if record["value"] == "":
            continue
        corner = record["where"].split()[0]
        values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return ", ".join(parts)


def worst(row, numbers):
    # a row with only a lower bound is worst at its least value
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


# decimals that each unit's runs support: a phase to 0.1 degree, the output to 0.1 mV
DECIMALS = {"deg": 1, "dB": 1, "mV": 1, "V": 4, "uA": 2, "mA": 2, "us": 2, "ns": 3, "%": 1, "MHz": 1,
            "um2": 0, "fF": 0, "pF": 2}


def number(value, unit=None):
    """A figure rounded to what its run supports; a unit not listed keeps three significant digits."""
    if unit in DECIMALS:
        decimals = DECIMALS[unit]
        if value != 0 and abs(value) < 10 ** -decimals:
            return f"< {10 ** -decimals:g}"
        return f"{value:.{decimals}f}"
    if value == 0 or 1e-2 <= abs(value) < 1e5:
        return f"{value:.3g}"
    return f"{value:.2e}"


def rst_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def spec_table(root, build):
    values = read_values(build / "signoff/bidlo/spec/values.csv")
    rows = []
    for row in spec_rows(root):
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], {})
        cells = [worst(row, found[c]) if c in found else None for c in CORNERS]
        text = ["" if v is None else number(v, row.get("unit")) for v in cells]
        if all(v is None for v in cells):
            text = ["not measured"] + [""] * (len(CORNERS) - 1)
        source = SOURCES.get(bench, "extracted core")
        label = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        rows.append([label, limit_text(row)] + text + [source])
    return rst_table(["Row", "Limit", "tt", "ss_cold", "ff_hot", "From"], rows, [34, 14, 10, 10, 10, 22])


def regulation_table(build):
    """Load and line regulation from the regulation bench's DC sweeps."""
    folder = build / "signoff/bidlo/spec/regulation"
    rows = []
    for corner in CORNERS:
        sweeps = {}
        for vdd in ("1.5", "1.95"):
            trace = read_wrdata(folder / f"{corner}_vdd_{vdd}" / "regulation.dat")
            load = next(iter(trace.values()))
            sweeps[vdd] = (load, column(trace, "v(vout)", "regulation.dat"))
        load, vout = sweeps["1.5"]
        load_mv_ma = (vout[np.argmin(load)] - vout[np.argmax(load)]) * 1e3 / (load.max() * 1e3)
        lines = [abs(sweeps["1.95"][1][np.argmin(np.abs(sweeps["1.95"][0] - at))]
                     - sweeps["1.5"][1][np.argmin(np.abs(sweeps["1.5"][0] - at))]) / 0.45 * 1e3
                 for at in (0.0, 4e-3)]
        rows.append([corner, f"{load_mv_ma:.3f}", f"{max(lines):.2f}"])
    return rst_table(["Corner", "Load regulation, 0 to 4 mA at 1.5 V (mV/mA)",
                      "Line regulation, 1.5 to 1.95 V, worst of 0 and 4 mA (mV/V)"], rows, [20, 40, 40])


def noise_table(build):
    folders = sorted((build / "review/noise/spec/noise").glob("tt_iload_*"),
                     key=lambda f: float(f.name.split("_iload_")[1]))
    if not folders:
        raise MeasureError(f"{build}/review/noise: no runs; run make noise first")
    names = [("density_1k_nv", "density at 1 kHz (nV/rtHz)"), ("density_10k_nv", "density at 10 kHz (nV/rtHz)"),
             ("density_100k_nv", "density at 100 kHz (nV/rtHz)"), ("rms_100k_uv", "10 Hz to 100 kHz (uV rms)"),
             ("rms_1meg_uv", "10 Hz to 1 MHz (uV rms)"),
             ("rms_100k_simulated_uv", "10 Hz to 100 kHz without the poly bodies (uV rms)"),
             ("poly_share_1k_pct", "poly bodies' share of the power at 1 kHz (%)")]
    raw = {}
    for folder in folders:
        for line in (folder / "post.log").read_text().splitlines():
            key, _, value = line.partition(" = ")
            if value:
                raw[(key.strip(), folder.name)] = float(value)
    wheres = [f.name for f in folders]
    missing = [name for name, _ in names for w in wheres if (name, w) not in raw]
    if missing:
        raise MeasureError(f"review/noise: no figure {missing[0]}")
    header = ["Figure"] + [f"{float(w.split('_iload_')[1]) * 1e3:g} mA" for w in wheres]
    rows = [[label] + [number(raw[(name, w)]) for w in wheres] for name, label in names]
    return rst_table(header, rows, [46] + [18] * len(wheres))


def core_table(build):
    values = read_values(build / "signoff/ldo_core/spec/values.csv")
    found = values.get("core_phase_margin", {})
    cells = [number(min(found[c]), "deg") if c in found else "" for c in CORNERS]
    report = build / "signoff/ldo_core/report.json"
    if not report.is_file():
        raise MeasureError(f"{report}: missing; run make check first")
    figures = json.loads(report.read_text()).get("figures", {})
    try:
        area, wiring = figures["ldo_core.area_um2"], figures["ldo_core.wiring_fF"]
    except KeyError as error:
        raise MeasureError(f"{report}: no figure {error}")
    rows = [["phase margin with the core drawn and extracted, 0, 10 uA and 4 mA (deg)", ">= 45"] + cells,
            ["area of the drawn core (um2)", ""] + [number(area, "um2"), "", ""],
            ["extracted wiring capacitance, all nets (fF)", ""] + [number(wiring, "fF"), "", ""]]
    return rst_table(["Figure", "Limit", "tt", "ss_cold", "ff_hot"], rows, [46, 14, 12, 12, 12])


def model_records(build, out):
    """The model's records (make model-records) as rst tables, and their picture copied to doc."""
    folder = build / "model_records"
    source = folder / "model_records.md"
    if not source.is_file():
        raise MeasureError(f"{source}: missing; run make model-records first")
    blocks, text, table = [], [], []
    for line in source.read_text().splitlines() + [""]:
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not all(set(cell) <= set("-:") for cell in cells):
                table.append(cells)
        elif table:
            blocks.append(rst_table(table[0], table[1:], [100 // len(table[0])] * len(table[0])))
            table = []
        if line and not line.startswith("|"):
            text.append(line)
        elif text and not line:
            blocks.append("\n".join(text) + "\n")
            text = []
    if not any(block.startswith(".. list-table") for block in blocks):
        raise MeasureError(f"{source}: no tables")
    picture = folder / "model_undershoot.png"
    if not picture.is_file():
        raise MeasureError(f"{picture}: missing; run make model-records first")
    (out / "model_undershoot.png").write_bytes(picture.read_bytes())
    return "\n".join(blocks)


OBSERVE_BAND = 1e-3
OBSERVE_WINDOW = 12e-6


def observe_settling(folder):
    """Time from the observe enable's rise until tst_out stays within 1 mV of vout, in the
    system bench's word that closes the switch on its own."""
    trace = read_wrdata(folder / "system.dat")
    time = scale(trace, "time", "system.dat")
    enable = column(trace, "v(xdut.obs_en)", "system.dat")
    vin = column(trace, "v(vin)", "system.dat")
    error = column(trace, "v(tst_out)", "system.dat") - column(trace, "v(vout)", "system.dat")
    start = first_crossing(time, enable - vin / 2, 0.0, 1, 0.0, "observe enable")
    return settling_time(time, error, 0.0, OBSERVE_BAND, start, start + OBSERVE_WINDOW)


def tester_table(build):
    spec = build / "signoff/bidlo/spec"
    values = read_values(spec / "values.csv")
    rows = []
    for corner in CORNERS:
        folder = spec / "system" / corner
        settle = observe_settling(folder)
        cells = [number(settle * 1e6, "us")]
        for name, pick, unit in (("observe_error", max, "mV"), ("sink_4ma", None, "mA"), ("sink_edge", None, "us"),
                                 ("sink_delay", max, "us"), ("tester_undershoot", max, "mV")):
            found = values.get(name, {}).get(corner)
            if not found:
                raise MeasureError(f"values.csv: no {name} at {corner}")
            cells.append(number(pick(found) if pick else found[0], unit))
        reading = dict(system(folder))["sink_reading_ma"]
        sink = values["sink_4ma"][corner][0]
        cells += [number(reading, "mA"), number(reading - sink, "mA")]
        rows.append([corner] + cells)
    return rst_table(["Corner", "tst_out within 1 mV of vout after the observe enable (us)",
                      "tst_out error at DC (mV)", "sink at 4 mA (mA)", "sink edge, 10 to 90% (us)",
                      "enable to 10% of the step (us)", "undershoot of the tester's step (mV)",
                      "step 6 reading: vin current at 4 mA less at 10 uA (mA)",
                      "step 6 reading less the sink (mA)"],
                     rows, [8, 12, 10, 10, 10, 10, 12, 14, 14])


def figure(title):
    fig, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    return fig, axes


def save(fig, path, run):
    fig.text(0.01, 0.01, f"extracted core, {run}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def plots(build, out):
    spec = build / "signoff/bidlo/spec"
    run = "signoff run signoff/bidlo.toml"

    fig, axes = figure("load step 10 uA to 4 mA and back, 1 us edges")
    for corner in CORNERS:
        trace = read_wrdata(spec / "loadstep" / corner / "loadstep.dat")
        time = scale(trace, "time", "loadstep.dat")
        axes.plot(time * 1e6, column(trace, "v(vout)", "loadstep.dat"), color=COLOURS[corner], lw=1, label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.legend(fontsize=7)
    save(fig, out / "loadstep.png", run)

    fig, axes = figure("supply rejection at 4 mA")
    for corner in CORNERS:
        trace = read_wrdata(spec / "psrr" / f"{corner}_iload_0.004" / "psrr.dat")
        frequency = scale(trace, "frequency", "psrr.dat")
        axes.semilogx(frequency, -20 * np.log10(column(trace, "gain", "psrr.dat")), color=COLOURS[corner], lw=1,
                      label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=7)
    save(fig, out / "psrr.png", run)

    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    magnitude.set_title("loop gain broken at the pass gate, tt, observe open", fontsize=9)
    for load, colour in (("0", "tab:blue"), ("1e-05", "tab:green"), ("0.004", "tab:red")):
        trace = read_wrdata(spec / "stability" / f"tt_iload_{load}_observe_0" / "stability.dat")
        frequency = scale(trace, "frequency", "stability.dat")
        gain = break_gain(trace, "gate")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, lw=1, label=f"{float(load) * 1e3:g} mA")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour, lw=1)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
    save(fig, out / "loopgain.png", run)

    # the stability rows hold each run's worse break, so the curve takes the worse observe setting
    values = {}
    for record in csv.DictReader((spec / "values.csv").open()):
        if record["row"] in ("phase_margin", "phase_margin_between") and record["value"]:
            where = dict(part.split("=") for part in record["where"].split()[1:])
            key = (record["where"].split()[0], float(where["iload"]))
            values[key] = min(float(record["value"]), values.get(key, math.inf))
    fig, axes = figure("phase margin against load, worse of both breaks and both observe settings")
    for corner in CORNERS:
        loads = sorted(load for c, load in values if c == corner)
        if not loads:
            raise MeasureError(f"values.csv: no phase margin at {corner}")
        axes.semilogx([max(x, 1e-6) * 1e3 for x in loads], [values[corner, x] for x in loads], "o-",
                      color=COLOURS[corner], lw=1, ms=3, label=corner)
    axes.axhline(45, color="0.5", lw=0.8, ls="--")
    axes.set_xlabel("load (mA, no load drawn at 1 uA)")
    axes.set_ylabel("phase margin (deg)")
    axes.legend(fontsize=7)
    save(fig, out / "margin.png", run)

    fig, axes = figure("supply rejection at tt, booster on (solid) and off (dashed)")
    for load, colour in (("1e-05", "tab:blue"), ("0.001", "tab:green"), ("0.004", "tab:red")):
        trace = read_wrdata(spec / "psrr" / f"tt_iload_{load}" / "psrr.dat")
        frequency = scale(trace, "frequency", "psrr.dat")
        label = f"{float(load) * 1e3:g} mA"
        axes.semilogx(frequency, -20 * np.log10(column(trace, "gain", "psrr.dat")), color=colour, lw=1, label=label)
        axes.semilogx(frequency, -20 * np.log10(column(trace, "gain_off", "psrr.dat")), "--", color=colour, lw=1)
    axes.axvline(1e6, color="0.5", lw=0.8, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=7)
    save(fig, out / "booster.png", run)

    fig, (supply, output) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    supply.set_title("supply edges 1.5 to 1.95 V and back in 1 us, tt", fontsize=9)
    for load, colour in (("0", "tab:blue"), ("1e-05", "tab:green"), ("0.004", "tab:red")):
        trace = read_wrdata(spec / "line" / f"tt_iload_{load}" / "line.dat")
        time = scale(trace, "time", "line.dat")
        output.plot(time * 1e6, column(trace, "v(vout)", "line.dat"), color=colour, lw=1,
                    label=f"{float(load) * 1e3:g} mA")
    supply.plot(time * 1e6, column(trace, "v(vin)", "line.dat"), color="0.4", lw=1)
    supply.set_ylabel("vin (V)")
    output.set_ylabel("vout (V)")
    output.set_xlabel("time (us)")
    output.legend(fontsize=7)
    for axes in (supply, output):
        axes.grid(alpha=0.3)
    save(fig, out / "line.png", run)

    fig, (load_axes, output) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    load_axes.set_title("load ramp 0 to 4 mA over 1 ms, boost_off toggled at no load and at 4 mA", fontsize=9)
    for corner in CORNERS:
        trace = read_wrdata(spec / "modes" / corner / "modes.dat")
        time = scale(trace, "time", "modes.dat")
        output.plot(time * 1e6, column(trace, "v(vout)", "modes.dat"), color=COLOURS[corner], lw=1, label=corner)
    load_axes.plot(time * 1e6, column(trace, "iload", "modes.dat") * 1e3, color="0.4", lw=1, label="load (mA)")
    load_axes.plot(time * 1e6, column(trace, "v(boost_off)", "modes.dat"), color="tab:purple", lw=1,
                   label="boost_off (V)")
    load_axes.legend(fontsize=7)
    output.set_ylabel("vout (V)")
    output.set_xlabel("time (us)")
    output.legend(fontsize=7)
    for axes in (load_axes, output):
        axes.grid(alpha=0.3)
    save(fig, out / "modes.png", run)

    fig, axes = figure("start-up, supply 0 to 1.8 V in 10 us, no load")
    for corner in CORNERS:
        trace = read_wrdata(spec / "startup" / f"{corner}_vdd_1.8" / "startup.dat")
        time = scale(trace, "time", "startup.dat")
        axes.plot(time * 1e6, column(trace, "v(vout)", "startup.dat"), color=COLOURS[corner], lw=1, label=corner)
    axes.plot(time * 1e6, column(trace, "v(vin)", "startup.dat"), color="0.6", lw=0.8, label="vin")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7)
    save(fig, out / "startup.png", run)

    fig, axes = figure("output against load at 1.5 and 1.95 V")
    for corner in CORNERS:
        for vdd, style in (("1.5", "-"), ("1.95", "--")):
            trace = read_wrdata(spec / "regulation" / f"{corner}_vdd_{vdd}" / "regulation.dat")
            load = next(iter(trace.values()))
            axes.plot(load * 1e3, column(trace, "v(vout)", "regulation.dat"), style, color=COLOURS[corner], lw=1,
                      label=f"{corner}, {vdd} V")
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("vout (V)")
    axes.legend(fontsize=6, ncol=2)
    save(fig, out / "regulation.png", run)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.datasheet BUILD DOC", file=sys.stderr)
        return 2
    build, out = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    root = pathlib.Path(__file__).resolve().parent.parent
    try:
        tables = {"spec": spec_table(root, build), "core": core_table(build),
                  "regulation": regulation_table(build), "noise": noise_table(build),
                  "tester": tester_table(build), "model": model_records(build, out)}
        (out / "figures").mkdir(exist_ok=True)
        for name, table in tables.items():
            note = ["..", "   Generated by measure/datasheet.py from the runs of make check, make noise and make model-records.", ""]
            (out / "figures" / f"{name}.rst").write_text("\n".join(note) + "\n" + table)
        plots(build, out)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
