import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from runs import ROOT, configuration, figures, netlists, table, tool_versions

sys.path.insert(0, str(ROOT))

from dartrim.model import (
    HIGHEST_CODE,
    HIGHEST_Z_CODE,
    LOWEST_CODE,
    LOWEST_Z_CODE,
    MIDDLE_Z_CODE,
    OUTPUTS,
    REFERENCE_TEMP,
    Parameters,
    ctat_law_code,
    current,
    mean_current,
    sink_current,
)
from dartrim.spread import SINK_GROUPS, contributions, sink_sources, sink_spread, sources, spread
from dartrim.spread import deviation as sink_deviation
from dartrim.trim import (
    RECORD_CODE,
    TARGET,
    VERIFY_HIGH,
    VERIFY_LOW,
    centre_code,
    compute_code,
    parse_record,
    verify,
)

CORNERS = ["tt", "slow_cold", "fast_hot"]
GROUPS_SHOWN = ("npn", "pair", "mirror", "string")
SAMPLES = 1000
SEED = 1
STRETCH = 0.02
CODE_LOW = 2
CODE_HIGH = 29
RUN_SAMPLES = 20

DOC = ROOT / "doc" / "yield.rst"
FIGURE = ROOT / "doc" / "yield.png"
MODEL_COMMAND = "signoff sim -j 3 signoff/dartrim.toml model --corner tt,slow_cold,fast_hot --samples 0 --out build/records/model"
SPREAD_COMMAND = "signoff sim -j 6 signoff/dartrim.toml trim --corner tt,slow_cold,fast_hot --out build/records/spread"
CODES = range(LOWEST_CODE, HIGHEST_CODE + 1)

# isnkz after both trims: its own rows at 27 C and over temperature
SINK_LOW = 0.95
SINK_HIGH = 1.05
DRIFT_LIMIT = 0.02
DRIFT_STRETCH = 0.01
SINK_TEMPS = tuple(sorted(set(range(-40, 126, 15)) | {int(REFERENCE_TEMP), 125}))


class RecordError(RuntimeError):
    pass


def supplies():
    found = {corner["name"]: corner["vdd"] for corner in configuration("signoff/dartrim.toml")["corner"]}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RecordError("no corner " + ", ".join(missing) + " in signoff/dartrim.toml")
    return found


# signoff names a run folder after its point, such as tt_temp_27 or tt_temp_27_sample_3
def run_folder(folder, bench, corner, sample=None):
    parent = folder / "spec" / bench
    tail = "" if sample is None else f"_sample_{sample}"
    pattern = re.compile(rf"{re.escape(corner)}(_temp_[-+0-9.]+)?{tail}")
    found = [path for path in parent.glob(f"{corner}*") if path.is_dir() and pattern.fullmatch(path.name)]
    if len(found) != 1:
        where = corner if sample is None else f"{corner}, sample {sample}"
        raise RecordError(f"{shown(parent)}: {len(found)} run folders for {where}, not 1")
    return found[0]


