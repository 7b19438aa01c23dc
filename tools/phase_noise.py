#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_fingers import NetlistError, logical_lines, parse_mosfet  # noqa: E402

BOLTZMANN = 1.380649e-23
BINS = 256
PHASES = 16
HARMONICS = 7
# the impulse pattern of benches/lib/pn_impulses.spice: sixteen q, then 2q and -q
WEIGHTS = [1.0] * PHASES + [2.0, -1.0]
WINDOW = 4
LINEARITY_LIMIT = 0.05
SETTLE_LIMIT = 0.05
BASELINE_LIMIT = 0.02


class MeasureError(Exception):
    pass


# INPUTS
def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise MeasureError(f"{path} line {number}: {len(words)} columns, the header has {len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path} line {number}: not a number") from None
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the header does not start with time")
    if len(rows) < 1000:
        raise MeasureError(f"{path}: {len(rows)} rows, too few for a transient")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name.lower(): data[keep, index] for index, name in enumerate(names)}


def column(table, name, path):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[key]


def read_values(paths, prefix):
    values = {}
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"no log {path}")
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 4 and words[0] == prefix and words[2] == "=":
                    try:
                        values[words[1]] = float(words[3])
                    except ValueError:
                        raise MeasureError(f"{path}: {prefix} {words[1]} is not a number") from None
    return values


def need(values, name, source):
    if name not in values:
        raise MeasureError(f"{source} gives no {name}")
    return values[name]


# WAVEFORM STEPS
def rising(time, signal):
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def fold(time, signal, edges):
    # each period from one rising crossing to the next, resampled on BINS phases and averaged
    grid = np.arange(BINS) / BINS
    periods = [np.interp(start + grid * (stop - start), time, signal) for start, stop in zip(edges[:-1], edges[1:])]
    if not periods:
        raise MeasureError("no whole period to fold")
    return np.mean(periods, axis=0)


def fundamental(wave):
    return 2 * abs(np.fft.rfft(wave)[1]) / len(wave)


