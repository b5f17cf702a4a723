import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from runs import ROOT, abort_message, configuration, figures, netlists, run_folder, signoff_output, table

sys.path.insert(0, str(ROOT))
from dartrim.model import (OUTPUTS, REFERENCE_TEMP, REFERENCE_VDD, Parameters, current, noise_density,
                           sink_current)

COMMAND = "make curves"
DOC = ROOT / "doc"
CORE = "dartrim_core"
TEMPERATURE_CORNERS = ["tt", "slow_cold", "fast_hot"]
MODEL_CORNER = "tt"

# supply rejection: the row's own bench at each corner, its points in the table and the row it reads
REJECTION_RUNS = [("rejection", "psrr", corner, ["psrr.txt"]) for corner in TEMPERATURE_CORNERS]
REJECTION_OUTPUTS = OUTPUTS + ("isnkz",)
REJECTION_POINTS = [(1e3, "1 kHz"), (100e3, "100 kHz"), (1e6, "1 MHz")]
REJECTION_TOP = (10e6, "10 MHz")
REJECTION_ROW = "supply_rejection"
REJECTION_DOC = DOC / "supply_rejection.rst"

# every run that the plots read: group folder, bench, corner and the files it wrote
RUNS = [
    ("temperature", "curve_temperature", corner, ["curve_temperature.txt"]) for corner in TEMPERATURE_CORNERS
] + [
    ("tt", "curve_supply", "tt", ["curve_supply.txt"]),
    ("tt", "curve_code", "tt", ["curve_code.txt"]),
    ("tt", "curve_startup", "tt", ["curve_startup_ramp.txt", "curve_startup_enable.txt"]),
    ("tt", "noise", "tt", ["noise_isnk0.txt", "noise_isrc0.txt"]),
] + REJECTION_RUNS

WIDTH_IN = 6.4
HEIGHT_IN = 4.2
DPI = 100
NOTE_SIZE = 7
SOURCE = f"Transistors, extracted blocks, {COMMAND}"


class CurveError(Exception):
    pass


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"model parameters {path} not found; signoff sim signoff/dartrim.toml model "
                         f"--corner {MODEL_CORNER} --out build/records/model writes them")
    try:
        return Parameters.load(path, MODEL_CORNER)
    except (OSError, ValueError, TypeError) as error:
        raise CurveError(f"model parameters {path}: {error}") from error


def read_columns(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as a column for each name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CurveError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise CurveError(f"{path} line {number} has {len(words)} values for {len(names)} names")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError as error:
            raise CurveError(f"{path} line {number}: {error}") from error
    return columns


def collect(folder, runs=RUNS):
    """Each run's folder and trim code, after checking that it finished on the extracted core."""
    found = {}
    for group, bench, corner, files in runs:
        output = folder / f"{group}.txt"
        if not output.is_file():
            raise CurveError(f"{output} not found; signoff sim left no output")
        schematics = netlists(output)
        if schematics is None or CORE in schematics:
            raise CurveError(f"{output} does not show {CORE} simulated from its extracted layout")
        runs, _ = signoff_output(output)
        said = runs.get((bench, corner, None))
        if said is None:
            raise CurveError(f"{bench} at {corner}: no run in {output}")
        if abort_message(said):
            raise CurveError(f"{bench} at {corner} aborted: {abort_message(said)}")
        place = folder / group / run_folder(bench, corner, None)
        for name in files:
            if not (place / name).is_file():
                raise CurveError(f"{bench} at {corner} wrote no {name}")
        printed = figures(place / "run.log", {"trim_code", "tz_code"})
        codes, z_codes = printed.get("trim_code", []), printed.get("tz_code", [])
        found[(bench, corner)] = {
            "folder": place,
            "code": int(codes[0]) if codes else None,
            "z_code": int(z_codes[0]) if z_codes else None,
        }
    return found


def mean_of_outputs(columns):
    return [sum(values) / len(values) for values in zip(*(columns[f"{name}_ua"] for name in OUTPUTS))]


def note(axes, text, side="right"):
    x = 0.99 if side == "right" else 0.01
    axes.text(x, 0.02, text, transform=axes.transAxes, ha=side, va="bottom", fontsize=NOTE_SIZE, color="0.3")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Source": f"records/plots.py, {COMMAND}"})
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size} bytes")


