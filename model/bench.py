import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import noise
from model.oscillator import Core, NoOscillation, balance
from model.spice import (BANK_BITS, PUSH_PINS, RF_TAP, ModelInputError, gate_group,
                         drive_lines, generator_psd, pin_lines, push_node, push_source,
                         read_coil, read_columns, read_macro, read_printed, read_raw,
                         run_ngspice, split_core)
from model.tank import TWO_PI, differential_admittance

NS = 1e-9
MHZ = 1e6

RANGES = {
    "high": {"range_high": True, "freqs": tuple(np.arange(3.9e9, 5.7e9, 0.25e9)), "band": (4.80e9, 4.97e9),
             "centre_code": 10},
    "low": {"range_high": False, "freqs": tuple(np.arange(3.1e9, 4.6e9, 0.35e9)), "band": (3.74e9, 3.82e9),
            "centre_code": 8},
}
AMPLITUDES = (0.5, 1.0, 1.5)
AMPLITUDE_SEARCH = (0.15, 2.4)
BLOCK_FREQS = (3.7e9, 5.2e9)
VTUNE_POINTS = 9
CURVE_POINTS = 13
CODES = range(16)

STEP = "2p"
ACTIVE_SETTLE = 3 * NS
BLOCK_SETTLE = 30 * NS
WINDOW_CYCLES = 6
REFERENCE_STOP = 16 * NS
REFERENCE_WINDOW = 6 * NS

# One transient settles, then takes charge at 16 phases, one slot each.
ISF_SETTLE = 15 * NS
ISF_SLOT = 2.5 * NS
ISF_PHASES = 16
ISF_CHARGE = 20e-15
ISF_FREQ_GUESS = 4.9e9
ISF_PULSE = 10e-12
ISF_EDGE = 2e-12

PUSH_VOLTS = 0.01
# transistor pushing runs at the worst in-band point, read over their last 12 ns
PUSH_STOP = 24 * NS
PUSH_WINDOW = 12 * NS
OFFSET = 1 * MHZ
NOISE_SWEEP = "dec 5 1e4 2e10"

# Tail noise near 2f0: two tones on the tail gate, at 2f0 plus and minus an offset, from the
# ISF run's frequency; each phase-modulates the oscillation at its offset.
FOLD_TONES = (100 * MHZ, -140 * MHZ)
FOLD_VOLTS = 10e-3
FOLD_SETTLE = 20 * NS
FOLD_STOP = 60 * NS
FOLD_SKIP = 3 * NS

# the active part's bias nodes, pushed in driven runs; vvar and vbank push their own blocks
ACTIVE_PUSHES = ("vtail", "vsink", "vgate", RF_TAP)

# Devices whose own low-frequency noise moves the frequency as their bias node does: the
# output that shows it, the push source it is referred to (none where the output is the gate
# node itself), and the gate nets whose transistors and resistors make it. At low frequency
# outp and outn see only their own sink, and the tail node only the pair's common mode.
OWN_NOISE = {"tail": ("v(xcore.tail)", "vtail", ("vtail",)),
             "pair": ("v(xcore.tail)", "vgate", ("gatep", "gaten")),
             "sinkp": ("v(outp)", "vsink", ("sinkp",)),
             "sinkn": ("v(outn)", "vsink", ("sinkn",)),
             "varp": ("v(xcore.varp)", None, ("varp",)),
             "varn": ("v(xcore.varn)", None, ("varn",))}
PLOT_OFFSETS = np.logspace(5, 7, 21)
RUN_TIMEOUT_S = 1500


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    directory: Path
    header: Path
    netlist: Path
    root: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelInputError(f"not set: {', '.join(missing)}")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path.cwd())
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise ModelInputError(f"missing {path}")
        return corner