def model_parameters(folder, corner):
    path = run_folder(folder, "model", corner) / "model.json"
    try:
        return Parameters.load(path, corner)
    except (OSError, ValueError, TypeError) as error:
        raise RecordError(f"{shown(path)}: {error}") from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def record_mean(run):
    path = run / "record.txt"
    if not path.exists():
        raise RecordError(f"{shown(path)}: missing")
    try:
        code, currents = parse_record(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RecordError(f"{shown(path)}: {error}") from None
    if code != RECORD_CODE:
        raise RecordError(f"{shown(path)}: taken at code {code}, not {RECORD_CODE}")
    return sum(currents[name] for name in OUTPUTS) / len(OUTPUTS)


def spread_sample(folder, corner, sample):
    run = run_folder(folder, "trim", corner, sample)
    mean = record_mean(run)

    log = run / "command.log"
    if not log.exists():
        raise RecordError(f"{shown(log)}: missing")
    centres = figures(log, {"centre_code"}).get("centre_code", [])
    if len(centres) != 1 or not math.isfinite(centres[0]):
        raise RecordError(f"{shown(log)}: {len(centres)} centre_code figures, not 1")
    return mean, centres[0]


def run_spread(folder, corner):
    means, centres, failures = [], [], []
    try:
        nominal = record_mean(run_folder(folder, "trim", corner))
    except RecordError as error:
        nominal = None
        failures.append(str(error))
    for sample in range(1, RUN_SAMPLES + 1):
        try:
            mean, centre = spread_sample(folder, corner, sample)
        except RecordError as error:
            failures.append(str(error))
            continue
        means.append(mean)
        centres.append(centre)
    return nominal, np.array(means), np.array(centres), failures


@dataclass(frozen=True)
class SinkPart:
    computed: float
    code: int
    current: float
    drift: float


@dataclass(frozen=True)
class Part:
    computed: float
    code: int | None
    verified: bool
    trimmed: tuple | None
    centre: float
    sink: SinkPart | None = None


# the ctat code from the fixed law on isnkz at the ptat code and tz = 8, rounded and held to 0..15,
# then isnkz at 27 C and its drift, (max - min) / I(27 C) over -40 to 125 C, at that code
def sink_part(parameters, vdd, code, ptat, draws):
    middle = sink_deviation(parameters, code, MIDDLE_Z_CODE, draws)
    measured = 1e6 * sink_current(parameters, REFERENCE_TEMP, vdd, code, MIDDLE_Z_CODE, middle)
    computed = ctat_law_code(measured, ptat)
    z_code = min(max(round(computed), LOWEST_Z_CODE), HIGHEST_Z_CODE)

    chosen = sink_deviation(parameters, code, z_code, draws)
    currents = {temp: 1e6 * sink_current(parameters, temp, vdd, code, z_code, chosen) for temp in SINK_TEMPS}
    reference = currents[int(REFERENCE_TEMP)]
    return SinkPart(computed, z_code, reference, (max(currents.values()) - min(currents.values())) / reference)


# every code's four currents for each sample, in uA: the model at 27 C times the sample's deviations
def sample_currents(parameters, vdd, normals):
    names = sources()
    table = []
    for code in CODES:
        weights = contributions(parameters, code)
        matrix = np.array([[weights[name][output] for output in OUTPUTS] for name in names])
        nominal = np.array([1e6 * current(parameters, output, REFERENCE_TEMP, vdd, code) for output in OUTPUTS])
        table.append(nominal * (1 + normals @ matrix))
    return np.stack(table)


def sweep(parameters, vdd, normals, sink_normals=None):
    currents = sample_currents(parameters, vdd, normals)
    names = sources()
    own = sink_sources()
    parts = []
    for sample in range(normals.shape[0]):
        at_code = currents[:, sample, :]
        result = compute_code(dict(zip(OUTPUTS, at_code[RECORD_CODE])))
        means = {code: float(at_code[code].mean()) for code in CODES}
        centre = centre_code(means)

        if not result.accepted:
            parts.append(Part(result.computed, None, False, None, centre))
            continue
        trimmed = dict(zip(OUTPUTS, at_code[result.code]))
        passed, _, _ = verify(trimmed)
        sink = None
        if sink_normals is not None:
            draws = dict(zip(names, normals[sample])) | dict(zip(own, sink_normals[sample]))
            ptat = float(np.mean([trimmed[name] for name in OUTPUTS]))
            sink = sink_part(parameters, vdd, result.code, ptat, draws)
        parts.append(Part(result.computed, result.code, passed, tuple(trimmed[name] for name in OUTPUTS), centre, sink))
    return parts


def nominal_code(parameters, vdd):
    result = compute_code({name: 1e6 * current(parameters, name, REFERENCE_TEMP, vdd, RECORD_CODE) for name in OUTPUTS})
    if not result.accepted:
        raise RecordError(f"the nominal part at {parameters.corner} is rejected: {result.reason}")
    return result.code


def sink_summary(parts):
    sinks = [part.sink for part in parts if part.sink is not None]
    count = len(parts)
    currents = np.array([sink.current for sink in sinks])
    drifts = np.array([sink.drift for sink in sinks])
    codes = np.array([sink.code for sink in sinks])
    computed = np.array([sink.computed for sink in sinks])
    if not sinks:
        raise RecordError("no part reached the sink's trim")
    return {
        "parts": count,
        "within": float(np.sum((currents >= SINK_LOW) & (currents <= SINK_HIGH))) / count,
        "tight": float(np.sum(np.abs(currents - TARGET) <= STRETCH * TARGET)) / count,
        "worst": float(currents.flat[np.argmax(np.abs(currents - TARGET))]),
        "drift_mean": float(drifts.mean()),
        "drift_worst": float(drifts.max()),
        "drift_within": float(np.sum(drifts < DRIFT_LIMIT)) / count,
        "drift_tight": float(np.sum(drifts < DRIFT_STRETCH)) / count,
        "code_mean": float(codes.mean()),
        "code_sigma": deviation(codes),
        "code_range": (int(codes.min()), int(codes.max())),
        "centre_mean": float(computed.mean()),
        "centre_sigma": deviation(computed),
        "ends": int(np.sum((computed < LOWEST_Z_CODE - 0.5) | (computed > HIGHEST_Z_CODE + 0.5))),
    }


def summary(parts):
    count = len(parts)
    accepted = [part for part in parts if part.code is not None]
    trimmed = np.array([part.trimmed for part in accepted]).reshape(-1, len(OUTPUTS))
    inside = [all(VERIFY_LOW <= value <= VERIFY_HIGH for value in part.trimmed) for part in accepted]
    tight = [all(abs(value - TARGET) <= STRETCH * TARGET for value in part.trimmed) for part in accepted]
    codes = np.array([part.code for part in accepted])
    centres = np.array([part.centre for part in parts])
    worst = trimmed.flat[np.argmax(np.abs(trimmed - TARGET))] if trimmed.size else math.nan
    centre_sigma = deviation(centres)

    return {
        "parts": count,
        "within": sum(inside) / count,
        "tight": sum(tight) / count,
        "rejected": count - len(accepted),
        "unverified": sum(not part.verified for part in accepted),
        "worst": worst,
        "code_mean": codes.mean() if codes.size else math.nan,
        "code_sigma": deviation(codes),
        "code_range": (codes.min(), codes.max()) if codes.size else (None, None),
        "centre_mean": centres.mean(),
        "centre_sigma": centre_sigma,
        "centre_range": (centres.min(), centres.max()),
        "outside": int(np.sum((centres < CODE_LOW) | (centres > CODE_HIGH))),
        "margin_low": margin(centres.mean() - CODE_LOW, centre_sigma),
        "margin_high": margin(CODE_HIGH - centres.mean(), centre_sigma),
        "trimmed": trimmed.ravel(),
        "centres": centres,
    }


def deviation(values):
    return float(np.std(values, ddof=1)) if len(values) > 1 else math.nan


def margin(distance, sigma):
    return distance / sigma if sigma > 0 else math.inf


def percent(value, digits=2):
    return f"{100 * value:.{digits}f}"


def plot(results):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    colours = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
    for corner, result in results.items():
        left.hist(result["trimmed"], bins=np.arange(VERIFY_LOW, VERIFY_HIGH + 0.001, 0.0025), histtype="step",
                  color=colours[corner], label=corner)
        right.hist(result["centres"], bins=np.arange(-0.5, 32, 1.0), histtype="step", color=colours[corner],
                   label=corner)
    for edge in (1 - STRETCH, 1 + STRETCH):
        left.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    for edge in (VERIFY_LOW, VERIFY_HIGH):
        left.axvline(edge, color="grey", linewidth=0.8)
    for edge in (CODE_LOW, CODE_HIGH):
        right.axvline(edge, color="grey", linestyle=":", linewidth=0.8)

    left.set_xlabel("trimmed output current (uA)")
    left.set_ylabel("outputs")
    left.set_xlim(VERIFY_LOW - 0.005, VERIFY_HIGH + 0.005)
    right.set_xlabel("centring code")
    right.set_ylabel("parts")
    right.set_xlim(-1, 32)
    left.legend(fontsize="small", loc="upper left")
    for axes in (left, right):
        axes.tick_params(labelsize="small")
    figure.suptitle(f"Model, {SAMPLES} mismatch samples a corner", fontsize="medium")
    figure.tight_layout()
    figure.savefig(FIGURE, dpi=100, metadata={"Software": None})
    plt.close(figure)


def write_doc(model_folder, spread_folder):
    vdd = supplies()
    parameters = {corner: model_parameters(model_folder, corner) for corner in CORNERS}
    if not (spread_folder / "spec" / "trim").is_dir():
        raise RecordError(f"{shown(spread_folder)}: no trim runs; make spread makes them")

    spreads = {corner: spread(parameters[corner], vdd[corner]) for corner in CORNERS}
    sink_spreads = {corner: sink_spread(parameters[corner], vdd[corner], nominal_code(parameters[corner], vdd[corner]))
                    for corner in CORNERS}

    # the sink's own draws follow the loop's from the same generator, so that the loop's samples
    # stay as they were before the sink was added
    generator = np.random.default_rng(SEED)
    normals = generator.standard_normal((SAMPLES, len(sources())))
    sink_normals = generator.standard_normal((SAMPLES, len(sink_sources())))
    parts = {corner: sweep(parameters[corner], vdd[corner], normals, sink_normals) for corner in CORNERS}
    results = {corner: summary(parts[corner]) for corner in CORNERS}
    sinks = {corner: sink_summary(parts[corner]) for corner in CORNERS}
    runs = {corner: run_spread(spread_folder, corner) for corner in CORNERS}
    failures = [failure for corner in CORNERS for failure in runs[corner][3]]
    plot(results)

    ngspice, signoff = tool_versions()
    report = spread_folder.parent / f"{spread_folder.name}.txt"
    netlist = netlists(report) if report.exists() else None

    lines = [
        ".. generated by records/yield.py (make yield, after make spread); edits are lost when it runs again",
        "",
        "=====",
        "Yield",
        "=====",
        "",
        "dartrim is trimmed once, at 27 C. The production trim reads the four outputs at code 16, computes the "
        "code from the binary law R(code) = r_u (81 - code), sets it and verifies the outputs at that code. "
        "Before trim the loop current spreads with the mismatch of the npn groups Q1 and Q2, the M1/M2 pair, "
        "the M3/M4 mirror and the trim string, and each output adds the mismatch of its own mirror. The trim "
        "removes the loop's share, within a code step, and leaves each output's own share.",
        "",
        "Mismatch spread",
        "===============",
        "",
        "The spread below is computed by dartrim/spread.py from the kit's mismatch coefficients, to first order "
        "in each device's deviation, with the model parameters that the model bench fitted at each corner. "
        "Every npn13G2 instance takes its own 10% area draw, so Q1 averages 4 draws and Q2 averages 32. "
        "The mirror ratio of M3 and M4 moves both the VBE and the VGS of the Q1 branch. Each source copies M4 "
        "through a PMOS of its own, and each sink copies M4 through the sink reference PMOS into an NMOS mirror. "
        "The gm/ID of each device comes from an operating point of that device alone at 1 uA and 27 C "
        "(records/gm.sp). Each entry is one sigma at 27 C and code 16, relative to the nominal current.",
        "",
    ]

    rows = []
    labels = {"npn": "npn groups (4 and 32 units)", "pair": "M1/M2 threshold and gain",
              "mirror": "M3/M4 ratio", "string": "trim string (65 units)"}
    for group, label in labels.items():
        rows.append([label] + [percent(spreads[corner].groups[group]) for corner in CORNERS])
    rows.append(["loop current"] + [percent(spreads[corner].loop) for corner in CORNERS])
    for name in OUTPUTS:
        rows.append([f"{name}, own mirror"] + [percent(spreads[corner].own[name]) for corner in CORNERS])
    for name in OUTPUTS:
        rows.append([f"{name}, total"] + [percent(spreads[corner].outputs[name]) for corner in CORNERS])
    rows.append(["mean of the outputs"] + [percent(spreads[corner].mean) for corner in CORNERS])
    lines += table(["Term (%)"] + CORNERS, rows)
    lines += [
        "",
        "The centring code follows from the mean current at code 16 through the same law, so its sigma is "
        "(81 - 16) times the mean current in uA times the relative sigma of the mean.",
        "",
    ]
    rows = [
        ["mean current at code 16 (uA)"] + [f"{1e6 * mean_current(parameters[corner], REFERENCE_TEMP, vdd[corner], RECORD_CODE):.4f}" for corner in CORNERS],
        ["centring code, nominal"] + [f"{spreads[corner].centre_code:.2f}" for corner in CORNERS],
        ["centring code, sigma"] + [f"{spreads[corner].centre_sigma:.2f}" for corner in CORNERS],
    ]
    lines += table(["Centring code"] + CORNERS, rows)

    lines += [
        "",
        "Trim yield on the model",
        "=======================",
        "",
        f"Each corner takes the same {SAMPLES} draws (numpy's default_rng, seed {SEED}) of every device's "
        "deviation. A sample's four currents at every code are the model's at 27 C and the corner's supply "
        "with those deviations, so the loop part is common to the four outputs and each output adds its own. "
        "The sample is trimmed by dartrim.trim as on the tester: compute_code from the currents at code 16, "
        "with its end-code rule, then verify at the chosen code. A rejected or unverified part counts as outside "
        "both bands. The centring code is interpolated on the mean current over all 32 codes, as the trim "
        "bench does.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        result = results[corner]
        rows.append([corner, result["parts"], percent(result["within"], 1), percent(result["tight"], 1),
                     result["rejected"], result["unverified"], f"{result['worst']:.4f}"])
    lines += table(["Corner", "Parts", "Within 5% (%)", "Within 2% (%)", "Rejected", "Unverified",
                    "Worst trimmed (uA)"], rows)
    lines += [""]
    rows = []
    for corner in CORNERS:
        result = results[corner]
        low, high = result["code_range"]
        first, last = result["centre_range"]
        rows.append([corner, f"{result['code_mean']:.2f}", f"{result['code_sigma']:.2f}", f"{low} to {high}",
                     f"{result['centre_mean']:.2f}", f"{result['centre_sigma']:.2f}", f"{first:.1f} to {last:.1f}",
                     f"{result['margin_low']:.1f}", f"{result['margin_high']:.1f}", result["outside"]])
    lines += table(["Corner", "Code mean", "Code sigma", "Codes", "Centre mean", "Centre sigma", "Centres",
                    f"Margin to {CODE_LOW} (sigma)", f"Margin to {CODE_HIGH} (sigma)", "Outside"], rows)
    lines += [
        "",
        ".. figure:: yield.png",
        "",
        f"   Trimmed output currents (left, lines at +-{100 * (VERIFY_HIGH - TARGET):.0f}% and dotted lines at +-{100 * STRETCH:.0f}%) and centring codes (right, "
        f"dotted lines at codes {CODE_LOW} and {CODE_HIGH}) of the model's {SAMPLES} samples at each corner.",
        "",
        "Zero-TC sink",
        "============",
        "",
        "isnkz is trimmed after the PTAT code. The production trim measures isnkz at the chosen PTAT code "
        f"and tz = {MIDDLE_Z_CODE}, computes the tz code from the fixed law rc = r_u (60 - tz) with the PTAT "
        "share of 2.85/8 of the mean PTAT output at that code, rounds it and holds it to 0..15. Each sample "
        "draws, beside the loop's sources above, the sink's own: every unit of Rc (rppd 0.5 um by 36 um, the "
        "same coefficients as the trim string), the threshold and gain of Mc (13 um by 20 um) against M1, "
        "the CTAT mirror MPZ/MPZ2 (8 um by 20 um each), the PTAT copy MPP (2.85 um by 20 um) against M4, "
        "and the sink mirror MNR/MN (10 um by 40 um each). The loop's sources reach isnkz through the loop "
        "current, through Q1's VBE and M1's VGS, which Mc copies onto Rc, and through M3/M4, which sets "
        "Q1's current. Each sample's isnkz over temperature is the model's equation with these errors. "
        "The loop current's relative error is taken as constant over temperature, a first-order step.",
        "",
        "The table below gives the sigma of isnkz before either trim, each group relative to the nominal "
        "current, at the PTAT code that the trim gives the nominal part and at tz = 8. The tz centring is "
        "the nominal part's, and its sigma here still holds the loop's error, which the PTAT trim removes "
        "before the tz code is computed. The sweep's own centring follows in the second table.",
        "",
    ]
    rows = []
    names = {"npn": "npn groups", "pair": "M1/M2", "mirror": "M3/M4", "string": "trim string", "copy": "Mc against M1",
             "ctat_mirror": "MPZ/MPZ2", "ptat_copy": "MPP against M4", "sink_mirror": "MNR/MN", "rc": "Rc units"}
    for group in list(GROUPS_SHOWN) + list(SINK_GROUPS):
        rows.append([names[group]] + [percent(sink_spreads[corner].groups[group]) for corner in CORNERS])
    rows.append(["isnkz, total"] + [percent(sink_spreads[corner].sigma) for corner in CORNERS])
    rows.append(["PTAT code of the nominal part"] + [str(sink_spreads[corner].code) for corner in CORNERS])
    rows.append(["isnkz at that code and tz 8 (uA)"] + [f"{1e6 * sink_spreads[corner].current:.4f}" for corner in CORNERS])
    rows.append(["tz centring, nominal"] + [f"{sink_spreads[corner].centre_code:.2f}" for corner in CORNERS])
    rows.append(["tz centring, sigma"] + [f"{sink_spreads[corner].centre_sigma:.2f}" for corner in CORNERS])
    lines += table(["Term (%)"] + CORNERS, rows)
    lines += [""]
    rows = []
    for corner in CORNERS:
        sink = sinks[corner]
        low, high = sink["code_range"]
        rows.append([corner, sink["parts"], percent(sink["within"], 1), percent(sink["tight"], 1), f"{sink['worst']:.4f}",
                     f"{low} to {high}", f"{sink['centre_mean']:.2f}", f"{sink['centre_sigma']:.2f}", sink["ends"],
                     percent(sink["drift_mean"]), percent(sink["drift_worst"]), percent(sink["drift_within"], 1),
                     percent(sink["drift_tight"], 1)])
    lines += table(["Corner", "Parts", "Within 5% (%)", "Within 2% (%)", "Worst isnkz (uA)", "tz codes",
                    "tz centre mean", "tz centre sigma", "Beyond 0..15", "Drift mean (%)", "Drift worst (%)",
                    "Drift under 2% (%)", "Drift under 1% (%)"], rows)
    lines += [
        "",
        "Model against the transistors",
        "=============================",
        "",
        f"The trim bench's mismatch run draws {RUN_SAMPLES} fixed-seed samples at each corner with the kit's "
        "mismatch models (`.option seed` 1 to 20). Each run folder's record.txt holds the four outputs at "
        "code 16, and the bench prints the centring code. The table sets the spread of those samples beside "
        "the model's. A sigma estimated from 20 samples is itself uncertain by about 16% (one sigma). Note "
        "that the kit draws each rppd unit's nsmm_rsh, nsmm_w and nsmm_l as gauss(1, 1, 1), with a mean of one "
        "sigma rather than zero. Every unit of the mismatch run is therefore about 0.3% high on average, which "
        "lowers the run's mean current by about 0.3% against its nominal run, well inside the uncertainty of a "
        "20-sample mean. The sigma is not affected, and the model's draws have a mean of zero.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        nominal_run, means, centres, _ = runs[corner]
        count = len(means)
        current_sigma = percent(means.std(ddof=1) / means.mean()) if count > 1 else "none"
        code_sigma = f"{centres.std(ddof=1):.2f}" if count > 1 else "none"
        rows.append([corner, count, percent(spreads[corner].mean), current_sigma,
                     f"{spreads[corner].centre_sigma:.2f}", code_sigma,
                     f"{nominal_run:.4f}" if nominal_run is not None else "none",
                     f"{means.mean():.4f}" if count else "none"])
    lines += table(["Corner", "Samples", "Model sigma I(16) (%)", "Run sigma I(16) (%)", "Model sigma centre",
                    "Run sigma centre", "Run nominal I(16) (uA)", "Run mean I(16) (uA)"], rows)
    lines += [""]
    if failures:
        lines += ["These samples of the transistors' run left no figure and are left out above:", ""]
        lines += [f"* {failure}" for failure in failures]
        lines += [""]

    where = f"signoff reported the netlists as: {netlist}." if netlist else "signoff's report of the netlists was not found."
    lines += [
        "Runs",
        "====",
        "",
        f"The model's parameters were read from {shown(model_folder)}, which ``make model`` fills with "
        f"``{MODEL_COMMAND}``, and the sweep and this page were written by "
        f"``python3 records/yield.py {shown(model_folder)} {shown(spread_folder)}``. The transistors' samples in "
        f"{shown(spread_folder)} come from ``{SPREAD_COMMAND}`` (``make spread``), which simulates dartrim_core "
        f"from its extracted layout, with {ngspice} and {signoff}. {where}",
        "",
    ]
    DOC.write_text("\n".join(lines))
    return 1 if failures else 0


def main(argv):
    if len(argv) != 2:
        print("usage: yield.py MODEL_RUNS SPREAD_RUNS", file=sys.stderr)
        return 2
    try:
        return write_doc(Path(argv[0]).resolve(), Path(argv[1]).resolve())
    except RecordError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