def fit_harmonics(phases, values, count):
    matrix = [np.ones_like(phases)]
    for order in range(1, count + 1):
        matrix += [np.cos(order * phases), np.sin(order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.array(matrix).T, values, rcond=None)
    grid = 2 * np.pi * np.arange(BINS) / BINS
    curve = np.full(BINS, coefficients[0])
    for order in range(1, count + 1):
        curve += coefficients[2 * order - 1] * np.cos(order * grid) + coefficients[2 * order] * np.sin(order * grid)
    return curve


def harmonic_power(wave):
    # mean square of wave in its DC term and each harmonic: a0^2, then |A_n|^2 / 2
    spectrum = np.fft.rfft(wave) / len(wave)
    power = 2 * np.abs(spectrum) ** 2
    power[0] = abs(spectrum[0]) ** 2
    return power


# CYCLOSTATIONARY SOURCES
def pair_densities(conductance, scale):
    # Each conductance is (gm, gm + gmbs + gds) over a period. With the tail a current source,
    # a device's channel noise reaches the tank as the share that the other device carries.
    total = conductance[0][1] + conductance[1][1]
    if np.any(total <= 0):
        raise MeasureError("the pair conducts nothing at some phase")
    return [scale * conductance[index][0] * (conductance[1 - index][1] / total) ** 2 for index in (0, 1)]


def tail_noise(gamma, conductance, densities):
    # Tail noise splits as the pair's conductances and drives the tank with half the
    # difference. densities: at the offset, then at f0 to 4 f0 (used for every higher harmonic).
    total = conductance[0][1] + conductance[1][1]
    if np.any(total <= 0):
        raise MeasureError("the pair conducts nothing at some phase")
    steering = (conductance[0][1] - conductance[1][1]) / (2 * total)
    power = harmonic_power(gamma * steering)
    density = np.array([densities[min(order, len(densities) - 1)] for order in range(len(power))])
    return np.sum(power * density), power[0] * density[0], steering


# ISF AND NOISE
def isf(ref, imp, params):
    period = need(params, "period", "the log")
    start = need(params, "t0", "the log")
    spacing = need(params, "dt", "the log")
    charge = need(params, "charge", "the log")
    first = need(params, "first", "the log")
    if charge <= 0 or spacing <= WINDOW * period or period <= 0:
        raise MeasureError("impulse charge, spacing or period out of range in the log")

    ref_vd = ref["vd"]
    imp_vd = imp["vd"]
    ref_edges = rising(ref["time"], ref_vd)
    imp_edges = rising(imp["time"], imp_vd)
    times = start + spacing * np.arange(len(WEIGHTS))
    if imp["time"][-1] < times[-1] + spacing - period or ref["time"][-1] < times[-1] + spacing - period:
        raise MeasureError("a waveform ends before the last impulse has settled")

    # phase of the impulse run against the reference at each rising crossing
    matched = []
    for edge in ref_edges[ref_edges > first]:
        nearest = imp_edges[np.argmin(np.abs(imp_edges - edge))] if len(imp_edges) else None
        if nearest is None or abs(nearest - edge) > period / 4:
            raise MeasureError(f"no crossing of the impulse run near {edge:.4e} s")
        matched.append((edge, 2 * np.pi * (edge - nearest) / period))
    matched = np.array(matched)

    def window(stop):
        chosen = matched[(matched[:, 0] > stop - (WINDOW + 0.5) * period) & (matched[:, 0] < stop - 0.25 * period)]
        if len(chosen) < WINDOW - 1:
            raise MeasureError(f"too few crossings before {stop:.4e} s")
        return chosen[:, 1]

    baseline = window(start)
    offsets = [np.mean(baseline)]
    drifts = []
    for time in times:
        settled = window(time + spacing)
        offsets.append(np.mean(settled))
        drifts.append(np.mean(settled[-2:]) - np.mean(settled[:2]))
    shifts = np.diff(offsets)

    impulses = []
    for index, time in enumerate(times):
        before = imp_edges[imp_edges <= time]
        after = imp_edges[imp_edges > time]
        if not len(before) or not len(after):
            raise MeasureError(f"impulse {index} is not inside the impulse run")
        phase = 2 * np.pi * (time - before[-1]) / (after[0] - before[-1])
        impulses.append((phase, WEIGHTS[index] * charge, shifts[index], drifts[index]))
    return impulses, np.max(np.abs(baseline)), ref_edges


def measure(args):
    ref_path, imp_path = args.ref, args.imp
    ref = read_table(ref_path)
    imp = read_table(imp_path)
    for table, path in ((ref, ref_path), (imp, imp_path)):
        table["vd"] = column(table, f"v({args.tank[0]})", path) - column(table, f"v({args.tank[1]})", path)
    params = read_values(args.log, "pn_param")
    impulses, baseline, edges = isf(ref, imp, params)
    start = params["t0"]
    time = ref["time"]
    # the reference has no impulse: every period after the settling time is folded
    steady = edges[edges > params["first"]]
    if len(steady) < 3:
        raise MeasureError("fewer than two whole periods in the reference")
    span = (time >= steady[0]) & (time <= steady[-1])
    period = (steady[-1] - steady[0]) / (len(steady) - 1)
    omega = 2 * np.pi / period
    kelvin = args.temp + 273.15
    kt4 = 4 * BOLTZMANN * kelvin

    # charge swing: the tank's differential loop current integrated over a period
    loop = np.mean([column(ref, name, ref_path) for name in args.loop], axis=0)
    loop_wave = fold(time, loop, steady)
    loop_wave -= np.mean(loop_wave)
    charge_wave = np.cumsum(loop_wave) * period / BINS
    q_max = (np.max(charge_wave) - np.min(charge_wave)) / 2
    vd_wave = fold(time, ref["vd"], steady)
    amplitude = fundamental(vd_wave)
    current = fundamental(loop_wave)
    if q_max <= 0 or amplitude <= 0 or current <= 0:
        raise MeasureError("no swing on the tank")

    # Gamma
    phases = np.array([item[0] for item in impulses])
    gammas = np.array([q_max * item[2] / item[1] for item in impulses])
    peak = np.max(np.abs(gammas[:PHASES]))
    gamma = fit_harmonics(phases[:PHASES], gammas[:PHASES], HARMONICS)
    gamma_rms = math.sqrt(np.mean(gamma ** 2))
    linearity = [abs(gammas[PHASES] - gammas[0]) / peak, abs(gammas[PHASES + 1] - gammas[1]) / peak]
    settle = max(abs(item[3]) for item in impulses) / (peak * params["charge"] / q_max)
    baseline_share = baseline / (peak * params["charge"] / q_max)

    # sources: (name, mean-square Gamma_eff times density)
    sources = []
    resistance = 0.0
    for node_a, node_b, name in args.coil:
        drop = column(ref, f"v({node_a})", ref_path) - column(ref, f"v({node_b})", ref_path)
        through = column(ref, name, ref_path)
        part = np.sum(drop[span] * through[span]) / np.sum(through[span] ** 2)
        if part <= 0:
            raise MeasureError(f"coil resistor v({node_a}, {node_b}) reads {part:.4g} ohm: wrong current or orientation")
        resistance += part
    coil_density = kt4 * resistance * (current / amplitude) ** 2
    sources.append(("coil", np.mean(gamma ** 2) * coil_density, coil_density, np.ones(BINS)))
    loss = resistance * current ** 2 / 2

    tune_conductance = 0.0
    if args.tune:
        # Only the periodic parts are multiplied: the side's DC level times a current that still
        # charges the coupling capacitors would read as loss.
        power = 0.0
        for node, name in zip(args.tank, args.tune):
            side = fold(time, column(ref, f"v({node})", ref_path), steady)
            into = fold(time, column(ref, name, ref_path), steady)
            power += np.mean((side - np.mean(side)) * (into - np.mean(into)))
        tune_conductance = power / (amplitude ** 2 / 2)
        if tune_conductance < 0:
            raise MeasureError("the bank and varactor read a negative loss")
        sources.append(("tune", np.mean(gamma ** 2) * kt4 * tune_conductance, kt4 * tune_conductance, np.ones(BINS)))
        loss += tune_conductance * amplitude ** 2 / 2

    pair_gamma = None
    tail_offset = None
    if args.pair:
        noise = read_values(args.noise, "pn_noise")
        pair_gamma = need(noise, "pair_sid", "the noise log") / (kt4 * need(noise, "pair_gm", "the noise log"))
        conductance = []
        for device in args.pair:
            parts = [fold(time, column(ref, f"@{device}[{term}]", ref_path), steady) for term in ("gm", "gmbs", "gds")]
            conductance.append((parts[0], parts[0] + parts[1] + parts[2]))
        for index, density in enumerate(pair_densities(conductance, kt4 * pair_gamma)):
            sources.append((f"pair_{('one', 'two')[index]}", np.mean(gamma ** 2 * density), np.max(density),
                            np.sqrt(density / np.max(density))))
        tail = [need(noise, f"tail_{order}", "the noise log") for order in range(5)]
        value, at_offset, steering = tail_noise(gamma, conductance, tail)
        sources.append(("tail", value, tail[2], np.abs(steering) / np.max(np.abs(steering))))
        tail_offset = at_offset / value

    scale = 2 * q_max ** 2 * (2 * np.pi * args.offset) ** 2
    total = sum(item[1] for item in sources)
    result = 10 * math.log10(total / scale)

    # Leeson with the tank's own loss as the carrier power
    f0 = omega / (2 * np.pi)
    q_loaded = amplitude * current / (2 * loss)
    factor = 1 + (pair_gamma if pair_gamma is not None else 0.0)
    leeson = 10 * math.log10(2 * factor * BOLTZMANN * kelvin / loss * (1 + (f0 / (2 * q_loaded * args.offset)) ** 2))

    lines = []
    for index, (phase, charge, shift, drift) in enumerate(impulses):
        lines.append(f"impulse {index:2d}: phase {math.degrees(phase):7.2f} deg, charge {charge * 1e15:7.3f} fC, "
                     f"shift {shift * 1e3:8.4f} mrad, Gamma {gammas[index]:8.4f}, drift {drift * 1e3:7.4f} mrad")
    figures = [("f0_ghz", f0 / 1e9), ("amp_mv", amplitude * 1e3), ("q_max_fc", q_max * 1e15),
               ("charge_share_pct", params["charge"] / q_max * 100), ("gamma_rms", gamma_rms),
               ("gamma_dc", np.mean(gamma)), ("gamma_peak", peak), ("lin_double_pct", linearity[0] * 100),
               ("lin_negative_pct", linearity[1] * 100), ("settle_pct", settle * 100),
               ("baseline_pct", baseline_share * 100), ("coil_series_ohm", resistance),
               ("tune_loss_us", tune_conductance * 1e6)]
    if pair_gamma is not None:
        figures += [("pair_gamma", pair_gamma), ("tail_at_offset_pct", tail_offset * 100)]
        tail_value = next(item[1] for item in sources if item[0] == "tail")
        figures.append(("src_tail_harmonics_dbc", 10 * math.log10(tail_value * (1 - tail_offset) / scale)))
    for name, value, density, shape in sources:
        figures.append((f"gamma_eff_rms_{name}", math.sqrt(np.mean((gamma * shape) ** 2))))
        figures.append((f"density_{name}_a2hz", density))
        figures.append((f"src_{name}_dbc", 10 * math.log10(value / scale)))
        figures.append((f"share_{name}_pct", value / total * 100))
    figures.append(("pn_1mhz_dbc" if args.offset == 1e6 else "pn_dbc", result))
    if args.vdd is not None and args.supply:
        supply = np.mean(fold(time, column(ref, args.supply, ref_path), steady)) + args.iref
        power = args.vdd * supply
        figures.append(("power_mw", power * 1e3))
        figures.append(("fom_dbc", result - 20 * math.log10(f0 / args.offset) + 10 * math.log10(power / 1e-3)))
    figures += [("q_loaded", q_loaded), ("carrier_power_mw", loss * 1e3), ("leeson_noise_factor", factor),
                ("leeson_1mhz_dbc" if args.offset == 1e6 else "leeson_dbc", leeson)]

    checks = []
    if max(linearity) > LINEARITY_LIMIT:
        checks.append(f"the impulses are not small: 2q and -q differ from q by {max(linearity) * 100:.1f}% of the peak")
    if settle > SETTLE_LIMIT:
        checks.append(f"an impulse's phase still moves by {settle * 100:.1f}% of the peak shift before the next one")
    if baseline_share > BASELINE_LIMIT:
        checks.append(f"the runs differ by {baseline_share * 100:.1f}% of the peak shift before the first impulse")
    return lines, figures, checks


# PAIR DEVICES IN THE NETLIST
def netlist_lines(path, depth=0):
    # a schematic's .include lines are followed, so cuelc_osc is found inside cuelc_core
    try:
        with open(path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and depth < 4:
            name = words[1].strip("'\"")
            found += netlist_lines(os.path.join(os.path.dirname(path), name) if not os.path.isabs(name) else name,
                                   depth + 1)
        else:
            found.append(line)
    return found


def pair_devices(path, top="cuelc_core"):
    lines = netlist_lines(path)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words and words[0].lower() == ".ends":
            name = None
        elif name and words and words[0][:1].lower() == "x":
            cells[name][1].append(line)
    if top not in cells:
        raise MeasureError(f"{path} holds no {top}")
    found = {}

    def walk(cell, nets, prefix):
        for line in cells[cell][1]:
            try:
                device = parse_mosfet(line)
            except NetlistError as error:
                raise MeasureError(str(error)) from None
            words = line.split()
            if device:
                ends = tuple(nets.get(device[key].lower()) for key in ("drain", "gate", "source"))
                role = {("tp", "tn", "tail"): "one", ("tn", "tp", "tail"): "two"}.get(ends)
                if role:
                    if role in found:
                        raise MeasureError(f"two pair devices drive {ends[0]}: use one instance a side")
                    found[role] = (prefix + words[0].lower(), device)
                continue
            child = [word for word in words[1:] if "=" not in word][-1].lower()
            if child in cells:
                ports = [word.lower() for word in words[1:len(cells[child][0]) + 1]]
                inner = {port: nets.get(net, prefix + words[0].lower() + "." + net)
                         for port, net in zip(cells[child][0], ports)}
                walk(child, inner, prefix + words[0].lower() + ".")

    walk(top, {port: port for port in cells[top][0]} | {"tail": "tail"}, "")
    if set(found) != {"one", "two"}:
        raise MeasureError(f"{path}: the pair (tp, tn, tail) is not found")
    return found


def main():
    parser = argparse.ArgumentParser(description="phase noise by the impulse sensitivity function")
    sub = parser.add_subparsers(dest="command", required=True)
    pair = sub.add_parser("pair", help="the pair devices of cuelc_core in a netlist")
    pair.add_argument("netlist")
    pair.add_argument("--instance", default="xdut")
    run = sub.add_parser("isf", help="Gamma, the sources and L from the two runs")
    run.add_argument("--ref", required=True)
    run.add_argument("--imp", required=True)
    run.add_argument("--log", required=True, action="append")
    run.add_argument("--noise", action="append", default=[])
    run.add_argument("--tank", nargs=2, default=["tp", "tn"])
    run.add_argument("--loop", action="append", required=True, help="coil current, tp to tn")
    run.add_argument("--coil", nargs=3, action="append", required=True, metavar=("A", "B", "CURRENT"))
    run.add_argument("--pair", nargs=2, metavar=("ONE", "TWO"))
    run.add_argument("--tune", nargs=2, metavar=("CURRENT_TP", "CURRENT_TN"))
    run.add_argument("--temp", type=float, required=True)
    run.add_argument("--offset", type=float, default=1e6)
    run.add_argument("--supply")
    run.add_argument("--vdd", type=float)
    run.add_argument("--iref", type=float, default=0.0)
    args = parser.parse_args()
    try:
        if args.command == "pair":
            for role, (path, device) in sorted(pair_devices(args.netlist).items()):
                values = " ".join(f"{key}={value}" for key, value in device["values"].items())
                print(f"pair_{role} m.{args.instance}.{path}.m{device['model']} {device['model']} {values}")
            return 0
        lines, figures, checks = measure(args)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if not args.tune:
        print("note: bank and varactor loss not in the tank (no cuelc_tune in the netlist), counted as 0")
    if args.pair:
        print("note: pair gamma from .noise of one device at the crossing; Leeson with F = 1 + gamma "
              "(the tank's loss and the pair's channel noise), the loaded Q and carrier power from the tank's loss")
    for check in checks:
        print(f"Error: {check}", file=sys.stderr)
    return 1 if checks else 0


if __name__ == "__main__":
    sys.exit(main())