class Decks:
    """Writes and runs the model's ngspice decks in the corner's folder."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.directory / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist_text = corner.netlist.read_text()
        self.active, self.bit_blocks, self.fixed = split_core(netlist_text)
        self.varactor = self.bit_blocks.pop(0)
        self.blocks_file = self.folder / "blocks.spice"
        self.blocks_file.write_text("\n\n".join(
            block.subckt() for block in [self.active, self.varactor, *self.bit_blocks,
                                         self.fixed]) + "\n")
        self.core_ports = self.active.ports
        self.core_text = netlist_text
        self.macro = read_macro(corner.root)
        self.pins = pin_lines(corner.root)

    def head(self, title, cells=True):
        lines = [title, f".include {self.corner.header}"]
        if cells:
            lines += [f".include {self.corner.netlist}", f".include {self.blocks_file}"]
            lines += [f".include {path}" for path in self.macro.coil_files]
            lines.append(self.macro.routes)
        return lines

    def control(self, body):
        return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                *body, ".endc", ".end"]

    def run(self, name, lines):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return run_ngspice(path, RUN_TIMEOUT_S)

    def run_cases(self, name, lines, cases):
        self.run(name, lines + self.control([line for case in cases for line in case]))

    def macro_lines(self, code, range_high, vtune, tank_coil=True, core="vco_core"):
        return [*self.pins, *drive_lines(code, range_high, vtune),
                *self.macro.lines(self.core_ports, tank_coil=tank_coil, core=core)]


# driven runs

def drive_sources(vdd):
    return [f"vdrvp tankp 0 dc {vdd} sin({vdd} 0.1 1e9)",
            f"vdrvn tankn 0 dc {vdd} sin({vdd} 0.1 1e9 0 0 180)"]


def drive_case(vdd, freq, amplitude, settle, record, extra=()):
    stop = settle + WINDOW_CYCLES / freq
    # reset first, so that each run starts from its own operating point
    return ["reset", *extra,
            f"alter @vdrvp[sin] = [ {vdd} {amplitude / 2} {freq} ]",
            f"alter @vdrvn[sin] = [ {vdd} {amplitude / 2} {freq} 0 0 180 ]",
            f"tran {STEP} {stop:.6e} 0 {STEP}",
            "let vp = v(tankp)", "let vn = v(tankn)",
            "let ip = -i(vdrvp)", "let ineg = -i(vdrvn)",
            f"wrdata {record} vp vn ip ineg", "destroy all"]


def read_drive(path, freq, halves=None):
    """Admittance over the record's last cycles; halves collects how far its two halves differ."""
    data = read_columns(path, ["vp", "vn", "ip", "ineg"])
    stop = data["time"][-1]
    start = stop - WINDOW_CYCLES / freq

    def over(first, last):
        return differential_admittance(data["time"], data["vp"], data["vn"], data["ip"],
                                       data["ineg"], freq, first, last)[0]

    whole = over(start, stop)
    if halves is not None:
        middle = start + (WINDOW_CYCLES // 2) / freq
        halves.append(abs(over(start, middle) - over(middle, stop)) / abs(whole))
    return whole


def block_table(decks, block, instance, fixed_sources, sweep, freqs, tag):
    """Admittance of a block over (setting, freq, amplitude), setting from sweep."""
    vdd = decks.corner.vdd
    lines = decks.head(f"model block {block.name}", cells=False)
    lines += [block.subckt(), instance, *fixed_sources, *drive_sources(vdd)]
    bodies, cases = [], []
    for s, (label, alters) in enumerate(sweep):
        for i, freq in enumerate(freqs):
            for j, amplitude in enumerate(AMPLITUDES):
                record = f"{tag}_{s}_{i}_{j}.dat"
                bodies.append(drive_case(vdd, freq, amplitude, BLOCK_SETTLE, record, alters))
                cases.append((s, i, j, freq, record))
    decks.run_cases(tag, lines, bodies)
    table = np.zeros((len(sweep), len(freqs), len(AMPLITUDES)), dtype=complex)
    for s, i, j, freq, record in cases:
        table[s, i, j] = read_drive(decks.folder / record, freq)
    return table


def operating_levels(decks, range_name):
    spec = RANGES[range_name]
    vdd = decks.corner.vdd
    lines = decks.head(f"model operating point, {range_name} range")
    lines += decks.macro_lines(spec["centre_code"], spec["range_high"], vdd / 2)
    body = ["op", "let opvvar = v(vvar)", "let opvbank = v(vbank)", "print opvvar opvbank"]
    text = decks.run(f"op_{range_name}", lines + decks.control(body))
    return read_printed(text, "opvvar"), read_printed(text, "opvbank")


def varactor_table(decks, freqs, vvar, tag):
    vdd = decks.corner.vdd
    vtunes = np.linspace(0.0, vdd, VTUNE_POINTS)
    sweep = [(f"{v:.3f}", [f"alter vvt dc = {v:.6g}"]) for v in vtunes]
    table = block_table(decks, decks.varactor, "xblock tankp tankn vtune vvar 0 model_varactor",
                        ["vvt vtune 0 0", f"vvar vvar 0 {vvar:.6g}"], sweep, freqs, tag)
    return vtunes, table


def bit_tables(decks, freqs, vbank, tag, states=(0, 1)):
    """Each bit with its bank input low (0) and high (1)."""
    vdd = decks.corner.vdd
    tables = {}
    for block, bit in zip(decks.bit_blocks, BANK_BITS):
        sweep = [(f"input{state}", [f"alter vbit dc = {vdd * state}"]) for state in states]
        instance = f"xblock tankp tankn bank{bit} vbank vdd 0 {block.name}"
        sources = [f"vbit bank{bit} 0 0", f"vbank vbank 0 {vbank:.6g}", f"vdd vdd 0 {vdd}"]
        tables[bit] = block_table(decks, block, instance, sources, sweep, freqs,
                                  f"{tag}_bit{bit}")
    return tables


def fixed_table(decks, freqs, tag):
    table = block_table(decks, decks.fixed, "xblock tankp tankn 0 model_fixed", [],
                        [("fixed", [])], freqs, tag)
    return table[0]


def active_table(decks, range_name, freqs, extra_cases=(), tag=None, halves=None):
    """Describing function of the active part, and any pushing cases at one drive point."""
    spec = RANGES[range_name]
    tag = tag or f"active_{range_name}"
    vdd = decks.corner.vdd
    lines = decks.head(f"model active part, {range_name} range")
    lines += decks.macro_lines(0, spec["range_high"], vdd / 2, tank_coil=False,
                               core=decks.active.name)
    lines += drive_sources(vdd)
    bodies, cases = [], []
    for i, freq in enumerate(freqs):
        for j, amplitude in enumerate(AMPLITUDES):
            record = f"{tag}_{i}_{j}.dat"
            bodies.append(drive_case(vdd, freq, amplitude, ACTIVE_SETTLE, record))
            cases.append(((i, j), freq, record))
    for label, freq, amplitude, alters in extra_cases:
        record = f"{tag}_{label}.dat"
        bodies.append(drive_case(vdd, freq, amplitude, ACTIVE_SETTLE, record, alters))
        cases.append((label, freq, record))
    decks.run_cases(tag, lines, bodies)
    table = np.zeros((len(freqs), len(AMPLITUDES)), dtype=complex)
    extra = {}
    for key, freq, record in cases:
        value = read_drive(decks.folder / record, freq, halves)
        if isinstance(key, tuple):
            table[key] = value
        else:
            extra[key] = value
    return table, extra


# the transistors' own oscillation

def frequency_of(time, vd, start):
    crossings = noise.rising_crossings(time, vd)
    crossings = crossings[crossings >= start]
    if len(crossings) < 10:
        raise NoOscillation("fewer than ten cycles in the window")
    period = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    return 1.0 / period


def reference_run(decks, range_name, code, vtune, tag):
    spec = RANGES[range_name]
    lines = decks.head(f"transistor reference, {range_name} range, code {code}")
    lines += decks.macro_lines(code, spec["range_high"], vtune)
    lines.append(".ic v(xcore.gatep)=1.6 v(xcore.gaten)=0.8")
    body = [f"tran {STEP} {REFERENCE_STOP:.6e} 0 {STEP}", "let vp = v(tankp)",
            "let vn = v(tankn)", f"wrdata {tag}.dat vp vn"]
    decks.run(tag, lines + decks.control(body))
    data = read_columns(decks.folder / f"{tag}.dat", ["vp", "vn"])
    vd = data["vp"] - data["vn"]
    window = data["time"] >= REFERENCE_STOP - REFERENCE_WINDOW
    if np.max(np.abs(vd[window])) < 0.05:
        raise NoOscillation(f"{tag}: the transistors do not oscillate")
    return frequency_of(data["time"], vd, REFERENCE_STOP - REFERENCE_WINDOW)


def push_run(decks, code, vtune, node, volts, tag):
    """The transistors' frequency in the high range with one bias node raised by volts."""
    lines = decks.head(f"transistor pushing, {node}, code {code}")
    for line in decks.macro_lines(code, True, vtune + (volts if node == "vtune" else 0.0)):
        if node != "vtune" and line.split()[0] == push_source(node):
            line = " ".join(line.split()[:3]) + f" dc {volts}"
        lines.append(line)
    lines.append(".ic v(xcore.gatep)=1.6 v(xcore.gaten)=0.8")
    body = [f"tran {STEP} {PUSH_STOP:.6e} 0 {STEP}", "let vp = v(tankp)", "let vn = v(tankn)",
            f"wrdata {tag}.dat vp vn"]
    decks.run(tag, lines + decks.control(body))
    data = read_columns(decks.folder / f"{tag}.dat", ["vp", "vn"])
    return frequency_of(data["time"], data["vp"] - data["vn"], PUSH_STOP - PUSH_WINDOW)


def transistor_gains(decks, code, vtune):
    """df/dV of every bias node and of vtune from steady transistor runs at one point."""
    vdd = decks.corner.vdd
    nominal = push_run(decks, code, vtune, "vtune", 0.0, "push_nominal")
    gains = {}
    for node in (*PUSH_PINS, RF_TAP, "vtune"):
        volts = -PUSH_VOLTS if node == "vtune" and vtune + PUSH_VOLTS > vdd else PUSH_VOLTS
        pushed = push_run(decks, code, vtune, node, volts, f"push_{node}")
        gains[node] = (pushed - nominal) / volts
    return gains


# noise

def noise_lines(decks, title, quiet_tank=False):
    spec = RANGES["high"]
    vdd = decks.corner.vdd
    lines = decks.head(title)
    if quiet_tank:
        quiet = decks.folder / "coil_tank_quiet.spice"
        text = decks.macro.coil_files[0].read_text()
        quiet.write_text("\n".join(
            line + " noisy=0" if line.strip().lower().startswith("r") else line
            for line in text.splitlines()) + "\n")
        lines = [line.replace(f".include {decks.macro.coil_files[0]}", f".include {quiet}")
                 for line in lines]
    lines += decks.macro_lines(spec["centre_code"], True, vdd / 2)
    # ngspice has no noise analysis with the klu solver that the header may choose
    return lines + ["iinj tankn tankp dc 0 ac 1", ".options sparse"]


def noise_run(decks, output, tag, quiet_tank):
    lines = noise_lines(decks, f"model noise at the bias point, {output}", quiet_tank)
    body = [f"noise {output} iinj {NOISE_SWEEP}", "setplot noise1",
            "let onoise = onoise_spectrum", "let inoise = inoise_spectrum",
            f"wrdata {tag}.dat onoise inoise"]
    decks.run(tag, lines + decks.control(body))
    data = read_columns(decks.folder / f"{tag}.dat", ["onoise", "inoise"], scale="frequency")
    return data["frequency"], data["onoise"], data["inoise"]


def device_noise_run(decks, output, source, tag):
    """Every noise generator's share of the output, with the input referred to source."""
    lines = noise_lines(decks, f"model device noise, {output}")
    raw = decks.folder / f"{tag}.raw"
    body = [f"noise {output} {source} {NOISE_SWEEP} 1", "setplot noise1",
            "set filetype=ascii", f"write {raw.name}"]
    decks.run(tag, lines + decks.control(body))
    vectors = read_raw(raw)
    # the raw file holds every generator of the macro and is read once
    raw.unlink()
    return vectors


def own_psd(decks, name, vectors):
    """PSD of a device group's own noise, referred to its push source where it has one."""
    _, source, gate_nets = OWN_NOISE[name]
    psd = generator_psd(vectors, gate_group(decks.core_text, gate_nets))
    if source is not None:
        psd = psd * (vectors["inoise_spectrum"] / vectors["onoise_spectrum"]) ** 2
    return vectors["frequency"], psd


def isf_run(decks):
    """Phase shift per unit charge at 16 phases, from one transient at the centre code.

    The run starts with the other simulations, before the model knows the tank's charge,
    so it injects a fixed charge near 3% of it and the ISF is scaled afterwards. The
    frequency before the first injection is returned with the samples.
    """
    spec = RANGES["high"]
    vdd = decks.corner.vdd
    current = ISF_CHARGE / (ISF_PULSE - ISF_EDGE)
    period = 1.0 / ISF_FREQ_GUESS
    injections = [ISF_SETTLE + k * ISF_SLOT + k * period / ISF_PHASES for k in range(ISF_PHASES)]
    points = ["0 0"]
    for start in injections:
        points += [f"{start:.6e} 0", f"{start + ISF_EDGE:.6e} {current:.6e}",
                   f"{start + ISF_PULSE - ISF_EDGE:.6e} {current:.6e}",
                   f"{start + ISF_PULSE:.6e} 0"]
    stop = injections[-1] + ISF_SLOT
    lines = decks.head("model impulse sensitivity, high range")
    lines += decks.macro_lines(spec["centre_code"], True, vdd / 2)
    lines += [f"iinj tankn tankp pwl({' '.join(points)})",
              ".ic v(xcore.gatep)=1.6 v(xcore.gaten)=0.8"]
    body = [f"tran {STEP} {stop:.6e} 0 {STEP}", "let vp = v(tankp)", "let vn = v(tankn)",
            "wrdata isf.dat vp vn"]
    decks.run("isf", lines + decks.control(body))
    data = read_columns(decks.folder / "isf.dat", ["vp", "vn"])
    vd = data["vp"] - data["vn"]
    middles = [start + ISF_PULSE / 2 for start in injections]
    samples = noise.isf_samples(data["time"], vd, middles, ISF_CHARGE, 1.0,
                                before=ISF_SLOT - 0.2 * NS, after=ISF_SLOT - 0.2 * NS,
                                gap=0.8 * NS)
    crossings = noise.rising_crossings(data["time"], vd)
    settled = crossings[(crossings > ISF_SETTLE - 6 * NS) & (crossings < ISF_SETTLE)]
    if len(settled) < 10:
        raise NoOscillation("isf: fewer than ten cycles before the first injection")
    freq = 1.0 / np.polyfit(np.arange(len(settled)), settled, 1)[0]
    return samples, freq


def fold_run(decks, isf_job):
    """Frequency deviation per volt of tail gate near 2f0, for each tone of FOLD_TONES."""
    spec = RANGES["high"]
    vdd = decks.corner.vdd
    _, freq = isf_job.result()
    tones = [2 * freq + offset for offset in FOLD_TONES]
    wave = " + ".join(f"{FOLD_VOLTS}*sin(2*pi*{tone:.9e}*(time-{FOLD_SETTLE:.6e}))"
                      for tone in tones)
    lines = decks.head("model tail noise near 2f0, high range")
    source = push_source("vtail")
    for line in decks.macro_lines(spec["centre_code"], True, vdd / 2):
        if line.split()[0] == source:
            nodes = line.split()[1:3]
            line = f"b{source} {' '.join(nodes)} v = (time > {FOLD_SETTLE:.6e}) * ({wave})"
        lines.append(line)
    lines.append(".ic v(xcore.gatep)=1.6 v(xcore.gaten)=0.8")
    body = [f"tran {STEP} {FOLD_STOP:.6e} 0 {STEP}", "let vp = v(tankp)", "let vn = v(tankn)",
            "wrdata fold.dat vp vn"]
    decks.run("fold", lines + decks.control(body))
    data = read_columns(decks.folder / "fold.dat", ["vp", "vn"])
    deviations = noise.tone_deviations(data["time"], data["vp"] - data["vn"],
                                       FOLD_SETTLE + FOLD_SKIP, tones, 2)
    return [deviation / FOLD_VOLTS for deviation in deviations]


# the model

def passive_jobs(decks, levels, pool):
    """The varactor, the bank bits and the fixed part, driven at two frequencies."""
    vvar, vbank = levels
    freqs = list(BLOCK_FREQS)
    return {"varactor": pool.submit(varactor_table, decks, freqs, vvar, "varactor"),
            "bits": pool.submit(bit_tables, decks, freqs, vbank, "bank"),
            "fixed": pool.submit(fixed_table, decks, freqs, "fixed")}


def pushed_passive_jobs(decks, levels, pool):
    """The varactor with vvar, and the bits with vbank, raised by PUSH_VOLTS.

    A bit's nodes follow vbank only while its bank input is high, so only that state is run.
    """
    vvar, vbank = levels
    freqs = list(BLOCK_FREQS)
    return {"vvar": pool.submit(varactor_table, decks, freqs, vvar + PUSH_VOLTS, "varactor_push"),
            "vbank": pool.submit(bit_tables, decks, freqs, vbank + PUSH_VOLTS, "bank_push",
                                 (1,))}


def passive_blocks(jobs):
    vtunes, varactor = jobs["varactor"].result()
    return {"vtunes": vtunes, "varactor": varactor, "bits": jobs["bits"].result(),
            "fixed": jobs["fixed"].result()}


def spread(table, freqs):
    """A passive block's table carried over to the core's drive frequencies.

    Capacitance and conductance each go straight through the two drive frequencies.
    """
    block = np.asarray(BLOCK_FREQS)
    omega = TWO_PI * block.reshape([1] * (table.ndim - 2) + [len(block), 1])
    capacitance = table.imag / omega
    conductance = table.real
    out = []
    for freq in freqs:
        share = (freq - block[0]) / (block[1] - block[0])
        cap = capacitance[..., 0, :] + share * (capacitance[..., 1, :] - capacitance[..., 0, :])
        cond = conductance[..., 0, :] + share * (conductance[..., 1, :] - conductance[..., 0, :])
        out.append(cond + 1j * TWO_PI * freq * cap)
    return np.stack(out, axis=-2)


def build_core(range_name, passive, active):
    freqs = np.array(RANGES[range_name]["freqs"])
    return Core(passive["coil"], freqs, np.array(AMPLITUDES), active,
                spread(passive["fixed"], freqs), passive["vtunes"],
                spread(passive["varactor"], freqs),
                {bit: spread(table, freqs) for bit, table in passive["bits"].items()})


def search_span(range_name):
    freqs = RANGES[range_name]["freqs"]
    return 0.8 * min(freqs), 1.2 * max(freqs)


def tuning_curves(core, range_name, vdd):
    vtunes = np.linspace(0.0, vdd, CURVE_POINTS)
    curves = {}
    for code in CODES:
        curves[code] = [balance(core, code, v, search_span(range_name), AMPLITUDE_SEARCH)
                        for v in vtunes]
    return vtunes, curves


def least_overlap(curves):
    """Least overlap of adjacent codes' fine-tuning spans, as a share of the smaller span."""
    worst = None
    for code in list(curves)[:-1]:
        low_span = (curves[code][0].freq, curves[code][-1].freq)
        high_span = (curves[code + 1][0].freq, curves[code + 1][-1].freq)
        overlap = low_span[1] - high_span[0]
        span = min(low_span[1] - low_span[0], high_span[1] - high_span[0])
        share = 100.0 * overlap / span
        if worst is None or share < worst[0]:
            worst = (share, code)
    return worst


def in_band_points(core, curves, vtunes, band, search):
    points = []
    for code, curve in curves.items():
        freqs = np.array([point.freq for point in curve])
        if freqs[-1] < band[0] or freqs[0] > band[1]:
            continue
        for target in band:
            if freqs[0] <= target <= freqs[-1]:
                vtune = float(np.interp(target, freqs, vtunes))
                points.append((code, vtune, balance(core, code, vtune, search,
                                                    AMPLITUDE_SEARCH)))
        for vtune, point in zip(vtunes, curve):
            if band[0] <= point.freq <= band[1]:
                points.append((code, vtune, point))
    return points


def tuning_gain(core, code, vtune, vdd, search):
    step = 0.02 * vdd
    low = max(vtune - step, 0.0)
    high = min(vtune + step, vdd)
    f_low = balance(core, code, low, search, AMPLITUDE_SEARCH).freq
    f_high = balance(core, code, high, search, AMPLITUDE_SEARCH).freq
    return (f_high - f_low) / (high - low)


def pushed_cores(core, pushed_active, pushed_passive):
    """The high-range core with each bias node raised by PUSH_VOLTS.

    A node of the active part changes its admittance by what the push cases measured at the
    centre frequency and each drive amplitude, taken as the same at every frequency. vvar and
    vbank change the varactor's and the bits' own tables.
    """
    cores = {}
    for node, pushed in pushed_active.items():
        if node != "nominal":
            cores[node] = replace(core, active=core.active + (pushed - pushed_active["nominal"]))
    if pushed_passive is None:
        return cores
    freqs = core.freqs
    cores["vvar"] = replace(core, varactor=spread(pushed_passive["vvar"][1], freqs))
    cores["vbank"] = replace(core, bits={
        bit: np.stack([table[0], spread(pushed_passive["vbank"][bit], freqs)[0]])
        for bit, table in core.bits.items()})
    return cores


def pushing_gains(cores, code, vtune, oscillation, search):
    """df/dV of each pushed core, with its amplitude free to follow."""
    return {node: (balance(pushed, code, vtune, search, AMPLITUDE_SEARCH).freq
                   - oscillation.freq) / PUSH_VOLTS
            for node, pushed in cores.items()}


def psd_at(freqs, density, at):
    return psd_of(freqs, np.asarray(density) ** 2, at)


def psd_of(freqs, psd, at):
    return np.exp(np.interp(np.log(at), np.log(freqs), np.log(psd)))


def main():
    try:
        corner = Corner.from_environment()
        decks = Decks(corner)
    except ModelInputError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        return evaluate(corner, decks)
    except (ModelInputError, NoOscillation, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


def evaluate(corner, decks):
    vdd = corner.vdd
    results = {"corner": corner.name, "vdd": vdd, "temp": corner.temp, "ranges": {}}
    # signoff runs the corners side by side, so each corner runs one ngspice at a time
    with ThreadPoolExecutor(max_workers=1) as pool:
        levels = operating_levels(decks, "high")
        # the parts of the balance go first, so that the balance and the tuning curves are
        # worked out while the ISF and the references run, and the pushing runs queue behind them
        halves = []
        actives = {name: pool.submit(active_table, decks, name, RANGES[name]["freqs"],
                                     halves=halves)
                   for name in RANGES}
        passive_started = passive_jobs(decks, levels, pool)
        isf_job = pool.submit(isf_run, decks)
        references = {}
        for name in RANGES:
            references[(name, 0)] = pool.submit(reference_run, decks, name, 0, 0.0,
                                                f"reference_{name}_0")
            references[(name, 15)] = pool.submit(reference_run, decks, name, 15, vdd,
                                                 f"reference_{name}_15")
        passive = passive_blocks(passive_started)
        passive["coil"] = read_coil(decks.macro.coil_files[0], "coil_tank")
        cores = {name: build_core(name, passive, actives[name].result()[0])
                 for name in RANGES}
        pushed_passive_started = pushed_passive_jobs(decks, levels, pool)
        noise_jobs = {"devices": pool.submit(noise_run, decks, "v(tankp,tankn)",
                                             "noise_devices", True),
                      "vtune": pool.submit(noise_run, decks, "v(vtune)", "noise_vtune", False)}
        for pin in (*PUSH_PINS, RF_TAP):
            noise_jobs[pin] = pool.submit(noise_run, decks, f"v({push_node(pin)})",
                                          f"noise_{pin}", False)
        # ngspice's noise analysis needs an input source even where nothing is referred to it
        device_jobs = {name: pool.submit(device_noise_run, decks, output,
                                         push_source(pin or "vtail"), f"noise_{name}_devices")
                       for name, (output, pin, _) in OWN_NOISE.items()}

        # phase noise, high range: the pushing runs are queued as soon as the centre is known
        core = cores["high"]
        spec = RANGES["high"]
        search = search_span("high")
        centre_vtune = vdd / 2
        centre = balance(core, spec["centre_code"], centre_vtune, search, AMPLITUDE_SEARCH)
        pushes = {"nominal": [], "vdd": [f"alter vdd dc = {vdd + PUSH_VOLTS}"]}
        pushes.update({pin: [f"alter {push_source(pin)} dc = {PUSH_VOLTS}"]
                       for pin in ACTIVE_PUSHES})
        push_cases = [(f"{node}_{j}", centre.freq, amplitude, alters)
                      for node, alters in pushes.items()
                      for j, amplitude in enumerate(AMPLITUDES)]
        push_job = pool.submit(active_table, decks, "high", [], push_cases, "push")
        fold_job = pool.submit(fold_run, decks, isf_job)

        figures = {}
        points_by_range = {}
        worst_overlap = None
        errors = []
        for name, range_core in cores.items():
            vtunes, curves = tuning_curves(range_core, name, vdd)
            points_by_range[name] = (vtunes, curves)
            overlap = least_overlap(curves)
            if worst_overlap is None or overlap[0] < worst_overlap[0]:
                worst_overlap = (overlap[0], name, overlap[1])
            entry = {"vtune": vtunes.tolist(),
                     "freq_ghz": {code: [p.freq / 1e9 for p in curve]
                                  for code, curve in curves.items()},
                     "amplitude_v": {code: [p.amplitude for p in curve]
                                     for code, curve in curves.items()},
                     "least_overlap_pct": overlap[0], "least_overlap_code": overlap[1],
                     "transistor_ghz": {}}
            for code, index in ((0, 0), (15, -1)):
                measured = references[(name, code)].result()
                model_freq = curves[code][index].freq
                error = 100.0 * (model_freq - measured) / measured
                errors.append(abs(error))
                entry["transistor_ghz"][code] = measured / 1e9
                figures[f"f_{name}_code{code}_model_ghz"] = model_freq / 1e9
                figures[f"f_{name}_code{code}_transistor_ghz"] = measured / 1e9
                figures[f"error_{name}_code{code}_pct"] = error
            results["ranges"][name] = entry

        q_centre = centre.capacitance * centre.amplitude
        isf, _ = isf_job.result()
        samples = [noise.IsfSample(sample.phase, sample.gamma * q_centre) for sample in isf]
        gamma_rms, gamma_dc = noise.isf_rms_dc(samples)
        _, pushed_cases = push_job.result()
        pushed = {node: np.array([pushed_cases[f"{node}_{j}"] for j in range(len(AMPLITUDES))])
                  for node in pushes}
        pushed_passive = {node: job.result() for node, job in pushed_passive_started.items()}
        noises = {key: job.result() for key, job in noise_jobs.items()}
        own = {name: own_psd(decks, name, job.result()) for name, job in device_jobs.items()}
        fold_gains = fold_job.result()

    vtunes, curves = points_by_range["high"]
    points = in_band_points(core, curves, vtunes, spec["band"], search)
    if not points:
        raise NoOscillation("no code of the high range reaches the band")
    cores_pushed = pushed_cores(core, pushed, pushed_passive)

    device_freqs, _, device_inoise = noises["devices"]
    kelvin = noise.kelvin(corner.temp)
    fold_gain = float(np.sqrt(np.mean(np.square(fold_gains))))

    def node_psd(node, offsets):
        node_freqs, node_onoise, _ = noises[node]
        return psd_at(node_freqs, node_onoise, offsets)

    def own_at(name, offsets):
        freqs, psd = own[name]
        return psd_of(freqs, psd, offsets)

    def model_gains(code, vtune, point):
        gains = pushing_gains(cores_pushed, code, vtune, point, search)
        gains["vtune"] = tuning_gain(core, code, vtune, vdd, search)
        return gains

    def terms_at(point, gains, offsets):
        q_max = point.capacitance * point.amplitude
        coil_psd = 4 * noise.BOLTZMANN * kelvin * point.tank_conductance
        device_white = psd_at(device_freqs, device_inoise, point.freq)
        terms = {
            "tank_coil": noise.white_phase_noise_dbc(gamma_rms, coil_psd, q_max, offsets),
            "core_devices": noise.white_phase_noise_dbc(gamma_rms, device_white, q_max, offsets),
        }
        for node in (*PUSH_PINS, RF_TAP, "vtune"):
            terms[f"push_{node}"] = noise.pushing_phase_noise_dbc(gains[node],
                                                                  node_psd(node, offsets),
                                                                  offsets)
        # each sink and each varactor half moves the frequency by half the push of both; the
        # pair's noise is referred to vgate through the tail node, which sees its common mode
        terms["tail_own"] = noise.pushing_phase_noise_dbc(gains["vtail"],
                                                          own_at("tail", offsets), offsets)
        terms["pair_own"] = noise.pushing_phase_noise_dbc(gains["vgate"],
                                                          own_at("pair", offsets), offsets)
        terms["sinks_own"] = noise.pushing_phase_noise_dbc(
            gains["vsink"] / 2, own_at("sinkp", offsets) + own_at("sinkn", offsets), offsets)
        terms["varactor_gates"] = noise.pushing_phase_noise_dbc(
            gains["vvar"] / 2, own_at("varp", offsets) + own_at("varn", offsets), offsets)
        near_2f0 = own_at("tail", 2 * point.freq) + node_psd("vtail", 2 * point.freq)
        terms["tail_2f0"] = noise.folded_phase_noise_dbc(fold_gain, near_2f0, offsets)
        terms["total"] = noise.add_dbc(*terms.values())
        return terms

    # the worst in-band point by the model's own pushing, then the transistors' there
    worst = None
    for code, vtune, point in points:
        gains = model_gains(code, vtune, point)
        level = terms_at(point, gains, np.array([OFFSET]))["total"][0]
        if worst is None or level > worst[0]:
            worst = (level, code, vtune, point, gains)
    _, code, vtune, point, gains_model = worst
    gains = transistor_gains(decks, code, vtune)
    terms = terms_at(point, gains, np.array([OFFSET]))
    level = float(terms["total"][0])
    plot_terms = terms_at(point, gains, PLOT_OFFSETS)

    figures.update({
        "overlap_pct": worst_overlap[0],
        "pn_high_dbc": level,
        "freq_error_pct": max(errors),
        "overlap_range_is_high": 1.0 if worst_overlap[1] == "high" else 0.0,
        "overlap_code": worst_overlap[2],
        "pn_code": code,
        "pn_vtune_v": vtune,
        "pn_freq_ghz": point.freq / 1e9,
        "pn_amplitude_v": point.amplitude,
        "pn_tank_pf": point.capacitance * 1e12,
        "pn_tank_q": TWO_PI * point.freq * point.capacitance / point.tank_conductance,
        "isf_rms": gamma_rms,
        "df_unsteady_pct": 100.0 * max(halves),
        "isf_dc": gamma_dc,
        "k_2f0_mhz_per_v": fold_gain / MHZ,
        "k_vdd_model_mhz_per_v": gains_model["vdd"] / MHZ,
        "pn_vdd_per_nv_dbc": float(noise.pushing_phase_noise_dbc(gains_model["vdd"], 1e-18,
                                                                 OFFSET)),
    })
    for node, gain in gains.items():
        figures[f"k_{node}_mhz_per_v"] = gain / MHZ
        figures[f"k_{node}_model_mhz_per_v"] = gains_model[node] / MHZ
    for node in (*PUSH_PINS, RF_TAP, "vtune"):
        figures[f"noise_{node}_nv"] = float(np.sqrt(node_psd(node, OFFSET))) * 1e9
    for name in OWN_NOISE:
        figures[f"noise_{name}_own_nv"] = float(np.sqrt(own_at(name, OFFSET))) * 1e9
    for name, values in terms.items():
        if name != "total":
            figures[f"pn_{name}_dbc"] = float(values[0])

    results.update({
        "figures": figures,
        "phase_noise": {"offsets_hz": PLOT_OFFSETS.tolist(),
                        "terms_dbc": {name: np.asarray(values).tolist()
                                      for name, values in plot_terms.items()},
                        "code": code, "vtune": vtune},
        "isf": [[sample.phase, sample.gamma] for sample in samples],
    })
    (corner.directory / "model.json").write_text(json.dumps(results, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