def temperature_plot(found, parameters):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    for corner in TEMPERATURE_CORNERS:
        run = found[("curve_temperature", corner)]
        columns = read_columns(run["folder"] / "curve_temperature.txt")
        axes.plot(columns["temp-sweep"], mean_of_outputs(columns), label=f"{corner}, code {run['code']}")

    code = found[("curve_temperature", MODEL_CORNER)]["code"]
    if code is None:
        raise CurveError("curve_temperature at tt printed no trim code")
    columns = read_columns(found[("curve_temperature", MODEL_CORNER)]["folder"] / "curve_temperature.txt")
    temps = columns["temp-sweep"]
    model = [sum(current(parameters, name, temp, REFERENCE_VDD, code) for name in OUTPUTS) / len(OUTPUTS) * 1e6
             for temp in temps]
    deviation = max(abs(fitted / simulated - 1) for fitted, simulated in zip(model, mean_of_outputs(columns)))
    axes.plot(temps, model, "k--", label=f"model, {MODEL_CORNER}, code {code}")

    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Mean of the four outputs (uA)")
    axes.set_title("Output current against temperature")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    note(axes, f"{SOURCE}, trim search's code at each corner\n"
               f"model: the model bench's parameters at {MODEL_CORNER}, at most {deviation * 100:.2f}% "
               f"from the transistors at {MODEL_CORNER}")
    save(figure, "curve_temperature.png")


def sink_plot(found, parameter_path):
    # the model fitted at each corner, beside that corner's transistors
    supplies = {corner["name"]: corner["vdd"] for corner in configuration("signoff/dartrim.toml")["corner"]}
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    worst = 0.0
    for corner in TEMPERATURE_CORNERS:
        run = found[("curve_temperature", corner)]
        if run["code"] is None or run["z_code"] is None:
            raise CurveError(f"curve_temperature at {corner} printed no trim code or no tz code")
        path = Path(parameter_path).parent.parent / f"{corner}_temp_27" / "model.json"
        if not path.is_file():
            raise CurveError(f"model parameters {path} not found; make model writes them")
        parameters = Parameters.load(path, corner)
        columns = read_columns(run["folder"] / "curve_temperature.txt")
        temps, simulated = columns["temp-sweep"], columns["isnkz_ua"]
        model = [1e6 * sink_current(parameters, temp, supplies[corner], run["code"], run["z_code"]) for temp in temps]
        worst = max([worst] + [abs(fitted / value - 1) for fitted, value in zip(model, simulated)])
        line, = axes.plot(temps, simulated, label=f"{corner}, code {run['code']}, tz {run['z_code']}")
        axes.plot(temps, model, "--", color=line.get_color(), label=f"model, {corner}")

    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("isnkz (uA)")
    axes.set_title("Zero-TC sink against temperature")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left", ncol=2)
    note(axes, f"{SOURCE}, both trims by the production laws at each corner\n"
               f"model (dashed): the model bench's parameters at each corner, at most {worst * 100:.2f}% "
               f"from the transistors")
    save(figure, "curve_sink.png")


