#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NS = 1e-9

RANGE_WINDOWS = {"low": (3.3e9, 4.3e9), "high": (4.4e9, 5.6e9)}
BANDS = {"low": (3.74e9, 3.82e9), "high": (4.80e9, 4.97e9)}

MIN_CROSSINGS = 10
FINAL_SPAN = 10 * NS
STEADY_SPAN = 5 * NS
SEGMENT_SPAN = 15 * NS
OFF_SETTLE = 20 * NS
SETTLED_FRACTION = 0.9
STEADY_RATIO = 0.9
STEADY_MIN_MV = 200.0
NO_STARTUP_NS = 1000.0
NOT_STEADY_FMIN_GHZ = 99.0
NOT_STEADY_FMAX_GHZ = 0.0

THIN_OXIDE_PREFIXES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
GROUND_NETS = ("0",)


class MeasureError(Exception):
    pass


# data files

def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = [name.lower() for name in lines[0].split()]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")
    if "time" not in names:
        raise MeasureError(f"{path}: no 'time' column")

    rows = [line.split() for line in lines[1:]]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(row)} values, header has {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for token in row:
                if not _is_number(token):
                    raise MeasureError(f"{path}: line {number}: non-numeric value '{token}'")
        raise

    if not np.all(np.isfinite(table)):
        number = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]) + 2
        raise MeasureError(f"{path}: line {number}: NaN or infinite value")

    data = {name: table[:, column] for column, name in enumerate(names)}
    if len(data["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if np.any(np.diff(data["time"]) <= 0):
        number = int(np.flatnonzero(np.diff(data["time"]) <= 0)[0]) + 3
        raise MeasureError(f"{path}: line {number}: time does not increase")
    return data


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def require(data, names, source="data"):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{source}: missing column(s) {', '.join(missing)}")


def last_window(time, span):
    stop = time[-1]
    start = stop - span
    if start < time[0]:
        raise MeasureError(
            f"record lasts {(stop - time[0]) / NS:.3g} ns, shorter than the {span / NS:.3g} ns window")
    return start, stop


# crossings and envelope

def crossing_times(time, values, direction):
    above = values >= 0
    if direction == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(above[:-1] != above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-before) / (after - before)


def rising_crossings(time, vd, start=-np.inf, stop=np.inf):
    crossings = crossing_times(time, vd, "rising")
    return crossings[(crossings >= start) & (crossings <= stop)]


def frequency(time, vd, start=-np.inf, stop=np.inf):
    crossings = rising_crossings(time, vd, start, stop)
    if len(crossings) < 2:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def half_cycle_peaks(time, vd):
    above = vd >= 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    magnitude = np.abs(vd)
    peak_times, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        index = first + 1 + int(np.argmax(magnitude[first + 1:last + 1]))
        peak_times.append(time[index])
        peaks.append(magnitude[index])
    return np.array(peak_times), np.array(peaks)


def swing_mv(time, vd, start=-np.inf, stop=np.inf):
    peak_times, peaks = half_cycle_peaks(time, vd)
    inside = peaks[(peak_times >= start) & (peak_times <= stop)]
    if len(inside) == 0:
        return 0.0
    return float(np.mean(inside)) * 1e3


# frequency windows

def in_range_window(time, vd, start, stop, range_name):
    low, high = RANGE_WINDOWS[range_name]
    if len(rising_crossings(time, vd, start, stop)) < MIN_CROSSINGS:
        return False
    return low <= frequency(time, vd, start, stop) <= high


def range_swing_mv(time, vd, start, stop, range_name):
    if not in_range_window(time, vd, start, stop, range_name):
        return 0.0
    return swing_mv(time, vd, start, stop)


# start-up and power

def level_crossings(time, values, vdd, direction):
    return crossing_times(time, values - vdd / 2, direction)


def enable_rise(data):
    rises = level_crossings(data["time"], data["en"], data["vdd"], "rising")
    if len(rises) == 0:
        raise MeasureError("en never rises through vdd/2")
    return rises[0]


def startup_time_ns(time, vd, en_rise, range_name):
    start, stop = last_window(time, FINAL_SPAN)
    final_mv = range_swing_mv(time, vd, start, stop, range_name)
    if final_mv == 0.0:
        return NO_STARTUP_NS

    peak_times, peaks = half_cycle_peaks(time, vd)
    after_enable = peak_times >= en_rise
    peak_times, peaks = peak_times[after_enable], peaks[after_enable]
    threshold = SETTLED_FRACTION * final_mv * 1e-3
    below = np.flatnonzero(peaks < threshold)

    if len(below) == 0:
        settled = peak_times[0]
    elif below[-1] == len(peaks) - 1:
        return NO_STARTUP_NS
    else:
        # Place the instant where the envelope passes the threshold between the
        # last low peak and the next one, to avoid a half-period quantization.
        last = below[-1]
        fraction = (threshold - peaks[last]) / (peaks[last + 1] - peaks[last])
        settled = peak_times[last] + fraction * (peak_times[last + 1] - peak_times[last])
    return (settled - en_rise) / NS


def time_average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def power_mw(data):
    start, stop = last_window(data["time"], FINAL_SPAN)
    return time_average(data["time"], data["vdd"] * data["isupply"], start, stop) * 1e3


def measure_startup(data, range_name):
    require(data, ["time", "outp", "outn", "en", "vdd", "isupply"])
    time = data["time"]
    vd = data["outp"] - data["outn"]
    start, stop = last_window(time, FINAL_SPAN)
    return {
        "time_ns": startup_time_ns(time, vd, enable_rise(data), range_name),
        "swing_mv": range_swing_mv(time, vd, start, stop, range_name),
        "freq_ghz": frequency(time, vd, start, stop) / 1e9,
        "power_mw": power_mw(data),
    }


# band-edge runs

def steady_oscillation(time, vd, minimum_mv=STEADY_MIN_MV):
    start, stop = last_window(time, 2 * STEADY_SPAN)
    earlier_mv = swing_mv(time, vd, start, stop - STEADY_SPAN)
    later_mv = swing_mv(time, vd, stop - STEADY_SPAN, stop)
    if earlier_mv > 0:
        ratio = later_mv / earlier_mv
    else:
        ratio = np.inf if later_mv > 0 else 0.0
    steady = ratio >= STEADY_RATIO and later_mv >= minimum_mv
    return steady, later_mv, ratio


def measure_edge(data, minimum_mv=STEADY_MIN_MV):
    require(data, ["time", "outp", "outn"])
    time = data["time"]
    vd = data["outp"] - data["outn"]
    start, stop = last_window(time, FINAL_SPAN)
    steady, later_mv, ratio = steady_oscillation(time, vd, minimum_mv)
    return {
        "freq_ghz": frequency(time, vd, start, stop) / 1e9,
        "swing_mv": swing_mv(time, vd, start, stop),
        "steady": steady,
        "steady_swing_mv": later_mv,
        "ratio": ratio,
    }


def edge_figures(lower, upper):
    figures = {
        "fmin_ghz": lower["freq_ghz"] if lower["steady"] else NOT_STEADY_FMIN_GHZ,
        "fmax_ghz": upper["freq_ghz"] if upper["steady"] else NOT_STEADY_FMAX_GHZ,
        "swing_min_mv": lower["swing_mv"],
        "swing_max_mv": upper["swing_mv"],
    }
    notes = [
        f"{which} not steady (swing {edge['steady_swing_mv']:.1f} mV, ratio {edge['ratio']:.3f})"
        for which, edge in (("fmin", lower), ("fmax", upper))
        if not edge["steady"]
    ]
    return figures, notes


# function runs

@dataclass
class Segment:
    start: float
    stop: float
    range_name: str


def band_margin_mhz(freq, range_name):
    low, high = BANDS[range_name]
    return min(freq - low, high - freq) / 1e6


def run_segments(data):
    time, vdd = data["time"], data["vdd"]
    en_rise = enable_rise(data)
    falls = level_crossings(time, data["en"], vdd, "falling")
    falls = falls[falls > en_rise]
    if len(falls) == 0:
        raise MeasureError("en never falls through vdd/2 after rising")
    en_fall = falls[0]

    changes = level_crossings(time, data["range"], vdd, "both")
    changes = np.sort(changes[(changes > en_rise) & (changes < en_fall)])
    bounds = np.concatenate(([en_rise], changes, [en_fall]))

    segments = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = stop - SEGMENT_SPAN / 2
        high = np.interp(middle, time, data["range"]) > np.interp(middle, time, vdd) / 2
        segments.append(Segment(start, stop, "high" if high else "low"))
    return segments, en_fall


def measure_function(data):
    require(data, ["time", "outp", "outn", "en", "range", "vdd", "isupply"])
    time = data["time"]
    vd = data["outp"] - data["outn"]
    segments, en_fall = run_segments(data)

    frequencies, margins, swings = [], [], []
    for number, segment in enumerate(segments, start=1):
        if segment.stop - segment.start < SEGMENT_SPAN:
            raise MeasureError(
                f"segment {number} lasts {(segment.stop - segment.start) / NS:.3g} ns, "
                f"shorter than the {SEGMENT_SPAN / NS:.3g} ns window")
        start = segment.stop - SEGMENT_SPAN
        freq = frequency(time, vd, start, segment.stop)
        frequencies.append(freq)
        margins.append(band_margin_mhz(freq, segment.range_name))
        swings.append(range_swing_mv(time, vd, start, segment.stop, segment.range_name))

    start, stop = last_window(time, FINAL_SPAN)
    if start < en_fall + OFF_SETTLE:
        raise MeasureError(
            f"off current window starts {(start - en_fall) / NS:.3g} ns after en fell, "
            f"needs {OFF_SETTLE / NS:.3g} ns")
    off_ua = time_average(time, data["isupply"], start, stop) * 1e6

    figures = {
        "band_margin_mhz": min(margins),
        "swing_mv": min(swings),
        "off_ua": off_ua,
    }
    return figures, frequencies, segments


# stress

@dataclass
class Mosfet:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


def netlist_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        text = re.split(r"\s\$|;", text, maxsplit=1)[0].strip()
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: line {number}: continuation with no line before it")
            lines[-1] = lines[-1] + " " + text[1:].strip()
        elif text:
            lines.append(text)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subckt_mosfets(path, subckt):
    devices = []
    inside = found = False
    for line in netlist_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == subckt.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            device = _mosfet_from_line(tokens, line)
            if device is not None:
                devices.append(device)
    if not found:
        raise MeasureError(f"{path}: no subcircuit named {subckt}")
    return devices


def _mosfet_from_line(tokens, line):
    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 3:
        raise MeasureError(f"instance line too short: {line}")

    # The model is the last token before the parameters, so a two-terminal
    # cap_mim line is skipped instead of being rejected as a short MOSFET line.
    thin = [index for index, token in enumerate(positional)
            if token.lower().startswith(THIN_OXIDE_PREFIXES)]
    if not thin:
        return None
    if thin != [5] or len(positional) != 6:
        raise MeasureError(f"MOSFET line needs 'name d g s b model': {line}")
    name, drain, gate, source, bulk, model = positional
    return Mosfet(name, model, drain, gate, source, bulk)


def net_voltage(data, net):
    key = net.lower()
    if key in data:
        return data[key]
    # Node 0 is the SPICE ground and never gets a column, so it reads as 0 V.
    if key in GROUND_NETS:
        return np.zeros_like(data["time"])
    raise MeasureError(f"no column for net {net}")


def worst_stress(data, devices):
    worst = (0.0, None, None)
    for device in devices:
        drain = net_voltage(data, device.drain)
        gate = net_voltage(data, device.gate)
        source = net_voltage(data, device.source)
        pairs = {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source}
        for pair, voltage in pairs.items():
            value = float(np.max(np.abs(voltage)))
            if value > worst[0] or worst[1] is None:
                worst = (value, device.name, pair)
    if worst[1] is None:
        raise MeasureError("no thin-oxide MOSFET in the subcircuit")
    return worst


# command line

def format_figure(name, value):
    if name.endswith("_ghz") or "_ghz_" in name:
        return f"{name} = {value:#.5g}"
    return f"{name} = {value:.6g}"


def print_figures(figures):
    for name, value in figures.items():
        print(format_figure(name, value))


def measure_file(path, measurement, *arguments):
    data = read_data(path)
    try:
        return measurement(data, *arguments)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error


def run_startup(arguments):
    results = [measure_file(path, measure_startup, arguments.range) for path in arguments.files]
    figures = {
        "time_ns": max(result["time_ns"] for result in results),
        "swing_mv": min(result["swing_mv"] for result in results),
        "power_mw": max(result["power_mw"] for result in results),
        "freq_ghz": results[0]["freq_ghz"],
    }
    for number, result in enumerate(results, start=1):
        figures[f"freq_ghz_{number}"] = result["freq_ghz"]
    print_figures(figures)


def run_edges(arguments):
    lower = measure_file(arguments.file_min, measure_edge, arguments.min_swing)
    upper = measure_file(arguments.file_max, measure_edge, arguments.min_swing)
    figures, notes = edge_figures(lower, upper)
    print_figures(figures)
    for note in notes:
        print(f"note: {note}")


def run_function(arguments):
    figures, frequencies, _ = measure_file(arguments.file, measure_function)
    for number, freq in enumerate(frequencies, start=1):
        figures[f"segment_{number}_ghz"] = freq / 1e9
    print_figures(figures)


def run_stress(arguments):
    devices = subckt_mosfets(arguments.netlist, arguments.subckt)
    worst = None
    for path in arguments.files:
        value, device, pair = measure_file(path, worst_stress, devices)
        if worst is None or value > worst[0]:
            worst = (value, device, pair, path)
    print_figures({"stress_v": worst[0]})
    print(f"note: stress_v from {worst[1]} {worst[2]} in {worst[3]}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)

    startup = commands.add_parser("startup")
    startup.add_argument("--range", choices=sorted(RANGE_WINDOWS), required=True)
    startup.add_argument("files", nargs="+")
    startup.set_defaults(run=run_startup)

    edges = commands.add_parser("edges")
    edges.add_argument("file_min")
    edges.add_argument("file_max")
    edges.add_argument("--min-swing", type=float, default=STEADY_MIN_MV)
    edges.set_defaults(run=run_edges)

    function = commands.add_parser("function")
    function.add_argument("file")
    function.set_defaults(run=run_function)

    stress = commands.add_parser("stress")
    stress.add_argument("--netlist", required=True)
    stress.add_argument("--subckt", required=True)
    stress.add_argument("files", nargs="+")
    stress.set_defaults(run=run_stress)

    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        arguments.run(arguments)
    except (MeasureError, OSError, UnicodeDecodeError) as error:
        print(f"measure.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
