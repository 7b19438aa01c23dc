#!/usr/bin/env python3
import argparse
import io
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 32
BANDS = 16
CHANNELS = ("2.402 GHz", "2.480 GHz")
TYPICAL = "tt_1v8_25"
DETECTOR_DRIVES_MV = (300, 400, 500, 600, 700)
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CORNER_COLOURS = {"tt_1v8_25": "tab:green", "ss_1v7_m40": "tab:blue", "ff_1v9_105": "tab:red"}

# VIEW OF EACH BENCH
VIEWS = {
    "freq": "extracted", "trim": "extracted", "model_check": "extracted", "function": "extracted",
    "hold": "extracted", "settle": "extracted", "startup": "extracted", "pushing": "extracted",
    "hold_channel": "extracted", "tune": "extracted", "phase_noise": "extracted",
    "detector": "schematic", "comparator": "schematic", "trip": "schematic",
    "cmp_noise": "schematic", "buf": "schematic",
    "logic": "RTL", "flow": "routed",
}

# The bank's Q is an .ac of the bus and bank alone, and the model's error at the picked code is
# the model against transistors, so neither takes the view its bench or name implies.
FIGURE_VIEWS = {"tune.q_bank": "schematic", "trim.model_err_mv": "extracted"}

FIGURE_LINE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
MEASURE_TAIL = re.compile(r"(?:\s*[a-z]+=\s*\S+)*")
SAMPLE_RUN = re.compile(r"(.+)_sample_(\d+)")
RUN_ERROR = re.compile(r"error\b", re.IGNORECASE)

NOMINAL, SAMPLES, EVERY = "nominal", "samples", "every"

