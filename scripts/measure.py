#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NS = 1e-9

BANDS = {"low": (3.74e9, 3.82e9), "high": (4.80e9, 4.97e9)}
RANGES = ("high", "low")
MODE_COLUMNS = ["time", "outp", "outn", "tankp", "tankn", "rfgp", "rfgn"]
RECORD_COLUMNS = MODE_COLUMNS + ["en", "range", "vdd", "isupply"]
BANK_COLUMNS = ["bank3", "bank2", "bank1", "bank0"]

MIN_CROSSINGS = 10
FINAL_SPAN = 10 * NS
MODE_SPAN = 5 * NS
STEADY_SPAN = 5 * NS
SEGMENT_SPAN = 15 * NS
OFF_SETTLE = 20 * NS
SETTLED_FRACTION = 0.9
STEADY_MIN_MV = 200.0
SMOOTHING_PEAKS = 4
NO_STARTUP_NS = 1000.0
NOT_STEADY_FMIN_GHZ = 99.0
NOT_STEADY_FMAX_GHZ = 0.0
PUSHING_SPAN = 15 * NS
PUSHING_MIN_SPAN = 10 * NS
PUSHING_SETTLE = 5 * NS
STEP_SPAN = 1 * NS
STEP_MIN_V = 0.02

# Start-up and power-up records are timed against the settled swing of a reference
# record, because their own ends can still carry a slow bias creep. A record whose
# end is more than 2% from its reference reads as no start-up, with a note.
VTUNE_MATCH_FRACTION = 0.01
REFERENCE_TOLERANCE = 0.02

# every bias output lands within 1% of its settled level, read as a 1 ns mean
BIAS_TOLERANCE = 0.01
BIAS_SPAN = 1 * NS

# filtered bias outputs, each read as a 1 ns mean 50 ns after every event
FILTER_DELAY = 50 * NS
PERCENT = 100.0

# A pin tied to 0 V reads as crossing vdd/2 where vdd starts to ramp from 0, so pin
# crossings count only once vdd has reached 1 V.
POWERED_V = 1.0

# An output swing under 50 mV never counts as oscillation. The seeded tank noise
# is narrowband around the tank's resonance, so it crosses zero often enough and
# relates rfg to the tank just as the wanted mode does.
MIN_OSCILLATION_MV = 50.0

# Above its series resonance the RFNR branch gives a gate gain of x / (x (1 + p) - 1),
# with x = w^2 Lg Cgs and p the gate node's own capacitance over Cgs. The tt start-up
# records fit p = 0.15 and a series resonance near 3.3 GHz, so the wanted mode reads
# 1.3 to 1.7 from 5.6 down to 4.2 GHz, with a correlation of 0.99 or more, and reaches
# 1 only near 8.6 GHz. The wrong root below the series resonance reads about -2 to -3.
HIGH_MIN_CORRELATION = 0.9
HIGH_MIN_GAIN = 1.0

# The low-range short holds the gate differential near a tenth of the tank's. A range
# that did not switch reads 2 or more, because the floating gate node then sits close
# to its own resonance.
LOW_MAX_RATIO = 0.3

# An envelope change under 1% from one window to the next is read as settled,
# because Aitken's extrapolation of nearly equal levels only magnifies the peak
# sampling error. A ring passes only with a time constant above about 500 ns.
STEADY_TOLERANCE = 0.01

# At the 1.62 V corners the ramp ends exactly on the supply-good level, so the level
# is held 1% under the final vdd there to keep the crossing from hinging on rounding.
SUPPLY_GOOD_V = 1.62
SUPPLY_GOOD_FRACTION = 0.99

THIN_OXIDE_PREFIXES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MOSFET_MODEL = re.compile(r"sky130_fd_pr__\w*fet", re.IGNORECASE)
MOSFET_KINDS = {"sky130_fd_pr__nfet_": "nfet", "sky130_fd_pr__pfet_": "pfet"}
GROUND_NETS = ("0",)


class MeasureError(Exception):
    pass


# data files

