# eggwake datasheet
import argparse
import csv
import datetime
import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import measure  # noqa: E402
from ook import BIT_TIME, PATTERN, SAMPLE_OFFSET, START  # noqa: E402

TARGET_HZ = 20e6
Q_TARGET = 20
Q_WINDOW = (15, 28)
THD_LIMIT = 0.01


FIGURE_SIZE = (5, 3.2)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class MissingRecord(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", flush=True)


# Read the configuration and the run

def load_config(path):
    """Corners, benches and rows of a sign-off configuration, with its included files."""
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}
    name = path.stem

    def read(file):
        try:
            table = tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise MissingRecord(f"configuration {file} not found") from None
        includes = table.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(ROOT / included)
        for key in merged:
            merged[key] += table.get(key, [])

    read(path)
    merged["name"] = name
    return merged


class Run:
    """A sign-off run folder: its values, its timestamp and its benches' own folders."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values_path = self.folder / "spec" / "values.csv"
        if not self.values_path.is_file():
            raise MissingRecord(f"{self.values_path} not found; run signoff first")
        report = self.folder / "report.json"
        if report.is_file():
            self.kind = "signoff run"
            stamp = report.stat().st_mtime
            self.verdict = json.loads(report.read_text()).get("verdict")
        else:
            self.kind = "signoff sim"
            stamp = self.values_path.stat().st_mtime
            self.verdict = None
        self.time = datetime.datetime.fromtimestamp(stamp).strftime("%Y-%m-%d %H:%M")
        self.values = read_values(self.values_path)
        self.core_extracted = True

    def find_core(self, config):
        """Whether the benches simulated the extracted core.

        The netlist column of values.csv reads schematic whenever any block of a bench is, so
        look for the extracted core among the run's own netlists instead.
        """
        netlists = self.folder / "netlists"
        if netlists.is_dir():
            self.core_extracted = (netlists / "bpf_core.spice").is_file()
        else:
            self.core_extracted = any(cell.get("name") == "bpf_core" and cell.get("layout") for cell in config["cell"])

    @property
    def core(self):
        return "the extracted core" if self.core_extracted else "the core's schematic"

    @property
    def shown(self):
        try:
            return str(self.folder.resolve().relative_to(ROOT))
        except ValueError:
            return str(self.folder)

    @property
    def label(self):
        return f"{self.kind} of {self.time}, {self.shown}"

    def record(self, bench, corner, name):
        path = self.folder / "spec" / bench / corner / name
        if not path.is_file():
            raise MissingRecord(f"{bench} at {corner}: {path} not found")
        return path


def read_values(path):
    """Rows of values.csv as {row: [(where, value, netlist)]}."""
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        needed = {"row", "where", "value"}
        if not table.fieldnames or not needed <= set(table.fieldnames):
            raise MissingRecord(f"{path} lacks the columns {sorted(needed)}")
        for line in table:
            try:
                value = float(line["value"])
            except ValueError:
                raise MissingRecord(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            values.setdefault(line["row"], []).append((line["where"], value, line.get("netlist", "")))
    return values


def pending_rows(config_name):
    path = ROOT / "signoff" / "pending"
    rows = set()
    if path.is_file():
        for line in path.read_text().splitlines():
            key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[0] == config_name and parts[1] == "spec":
                rows.add(parts[2])
    return rows


# Build the results table

def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "no limit"


def margin(spec, value):
    margins = []
    if spec.get("min") is not None:
        margins.append(value - spec["min"])
    if spec.get("max") is not None:
        margins.append(spec["max"] - value)
    return min(margins, default=0)


def source_of(spec, bench, core_extracted):
    about = spec.get("about", "")
    if bench.get("name") in ("logic_bench", "logic_reset"):
        return "logic (Icarus)"
    if bench.get("name") == "flow":
        return "logic (OpenROAD)"
    if about.startswith("model against"):
        return "model and extracted core"
    if about.startswith("model"):
        return "model"
    if core_extracted and "bpf_core" in bench.get("cell", []):
        return "extracted core"
    return "schematic"


def status_text(spec, numbers, pending, unmeasured=()):
    if not numbers:
        words = "not measured in this run"
    elif spec.get("min") is None and spec.get("max") is None:
        words = "measured"
    else:
        words = "met" if min(margin(spec, number) for number in numbers) >= 0 else "missed"
    if numbers and unmeasured:
        words += f", not measured at {', '.join(unmeasured)}"
    if spec.get("stretch"):
        words += " (stretch, gates nothing)"
    elif words != "met" and spec["name"] in pending:
        words += " (open, listed as pending)"
    return words


def number_text(value, spec):
    unit = spec.get("unit", "")
    return f"{value:.4g} {unit}".strip()


def corner_table(config):
    lines = ["| corner | process | vdd | vddd | temperature | resistors, capacitors |", "|---" * 6 + "|"]
    for corner in config["corner"]:
        passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        vddd = corner.get("params", {}).get("vddd")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                     f"{'' if vddd is None else f'{vddd:g} V'} | {corner['temp']:g} C | {passives} |")
    return "\n".join(lines)


def results_tables(config, run):
    corners = [corner["name"] for corner in config["corner"]]
    benches = {bench["name"]: bench for bench in config["bench"]}
    pending = pending_rows(config["name"])
    main = ["| row | what is measured | limit | " + " | ".join(corners) + " | status | from |",
            "|---" * (len(corners) + 5) + "|"]
    mismatch = ["| row | what is measured | limit | corner | samples | least | greatest | outside the limit | status |",
                "|---" * 9 + "|"]
    for spec in config["spec"]:
        found = run.values.get(spec["name"], [])
        numbers = [value for _, value, _ in found]
        bench = benches.get(spec["figure"].rpartition(".")[0], {})
        name = f"`{spec['name']}`" + " (stretch)" * bool(spec.get("stretch"))
        about = spec.get("about", "").replace("|", "/")
        status = status_text(spec, numbers, pending)
        if spec.get("samples"):
            where = sorted({where.split()[0] for where, _, _ in found})
            outside = sum(margin(spec, number) < 0 for number in numbers)
            least, greatest = ("", "")
            if numbers:
                least, greatest = number_text(min(numbers), spec), number_text(max(numbers), spec)
            mismatch.append(f"| {name} | {about} | {limit_text(spec)} | {', '.join(where)} | "
                            f"{len(numbers)} of {spec['samples']} | {least} | {greatest} | {outside} | {status} |")
            continue

        # show the worst value at each corner
        cells, unmeasured = [], []
        for corner in corners:
            if corner not in spec.get("corners", corners):
                cells.append("n/a")
                continue
            here = [value for where, value, _ in found if where.split()[0] == corner]
            cells.append(number_text(min(here, key=lambda value: margin(spec, value)), spec) if here else "")
            if not here:
                unmeasured.append(corner)
        status = status_text(spec, numbers, pending, unmeasured)
        source = source_of(spec, bench, run.core_extracted)
        main.append(f"| {name} | {about} | {limit_text(spec)} | " + " | ".join(cells) + f" | {status} | {source} |")
    return "\n".join(main), "\n".join(mismatch)


# Draw the curves

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=rows > 1, squeeze=False)
    return figure, axes[:, 0]


def plain_log(axis):
    """Ticks at 1, 2, 3 and 5 a decade, written as plain numbers."""
    axis.set_major_locator(ticker.LogLocator(subs=(1, 2, 3, 5)))
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(ticker.NullFormatter())


def save(figure, path, run, title):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Title": title,
        "Software": "doc/datasheet.py",
        "Source": run.label,
        "Comment": f"generated by doc/datasheet.py from the {run.label}"})
    plt.close(figure)


def read_table(path, columns):
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not set(columns) <= {name.strip() for name in table.fieldnames}:
            raise MissingRecord(f"{path} lacks the columns {columns}")
        rows = [{key.strip(): text for key, text in line.items()} for line in table]
    if not rows:
        raise MissingRecord(f"{path} holds no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (TypeError, ValueError):
        raise MissingRecord(f"{path} holds a value that is not a number") from None


def read_wrdata(path, signals):
    """Time and the given number of signals from an ngspice wrdata file (t, v pairs)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MissingRecord(f"{path} is not a wrdata record") from None
    if data.shape[0] < 2 or data.shape[1] < 2 * signals:
        raise MissingRecord(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                            f"expected {2 * signals} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(signals)]


def corner_records(run, corners, bench, name, allow_missing):
    """Paths of one record at each corner; missing ones raise unless allowed, then are listed."""
    found, missing = {}, []
    for corner in corners:
        try:
            found[corner] = run.record(bench, corner, name)
        except MissingRecord as error:
            if not allow_missing:
                raise
            missing.append(str(error))
    if not found:
        raise MissingRecord("; ".join(missing))
    return found, missing


def plot_tuning(run, corners, path, allow_missing):
    records, missing = corner_records(run, corners, "calibration", "grid.csv", allow_missing)
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    tuning, quality = axes
    for corner, record in records.items():
        grid = read_table(record, ["f_code", "q_code", "f0_hz", "q", "gain"])
        colour = CORNER_COLOURS.get(corner)
        stable = (grid["q"] > 0) & np.isfinite(grid["f0_hz"]) & np.isfinite(grid["q"])
        if not np.any(stable):
            raise MissingRecord(f"{record} holds no stable point")

        # f0 at the Q code nearest Q 20, at each F code
        f_codes = np.unique(grid["f_code"][stable])
        f0 = []
        for code in f_codes:
            here = np.nonzero(stable & (grid["f_code"] == code))[0]
            f0.append(grid["f0_hz"][here[np.argmin(np.abs(grid["q"][here] - Q_TARGET))]])
        tuning.plot(f_codes, np.array(f0) / 1e6, ".-", color=colour, markersize=3, label=corner)

        # Q against Q code at the F code nearest 20 MHz
        best = f_codes[np.argmin(np.abs(np.array(f0) - TARGET_HZ))]
        at_code = grid["f_code"] == best
        order = np.argsort(grid["q_code"][at_code])
        codes, q = grid["q_code"][at_code][order], grid["q"][at_code][order]
        shown = (q > 0) & np.isfinite(q)
        quality.semilogy(codes[shown], q[shown], ".-", color=colour, markersize=3, label=f"{corner}, F {best:.0f}")
        unstable = codes[q < 0]
        if unstable.size:
            quality.axvline(unstable.min(), color=colour, linestyle=":", linewidth=1)

    tuning.axhline(TARGET_HZ / 1e6, color="grey", linewidth=0.8)
    tuning.set_xlabel("F code")
    tuning.set_ylabel("f0 (MHz)")
    tuning.legend(fontsize=7)
    quality.axhspan(*Q_WINDOW, color="grey", alpha=0.2)
    plain_log(quality.yaxis)
    quality.set_xlabel("Q code")
    quality.set_ylabel("Q")
    quality.legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    save(figure, path, run, "f0 against F code and Q against Q code")
    caption = ("f0 against F code at each corner, at the Q code whose Q lies nearest 20 (left), and Q against "
               "Q code at the F code nearest 20 MHz (right). Dotted lines mark the lowest Q code whose poles lie in "
               f"the right half-plane, and the band is Q 15 to 28. From .ac of {run.core} with the schematic "
               f"DACs in the calibration bench, {run.label}.")
    return caption, missing


def plot_dynamic_range(run, corners, path, allow_missing):
    records, missing = corner_records(run, corners, "dynamic_range", "thd_points.csv", allow_missing)
    figure, (axis,) = new_figure()
    spans = []
    for corner, record in records.items():
        points = read_table(record, ["in_peak_v", "out_rms_v", "thd", "noise_v_rms"])
        colour = CORNER_COLOURS.get(corner)
        order = np.argsort(points["out_rms_v"])
        outputs, distortions = points["out_rms_v"][order], points["thd"][order]
        noise = float(points["noise_v_rms"][0])
        try:
            limit = measure.level_at_limit(outputs, distortions, THD_LIMIT)
        except measure.MeasureError as error:
            raise MissingRecord(f"{record}: no 1% THD level ({error})") from None
        span = 20 * np.log10(limit / noise)
        spans.append(f"{span:.1f} dB at {corner}")
        axis.loglog(outputs * 1e3, distortions * 100, "o-", color=colour, markersize=3,
                    label=f"{corner}: {span:.1f} dB")
        axis.axvline(noise * 1e3, color=colour, linestyle="--", linewidth=1)
        axis.plot([limit * 1e3], [THD_LIMIT * 100], "x", color=colour)
    axis.axhline(THD_LIMIT * 100, color="grey", linewidth=0.8)
    plain_log(axis.xaxis)
    plain_log(axis.yaxis)
    axis.set_xlabel("differential output (mV rms)")
    axis.set_ylabel("THD (%)")
    axis.legend(fontsize=7, title="dynamic range", title_fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    axis.tick_params(labelsize=7)
    save(figure, path, run, "THD and output noise against level")
    caption = ("THD of the filter output against its level at Q 20, with the output noise integrated across "
               "f0 +/- f0/Q as a dashed line at each corner. The dynamic range runs from the noise to the 1% THD "
               f"level (crosses), {', '.join(spans)}. The noise is an estimate from .noise, and the THD comes "
               f"from transient runs of {run.core} with the schematic DACs and gain stage, {run.label}.")
    return caption, missing


def plot_ook(run, corners, path, vddd):
    corner = "tt" if "tt" in corners else corners[0]
    record = run.record("ook_weak", corner, "ook_tran.txt")
    t, (sliced, done) = read_wrdata(record, 2)
    level = vddd[corner] / 2
    stop = START + len(PATTERN) * BIT_TIME
    if t[-1] < stop - BIT_TIME + SAMPLE_OFFSET:
        raise MissingRecord(f"{record} ends at {t[-1] * 1e6:.2f} us, before the last sample")
    received = measure.sample_bits(t, sliced, level, START, BIT_TIME, len(PATTERN), SAMPLE_OFFSET)
    errors = measure.bit_errors(PATTERN, received)

    figure, (sent_axis, data_axis) = new_figure(rows=2)
    edges = START + BIT_TIME * np.arange(len(PATTERN) + 1)
    sent_axis.step(edges * 1e6, PATTERN + PATTERN[-1:], where="post", color="black")
    sent_axis.set_ylabel("sent", fontsize=8)
    sent_axis.set_yticks([0, 1])
    data_axis.plot(t * 1e6, sliced, color="tab:blue", linewidth=1, label="data")
    data_axis.plot(t * 1e6, done, color="tab:grey", linewidth=0.8, linestyle="--", label="done")
    samples = START + SAMPLE_OFFSET + BIT_TIME * np.arange(len(PATTERN))
    for when, sent, got in zip(samples, PATTERN, received):
        data_axis.plot([when * 1e6], [np.interp(when, t, sliced)], "o" if sent == got else "x",
                       color="tab:green" if sent == got else "tab:red", markersize=4)
    data_axis.axhline(level, color="grey", linewidth=0.6)
    data_axis.set_xlim(0, t[-1] * 1e6)
    data_axis.set_xlabel("time (us)")
    data_axis.set_ylabel("V", fontsize=8)
    data_axis.legend(fontsize=7, loc="center left", framealpha=0.9)
    for axis in (sent_axis, data_axis):
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    save(figure, path, run, "OOK pattern sliced at 15 dB above the noise")
    caption = (f"The weak OOK pattern {PATTERN} at 250 kb/s, 15 dB above the integrated output noise (top), "
               f"and the sliced data at {corner} (bottom). Circles mark the samples 2.5 us into each bit "
               f"that match the pattern, crosses those that do not ({errors} bit error{'s' * (errors != 1)}). "
               f"Whole channel on transistors ({run.core} and every other block from its schematic) with the "
               f"logic holding loaded codes, {run.label}.")
    return caption, []


def plot_calibration(run, corners, path, vddd, allow_missing):
    records, missing = corner_records(run, corners, "calibration", "model_cal.txt", allow_missing)
    figure, (f_axis, q_axis) = new_figure(rows=2)
    ends = []
    for corner, record in records.items():
        t, (f_code, q_code, done, fail) = read_wrdata(record, 4)
        colour = CORNER_COLOURS.get(corner)
        f_axis.plot(t * 1e6, f_code, color=colour, linewidth=1, label=corner)
        q_axis.plot(t * 1e6, q_code, color=colour, linewidth=1)

        # mark where done or fail rises
        for flag, marker, word in ((done, "o", "done"), (fail, "x", "fail")):
            high = np.nonzero(flag > vddd[corner] / 2)[0]
            if high.size:
                at = t[high[0]] * 1e6
                q_axis.plot([at], [q_code[high[0]]], marker, color=colour, markersize=4)
                ends.append(f"{corner} {word} at {at:.0f} us, F code {f_code[high[0]]:.0f}, "
                            f"Q code {q_code[high[0]]:.0f}")
    f_axis.set_ylabel("F code", fontsize=8)
    q_axis.set_ylabel("Q code", fontsize=8)
    q_axis.set_xlabel("time (us)")
    f_axis.legend(fontsize=7)
    for axis in (f_axis, q_axis):
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    save(figure, path, run, "calibration trace of the codes")
    ended = "; ".join(ends) if ends else "done and fail stayed low"
    caption = ("F code and Q code during the start-up calibration, from reset until done (circles) or fail "
               f"(crosses): {ended}. From the model, with the calibration logic under d_cosim, {run.label}.")
    return caption, missing


# Write the document

INTRODUCTION = """\
eggwake is the IF channel of a wake-up receiver on IHP SG13G2 (sg13_hv devices). It runs from a
3.0 to 3.6 V analog supply and a 1.2 V logic supply over -40 to 85 C. It takes the 20 MHz
differential IF from the mixer, selects it with a fully balanced Q-enhanced inverter-C bandpass,
amplifies it by 30 dB and slices the on-off keyed envelope into data. At start-up the channel
tunes its own centre frequency against an 8 MHz reference clock and sets its own Q, so you need
no trim at test.
"""

PINS = """\
| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply and the low side of the level shifters |
| inp, inn | input | analog | IF from the mixer, AC-coupled on chip |
| vth | input | analog | slicer threshold above the no-signal envelope, in receive |
| clk_ref | input | vddd | 8 MHz reference |
| rst_n | input | vddd | asynchronous reset, active low, released synchronously |
| start | input | vddd | calibration request, on a rising edge |
| load | input | vddd | warm start from stored codes |
| f_load[6:0], q_load[6:0] | input | vddd | stored codes for load |
| backoff[4:0] | input | vddd | Q codes backed off below the oscillation threshold |
| data | output | vddd | sliced OOK data, low until done |
| f_code[6:0], q_code[6:0] | output | vddd | codes in use |
| done, fail | output | vddd | calibration status |
"""

MODES = """\
### Calibration

Calibration runs after reset and on every rising edge of start. A start during calibration
restarts it. In reset, before the first calibration and after fail, q_code rests at 0, where
the filter core cannot oscillate. Calibration sets q_code to the count code, 96, with the
strong clamp on, so the core oscillates near 0.35 V, sets f_code to 64 and turns the limiter
on. While the limiter
is on, the slicer compares the envelope with an internal level of vdd / 41 (about 80 mV) in
place of vth. The logic waits 128 reference cycles, then until the slicer has reported the
oscillation for 16 cycles, and raises fail if it has not within 1024 cycles.

Every frequency bit is counted at q_code 96 under the strong clamp: bits 6 to 2 with 16-cycle
counts of both limiter edges against 80, then, from 8 codes below the coarse result, bits of 8,
4, 2 and 1 and the codes c and c + 1 with 128-cycle counts against the fine target, keeping the
closer of the last two. The fine target, 639, is 640 corrected by the mean shift of the counted
frequency against the filter's small-signal peak at the backed-off code, measured on the
transistor slice. The logic then turns the strong clamp off and lowers q_code one code every
32 cycles until the oscillation stops, stops the core at q_code 0 for 40 cycles, and raises q_code again from the code where
the descent stopped, one code every 128 cycles, until the oscillation starts from rest and the
slicer reports it over all of the last 64 cycles of a step. The code below that one is the Q
threshold. The logic stops the core again for 40 cycles, sets q_code to the threshold less the
value on backoff, turns the limiter off and asserts done 32 cycles later.
With backoff at 10, as in every testbench, Q settles near 20. Each stop is at least twice the
time from q_code 0 to the slicer's release measured on the transistor slice at every corner,
and the 32 cycles before done far exceed the detector's settling there. On the logic's own
bench, with its behavioural channel (`make logic-bench`), calibration takes 2286 to 3950
reference cycles (286 to 494 us) with the threshold between codes 80 and 28, and up to 7150
cycles (about 0.9 ms) when the oscillation holds 20 codes below the threshold.

fail is asserted instead of done when the core does not oscillate at the count code, when a count
falls below half its target, when the frequency search ends at code 0 or 127, when the threshold lies below backoff, when a code would step
past 127, or when the core still oscillates at the end of the stop before the back-off. Read
f_code and q_code after done and store them if you want to use load later.

### Load

The codes hold the centre frequency only near the temperature at which they were found. No
tracking is built, so calibrate again after a change in temperature, and load stored codes only
at about that temperature.

On a rising edge of load while calibration is idle, and once at reset release with load high,
the logic stops the core at q_code 0 for 40 cycles, applies f_load and q_load with the limiter
off, and asserts done 32 cycles later, so you can restore stored codes at wake-up without a
calibration. load held high does nothing more.

### Receive

Once done is asserted the codes are held, the limiter is off and the signal runs from the
input through the filter, the gain stage and the envelope detector to the slicer. data is high
while the envelope lies more than vth above the envelope of a replica detector that sees no
signal. Set vth to 25 mV. The slicer then releases about 4 mV lower, a burst 15 dB above the
output noise stays above the trip, and with vth at 25 mV the mixer's noise alone can still reach
the trip at the fast corner, so data can rise for a short time without a burst. The burst's
margin holds for the nominal slicer only. Under mismatch the trip spreads with a sigma of
about 11 mV, from 5 to 46 mV at vth 25 mV on 20 seeds (`make slicer-mismatch`, run of
2026-12-25, schematic detector and slicer, not the sign-off run), so a part can trip on the
noise or miss a weak burst. This is an open item of the design.
"""

CONDITION = """\
Your SoC must keep the mixer quiet (LO off) while calibration runs. The slicer doubles as the
oscillation detector, so a strong in-band signal holds it high below the Q threshold, and it
pulls the frequency of the oscillation that the logic counts. Both would leave the
channel with wrong codes. The mixer's own noise is enough to start the oscillation.

A steady 20 MHz carrier 15 dB above the output noise (the weak OOK level) shows the effect on
the model (`make calibration-carrier`, run of 2026-12-26 at tt, slow and fast, model fitted to
the extracted core, not the sign-off run). The calibration ended with done at every corner and
on the same F codes as without the carrier, because the frequency was counted at q_code 127,
far above the carrier. That run predates the count at q_code 96 and was not repeated. The Q search from below ended 5 codes low at tt and 6 at fast, with Q 13.6
and 12.8, below the specified 15, and on the same codes at slow. Near the threshold the
filter's Q is high, and the search reads the carrier's steady response as an oscillation that
has started.
"""


def figure_block(number, title, picture, caption, missing, reason=None):
    lines = [f"### {title}", ""]
    if reason:
        lines.append(f"Not available in this run: {reason}.")
    else:
        lines += [f"![{title}]({picture})", "", f"Figure {number}. {caption}"]
        if missing:
            lines += ["", "Not available in this run: " + "; ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def write(run_folder, out_folder, config_path, allow_missing):
    config = load_config(config_path)
    run = Run(run_folder)
    run.find_core(config)
    corners = [corner["name"] for corner in config["corner"]]
    vddd = {corner["name"]: corner.get("params", {}).get("vddd", 1.2) for corner in config["corner"]}
    progress(f"reading the {run.label}")
    out_folder.mkdir(parents=True, exist_ok=True)

    # draw the curves
    plots = [
        ("tuning", "Tuning range and Q", lambda path: plot_tuning(run, corners, path, allow_missing)),
        ("dynamic_range", "Dynamic range", lambda path: plot_dynamic_range(run, corners, path, allow_missing)),
        ("ook", "Receiving OOK", lambda path: plot_ook(run, corners, path, vddd)),
        ("calibration", "Calibration", lambda path: plot_calibration(run, corners, path, vddd, allow_missing)),
    ]
    blocks = []
    for number, (name, title, draw) in enumerate(plots, start=1):
        picture = out_folder / f"datasheet_{name}.png"
        try:
            caption, missing = draw(picture)
        except (MissingRecord, measure.MeasureError) as error:
            if not allow_missing:
                raise MissingRecord(f"{title} (figure {number}): {error}") from None
            picture.unlink(missing_ok=True)
            progress(f"{name}: not available ({error})")
            blocks.append(figure_block(number, title, picture.name, "", [], reason=str(error)))
            continue
        progress(f"{name}: wrote {picture} ({picture.stat().st_size // 1024} kB)")
        blocks.append(figure_block(number, title, picture.name, caption, missing))

    # write the document
    main, mismatch = results_tables(config, run)
    verdict = f", which ended in SIGNOFF {run.verdict}" if run.verdict else ""
    layout = ROOT / "doc" / "bpf_core_layout.png"
    if not layout.is_file() and not allow_missing:
        raise MissingRecord(f"{layout} not found; run make layout-png")
    layout_block = (f"![bpf_core layout]({os.path.relpath(layout, out_folder)})\n\nFigure 5. The drawn "
                    "filter core, bpf_core, from `layout/bpf_core.py` (`make layout`), rendered by "
                    "`layout/png.py` (`make layout-png`). Every run extracts this layout, but no run draws "
                    "the picture.\n" if layout.is_file()
                    else "Not available in this run: doc/bpf_core_layout.png not found.\n")
    text = "\n".join([
        f"<!-- generated by doc/datasheet.py from the {run.label}; edit the script, not this file -->",
        "# eggwake datasheet",
        "",
        f"Generated by `doc/datasheet.py` from the {run.label}{verdict}.",
        "",
        INTRODUCTION,
        "## Pins",
        "",
        PINS,
        "## Operation",
        "",
        MODES,
        "## Operating condition",
        "",
        CONDITION,
        "## Results",
        "",
        f"Every value below comes from the {run.label}. Each row is judged at every corner against its "
        "limit, and the last column says what was simulated: the model, the schematics, or the extracted "
        "core (Magic, capacitance only) with every other block from its schematic. A column shows the worst "
        "value at its corner, and n/a a corner that the row does not judge. A stretch row is printed and "
        "gates nothing. Rows that are not met yet are listed as pending with their reasons.",
        "",
        corner_table(config),
        "",
        main,
        "",
        "### Mismatch",
        "",
        "These rows are judged on fixed mismatch seeds, and every sample must hold.",
        "",
        mismatch,
        "",
        "## Curves",
        "",
        *blocks,
        "## Layout",
        "",
        layout_block,
    ])
    target = out_folder / "datasheet.md"
    target.write_text(text)
    progress(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("--run", default=ROOT / "build" / "signoff" / "eggwake", type=Path,
                        help="the run folder (signoff run, or a signoff sim --out folder)")
    parser.add_argument("--out", default=ROOT / "doc", type=Path, help="folder for datasheet.md and its plots")
    parser.add_argument("--config", default=ROOT / "signoff" / "eggwake.toml", type=Path)
    parser.add_argument("--allow-missing", action="store_true",
                        help="write a line in place of a plot whose record is missing")
    arguments = parser.parse_args()
    try:
        write(arguments.run, arguments.out, arguments.config, arguments.allow_missing)
    except MissingRecord as error:
        sys.exit(f"datasheet: missing record: {error}")


if __name__ == "__main__":
    main()