def supply_plot(found):
    run = found[("curve_supply", "tt")]
    columns = read_columns(run["folder"] / "curve_supply.txt")
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    for name in OUTPUTS:
        style = "-" if name.startswith("isnk") else "--"
        axes.plot(columns["v-sweep"], columns[f"{name}_ua"], style, label=name)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Output current (uA)")
    axes.set_title(f"Output current against supply, tt, 27 C, code {run['code']}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.ticklabel_format(axis="y", useOffset=False)
    note(axes, f"{SOURCE}, each output on its next stage")
    save(figure, "curve_supply.png")


def code_plot(found):
    run = found[("curve_code", "tt")]
    columns = read_columns(run["folder"] / "curve_code.txt")
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    axes.plot(columns["code"], mean_of_outputs(columns), "o-", markersize=3)
    axes.axhline(1.0, color="0.6", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Mean of the four outputs (uA)")
    axes.set_title("Output current against trim code, tt, 27 C")
    axes.grid(True, alpha=0.3)
    note(axes, SOURCE)
    save(figure, "curve_code.png")


def startup_plot(found):
    run = found[("curve_startup", "tt")]
    figure, axes = plt.subplots(2, 2, figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained", sharex="col",
                                gridspec_kw={"height_ratios": [1, 2]})
    cases = [("curve_startup_ramp.txt", "10 us supply ramp"), ("curve_startup_enable.txt", "enable edge")]
    for column, (name, label) in enumerate(cases):
        data = read_columns(run["folder"] / name)
        time_us = [value * 1e6 for value in data["time"]]
        axes[0][column].plot(time_us, data["vdd_v"], label="vdd")
        axes[0][column].plot(time_us, data["en_v"], "--", label="en")
        axes[0][column].set_title(label, fontsize=9)
        for output in OUTPUTS:
            style = "-" if output.startswith("isnk") else "--"
            axes[1][column].plot(time_us, data[f"{output}_ua"], style, label=output)
        axes[1][column].set_xlabel("Time (us)")
        for row in axes:
            row[column].grid(True, alpha=0.3)
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("Output current (uA)")
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[1][0].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Start-up at tt, 27 C, code {run['code']}\n{SOURCE}", fontsize=9)
    save(figure, "curve_startup.png")


def noise_plot(found, parameters):
    run = found[("noise", "tt")]
    if run["code"] is None:
        raise CurveError("noise at tt printed no trim code")
    totals = figures(run["folder"] / "run.log", {"isnk0_rms_pa", "isrc0_rms_pa"})
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    deviation = 0.0
    for output in ("isnk0", "isrc0"):
        data = read_columns(run["folder"] / f"noise_{output}.txt")
        if f"{output}_rms_pa" not in totals:
            raise CurveError(f"noise at tt printed no {output}_rms_pa")
        total = totals[f"{output}_rms_pa"][0]
        lines = axes.loglog(data["frequency"], data["spectrum_pa_rthz"], label=f"{output}, {total:.0f} pA rms")

        # the model holds below the loop's bandwidth, so it is drawn and compared up to 10 kHz
        band = [frequency for frequency in data["frequency"] if frequency <= 10e3 * (1 + 1e-9)]
        model = [noise_density(parameters, output, frequency, REFERENCE_TEMP, run["code"]) * 1e12
                 for frequency in band]
        deviation = max([deviation] + [abs(fitted / simulated - 1) for fitted, simulated
                                       in zip(model, data["spectrum_pa_rthz"])])
        axes.loglog(band, model, "--", color=lines[0].get_color(), linewidth=1, label=f"{output}, model")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Current noise (pA/sqrt(Hz))")
    axes.set_title(f"Output current noise, tt, 27 C, code {run['code']}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, title="rms from 0.1 Hz to 100 kHz", title_fontsize=8)
    note(axes, f"{SOURCE}, .noise\n"
               f"model: the model bench's parameters at {MODEL_CORNER},\n"
               f"at most {deviation * 100:.1f}% from the transistors up to 10 kHz", side="left")
    save(figure, "curve_noise.png")


def rejection_at(columns, frequency):
    """Each output's change per volt of supply at one point of the sweep."""
    frequencies = columns.get("frequency")
    if not frequencies:
        raise CurveError("the rejection table has no frequency column")
    points = [index for index, value in enumerate(frequencies) if abs(value / frequency - 1) < 1e-6]
    if len(points) != 1:
        raise CurveError(f"the rejection table has {len(points)} points at {frequency:g} Hz")
    values = {}
    for name in REJECTION_OUTPUTS:
        column = columns.get(f"{name}_pct_per_v")
        if column is None:
            raise CurveError(f"the rejection table has no column {name}_pct_per_v")
        value = column[points[0]]
        if not math.isfinite(value) or value <= 0:
            raise CurveError(f"{name} at {frequency:g} Hz reads {value}")
        values[name] = value
    return values


def significant(value):
    return f"{value:#.3g}".rstrip(".")


def worst(entries):
    """The largest of (value, corner, output) entries; the first such entry on a tie."""
    if not entries:
        raise CurveError("no rejection figures to compare")
    return max(entries, key=lambda entry: entry[0])


def rejection_limit():
    rows = [spec for spec in configuration("signoff/dartrim.toml")["spec"] if spec["name"] == REJECTION_ROW]
    if len(rows) != 1 or "max" not in rows[0]:
        raise CurveError(f"signoff/dartrim.toml has no single row {REJECTION_ROW} with a max")
    return rows[0]["max"]


def rejection_table(found, limit, commit=None):
    header = ["Corner", "Code", "Output"] + [f"{label} (%/V)" for _, label in REJECTION_POINTS]
    rows = []
    band = []
    top = []
    for corner in TEMPERATURE_CORNERS:
        run = found[("psrr", corner)]
        if run["code"] is None:
            raise CurveError(f"psrr at {corner} printed no trim code")
        columns = read_columns(run["folder"] / "psrr.txt")
        points = [rejection_at(columns, frequency) for frequency, _ in REJECTION_POINTS]
        highest = rejection_at(columns, REJECTION_TOP[0])
        for name in REJECTION_OUTPUTS:
            rows.append([corner, run["code"], name] + [significant(point[name]) for point in points])
            band += [(point[name], corner, name, label)
                     for point, (frequency, label) in zip(points, REJECTION_POINTS) if frequency >= 100e3]
            top.append((highest[name], corner, name, REJECTION_TOP[1]))

    made = "``signoff sim records/curves.toml psrr``, as ``make curves`` runs it"
    if commit:
        made += f", on commit {commit}"
    value, corner, name, label = worst(band)
    high, high_corner, high_name, _ = worst(top)
    lines = [
        ".. generated by records/plots.py (make curves) from the psrr bench's runs; "
        "edits are lost when it runs again",
        "",
        f"The figures below come from {made}, at the corners "
        f"{', '.join(TEMPERATURE_CORNERS[:-1])} and {TEMPERATURE_CORNERS[-1]}, each at the code of its trim search, "
        f"with every block extracted. The largest change at 100 kHz or 1 MHz is {significant(value)} %/V "
        f"({name} at {label}, {corner}), against the {limit:g} %/V of row {REJECTION_ROW}. "
        f"At {REJECTION_TOP[1]} it reaches {significant(high)} %/V ({high_name}, {high_corner}).",
        "",
    ]
    lines += table(header, rows)
    REJECTION_DOC.write_text("\n".join(lines) + "\n")
    print(f"{REJECTION_DOC.relative_to(ROOT)}: {len(rows)} rows")


def rejection_plot(found, limit):
    figure, axes = plt.subplots(1, len(TEMPERATURE_CORNERS), figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained",
                                sharey=True)
    styles = {"isnk0": "-", "isnk1": "-", "isrc0": "--", "isrc1": "--", "isnkz": ":"}
    for panel, corner in zip(axes, TEMPERATURE_CORNERS):
        run = found[("psrr", corner)]
        columns = read_columns(run["folder"] / "psrr.txt")
        panel.axvspan(100e3, 1e6, color="0.92")
        panel.axhline(limit, color="0.4", linewidth=0.8)
        for name in REJECTION_OUTPUTS:
            panel.loglog(columns["frequency"], columns[f"{name}_pct_per_v"], styles[name], label=name)
        panel.set_title(f"{corner}, code {run['code']}", fontsize=9)
        panel.set_xticks([1e1, 1e3, 1e5, 1e7])
        panel.set_xlabel("Frequency (Hz)")
        panel.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel("Change per volt of supply (%/V)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Supply rejection, outputs held 1.2 V from their rail, row limit {limit:g} %/V "
                    f"from 100 kHz to 1 MHz\n{SOURCE}", fontsize=9)
    save(figure, "curve_supply_rejection.png")


def rejection(found, commit=None):
    limit = rejection_limit()
    rejection_table(found, limit, commit)
    rejection_plot(found, limit)


def commit_option(arguments):
    if len(arguments) >= 2 and arguments[-2] == "--commit":
        return arguments[:-2], arguments[-1]
    return arguments, None


def main(arguments):
    arguments, commit = commit_option(arguments)
    if len(arguments) == 2 and arguments[0] == "check":
        load_parameters(arguments[1])
        return 0
    if len(arguments) == 3 and arguments[0] == "draw":
        parameters = load_parameters(arguments[2])
        found = collect(Path(arguments[1]).resolve())
        temperature_plot(found, parameters)
        sink_plot(found, arguments[2])
        supply_plot(found)
        code_plot(found)
        startup_plot(found)
        noise_plot(found, parameters)
        rejection(found, commit)
        return 0
    if len(arguments) == 2 and arguments[0] == "rejection":
        rejection(collect(Path(arguments[1]).resolve(), REJECTION_RUNS), commit)
        return 0
    sys.exit("usage: plots.py check PARAMETERS | draw FOLDER PARAMETERS [--commit COMMIT] "
             "| rejection FOLDER [--commit COMMIT]")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CurveError as error:
        sys.exit(f"plots: {error}")