def read_data(path):
    path = Path(path)
    names, lines = read_header(path)
    if "time" not in names:
        raise MeasureError(f"{path}: no 'time' column")
    table = read_rows(path, names, lines)

    data = {name: table[:, column] for column, name in enumerate(names)}
    if len(data["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if np.any(np.diff(data["time"]) <= 0):
        number = int(np.flatnonzero(np.diff(data["time"]) <= 0)[0]) + 3
        raise MeasureError(f"{path}: line {number}: time does not increase")
    return data


def read_settled(path):
    path = Path(path)
    names, lines = read_header(path)
    if len(lines) > 1:
        raise MeasureError(f"{path}: {len(lines)} data rows, an operating point has exactly one")
    table = read_rows(path, names, lines)
    # the first column is the op plot's scale, whatever its name
    return {name: float(value) for name, value in zip(names[1:], table[0, 1:])}


def read_header(path):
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
    return names, lines[1:]


def read_rows(path, names, lines):
    rows = [line.split() for line in lines]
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
    return table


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


# wanted mode

@dataclass
class ModeReading:
    crossings: int
    swing_mv: float
    correlation: float
    gain: float
    ratio: float

    def wanted(self, range_name):
        if self.crossings < MIN_CROSSINGS or self.swing_mv < MIN_OSCILLATION_MV:
            return False
        if range_name == "high":
            return self.correlation >= HIGH_MIN_CORRELATION and self.gain >= HIGH_MIN_GAIN
        return self.ratio <= LOW_MAX_RATIO

    def describe(self):
        return (f"{self.crossings} rising crossings, swing {self.swing_mv:.1f} mV, "
                f"rfg/tank gain {self.gain:.3f}, correlation {self.correlation:.3f}, "
                f"rms ratio {self.ratio:.3f}")


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def gate_relation(data, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(
            f"fewer than three time points from {start / NS:.3g} to {stop / NS:.3g} ns")
    weights = trapezoid_weights(time[inside])
    tank = (data["tankp"] - data["tankn"])[inside]
    gate = (data["rfgp"] - data["rfgn"])[inside]
    tank = tank - np.average(tank, weights=weights)
    gate = gate - np.average(gate, weights=weights)

    tank_power = np.sum(weights * tank * tank)
    gate_power = np.sum(weights * gate * gate)
    cross = np.sum(weights * gate * tank)
    if tank_power == 0:
        return 0.0, 0.0, np.inf
    correlation = cross / np.sqrt(tank_power * gate_power) if gate_power > 0 else 0.0
    return float(correlation), float(cross / tank_power), float(np.sqrt(gate_power / tank_power))


def read_mode(data, start, stop):
    time = data["time"]
    vd = data["outp"] - data["outn"]
    correlation, gain, ratio = gate_relation(data, start, stop)
    return ModeReading(len(rising_crossings(time, vd, start, stop)),
                       swing_mv(time, vd, start, stop), correlation, gain, ratio)


def mode_swing_mv(data, start, stop, range_name):
    reading = read_mode(data, start, stop)
    return reading.swing_mv if reading.wanted(range_name) else 0.0


def mode_holds(data, start, stop, range_name):
    count = max(1, int(np.floor((stop - start) / MODE_SPAN + 1e-6)))
    bounds = np.linspace(start, stop, count + 1)
    return all(read_mode(data, first, last).wanted(range_name)
               for first, last in zip(bounds[:-1], bounds[1:]))


def range_at(data, instant):
    level = np.interp(instant, data["time"], data["range"])
    return "high" if level > np.interp(instant, data["time"], data["vdd"]) / 2 else "low"


def check_range_pin(data, instant, range_name):
    pin = range_at(data, instant)
    if pin != range_name:
        raise MeasureError(
            f"range pin selects the {pin} range at {instant / NS:.4g} ns, not the {range_name} range")


# start-up and power

def level_crossings(time, values, vdd, direction):
    return crossing_times(time, values - vdd / 2, direction)


def enable_rise(data):
    rises = level_crossings(data["time"], data["en"], data["vdd"], "rising")
    if len(rises) == 0:
        raise MeasureError("en never rises through vdd/2")
    return rises[0]


def settling_time_ns(data, origin, stop, range_name, settled_mv):
    start = stop - FINAL_SPAN
    if start < origin:
        raise MeasureError(
            f"{(stop - origin) / NS:.3g} ns from {origin / NS:.4g} ns to the final window's end, "
            f"shorter than the {FINAL_SPAN / NS:.3g} ns window")
    if settled_mv <= 0 or not read_mode(data, start, stop).wanted(range_name):
        return NO_STARTUP_NS

    peak_times, peaks = half_cycle_peaks(data["time"], data["outp"] - data["outn"])
    inside = (peak_times >= origin) & (peak_times <= stop)
    peak_times, peaks = peak_times[inside], peaks[inside]
    threshold = SETTLED_FRACTION * settled_mv * 1e-3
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

    if not mode_holds(data, min(settled, start), stop, range_name):
        return NO_STARTUP_NS
    return (settled - origin) / NS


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


# reference records

@dataclass
class OperatingPoint:
    code: str
    range_name: str
    vtune: float
    vdd: float

    def matches(self, other):
        return (self.code == other.code and self.range_name == other.range_name
                and abs(self.vtune - other.vtune) <= VTUNE_MATCH_FRACTION * self.vdd)

    def describe(self):
        return f"bank code {self.code}, {self.range_name} range, vtune {self.vtune:.4g} V"


@dataclass
class Reference:
    path: str
    data: dict
    point: OperatingPoint


def operating_point(data):
    # vtune is fed through 10 kOhm and carries the oscillation through the varactor, tens of
    # millivolts at the top of the range, so it is read as its mean over the final window
    require(data, BANK_COLUMNS + ["range", "vdd", "vtune"])
    time = data["time"]
    vdd = float(data["vdd"][-1])
    code = "".join("1" if data[name][-1] > vdd / 2 else "0" for name in BANK_COLUMNS)
    start, stop = last_window(time, FINAL_SPAN)
    vtune = time_average(time, data["vtune"], start, stop)
    return OperatingPoint(code, range_at(data, stop), vtune, vdd)


def settled_reference(data, path):
    require(data, RECORD_COLUMNS)
    last_window(data["time"], FINAL_SPAN)
    return Reference(str(path), data, operating_point(data))


def matching_reference(data, references):
    point = operating_point(data)
    matches = [reference for reference in references if point.matches(reference.point)]
    if not matches:
        raise MeasureError(f"no reference record at {point.describe()}")
    if len(matches) > 1:
        paths = ", ".join(reference.path for reference in matches)
        raise MeasureError(f"{len(matches)} reference records at {point.describe()}: {paths}")
    return matches[0]


def reference_swing_mv(reference, range_name):
    require(reference, RECORD_COLUMNS, "reference")
    start, stop = last_window(reference["time"], FINAL_SPAN)
    pin = range_at(reference, stop)
    if pin != range_name:
        raise MeasureError(
            f"reference's range pin selects the {pin} range, not the {range_name} range")
    return mode_swing_mv(reference, start, stop, range_name)


def check_settled(data, start, stop, reference):
    own_mv = swing_mv(data["time"], data["outp"] - data["outn"], start, stop)
    reference_start, reference_stop = last_window(reference["time"], FINAL_SPAN)
    settled_mv = swing_mv(reference["time"], reference["outp"] - reference["outn"],
                          reference_start, reference_stop)
    if abs(own_mv - settled_mv) > REFERENCE_TOLERANCE * settled_mv:
        return (f"swing of {own_mv:.1f} mV from {start / NS:.4g} to {stop / NS:.4g} ns is more than "
                f"{REFERENCE_TOLERANCE:.0%} from the reference's {settled_mv:.1f} mV, so the record "
                f"has not settled or the reference is not at the same operating point")
    return None


def running_mean(time, values, span):
    start = time[0] + span
    if start > time[-1]:
        raise MeasureError(f"record shorter than the {span / NS:.3g} ns averaging span")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    ends = time[time >= start]
    return ends, (np.interp(ends, time, area) - np.interp(ends - span, time, area)) / span


def bias_settling_ns(data, reference, nets, origin):
    # Average over 1 ns, because vrf and vgate carry ripple at twice the oscillation
    # frequency that is far larger than 1% of their level.
    require(data, nets)
    require(reference, nets, "reference")
    worst = (origin, None)
    for net in nets:
        ends, means = running_mean(data["time"], data[net], BIAS_SPAN)
        _, reference_means = running_mean(reference["time"], reference[net], BIAS_SPAN)
        settled = reference_means[-1]
        outside = np.flatnonzero(np.abs(means - settled) > BIAS_TOLERANCE * abs(settled))
        if len(outside) and outside[-1] == len(means) - 1:
            raise MeasureError(f"{net} ends {means[-1]:.4g} V, more than {BIAS_TOLERANCE:.0%} "
                               f"from the reference's {settled:.4g} V")
        last = ends[outside[-1] + 1] if len(outside) else ends[0]
        if last > worst[0] or worst[1] is None:
            worst = (max(last, origin), net)
    return (worst[0] - origin) / NS, worst[1]


def measure_startup(data, reference, range_name, bias_nets=()):
    require(data, RECORD_COLUMNS)
    time = data["time"]
    vd = data["outp"] - data["outn"]
    start, stop = last_window(time, FINAL_SPAN)
    check_range_pin(data, stop, range_name)
    settled_mv = reference_swing_mv(reference, range_name)
    unsettled = check_settled(data, start, stop, reference)
    origin = enable_rise(data)
    figures = {
        "time_ns": (NO_STARTUP_NS if unsettled else
                    settling_time_ns(data, origin, stop, range_name, settled_mv)),
        "swing_mv": settled_mv,
        "freq_ghz": frequency(time, vd, start, stop) / 1e9,
        "power_mw": power_mw(reference),
    }
    if bias_nets:
        figures["bias_ns"], figures["bias_net"] = bias_settling_ns(data, reference, bias_nets, origin)
    if unsettled:
        figures["unsettled"] = unsettled
    return figures


def measure_matched_startup(data, references, range_name, bias_nets=()):
    reference = matching_reference(data, references)
    try:
        return measure_startup(data, reference.data, range_name, bias_nets)
    except MeasureError as error:
        raise MeasureError(f"{error} (reference {reference.path})") from error


# band-edge runs

def envelope_limit(levels):
    first, second, third = levels
    step, next_step = second - first, third - second
    if abs(next_step) <= STEADY_TOLERANCE * abs(third):
        return third
    if step * next_step <= 0:
        return min(second, third)
    if next_step / step >= 1:
        # Growth that has not slowed yet ends above the last level, and a fall that
        # has not slowed shows no limit above zero.
        return third if next_step > 0 else 0.0
    return third - next_step ** 2 / (next_step - step)


def envelope_level_mv(peak_times, peaks, start, stop):
    # Take the level at the window's centre from a straight line through its peaks,
    # because a plain mean shifts by half a half-cycle whenever one window holds one
    # peak fewer, and Aitken's step magnifies that into tens of millivolts.
    inside = (peak_times >= start) & (peak_times <= stop)
    if np.count_nonzero(inside) < 2:
        return 0.0
    slope, level = np.polyfit(peak_times[inside] - (start + stop) / 2, peaks[inside], 1)
    return float(level) * 1e3


def steady_oscillation(data, range_name, minimum_mv=STEADY_MIN_MV):
    time = data["time"]
    start, stop = last_window(time, 3 * STEADY_SPAN)
    peak_times, peaks = half_cycle_peaks(time, data["outp"] - data["outn"])
    levels = [envelope_level_mv(peak_times, peaks, start + number * STEADY_SPAN,
                                start + (number + 1) * STEADY_SPAN)
              for number in range(3)]
    limit = envelope_limit(levels)
    reading = read_mode(data, stop - FINAL_SPAN, stop)
    in_mode = reading.wanted(range_name)
    steady = in_mode and levels[-1] >= minimum_mv and limit >= minimum_mv
    return {"steady": steady, "in_mode": in_mode, "reading": reading,
            "steady_swing_mv": levels[-1], "limit_mv": limit}


def measure_edge(data, range_name, minimum_mv=STEADY_MIN_MV):
    require(data, MODE_COLUMNS + ["range", "vdd"])
    time = data["time"]
    vd = data["outp"] - data["outn"]
    start, stop = last_window(time, FINAL_SPAN)
    check_range_pin(data, stop, range_name)
    result = steady_oscillation(data, range_name, minimum_mv)
    result.update({
        "range": range_name,
        "freq_ghz": frequency(time, vd, start, stop) / 1e9,
        "swing_mv": mode_swing_mv(data, start, stop, range_name),
    })
    return result


def edge_note(which, edge):
    if not edge["in_mode"]:
        return (f"{which} not in the {edge['range']} range's wanted mode "
                f"({edge['reading'].describe()})")
    return (f"{which} not steady (swing {edge['steady_swing_mv']:.1f} mV, "
            f"limit {edge['limit_mv']:.1f} mV)")


def edge_figures(lower, upper):
    figures = {
        "fmin_ghz": lower["freq_ghz"] if lower["steady"] else NOT_STEADY_FMIN_GHZ,
        "fmax_ghz": upper["freq_ghz"] if upper["steady"] else NOT_STEADY_FMAX_GHZ,
        "swing_min_mv": lower["swing_mv"],
        "swing_max_mv": upper["swing_mv"],
    }
    notes = [edge_note(which, edge) for which, edge in (("fmin", lower), ("fmax", upper))
             if not edge["steady"]]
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

    segments = [Segment(start, stop, range_at(data, stop - SEGMENT_SPAN / 2))
                for start, stop in zip(bounds[:-1], bounds[1:])]
    return segments, en_fall


def measure_function(data):
    require(data, RECORD_COLUMNS)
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
        swings.append(mode_swing_mv(data, start, segment.stop, segment.range_name))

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


# power-up and enable pulse

def supply_good(data):
    time, vdd = data["time"], data["vdd"]
    level = min(SUPPLY_GOOD_V, SUPPLY_GOOD_FRACTION * vdd[-1])
    rises = crossing_times(time, vdd - level, "rising")
    if len(rises) == 0:
        raise MeasureError(f"vdd never rises through {level:.4g} V")
    return rises[0]


def enable_pulse(data, after):
    time, en, vdd = data["time"], data["en"], data["vdd"]
    falls = level_crossings(time, en, vdd, "falling")
    falls = falls[falls > after]
    if len(falls) == 0:
        raise MeasureError("en never falls through vdd/2 after vdd is up")
    rises = level_crossings(time, en, vdd, "rising")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise MeasureError("en never returns through vdd/2 after its low pulse")
    return falls[0], rises[0]


def measure_powerup(data, reference):
    require(data, RECORD_COLUMNS)
    stop = data["time"][-1]
    powered = supply_good(data)
    pulse_start, pulse_end = enable_pulse(data, powered)
    range_name = range_at(data, pulse_start)
    check_range_pin(data, stop, range_name)
    settled_mv = reference_swing_mv(reference, range_name)

    notes = []
    powerup_ns = settling_time_ns(data, powered, pulse_start, range_name, settled_mv)
    pulse_ns = settling_time_ns(data, pulse_end, stop, range_name, settled_mv)
    before = check_settled(data, pulse_start - FINAL_SPAN, pulse_start, reference)
    if before:
        powerup_ns = NO_STARTUP_NS
        notes.append(f"powerup_ns: {before}")
    end = check_settled(data, stop - FINAL_SPAN, stop, reference)
    if end:
        pulse_ns = NO_STARTUP_NS
        notes.append(f"pulse_ns: {end}")

    before_mv = mode_swing_mv(data, pulse_start - FINAL_SPAN, pulse_start, range_name)
    after_mv = mode_swing_mv(data, stop - FINAL_SPAN, stop, range_name)
    return {
        "powerup_ns": powerup_ns,
        "pulse_ns": pulse_ns,
        "swing_mv": min(before_mv, after_mv),
    }, range_name, notes


# bank step

def first_bank_step(data, from_ns):
    if from_ns is not None:
        return from_ns * NS
    if "bank3" not in data:
        raise MeasureError("no bank3 column and no --from-ns to place the first bank step")
    steps = level_crossings(data["time"], data["bank3"], data["vdd"], "both")
    if len(steps) == 0:
        raise MeasureError("bank3 never crosses vdd/2")
    return steps[0]


def least_swing_mv(time, vd, start, stop):
    peak_times, peaks = half_cycle_peaks(time, vd)
    peaks = peaks[(peak_times >= start) & (peak_times <= stop)]
    if len(peaks) < SMOOTHING_PEAKS:
        raise MeasureError(
            f"fewer than {SMOOTHING_PEAKS} half-cycle peaks from {start / NS:.4g} ns to the end")
    smoothed = np.convolve(peaks, np.ones(SMOOTHING_PEAKS) / SMOOTHING_PEAKS, mode="valid")
    return float(np.min(smoothed)) * 1e3


def measure_bankstep(data, from_ns=None):
    require(data, RECORD_COLUMNS)
    time = data["time"]
    stop = time[-1]
    step = first_bank_step(data, from_ns)
    if step < time[0] or stop - step < MODE_SPAN:
        raise MeasureError(
            f"first bank step at {step / NS:.4g} ns leaves less than "
            f"{MODE_SPAN / NS:.3g} ns of record")
    range_name = range_at(data, step)
    check_range_pin(data, stop, range_name)

    least = least_swing_mv(time, data["outp"] - data["outn"], step, stop)
    if not mode_holds(data, step, stop, range_name):
        least = 0.0
    return {"swing_mv": least}, step, range_name


# supply pushing

def supply_steps(data):
    time, vdd = data["time"], data["vdd"]
    ahead = time + STEP_SPAN
    usable = ahead <= time[-1]
    change = np.interp(ahead[usable], time, vdd) - vdd[usable]
    flagged = np.flatnonzero(np.abs(change) > STEP_MIN_V)
    if len(flagged) == 0:
        return []
    breaks = np.flatnonzero(np.diff(flagged) > 1)
    firsts = np.concatenate(([flagged[0]], flagged[breaks + 1]))
    lasts = np.concatenate((flagged[breaks], [flagged[-1]]))
    return [(time[first], time[last] + STEP_SPAN) for first, last in zip(firsts, lasts)]


def describe_steps(steps):
    return ", ".join(f"{start / NS:.4g} to {stop / NS:.4g} ns" for start, stop in steps)


def pushing_window(data, start, stop, range_name, which):
    check_range_pin(data, stop, range_name)
    reading = read_mode(data, start, stop)
    if not reading.wanted(range_name):
        raise MeasureError(
            f"{which} window from {start / NS:.4g} to {stop / NS:.4g} ns is not in the "
            f"{range_name} range's wanted mode ({reading.describe()})")
    time = data["time"]
    return (frequency(time, data["outp"] - data["outn"], start, stop),
            time_average(time, data["vdd"], start, stop))


def pushing_mhz_per_v(before, after):
    (freq_before, vdd_before), (freq_after, vdd_after) = before, after
    if abs(vdd_after - vdd_before) < STEP_MIN_V:
        raise MeasureError(
            f"mean vdd moves by only {(vdd_after - vdd_before) * 1e3:.1f} mV between the windows")
    return (freq_after - freq_before) / (vdd_after - vdd_before) / 1e6


def measure_pushing(data, range_name):
    require(data, RECORD_COLUMNS)
    time = data["time"]
    steps = supply_steps(data)
    if len(steps) != 1:
        found = f" ({describe_steps(steps)})" if steps else ""
        raise MeasureError(
            f"vdd changes by more than {STEP_MIN_V * 1e3:.0f} mV within {STEP_SPAN / NS:.3g} ns "
            f"at {len(steps)} places{found}, needs exactly one step")
    step_start, step_end = steps[0]

    if step_start - time[0] < PUSHING_MIN_SPAN:
        raise MeasureError(
            f"vdd step at {step_start / NS:.4g} ns leaves less than "
            f"{PUSHING_MIN_SPAN / NS:.3g} ns of record before it")
    before_start = max(time[0], step_start - PUSHING_SPAN)
    after_start, stop = last_window(time, PUSHING_SPAN)
    if after_start < step_end + PUSHING_SETTLE:
        raise MeasureError(
            f"last {PUSHING_SPAN / NS:.3g} ns window starts {(after_start - step_end) / NS:.3g} ns "
            f"after the vdd step, needs {PUSHING_SETTLE / NS:.3g} ns")

    before = pushing_window(data, before_start, step_start, range_name, "before")
    after = pushing_window(data, after_start, stop, range_name, "after")
    figures = {
        "pushing_mhz_per_v": pushing_mhz_per_v(before, after),
        "freq_before_ghz": before[0] / 1e9,
        "freq_after_ghz": after[0] / 1e9,
    }
    return figures, before, (step_start, step_end)


def measure_dc_pushing(data, before, range_name):
    require(data, RECORD_COLUMNS)
    steps = supply_steps(data)
    if steps:
        raise MeasureError(f"vdd steps in a record that should hold it ({describe_steps(steps)})")
    start, stop = last_window(data["time"], PUSHING_SPAN)
    return pushing_mhz_per_v(before, pushing_window(data, start, stop, range_name, "dc"))


# filtered bias outputs

@dataclass
class FilterReading:
    deviation_pct: float
    net: str
    instant: float
    kind: str


def settled_levels(path, nets):
    levels = read_settled(path)
    require(levels, nets, str(path))
    for net in nets:
        if levels[net] <= 0:
            raise MeasureError(f"{path}: settled level of {net} is {levels[net]:.4g} V, not above 0 V")
    return {net: levels[net] for net in nets}


def pin_crossings(data, name, direction="both"):
    time, vdd = data["time"], data["vdd"]
    crossings = level_crossings(time, data[name], vdd, direction)
    powered = np.interp(crossings, time, vdd) >= POWERED_V
    return crossings[(crossings > time[0]) & powered]


def pin_high(data, name, instant):
    time = data["time"]
    return np.interp(instant, time, data[name]) > np.interp(instant, time, data["vdd"]) / 2


def filter_events(data):
    events = [(instant, "en rise") for instant in pin_crossings(data, "en", "rising")]
    events += [(instant, "en fall") for instant in pin_crossings(data, "en", "falling")]
    events += [(instant, "range change") for instant in pin_crossings(data, "range")]

    # A code step moves several bank pins together, so crossings less than 1 ns
    # apart are read as one change.
    steps = np.sort(np.concatenate([pin_crossings(data, name) for name in BANK_COLUMNS]))
    if len(steps):
        steps = steps[np.concatenate(([True], np.diff(steps) >= BIAS_SPAN))]
    events += [(instant, "code change") for instant in steps]

    if data["vdd"][0] < POWERED_V:
        events.append((supply_good(data), "supply good"))
    if not events:
        raise MeasureError("no en, range or bank pin crossing and no supply ramp to read after")
    return sorted(events)


def filter_readings(data, settled, nets, stop, kind):
    time = data["time"]
    start = stop - BIAS_SPAN
    if start < time[0]:
        raise MeasureError(
            f"{kind} reading at {stop / NS:.4g} ns starts before the record does")
    readings = []
    for net in nets:
        mean = time_average(time, data[net], start, stop)
        deviation = abs(mean - settled[net]) / settled[net] * PERCENT
        readings.append(FilterReading(deviation, net, stop, kind))
    return readings


def measure_filters(data, settled, filters, joined=(), joined_high=()):
    require(data, ["en", "range", "vdd"] + BANK_COLUMNS + [*filters, *joined, *joined_high])
    stop = data["time"][-1]
    readings, notes = [], []
    for event, kind in filter_events(data):
        if kind == "en rise":
            readings += filter_readings(data, settled, filters, event, kind)

        instant = event + FILTER_DELAY
        if instant > stop:
            notes.append(f"{FILTER_DELAY / NS:.3g} ns after the {kind} at {event / NS:.4g} ns is past "
                         f"the record's end at {stop / NS:.4g} ns, read over its last "
                         f"{BIAS_SPAN / NS:.3g} ns instead")
            instant = stop
        nets = list(filters)
        if pin_high(data, "en", instant):
            nets += joined
            if pin_high(data, "range", instant):
                nets += joined_high
        readings += filter_readings(data, settled, nets, instant, f"after {kind}")
    return readings, notes


# stress

@dataclass
class Mosfet:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str

    @property
    def thin_oxide(self):
        return self.model.lower().startswith(THIN_OXIDE_PREFIXES)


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
    models = [index for index, token in enumerate(positional) if MOSFET_MODEL.match(token)]
    if not models:
        return None
    if models != [5] or len(positional) != 6:
        raise MeasureError(f"MOSFET line needs 'name d g s b model': {line}")
    name, drain, gate, source, bulk, model = positional
    return Mosfet(name, model, drain, gate, source, bulk, mosfet_kind(model, line))


def mosfet_kind(model, line):
    for prefix, kind in MOSFET_KINDS.items():
        if model.lower().startswith(prefix):
            return kind
    raise MeasureError(f"unknown MOSFET model {model}, neither nfet nor pfet: {line}")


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
    for device in [device for device in devices if device.thin_oxide]:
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


def worst_junction(data, devices):
    worst = None
    for device in devices:
        body = net_voltage(data, device.bulk)
        for terminal in ("source", "drain"):
            diffusion = net_voltage(data, getattr(device, terminal))
            forward = body - diffusion if device.kind == "nfet" else diffusion - body
            value = float(np.max(forward))
            if worst is None or value > worst[0]:
                worst = (value, device.name, terminal)
    if worst is None:
        raise MeasureError("no MOSFET in the subcircuit")
    return worst


def hierarchy_aliases(data, prefixes=(), grounds=()):
    # A deck can save the core's nets by their hierarchical names (xvco.xcore.tail) and
    # name its ground ports, so the netlist's own names reach them.
    aliased = dict(data)
    for prefix in (prefix.lower() for prefix in prefixes):
        for name in data:
            if name.startswith(prefix) and len(name) > len(prefix):
                aliased.setdefault(name[len(prefix):], data[name])
    for ground in (ground.lower() for ground in grounds):
        if ground in data:
            raise MeasureError(f"ground net {ground} also has a column")
        aliased[ground] = np.zeros_like(data["time"])
    return aliased


def file_stress(data, devices, prefixes=(), grounds=()):
    data = hierarchy_aliases(data, prefixes, grounds)
    return worst_stress(data, devices), worst_junction(data, devices)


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
    references = [measure_file(path, settled_reference, path) for path in arguments.reference]
    bias_nets = arguments.bias.split(",") if arguments.bias else ()
    results = [measure_file(path, measure_matched_startup, references, arguments.range, bias_nets)
               for path in arguments.files]
    figures = {
        "time_ns": max(result["time_ns"] for result in results),
        "swing_mv": min(result["swing_mv"] for result in results),
        "power_mw": max(result["power_mw"] for result in results),
        "freq_ghz": results[0]["freq_ghz"],
    }
    for number, result in enumerate(results, start=1):
        figures[f"freq_ghz_{number}"] = result["freq_ghz"]
    notes = [f"time_ns of {path}: {result['unsettled']}"
             for result, path in zip(results, arguments.files) if "unsettled" in result]
    if bias_nets:
        figures["bias_ns"] = max(result["bias_ns"] for result in results)
        figures["bias_margin_ns"] = min(result["time_ns"] - result["bias_ns"] for result in results)
        slowest = max(zip(results, arguments.files), key=lambda pair: pair[0]["bias_ns"])
        notes.append(f"bias_ns from {slowest[0]['bias_net']} in {slowest[1]}")
    print_figures(figures)
    for note in notes:
        print(f"note: {note}")


def run_edges(arguments):
    lower = measure_file(arguments.file_min, measure_edge, arguments.range, arguments.min_swing)
    upper = measure_file(arguments.file_max, measure_edge, arguments.range, arguments.min_swing)
    figures, notes = edge_figures(lower, upper)
    print_figures(figures)
    for note in notes:
        print(f"note: {note}")


def run_function(arguments):
    figures, frequencies, _ = measure_file(arguments.file, measure_function)
    for number, freq in enumerate(frequencies, start=1):
        figures[f"segment_{number}_ghz"] = freq / 1e9
    print_figures(figures)


def run_powerup(arguments):
    reference = read_data(arguments.reference)
    figures, range_name, notes = measure_file(arguments.file, measure_powerup, reference)
    print_figures(figures)
    print(f"note: {range_name} range from the range pin")
    for note in notes:
        print(f"note: {note}")


def run_bankstep(arguments):
    figures, step, range_name = measure_file(arguments.file, measure_bankstep, arguments.from_ns)
    print_figures(figures)
    print(f"note: {range_name} range from the range pin, first bank step at {step / NS:.4g} ns")


def run_pushing(arguments):
    figures, before, step = measure_file(arguments.file, measure_pushing, arguments.range)
    if arguments.dc is not None:
        figures["pushing_dc_mhz_per_v"] = measure_file(
            arguments.dc, measure_dc_pushing, before, arguments.range)
    print_figures(figures)
    print(f"note: vdd step from {step[0] / NS:.4g} to {step[1] / NS:.4g} ns")


def run_stress(arguments):
    devices = subckt_mosfets(arguments.netlist, arguments.subckt)
    stress = junction = None
    for path in arguments.files:
        (value, device, pair), (forward, diode, terminal) = measure_file(
            path, file_stress, devices, arguments.prefix, arguments.ground)
        if stress is None or value > stress[0]:
            stress = (value, device, pair, path)
        if junction is None or forward > junction[0]:
            junction = (forward, diode, terminal, path)
    print_figures({"stress_v": stress[0], "junction_v": junction[0]})
    print(f"note: stress_v from {stress[1]} {stress[2]} in {stress[3]}")
    print(f"note: junction_v from {junction[1]} {junction[2]} in {junction[3]}")


def run_filters(arguments):
    nets = arguments.filter + arguments.joined + arguments.joined_high
    repeated = sorted({net for net in nets if nets.count(net) > 1})
    if repeated:
        raise MeasureError(f"net(s) {', '.join(repeated)} named more than once")
    settled = settled_levels(arguments.settled, nets)

    worst, count, notes = None, 0, []
    for path in arguments.files:
        readings, ends = measure_file(path, measure_filters, settled, arguments.filter,
                                      arguments.joined, arguments.joined_high)
        count += len(readings)
        for reading in readings:
            if worst is None or reading.deviation_pct > worst[0].deviation_pct:
                worst = (reading, path)
        notes += [f"{path}: {note}" for note in ends]
    if count == 0:
        raise MeasureError("no filter readings")

    reading, path = worst
    print_figures({"filter_dev_pct": reading.deviation_pct, "filter_readings": count})
    print(f"note: filter_dev_pct from {reading.net} at {reading.instant / NS:.4g} ns "
          f"({reading.kind}) in {path}")
    for note in notes:
        print(f"note: {note}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)

    startup = commands.add_parser("startup")
    startup.add_argument("--range", choices=RANGES, required=True)
    startup.add_argument("files", nargs="+")
    startup.add_argument("--reference", nargs="+", required=True)
    startup.add_argument("--bias", help="comma-separated bias nets that must settle first")
    startup.set_defaults(run=run_startup)

    edges = commands.add_parser("edges")
    edges.add_argument("file_min")
    edges.add_argument("file_max")
    edges.add_argument("--range", choices=RANGES, required=True)
    edges.add_argument("--min-swing", type=float, default=STEADY_MIN_MV)
    edges.set_defaults(run=run_edges)

    function = commands.add_parser("function")
    function.add_argument("file")
    function.set_defaults(run=run_function)

    powerup = commands.add_parser("powerup")
    powerup.add_argument("file")
    powerup.add_argument("--reference", required=True)
    powerup.set_defaults(run=run_powerup)

    bankstep = commands.add_parser("bankstep")
    bankstep.add_argument("file")
    bankstep.add_argument("--from-ns", type=float)
    bankstep.set_defaults(run=run_bankstep)

    pushing = commands.add_parser("pushing")
    pushing.add_argument("file")
    pushing.add_argument("--dc")
    pushing.add_argument("--range", choices=RANGES, required=True)
    pushing.set_defaults(run=run_pushing)

    stress = commands.add_parser("stress")
    stress.add_argument("--netlist", required=True)
    stress.add_argument("--subckt", required=True)
    stress.add_argument("--prefix", action="append", default=[],
                        help="hierarchical prefix to strip from column names")
    stress.add_argument("--ground", action="append", default=[],
                        help="a port of the subcircuit that is the bench's ground")
    stress.add_argument("files", nargs="+")
    stress.set_defaults(run=run_stress)

    filters = commands.add_parser("filters")
    filters.add_argument("--settled", required=True, help="wrdata of an op with en high")
    filters.add_argument("files", nargs="+")
    filters.add_argument("--filter", action="append", required=True, type=str.lower,
                         help="a net read at every event")
    filters.add_argument("--joined", action="append", default=[], type=str.lower,
                         help="a net read only while en is high")
    filters.add_argument("--joined-high", action="append", default=[], type=str.lower,
                         help="a net read only while en and range are high")
    filters.set_defaults(run=run_filters)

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