# KEY PARAMETERS
# label, bench, figure, unit, runs taken, times printed in a run (None for a list, or the name
# of each printing in order)
PARAMETERS = [
    ("Highest frequency, band 0 at vtune 0.4 V", "tune", "cover_hi_ghz", "GHz", NOMINAL, 1),
    ("Lowest frequency, band 15 at vtune 1.3 V", "tune", "cover_lo_ghz", "GHz", NOMINAL, 1),
    ("Least overlap of adjacent bands, vtune 0.4 to 1.3 V", "tune", "overlap_pct", "%", NOMINAL, 1),
    ("Overlap of bands 7 and 8 (the carry into the bank's largest bit)", "tune", "carry_overlap_pct", "%",
     NOMINAL, 1),
    ("Band picked for 2.45 GHz at vtune 0.85 V", "tune", "band", "-", NOMINAL, 1),
    ("Least K_VCO at the picked band, vtune 0.4 to 1.3 V", "tune", "kvco_min_mhz_v", "MHz/V", NOMINAL, 1),
    ("Largest K_VCO at the picked band, vtune 0.4 to 1.3 V", "tune", "kvco_max_mhz_v", "MHz/V", NOMINAL, 1),
    ("Largest over least K_VCO at the picked band", "tune", "kvco_ratio", "-", NOMINAL, 1),
    ("Q of the band bank at band 15 and 2.45 GHz", "tune", "q_bank", "-", NOMINAL, 1),
    ("Phase noise at 1 MHz offset, estimate by the impulse sensitivity function", "phase_noise",
     "pn_1mhz_dbc", "dBc/Hz", NOMINAL, 1),
    ("Figure of merit at 1 MHz offset", "phase_noise", "fom_dbc", "dBc/Hz", NOMINAL, 1),
    ("Phase noise at 1 MHz offset, Leeson estimate", "phase_noise", "leeson_1mhz_dbc", "dBc/Hz", NOMINAL, 1),
    ("Oscillation frequency, codes 0 to 31", "freq", "f_ghz", "GHz", NOMINAL, CODES),
    ("Differential peak before trim, codes 0 to 31", "freq", "amp_code_mv", "mV", NOMINAL, CODES),
    ("Differential peak before trim, code 16", "freq", "amp_mid_mv", "mV", NOMINAL, 1),
    ("Enable to 90% of the final peak, code 0", "startup", "t90_ns", "ns", NOMINAL, 1),
    ("Frequency pushing, core on the coil with the bank and varactor, 93 fF a side in place of the detector and "
     "buffer inputs; the whole macro's pushing was not run", "pushing", "mhz_per_v", "MHz/V", NOMINAL, 1),
    ("Code picked by the search on the model", "trim", "code", "-", EVERY, 1),
    ("Differential peak after trim, transistors at the picked code", "trim", "amp_mv", "mV", EVERY, 1),
    ("Differential peak of the model at the picked code", "trim", "model_amp_mv", "mV", EVERY, 1),
    ("Differential peak at 2.402 and 2.480 GHz, code corrected on the model", "trim", "channel_mv", "mV", NOMINAL,
     CHANNELS),
    ("Differential peak at 2.402 and 2.480 GHz, searched code alone", "trim", "channel_fused_mv", "mV", NOMINAL,
     CHANNELS),
    ("Model amplitude against transistors, codes the model marks valid", "model_check", "err_pct", "%",
     NOMINAL, None),
    ("Code found by the search with the logic in the loop", "function", "code", "-", NOMINAL, 1),
    ("Differential peak after the search with the logic in the loop", "function", "amp_mv", "mV",
     NOMINAL, 1),
    ("Frequency at the searched code", "function", "f_ghz", "GHz", NOMINAL, 1),
    ("Supply power at the searched code", "function", "power_mw", "mW", NOMINAL, 1),
    ("Differential peak, code searched at 1.8 V and 25 C, held at 1.7 V and -40 C", "hold",
     "amp_cold_mv", "mV", NOMINAL, 1),
    ("Differential peak, code searched at 1.8 V and 25 C, held at 1.9 V and 105 C", "hold",
     "amp_hot_mv", "mV", NOMINAL, 1),
    ("Tank amplitude 50 ns after a code step against its settled value", "settle", "settle_mv", "mV",
     NOMINAL, 1),
    ("Detector gain", "detector", "gain", "V/V", NOMINAL, 1),
    ("Detector offset", "detector", "off_mv", "mV", NOMINAL, 1),
    ("Detector reading error, worst over 300 to 700 mV", "detector", "err_mv", "mV", NOMINAL, 1),
    ("Trip amplitude at the tank under mismatch", "trip", "trip_mv", "mV", SAMPLES, 1),
    ("Comparator input offset under mismatch", "comparator", "offset_mv", "mV", SAMPLES, 1),
    ("Comparator decision time", "comparator", "tdec_ns", "ns", NOMINAL, 1),
    ("Comparator input noise, rms estimate", "cmp_noise", "cmp_noise_mv", "mV", NOMINAL, 1),
    ("Buffer differential peak at the mixer input", "buf", "swing_mv", "mV", NOMINAL, 1),
]

DESCRIPTION = (
    "cuelc is a 2.45 GHz NMOS cross-coupled LC oscillator macro on the SKY130 kit, the local "
    "oscillator of a short-range radio. Its differential peak of 500 mV is set by a production "
    "trim of the 5-bit tail code, which a peak detector, a clocked comparator and a "
    "successive-approximation search pick and write to fuse pins. The core (the pair, its MIM "
    "tank and the tail DAC) is drawn, and the benches that hold it simulate its extraction. A PLL "
    "tunes it with a 4-bit switched-capacitor band bank (16 bands) and a varactor on vtune, which "
    "spans 0.4 to 1.3 V. The bank and the varactor have no layout, so the benches simulate their "
    "schematics."
)


class DatasheetError(Exception):
    pass


class Value:
    def __init__(self, text, run, code=None):
        self.text = text
        self.number = float(text)
        self.run = run
        self.code = code
        self.name = None

    def where(self):
        match = SAMPLE_RUN.fullmatch(self.run)
        place = f"{match[1]} sample {match[2]}" if match else self.run
        if self.code is not None:
            return f"{place}, code {self.code}"
        return place if self.name is None else f"{place}, {self.name}"


# CONFIGURATION
def load_config(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    includes = data.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        other = load_config(include)
        corners += other["corners"]
        rows += other["rows"]
    corners += [corner["name"] for corner in data.get("corner", [])]
    commands = set()
    for include in [includes] if isinstance(includes, str) else includes:
        commands |= load_config(include)["commands"]
    commands |= {bench["name"] for bench in data.get("bench", []) if "command" in bench}
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row without a name or a figure")
        rows.append(row)
    return {"path": path, "corners": corners, "rows": rows, "commands": commands}


def bench_of(figure):
    bench, dot, name = figure.partition(".")
    if not dot or not name:
        raise DatasheetError(f"figure {figure!r} is not BENCH.NAME")
    return bench, name


def view_of(figure):
    bench, name = bench_of(figure)
    if figure in FIGURE_VIEWS:
        return FIGURE_VIEWS[figure]
    if name.startswith("model_"):
        return "model"
    if bench not in VIEWS:
        raise DatasheetError(f"figure {figure}: tools/datasheet.py has no view for the {bench} bench")
    return VIEWS[bench]


def expected_runs(config, bench):
    runs = []
    for row in config["rows"]:
        if bench_of(row["figure"])[0] != bench:
            continue
        corners = row.get("corners", config["corners"])
        samples = row.get("samples", 0)
        if samples:
            names = [f"{corner}_sample_{n}" for corner in corners for n in range(1, samples + 1)]
        else:
            names = list(corners)
        runs += [name for name in names if name not in runs]
    if not runs:
        raise DatasheetError(f"{config['path']}: no row has a figure of the {bench} bench")
    return runs


def corner_of(run):
    match = SAMPLE_RUN.fullmatch(run)
    return match[1] if match else run


def select_runs(runs, taken):
    if taken == NOMINAL:
        return [run for run in runs if not SAMPLE_RUN.fullmatch(run)]
    if taken == SAMPLES:
        return [run for run in runs if SAMPLE_RUN.fullmatch(run)]
    return runs


def describe_runs(bench, runs):
    nominal = [run for run in runs if not SAMPLE_RUN.fullmatch(run)]
    sampled = {}
    for run in runs:
        match = SAMPLE_RUN.fullmatch(run)
        if match:
            sampled[match[1]] = sampled.get(match[1], 0) + 1
    text = f"{bench} bench"
    if nominal:
        text += " at " + join_words(nominal)
    counts = set(sampled.values())
    if len(counts) == 1 and list(sampled) == nominal:
        text += f" with {counts.pop()} mismatch samples at each"
    elif len(counts) == 1:
        text += f", {counts.pop()} mismatch samples at each of {join_words(list(sampled))}"
    elif sampled:
        text += ", " + join_words([f"{count} mismatch samples at {corner}" for corner, count in sampled.items()])
    return text


def join_words(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# RUN LOGS
class RunFolder:
    # A deck's run leaves run.log, a command bench's run command.log.
    def __init__(self, folder, commands=()):
        self.folder = folder
        self.commands = set(commands)
        self.logs = {}

    def log(self, bench):
        return "command.log" if bench in self.commands else "run.log"

    def path(self, *parts):
        return os.path.join(self.folder, "spec", *parts)

    def figures(self, bench, run):
        path = self.path(bench, run, self.log(bench))
        if path not in self.logs:
            if not os.path.isfile(path):
                raise DatasheetError(f"{path}: missing (the {bench} bench at {run})")
            found = {}
            with open(path, errors="replace") as handle:
                for number, line in enumerate(handle, 1):
                    if RUN_ERROR.match(line.strip()):
                        raise DatasheetError(f"{path}:{number}: the run reports {line.strip()}")
                    match = FIGURE_LINE.fullmatch(line.strip())
                    if match:
                        found.setdefault(match[1], []).append((number, match[2]))
            self.logs[path] = found
        return path, self.logs[path]

    def values(self, bench, run, name, count=None, by_code=False):
        names = None
        if isinstance(count, tuple):
            names, count = count, len(count)
        path, found = self.figures(bench, run)
        if name not in found:
            raise DatasheetError(f"{path}: no figure {name}")
        values = []
        for number, text in found[name]:
            head, _, tail = text.partition(" ")
            if not NUMBER.fullmatch(head) or not MEASURE_TAIL.fullmatch(tail):
                raise DatasheetError(f"{path}:{number}: garbled figure line: {name} = {text}")
            values.append(Value(head, run, len(values) if by_code else None))
        if count is not None and len(values) != count:
            raise DatasheetError(f"{path}: {name} is printed {len(values)} times, not {count}")
        for value, printing in zip(values, names or ()):
            value.name = printing
        return values


# RESULTS TABLE
def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def results(run, config):
    path = run.path("table.md")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing (no sign-off run in {run.folder})")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*-+\s*\|){%d}" % len(TABLE_HEADER), lines[1].strip()):
        raise DatasheetError(f"{path}: line 2 is not the header's rule")
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no row")
    by_about = {}
    for row in config["rows"]:
        by_about.setdefault(row.get("about", row["name"]), []).append(row)
    table = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, where, least, greatest, state = cells
        rows = by_about.get(about, [])
        if len(rows) != 1:
            found = "no row" if not rows else f"{len(rows)} rows"
            raise DatasheetError(f"{path}:{number}: {found} of {config['path']} is about: {about}")
        row = rows[0]
        table.append([row["name"], about, f"`{row['figure']}`", limit, worst or "-", where or "-",
                      least or "-", greatest or "-", unit or "-", state, view_of(row["figure"])])
    return table


# KEY PARAMETERS
def parameter(run, config, label, bench, name, unit, taken, printed):
    runs = select_runs(expected_runs(config, bench), taken)
    if not runs:
        raise DatasheetError(f"{config['path']}: the {bench} bench has no {taken} run for {name}")
    values = []
    for each in runs:
        values += run.values(bench, each, name, printed, printed == CODES)
    typical = [value for value in values if corner_of(value.run) == TYPICAL]
    if not typical:
        typ = "-"
    elif len(typical) == 1:
        typ = typical[0].text
    else:
        low = min(typical, key=lambda value: value.number)
        high = max(typical, key=lambda value: value.number)
        typ = f"{low.text} to {high.text}"
    if len(typical) == len(values):
        least = greatest = "-"
    else:
        low = min(values, key=lambda value: value.number)
        high = max(values, key=lambda value: value.number)
        least = f"{low.text} ({low.where()})"
        greatest = f"{high.text} ({high.where()})"
    source = f"{describe_runs(bench, runs)} ({view_of(bench + '.' + name)})"
    return [label, least, typ, greatest, unit, source]


# PLOTS
def corner_colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def nominal_corners(config, bench):
    corners = select_runs(expected_runs(config, bench), NOMINAL)
    if not corners:
        raise DatasheetError(f"{config['path']}: the {bench} bench has no run at a corner")
    return corners


def limit_of(config, figure, bound):
    rows = [row for row in config["rows"] if row["figure"] == figure and bound in row]
    if not rows:
        raise DatasheetError(f"{config['path']}: no row holds {figure} to a {bound}")
    return rows[0][bound]


def to_png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


def code_sweeps(run, config):
    corners = nominal_corners(config, "freq")
    model_corners = select_runs(expected_runs(config, "trim"), NOMINAL)
    sweeps = []
    for corner in corners:
        if corner not in model_corners:
            raise DatasheetError(f"{config['path']}: the trim bench has no run at {corner}, the model's")
        valid = run.values("trim", corner, "model_code_valid", CODES)
        if any(value.number not in (0.0, 1.0) for value in valid):
            raise DatasheetError(f"{run.path('trim', corner, run.log('trim'))}: model_code_valid is not 0 or 1")
        kept = [code for code in range(CODES) if valid[code].number == 1.0]
        if not kept:
            raise DatasheetError(f"{run.path('trim', corner, run.log('trim'))}: the model marks no code valid")
        sweeps.append((corner, kept))
    return sweeps


def plot_code_sweep(run, config, figure_name, model_name, label, file_name, title):
    sweeps = code_sweeps(run, config)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, kept in sweeps:
        colour = corner_colour(corner)
        transistors = run.values("freq", corner, figure_name, CODES)
        model = run.values("trim", corner, model_name, CODES)
        axes.plot(range(CODES), [value.number for value in transistors], "o-", color=colour,
                  markersize=3, label=f"{corner} transistors")
        axes.plot(kept, [model[code].number for code in kept], "s--", color=colour, markersize=3,
                  markerfacecolor="none", label=f"{corner} model")
    axes.set_xlabel("tail code")
    axes.set_ylabel(label)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    corners = [corner for corner, _ in sweeps]
    caption = (f"{title} at {join_words(corners)}. The lines with dots are the freq bench "
               f"({figure_name}) on transistors with the extracted core, and the dashed lines are "
               f"the model ({model_name} of the trim bench) at the codes it marks valid.")
    return file_name, title, caption, to_png(figure)


def plot_amplitude(run, config):
    return plot_code_sweep(run, config, "amp_code_mv", "model_code_amp_mv", "differential peak (mV)",
                           "amplitude.png", "Differential peak against the tail code")


def plot_frequency(run, config):
    return plot_code_sweep(run, config, "f_ghz", "model_code_f_ghz", "frequency (GHz)",
                           "frequency.png", "Oscillation frequency against the tail code")


def plot_detector(run, config):
    corners = nominal_corners(config, "detector")
    limit = limit_of(config, "detector.err_mv", "max")
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in corners:
        errors = [run.values("detector", corner, f"err_{drive}_mv", 1)[0].number for drive in DETECTOR_DRIVES_MV]
        axes.plot(DETECTOR_DRIVES_MV, errors, "o-", color=corner_colour(corner), label=corner)
    for bound in (limit, -limit):
        axes.axhline(bound, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential peak at the tank (mV)")
    axes.set_ylabel("reading error (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    caption = (f"Detector reading error against the drive at {join_words(corners)} (detector bench, "
               f"schematic), with the gain and offset fixed at typical. The dashed lines are the "
               f"limit of +-{limit} mV.")
    return "detector.png", "Detector reading error against drive", caption, to_png(figure)


def plot_trim(run, config):
    runs = expected_runs(config, "trim")
    rows = [row for row in config["rows"] if row["name"] == "amp_trim"]
    if not rows or "min" not in rows[0] or "max" not in rows[0]:
        raise DatasheetError(f"{config['path']}: no row amp_trim with a min and a max")
    low, high = rows[0]["min"], rows[0]["max"]
    corners = []
    for each in runs:
        if corner_of(each) not in corners:
            corners.append(corner_of(each))
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.axhspan(low, high, color="tab:green", alpha=0.12, label=f"{low} to {high} mV")
    for position, corner in enumerate(corners):
        colour = corner_colour(corner)
        nominal = [each for each in runs if each == corner]
        sampled = [each for each in runs if corner_of(each) == corner and each != corner]
        if nominal:
            amp = run.values("trim", corner, "amp_mv", 1)[0].number
            axes.plot([position], [amp], "D", color=colour, markersize=8)
        spread = [position + 0.25 + 0.3 * (n / max(len(sampled) - 1, 1) - 0.5) for n in range(len(sampled))]
        amps = [run.values("trim", each, "amp_mv", 1)[0].number for each in sampled]
        axes.plot(spread, amps, "o", color=colour, markersize=4, markerfacecolor="none")
    for bound in (low, high):
        axes.axhline(bound, color="tab:green", linewidth=0.8)
    margin = 0.1 * (high - low)
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(bottom, low - margin), max(top, high + margin))
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylabel("differential peak after trim (mV)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    caption = (f"Differential peak on transistors at the code picked on the model, "
               f"{describe_runs('trim', runs)}, extracted core. Diamonds are the corners, "
               f"circles their mismatch samples, and the band is the {low} to {high} mV window.")
    return "trim.png", "Differential peak after trim", caption, to_png(figure)


def band_map(run, config):
    maps = []
    for corner in nominal_corners(config, "tune"):
        high = run.values("tune", corner, "band_hi_ghz", BANDS)
        low = run.values("tune", corner, "band_lo_ghz", BANDS)
        maps.append((corner, [(band, low[band].number, high[band].number) for band in range(BANDS)]))
    return maps


def plot_band_map(run, config):
    maps = band_map(run, config)
    top = limit_of(config, "tune.cover_hi_ghz", "min")
    bottom = limit_of(config, "tune.cover_lo_ghz", "max")
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for position, (corner, bands) in enumerate(maps):
        shift = 0.25 * (position - (len(maps) - 1) / 2)
        axes.vlines([band + shift for band, _, _ in bands], [low for _, low, _ in bands],
                    [high for _, _, high in bands], color=corner_colour(corner), linewidth=3, label=corner)
    for bound in (top, bottom):
        axes.axhline(bound, color="black", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(BANDS))
    axes.set_xlabel("band")
    axes.set_ylabel("frequency over vtune 0.4 to 1.3 V (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    corners = [corner for corner, _ in maps]
    caption = (f"Frequency range of each band at {join_words(corners)} (tune bench, extracted core), "
               f"from band_hi_ghz at vtune 0.4 V down to band_lo_ghz at 1.3 V, the .ac band map "
               f"corrected by the large-signal offset of the bench's own transient runs. The dashed "
               f"lines are the coverage limits, at least {top} GHz for band 0 at 0.4 V and at most "
               f"{bottom} GHz for band 15 at 1.3 V.")
    return "band_map.png", "Band map over vtune", caption, to_png(figure)


# DATASHEET
def schematic_note(table):
    if not any("on the schematic" in row[9] and row[10] == "extracted" for row in table):
        return []
    return ["signoff says \"on the schematic\" of every row of a configuration in which a block has no "
            "layout (here the lumped coil, the band bank, the varactor and the kit's cells), although the "
            "core in those benches is its extraction.", ""]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def generate(folder, config_path, out, layout):
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run folder")
    config = load_config(config_path)
    run = RunFolder(folder, config["commands"])
    problems = []

    def attempt(step, *args):
        try:
            return step(*args)
        except DatasheetError as error:
            if str(error) not in problems:
                problems.append(str(error))
            return None

    table = attempt(results, run, config)
    parameters = [attempt(parameter, run, config, *entry) for entry in PARAMETERS]
    steps = (plot_amplitude, plot_frequency, plot_band_map, plot_detector, plot_trim)
    plots = [attempt(step, run, config) for step in steps]
    if not os.path.isfile(layout):
        problems.append(f"{layout}: missing (the layout picture)")
    if problems:
        raise DatasheetError("\n".join(problems))

    pictures = os.path.join(os.path.dirname(out), "datasheet")
    relative = os.path.relpath(pictures, os.path.dirname(out) or ".")
    text = [
        "# cuelc datasheet",
        "",
        f"This datasheet is generated by tools/datasheet.py from the run in {folder} and must not "
        "be edited by hand.",
        "",
        DESCRIPTION,
        "",
        "## Results",
        "",
        "Each row of the specification table is given as signoff judged it. The state is signoff's "
        "word for the row. The view says what the row's bench simulates: extracted where the core "
        "comes from its extraction and the other blocks from their schematics, schematic where no "
        "drawn block takes part, and model for the real-number model's own figures.",
        "",
        *schematic_note(table),
        markdown_table(["row", "description", "figure", "limit", "worst", "where", "least", "greatest",
                        "unit", "state", "view"], table),
        "",
        "## Key parameters",
        "",
        f"Figures are read from the run logs as they were printed. Typical is {TYPICAL}, and min and "
        "max are over every run named, with the run that gave them.",
        "",
        markdown_table(["parameter", "min", "typ", "max", "unit", "run"], parameters),
        "",
        "## Plots",
        "",
    ]
    for name, title, caption, _ in plots:
        text += [f"![{title}]({relative}/{name})", "", caption, ""]
    layout_link = os.path.relpath(layout, os.path.dirname(out) or ".")
    text += [f"![The drawn core]({layout_link})", "",
             "The drawn core as layout/render.py draws it from the core's layout, which this run "
             "did not make.", ""]

    os.makedirs(pictures, exist_ok=True)
    for name, _, _, data in plots:
        with open(os.path.join(pictures, name), "wb") as handle:
            handle.write(data)
    with open(out, "w") as handle:
        handle.write("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/cuelc")
    parser.add_argument("--config", help="default: signoff/NAME.toml for the run folder NAME[.sim.BENCH]")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--layout", default="doc/layout.png")
    arguments = parser.parse_args()
    folder = os.path.normpath(arguments.run)
    config = arguments.config or os.path.join("signoff", os.path.basename(folder).split(".")[0] + ".toml")
    try:
        generate(folder, config, arguments.out, arguments.layout)
    except DatasheetError as error:
        for line in str(error).splitlines():
            print(f"datasheet: {line}", file=sys.stderr)
        print(f"datasheet: {arguments.out} not written", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.out} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
