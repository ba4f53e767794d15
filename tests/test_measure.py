import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

NS = 1e-9
VDD = 1.8
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"


# synthetic records

def time_grid(stop, seed=1, shortest=1e-12, longest=3e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / (shortest + longest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def phase(time, freq):
    freq = np.broadcast_to(freq, time.shape)
    return 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(time)))) + 0.3


def enable_ramp(time, rise, fall=np.inf):
    rising = np.clip((time - (rise - 0.05 * NS)) / (0.1 * NS), 0, 1)
    falling = np.clip(((fall + 0.05 * NS) - time) / (0.1 * NS), 0, 1)
    return VDD * np.minimum(rising, falling)


# The followers pass 0.75 of the tank. Gate gains are the branch's own at the band
# extremes (1.7 at 4.2 GHz, 1.3 at 5.6 GHz), the wrong root's (-2.1 near 2.6 GHz),
# the low-range short's (0.1) and a floating gate node's (2.6).
FOLLOWER_GAIN = 0.75
HIGH_GAIN = 1.6
LOW_GAIN = 0.1


def record(time, vd, gain=HIGH_GAIN, **columns):
    tank = vd / FOLLOWER_GAIN
    gate = np.broadcast_to(gain, time.shape) * tank
    data = {"time": time, "outp": 0.9 + vd / 2, "outn": 0.9 - vd / 2,
            "tankp": VDD + tank / 2, "tankn": VDD - tank / 2,
            "rfgp": 1.2 + gate / 2, "rfgn": 1.2 - gate / 2}
    data.update({name: np.broadcast_to(value, time.shape).astype(float)
                 for name, value in columns.items()})
    return data


def bank_pins(code, vdd=VDD):
    return {name: vdd * (bit == "1") for name, bit in zip(measure.BANK_COLUMNS, code)}


def startup_record(tau, amplitude, isupply, freq=4.885e9, rise=5 * NS, stop=40 * NS, seed=1,
                   gain=HIGH_GAIN, range_level=VDD, code="1000", vtune=0.9):
    time = time_grid(stop, seed)
    envelope = amplitude * np.where(time > rise, 1 - np.exp(-(time - rise) / tau), 0.0)
    vd = envelope * np.sin(phase(time, freq))
    return record(time, vd, gain, en=enable_ramp(time, rise), range=range_level, vdd=VDD,
                  isupply=isupply, vtune=vtune, **bank_pins(code))


def reference_record(amplitude, isupply, freq=4.885e9, gain=HIGH_GAIN, range_level=VDD, vdd=VDD,
                     code="1000", vtune=0.9, stop=35 * NS, seed=3):
    time = time_grid(stop, seed)
    envelope = amplitude * (1 - 0.5 * np.exp(-time / (2 * NS)))
    vd = envelope * np.sin(phase(time, freq))
    return record(time, vd, gain, en=vdd, range=range_level, vdd=vdd, isupply=isupply,
                  vtune=vtune, **bank_pins(code, vdd))


def write_wrdata(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments=" ")
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def main_figures(capsys, *arguments):
    assert measure.main([str(argument) for argument in arguments]) == 0
    return figures_of(capsys.readouterr().out)


# frequency and swing

def test_sine_frequency_and_swing():
    time = time_grid(20 * NS)
    vd = 0.35 * np.sin(phase(time, 4.885e9))

    freq = measure.frequency(time, vd, 5 * NS, 15 * NS)
    assert freq == pytest.approx(4.885e9, rel=1e-4)
    assert measure.swing_mv(time, vd, 5 * NS, 15 * NS) == pytest.approx(350, rel=0.01)

    peak_times, peaks = measure.half_cycle_peaks(time, vd)
    assert len(peaks) == pytest.approx(2 * 4.885e9 * 20 * NS, abs=2)
    assert np.all(np.diff(peak_times) > 0)


def test_gate_relation_reads_gain_and_sign():
    time = time_grid(20 * NS)
    vd = 0.4 * np.sin(phase(time, 4.885e9))

    correlation, gain, ratio = measure.gate_relation(record(time, vd, 1.4), 5 * NS, 15 * NS)
    assert (correlation, gain, ratio) == (pytest.approx(1, abs=1e-6), pytest.approx(1.4, rel=1e-6),
                                          pytest.approx(1.4, rel=1e-6))

    correlation, gain, ratio = measure.gate_relation(record(time, vd, -2.1), 5 * NS, 15 * NS)
    assert (correlation, gain, ratio) == (pytest.approx(-1, abs=1e-6), pytest.approx(-2.1, rel=1e-6),
                                          pytest.approx(2.1, rel=1e-6))


def test_gate_relation_of_quadrature_gate():
    time = time_grid(20 * NS)
    data = record(time, 0.4 * np.sin(phase(time, 4.885e9)), 0.0)
    gate = 1.5 * (data["tankp"] - data["tankn"])
    data["rfgp"] = 1.2 + np.gradient(gate, time) / (2 * np.pi * 4.885e9) / 2
    data["rfgn"] = 1.2 - np.gradient(gate, time) / (2 * np.pi * 4.885e9) / 2

    correlation, gain, ratio = measure.gate_relation(data, 5 * NS, 15 * NS)
    assert abs(correlation) < 0.02
    assert ratio == pytest.approx(1.5, rel=0.01)
    assert not measure.read_mode(data, 5 * NS, 15 * NS).wanted("high")


# start-up and power

def test_startup_time_of_exponential_envelope():
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3),
                                     reference_record(0.4, 4e-3), "high")

    assert result["time_ns"] == pytest.approx(4 * np.log(10), abs=0.05)
    assert result["swing_mv"] == pytest.approx(400, rel=0.01)
    assert result["freq_ghz"] == pytest.approx(4.885, rel=1e-4)
    assert result["power_mw"] == pytest.approx(VDD * 4, rel=1e-6)


def test_startup_waits_until_a_later_dip_recovers():
    time = time_grid(40 * NS)
    envelope = 0.4 * np.clip((time - 5 * NS) / (10 * NS), 0, 1)
    envelope[(time > 25 * NS) & (time < 26 * NS)] *= 0.5
    vd = envelope * np.sin(phase(time, 4.885e9))
    data = record(time, vd, en=enable_ramp(time, 5 * NS), range=VDD, vdd=VDD, isupply=4e-3)

    result = measure.measure_startup(data, reference_record(0.4, 4e-3), "high")
    assert result["time_ns"] == pytest.approx(21, abs=0.15)


@pytest.mark.parametrize("freq, gain", [(4.2e9, 1.7), (5.6e9, 1.3)])
def test_startup_counts_wanted_high_mode_at_band_extremes(freq, gain):
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3, freq=freq, gain=gain),
                                     reference_record(0.4, 4e-3, freq=freq, gain=gain), "high")

    assert result["time_ns"] == pytest.approx(4 * np.log(10), abs=0.05)
    assert result["swing_mv"] == pytest.approx(400, rel=0.01)
    assert result["freq_ghz"] == pytest.approx(freq / 1e9, rel=1e-4)


@pytest.mark.parametrize("freq, gain", [(3.2e9, LOW_GAIN), (4.4e9, LOW_GAIN)])
def test_startup_counts_wanted_low_mode_at_band_extremes(freq, gain):
    data = startup_record(4 * NS, 0.4, 4e-3, freq=freq, gain=gain, range_level=0.0)
    reference = reference_record(0.4, 4e-3, freq=freq, gain=gain, range_level=0.0)
    result = measure.measure_startup(data, reference, "low")

    assert result["time_ns"] == pytest.approx(4 * np.log(10), abs=0.05)
    assert result["swing_mv"] == pytest.approx(400, rel=0.01)


def test_wrong_high_root_reads_as_no_startup():
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3, freq=2.6e9, gain=-2.1),
                                     reference_record(0.4, 4e-3, freq=2.6e9, gain=-2.1), "high")

    assert result["time_ns"] == 1000.0
    assert result["swing_mv"] == 0.0
    assert result["freq_ghz"] == pytest.approx(2.6, rel=1e-4)


def test_low_range_not_switched_reads_as_no_startup():
    data = startup_record(4 * NS, 0.4, 4e-3, freq=3.78e9, gain=2.6, range_level=0.0)
    reference = reference_record(0.4, 4e-3, freq=3.78e9, gain=2.6, range_level=0.0)
    result = measure.measure_startup(data, reference, "low")

    assert result["time_ns"] == 1000.0
    assert result["swing_mv"] == 0.0


def test_high_range_with_gate_shorted_reads_as_no_startup():
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3, gain=LOW_GAIN),
                                     reference_record(0.4, 4e-3, gain=LOW_GAIN), "high")

    assert result["time_ns"] == 1000.0
    assert result["swing_mv"] == 0.0


def test_tank_noise_is_not_oscillation():
    result = measure.measure_startup(startup_record(4 * NS, 0.01, 4e-3),
                                     reference_record(0.01, 4e-3), "high")

    assert result["time_ns"] == 1000.0
    assert result["swing_mv"] == 0.0


def test_startup_mode_must_hold_after_settling():
    data = startup_record(4 * NS, 0.4, 4e-3, stop=60 * NS)
    flipped = (data["time"] > 25 * NS) & (data["time"] < 37 * NS)
    data["rfgp"][flipped], data["rfgn"][flipped] = data["rfgn"][flipped], data["rfgp"][flipped]

    assert measure.measure_startup(data, reference_record(0.4, 4e-3), "high")["time_ns"] == 1000.0


def test_startup_range_pin_must_match():
    with pytest.raises(measure.MeasureError, match="range pin selects the high range"):
        measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3), reference_record(0.4, 4e-3), "low")


def test_power_is_time_weighted():
    sparse = np.arange(0, 15 * NS, 0.1 * NS)
    dense = np.arange(15 * NS, 20 * NS + 0.5e-12, 1e-12)
    time = np.concatenate((sparse, dense))
    isupply = np.where(time < 15 * NS, 5e-3, 3e-3)
    data = record(time, np.zeros_like(time), vdd=VDD, isupply=isupply)

    assert measure.power_mw(data) == pytest.approx(VDD * 4, rel=0.01)


def startup_pair(tmp_path):
    slow = write_wrdata(tmp_path / "slow.txt",
                        startup_record(5 * NS, 0.4, 4e-3, freq=4.885e9, stop=60 * NS, code="1000"))
    small = write_wrdata(tmp_path / "small.txt",
                         startup_record(2 * NS, 0.3, 3e-3, freq=5.1e9, seed=2, code="0111"))
    slow_reference = write_wrdata(tmp_path / "slow_reference.txt",
                                  reference_record(0.4, 4e-3, freq=4.885e9, code="1000"))
    small_reference = write_wrdata(tmp_path / "small_reference.txt",
                                   reference_record(0.3, 3e-3, freq=5.1e9, code="0111", seed=4))
    return slow, small, slow_reference, small_reference


def test_startup_cli_takes_worst_in_either_order(tmp_path, capsys):
    slow, small, slow_reference, small_reference = startup_pair(tmp_path)
    references = ["--reference", slow_reference, small_reference]
    swapped = ["--reference", small_reference, slow_reference]

    forward = main_figures(capsys, "startup", "--range", "high", slow, small, *references)
    reverse = main_figures(capsys, "startup", "--range", "high", small, slow, *references)
    assert main_figures(capsys, "startup", "--range", "high", slow, small, *swapped) == forward
    assert main_figures(capsys, "startup", "--range", "high", small, slow, *swapped) == reverse

    for figures in (forward, reverse):
        assert figures["time_ns"] == pytest.approx(5 * np.log(10), abs=0.05)
        assert figures["swing_mv"] == pytest.approx(300, rel=0.01)
        assert figures["power_mw"] == pytest.approx(VDD * 4, rel=1e-4)
    assert forward["freq_ghz"] == pytest.approx(4.885, rel=1e-4)
    assert reverse["freq_ghz"] == pytest.approx(5.1, rel=1e-4)
    assert forward["freq_ghz_2"] == reverse["freq_ghz_1"]


def test_settling_time_counts_to_the_given_swing():
    data = startup_record(4 * NS, 0.4, 4e-3)
    origin, stop = measure.enable_rise(data), data["time"][-1]

    # at 90% of its own end the envelope is only at 85% of a reference of 400 / (0.85 / 0.9) mV
    assert measure.settling_time_ns(data, origin, stop, "high", 400) == pytest.approx(
        4 * np.log(10), abs=0.05)
    assert measure.settling_time_ns(data, origin, stop, "high", 400 * 0.9 / 0.85) == pytest.approx(
        4 * np.log(1 / (1 - 0.9 * 0.9 / 0.85)), abs=0.05)
    assert measure.settling_time_ns(data, origin, stop, "high", 400 / 0.9) == 1000.0
    assert measure.settling_time_ns(data, origin, stop, "high", 0.0) == 1000.0


def test_startup_under_its_reference_fails():
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3),
                                     reference_record(0.4 * 0.9 / 0.85, 4e-3), "high")
    assert result["time_ns"] == measure.NO_STARTUP_NS
    assert re.search(r"swing of 399\.\d mV .* reference's 423\.\d mV", result["unsettled"])


def test_startup_creep_is_timed_to_the_reference():
    time = time_grid(50 * NS)
    after = np.maximum(time - 5 * NS, 0.0)
    envelope = (0.34 * (1 - np.exp(-after / NS))
                + 0.054 * np.clip((after - 10 * NS) / (15 * NS), 0, 1))
    vd = envelope * np.sin(phase(time, 4.885e9))
    data = record(time, vd, en=enable_ramp(time, 5 * NS), range=VDD, vdd=VDD, isupply=4e-3)

    # the record ends 1.5% under the reference, whose 90% the creep passes 1.5 ns later
    result = measure.measure_startup(data, reference_record(0.4, 4e-3), "high")
    assert result["time_ns"] == pytest.approx(10 + 15 * 0.02 / 0.054, abs=0.1)
    assert result["swing_mv"] == pytest.approx(400, rel=0.005)


@pytest.mark.parametrize("fraction", [0.97, 1.03])
def test_startup_three_percent_from_its_reference_fails(fraction):
    result = measure.measure_startup(startup_record(4 * NS, 0.4 * fraction, 4e-3),
                                     reference_record(0.4, 4e-3), "high")
    assert result["time_ns"] == measure.NO_STARTUP_NS
    assert "more than 2% from the reference" in result["unsettled"]


def test_startup_one_percent_under_its_reference_passes():
    result = measure.measure_startup(startup_record(4 * NS, 0.396, 4e-3),
                                     reference_record(0.4, 4e-3), "high")

    assert result["time_ns"] == pytest.approx(4 * np.log(11), abs=0.05)
    assert result["swing_mv"] == pytest.approx(400, rel=0.005)


def test_startup_power_comes_from_the_reference():
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 9e-3),
                                     reference_record(0.4, 4e-3), "high")

    assert result["power_mw"] == pytest.approx(VDD * 4, rel=1e-6)


def test_startup_reference_matching():
    references = [measure.settled_reference(reference_record(0.4, 4e-3, vtune=vtune, code=code), name)
                  for name, code, vtune in (("a", "1000", 0.9), ("b", "1000", 0.93), ("c", "0100", 0.9))]

    def matched(**settings):
        return measure.matching_reference(startup_record(4 * NS, 0.4, 4e-3, **settings), references).path

    assert matched(vtune=0.905) == "a"
    assert matched(vtune=0.925) == "b"
    assert matched(code="0100", vtune=0.89) == "c"
    with pytest.raises(measure.MeasureError, match="2 reference records at .*: a, b"):
        matched(vtune=0.915)
    with pytest.raises(measure.MeasureError, match="no reference record at bank code 0010"):
        matched(code="0010")
    with pytest.raises(measure.MeasureError, match="no reference record at bank code 1000, low range"):
        matched(range_level=0.0)
    unmarked = reference_record(0.4, 4e-3)
    del unmarked["vtune"]
    with pytest.raises(measure.MeasureError, match="missing column.*vtune"):
        measure.settled_reference(unmarked, "d")


def test_startup_cli_needs_a_matching_reference(tmp_path, capsys):
    slow, small, slow_reference, _ = startup_pair(tmp_path)

    result = run_cli("startup", "--range", "high", slow)
    assert result.returncode != 0
    assert "--reference" in result.stderr and result.stdout == ""

    assert measure.main(["startup", "--range", "high", str(slow), str(small),
                         "--reference", str(slow_reference)]) != 0
    captured = capsys.readouterr()
    assert "small.txt: no reference record at bank code 0111" in captured.err
    assert " = " not in captured.out

    assert measure.main(["startup", "--range", "high", str(slow),
                         "--reference", str(slow_reference), str(slow_reference)]) != 0
    assert "2 reference records" in capsys.readouterr().err


# band-edge runs

def edge_record(envelope, freq=4.885e9, stop=30 * NS, gain=HIGH_GAIN, range_level=VDD):
    time = time_grid(stop)
    vd = envelope(time) * np.sin(phase(time, freq))
    return record(time, vd, gain, range=range_level, vdd=VDD)


def constant(amplitude):
    return lambda time: np.full_like(time, amplitude)


def settling(final, start, tau):
    return lambda time: final + (start - final) * np.exp(-time / tau)


def test_envelope_limit_extrapolates_geometric_levels():
    assert measure.envelope_limit([800, 650, 575]) == pytest.approx(500)
    assert measure.envelope_limit([200, 350, 425]) == pytest.approx(500)
    assert measure.envelope_limit([400, 300, 225]) == pytest.approx(0, abs=1e-9)
    assert measure.envelope_limit([500, 501, 502]) == 502


def test_envelope_limit_of_turning_and_unslowed_envelopes():
    assert measure.envelope_limit([500, 450, 480]) == 450
    assert measure.envelope_limit([450, 520, 480]) == 480
    assert measure.envelope_limit([600, 500, 400]) == 0.0
    assert measure.envelope_limit([200, 300, 400]) == 400


def test_kicked_ring_fails_steadiness():
    ring = edge_record(settling(0.0, 0.8, 60 * NS))
    result = measure.steady_oscillation(ring, "high")

    assert not result["steady"]
    assert result["in_mode"]
    assert result["steady_swing_mv"] == pytest.approx(800 * np.exp(-27.5 / 60), rel=0.01)
    assert abs(result["limit_mv"]) < 20


@pytest.mark.parametrize("envelope, final", [(settling(0.4, 0.9, 4 * NS), 400),
                                             (settling(0.4, 0.05, 3 * NS), 400),
                                             (constant(0.4), 400)])
def test_limit_cycle_passes_steadiness(envelope, final):
    result = measure.steady_oscillation(edge_record(envelope), "high")

    assert result["steady"]
    assert result["limit_mv"] == pytest.approx(final, rel=0.01)


def test_small_limit_cycle_fails_steadiness():
    result = measure.steady_oscillation(edge_record(constant(0.15)), "high")

    assert not result["steady"]
    assert result["limit_mv"] == pytest.approx(150, rel=0.01)


def test_edges_cli_reports_ringdown_as_not_oscillating(tmp_path, capsys):
    steady_low = write_wrdata(tmp_path / "low.txt", edge_record(constant(0.4), freq=4.75e9))
    steady_high = write_wrdata(tmp_path / "high.txt", edge_record(constant(0.35), freq=5.02e9))
    ringdown = write_wrdata(tmp_path / "ring.txt", edge_record(settling(0.0, 0.8, 60 * NS)))

    figures = main_figures(capsys, "edges", "--range", "high", steady_low, steady_high)
    assert figures["fmin_ghz"] == pytest.approx(4.75, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(5.02, rel=1e-4)
    assert figures["swing_min_mv"] == pytest.approx(400, rel=0.01)
    assert figures["swing_max_mv"] == pytest.approx(350, rel=0.01)

    figures = main_figures(capsys, "edges", "--range", "high", steady_high, steady_low)
    assert figures["fmin_ghz"] == pytest.approx(5.02, rel=1e-4)
    assert figures["swing_min_mv"] == pytest.approx(350, rel=0.01)

    assert measure.main(["edges", "--range", "high", str(ringdown), str(ringdown)]) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert figures["fmin_ghz"] == 99
    assert figures["fmax_ghz"] == 0
    assert "note: fmin not steady (swing" in output
    assert "note: fmax not steady (swing" in output


def test_edges_cli_rejects_wrong_mode(tmp_path, capsys):
    steady = write_wrdata(tmp_path / "steady.txt", edge_record(constant(0.4), freq=5.6e9, gain=1.3))
    wrong = write_wrdata(tmp_path / "wrong.txt", edge_record(constant(0.6), freq=2.6e9, gain=-2.1))

    assert measure.main(["edges", "--range", "high", str(wrong), str(steady)]) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert figures["fmin_ghz"] == 99
    assert figures["fmax_ghz"] == pytest.approx(5.6, rel=1e-4)
    assert figures["swing_min_mv"] == 0
    assert "note: fmin not in the high range's wanted mode" in output
    assert "fmax" not in output.split("note:", 1)[1]


def test_edges_low_range_not_switched(tmp_path, capsys):
    switched = write_wrdata(tmp_path / "switched.txt",
                            edge_record(constant(0.4), freq=3.2e9, gain=LOW_GAIN, range_level=0.0))
    floating = write_wrdata(tmp_path / "floating.txt",
                            edge_record(constant(0.4), freq=4.4e9, gain=2.6, range_level=0.0))

    figures = main_figures(capsys, "edges", "--range", "low", switched, floating)
    assert figures["fmin_ghz"] == pytest.approx(3.2, rel=1e-4)
    assert figures["fmax_ghz"] == 0


# function runs

def function_record(frequencies, amplitudes, gains=(HIGH_GAIN, LOW_GAIN, HIGH_GAIN), stop=115 * NS):
    bounds = [5 * NS, 30 * NS, 55 * NS, 80 * NS]
    time = time_grid(stop)
    freq = np.full_like(time, frequencies[0])
    envelope = np.zeros_like(time)
    gain = np.full_like(time, gains[0])
    for number, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = (time >= start) & (time < end)
        freq[inside] = frequencies[number]
        envelope[inside] = amplitudes[number]
        gain[inside] = gains[number]
    vd = envelope * np.sin(phase(time, freq))
    range_level = VDD * ((time < 30 * NS) | (time >= 55 * NS))
    isupply = np.where((time > 5 * NS) & (time < 80 * NS), 4e-3, 2e-6)
    return record(time, vd, gain, en=enable_ramp(time, 5 * NS, 80 * NS), range=range_level,
                  vdd=VDD, isupply=isupply)


def test_function_band_margin_and_figures():
    data = function_record([4.885e9, 3.78e9, 4.95e9], [0.30, 0.25, 0.35])
    figures, frequencies, segments = measure.measure_function(data)

    assert [segment.range_name for segment in segments] == ["high", "low", "high"]
    assert np.array(frequencies) == pytest.approx([4.885e9, 3.78e9, 4.95e9], rel=1e-4)
    assert figures["band_margin_mhz"] == pytest.approx(20, abs=1)
    assert figures["swing_mv"] == pytest.approx(250, rel=0.01)
    assert figures["off_ua"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("gains, swing", [((HIGH_GAIN, 2.6, HIGH_GAIN), 0.0),
                                          ((-2.1, LOW_GAIN, HIGH_GAIN), 0.0),
                                          ((HIGH_GAIN, LOW_GAIN, LOW_GAIN), 0.0)])
def test_function_swing_needs_each_range_in_its_wanted_mode(gains, swing):
    data = function_record([4.885e9, 3.78e9, 4.95e9], [0.30, 0.25, 0.35], gains)
    figures, _, _ = measure.measure_function(data)

    assert figures["swing_mv"] == swing


def test_function_margin_goes_negative_outside_band():
    data = function_record([4.885e9, 3.85e9, 4.95e9], [0.30, 0.25, 0.35])
    figures, _, _ = measure.measure_function(data)

    assert figures["band_margin_mhz"] == pytest.approx(-30, abs=1)


def test_function_cli(tmp_path, capsys):
    path = write_wrdata(tmp_path / "function.txt",
                        function_record([4.885e9, 3.78e9, 4.95e9], [0.30, 0.25, 0.35]))
    figures = main_figures(capsys, "function", path)

    assert figures["band_margin_mhz"] == pytest.approx(20, abs=1)
    assert figures["segment_2_ghz"] == pytest.approx(3.78, rel=1e-4)


def test_function_needs_settled_off_current():
    data = function_record([4.885e9, 3.78e9, 4.95e9], [0.30, 0.25, 0.35], stop=95 * NS)
    with pytest.raises(measure.MeasureError, match="after en fell"):
        measure.measure_function(data)


# power-up and enable pulse

def powerup_record(before=0.4, after=0.4, final_vdd=VDD, gains=(HIGH_GAIN, HIGH_GAIN),
                   freq=4.885e9, stop=200 * NS):
    time = time_grid(stop)
    vdd = final_vdd * np.clip((time - 5 * NS) / (100 * NS), 0, 1)
    en = vdd * (1 - np.clip((time - 149.95 * NS) / (0.1 * NS), 0, 1)
                + np.clip((time - 169.95 * NS) / (0.1 * NS), 0, 1))
    good = 5 * NS + 100 * NS * min(1.62 / final_vdd, 0.99)

    envelope = np.where(time > good, before * (1 - np.exp(-(time - good) / (4 * NS))), 0.0)
    envelope = np.where(time > 150.5 * NS, before * np.exp(-(time - 150.5 * NS) / NS), envelope)
    envelope = np.where(time > 170 * NS, after * (1 - np.exp(-(time - 170 * NS) / (3 * NS))), envelope)
    gain = np.where(time < 160 * NS, gains[0], gains[1])
    vd = envelope * np.sin(phase(time, freq))
    return record(time, vd, gain, en=en, range=vdd, vdd=vdd, isupply=4e-3)


# Both settled windows stay within 1% of the 400 mV reference, so each time is read
# against the reference's 360 mV and a window at 396 mV takes ln(11) time constants.
@pytest.mark.parametrize("before, after, powerup, pulse", [
    (0.4, 0.396, 4 * np.log(10), 3 * np.log(11)),
    (0.396, 0.4, 4 * np.log(11), 3 * np.log(10))])
def test_powerup_and_pulse_times(before, after, powerup, pulse):
    figures, range_name, _ = measure.measure_powerup(powerup_record(before, after),
                                                  reference_record(0.4, 4e-3))

    assert range_name == "high"
    assert figures["powerup_ns"] == pytest.approx(powerup, abs=0.05)
    assert figures["pulse_ns"] == pytest.approx(pulse, abs=0.05)
    assert figures["swing_mv"] == pytest.approx(396, rel=0.005)


def test_powerup_at_the_lowest_supply():
    figures, _, _ = measure.measure_powerup(powerup_record(final_vdd=1.62),
                                         reference_record(0.4, 4e-3, vdd=1.62, range_level=1.62))

    assert figures["powerup_ns"] == pytest.approx(4 * np.log(10), abs=0.05)


def test_powerup_low_range():
    data = powerup_record(gains=(LOW_GAIN, LOW_GAIN), freq=3.78e9)
    data["range"] = np.zeros_like(data["time"])
    reference = reference_record(0.4, 4e-3, freq=3.78e9, gain=LOW_GAIN, range_level=0.0)
    figures, range_name, _ = measure.measure_powerup(data, reference)

    assert range_name == "low"
    assert figures["powerup_ns"] == pytest.approx(4 * np.log(10), abs=0.05)


def test_powerup_in_wrong_mode():
    figures, _, _ = measure.measure_powerup(powerup_record(gains=(-2.1, -2.1), freq=2.6e9),
                                         reference_record(0.4, 4e-3, freq=2.6e9, gain=-2.1))

    assert figures == {"powerup_ns": 1000.0, "pulse_ns": 1000.0, "swing_mv": 0.0}


def test_pulse_restarts_in_wrong_mode():
    figures, _, _ = measure.measure_powerup(powerup_record(gains=(HIGH_GAIN, -2.1)),
                                         reference_record(0.4, 4e-3))

    assert figures["powerup_ns"] == pytest.approx(4 * np.log(10), abs=0.05)
    assert figures["pulse_ns"] == 1000.0
    assert figures["swing_mv"] == 0.0


def test_powerup_times_to_the_reference_swing():
    figures, _, _ = measure.measure_powerup(powerup_record(0.396, 0.396), reference_record(0.4, 4e-3))
    assert figures["powerup_ns"] == pytest.approx(4 * np.log(11), abs=0.05)
    assert figures["pulse_ns"] == pytest.approx(3 * np.log(11), abs=0.05)

    figures, _, _ = measure.measure_powerup(powerup_record(), reference_record(0.4, 4e-3, gain=-2.1))
    assert figures["powerup_ns"] == 1000.0
    assert figures["pulse_ns"] == 1000.0


@pytest.mark.parametrize("before, after, window", [(0.388, 0.4, "from 140 to 150 ns"),
                                                   (0.4, 0.388, "from 190 to 200 ns"),
                                                   (0.412, 0.4, "from 140 to 150 ns")])
def test_powerup_window_three_percent_from_its_reference_fails(before, after, window):
    figures, _, notes = measure.measure_powerup(powerup_record(before, after),
                                                reference_record(0.4, 4e-3))
    figure = "powerup_ns" if window == "from 140 to 150 ns" else "pulse_ns"
    assert figures[figure] == measure.NO_STARTUP_NS
    assert any(note.startswith(figure) and f"{window} is more than 2% from the reference" in note
               for note in notes)


def test_powerup_cli(tmp_path, capsys):
    path = write_wrdata(tmp_path / "powerup.txt", powerup_record())
    reference = write_wrdata(tmp_path / "reference.txt", reference_record(0.4, 4e-3))
    figures = main_figures(capsys, "powerup", path, "--reference", reference)

    assert figures["powerup_ns"] == pytest.approx(4 * np.log(10), abs=0.05)
    assert figures["pulse_ns"] == pytest.approx(3 * np.log(10), abs=0.05)
    assert figures["swing_mv"] == pytest.approx(400, rel=0.005)

    result = run_cli("powerup", path)
    assert result.returncode != 0
    assert "--reference" in result.stderr and result.stdout == ""

    short = write_wrdata(tmp_path / "short.txt", reference_record(0.388, 4e-3))
    figures = main_figures(capsys, "powerup", path, "--reference", short)
    assert figures["powerup_ns"] == 1000.0 and figures["pulse_ns"] == 1000.0


def test_powerup_errors():
    reference = reference_record(0.4, 4e-3)
    data = powerup_record()
    data["en"] = data["vdd"].copy()
    with pytest.raises(measure.MeasureError, match="en never falls"):
        measure.measure_powerup(data, reference)

    data = powerup_record()
    data["en"] = np.where(data["time"] > 150 * NS, 0.0, data["vdd"])
    with pytest.raises(measure.MeasureError, match="en never returns"):
        measure.measure_powerup(data, reference)

    data = powerup_record()
    data["vdd"] = np.full_like(data["time"], VDD)
    with pytest.raises(measure.MeasureError, match="vdd never rises"):
        measure.measure_powerup(data, reference)

    data = powerup_record(stop=175 * NS)
    with pytest.raises(measure.MeasureError, match="shorter than"):
        measure.measure_powerup(data, reference)

    data = powerup_record()
    del data["rfgn"]
    with pytest.raises(measure.MeasureError, match="missing column.*rfgn"):
        measure.measure_powerup(data, reference)

    with pytest.raises(measure.MeasureError, match="reference's range pin selects the low range"):
        measure.measure_powerup(powerup_record(), reference_record(0.4, 4e-3, range_level=0.0))

    with pytest.raises(measure.MeasureError, match="shorter than"):
        measure.measure_powerup(powerup_record(), reference_record(0.4, 4e-3, stop=8 * NS))


# bank step

def bankstep_record(dips=(0.30, 0.25), gains=(HIGH_GAIN, HIGH_GAIN), stop=60 * NS):
    time = time_grid(stop)
    stepped = (time >= 20 * NS) & (time < 40 * NS)
    vd = 0.4 * np.sin(phase(time, np.where(stepped, 5.2e9, 4.5e9)))
    envelope = np.full_like(time, 1.0)
    envelope[(time > 10 * NS) & (time < 12 * NS)] = 0.15 / 0.4
    envelope[(time > 20.5 * NS) & (time < 22.5 * NS)] = dips[0] / 0.4
    envelope[(time > 40.5 * NS) & (time < 42.5 * NS)] = dips[1] / 0.4
    gain = np.where(time < 40 * NS, gains[0], gains[1])
    bank = VDD * stepped
    return record(time, vd * envelope, gain, en=VDD, range=VDD, vdd=VDD, isupply=4e-3,
                  bank3=bank, bank2=bank, bank1=bank, bank0=bank)


@pytest.mark.parametrize("dips", [(0.30, 0.25), (0.25, 0.30)])
def test_bankstep_least_swing_from_first_step(dips):
    figures, step, range_name = measure.measure_bankstep(bankstep_record(dips))

    assert figures["swing_mv"] == pytest.approx(250, rel=0.01)
    assert step == pytest.approx(20 * NS, abs=0.01 * NS)
    assert range_name == "high"


def test_bankstep_from_argument_without_bank_columns():
    data = bankstep_record()
    for name in ("bank3", "bank2", "bank1", "bank0"):
        del data[name]

    assert measure.measure_bankstep(data, 20.0)[0]["swing_mv"] == pytest.approx(250, rel=0.01)
    assert measure.measure_bankstep(data, 5.0)[0]["swing_mv"] == pytest.approx(150, rel=0.01)
    with pytest.raises(measure.MeasureError, match="--from-ns"):
        measure.measure_bankstep(data)


def test_bankstep_mode_lost():
    figures, _, _ = measure.measure_bankstep(bankstep_record(gains=(HIGH_GAIN, -2.1)))

    assert figures["swing_mv"] == 0.0


def test_bankstep_cli(tmp_path, capsys):
    path = write_wrdata(tmp_path / "bankstep.txt", bankstep_record())
    figures = main_figures(capsys, "bankstep", path)
    assert figures["swing_mv"] == pytest.approx(250, rel=0.01)

    figures = main_figures(capsys, "bankstep", path, "--from-ns", 5)
    assert figures["swing_mv"] == pytest.approx(150, rel=0.01)


def test_bankstep_step_too_late():
    with pytest.raises(measure.MeasureError, match="leaves less than"):
        measure.measure_bankstep(bankstep_record(), 58.0)


# supply pushing

def pushing_record(pushing=400.0, step=0.05, edges=(40 * NS,), stop=70 * NS, gains=(HIGH_GAIN, HIGH_GAIN),
                   freq=4.885e9, vdd=VDD):
    time = time_grid(stop)
    supply = np.full_like(time, vdd)
    for number, edge in enumerate(edges):
        supply += (-1) ** number * step * np.clip((time - edge) / (0.1 * NS), 0, 1)
    vd = 0.4 * np.sin(phase(time, freq + pushing * 1e6 * (supply - vdd)))
    gain = np.where(time < (edges[0] if edges else np.inf), gains[0], gains[1])
    return record(time, vd, gain, en=vdd, range=vdd, vdd=supply, isupply=4e-3)


@pytest.mark.parametrize("pushing, step", [(400.0, 0.05), (-400.0, 0.05), (-250.0, -0.05)])
def test_pushing_of_known_frequency_jump(pushing, step):
    figures, before, edge = measure.measure_pushing(pushing_record(pushing, step), "high")

    assert figures["pushing_mhz_per_v"] == pytest.approx(pushing, rel=0.01)
    assert figures["freq_before_ghz"] == pytest.approx(4.885, rel=1e-5)
    assert figures["freq_after_ghz"] == pytest.approx(4.885 + pushing * step / 1e3, rel=1e-5)
    assert before[1] == pytest.approx(VDD, abs=1e-9)
    assert edge[0] < 40 * NS < edge[1] < 41.1 * NS


def test_pushing_needs_exactly_one_step():
    with pytest.raises(measure.MeasureError, match="at 0 places"):
        measure.measure_pushing(pushing_record(edges=()), "high")
    with pytest.raises(measure.MeasureError, match="at 2 places"):
        measure.measure_pushing(pushing_record(edges=(30 * NS, 45 * NS), stop=80 * NS), "high")

    slow = pushing_record(edges=())
    slow["vdd"] = VDD + 0.05 * slow["time"] / slow["time"][-1]
    with pytest.raises(measure.MeasureError, match="at 0 places"):
        measure.measure_pushing(slow, "high")


def test_pushing_window_lengths():
    figures, _, _ = measure.measure_pushing(pushing_record(edges=(13 * NS,), stop=45 * NS), "high")
    assert figures["pushing_mhz_per_v"] == pytest.approx(400, rel=0.01)

    with pytest.raises(measure.MeasureError, match="less than 10 ns of record before it"):
        measure.measure_pushing(pushing_record(edges=(10 * NS,), stop=45 * NS), "high")
    with pytest.raises(measure.MeasureError, match="needs 5 ns"):
        measure.measure_pushing(pushing_record(edges=(40 * NS,), stop=59 * NS), "high")
    with pytest.raises(measure.MeasureError, match="shorter than the 15 ns window"):
        measure.measure_pushing(pushing_record(edges=(11 * NS,), stop=14 * NS), "high")


@pytest.mark.parametrize("gains, which", [((HIGH_GAIN, -2.1), "after"), ((LOW_GAIN, HIGH_GAIN), "before")])
def test_pushing_window_in_wrong_mode_fails(gains, which):
    with pytest.raises(measure.MeasureError, match=f"{which} window .* not in the high range's wanted mode"):
        measure.measure_pushing(pushing_record(gains=gains), "high")


def test_pushing_cli_with_dc_record(tmp_path, capsys):
    stepped = write_wrdata(tmp_path / "stepped.txt", pushing_record(-400.0, 0.05))
    settled = write_wrdata(tmp_path / "settled.txt",
                           pushing_record(0.0, edges=(), stop=40 * NS, freq=4.885e9 - 15e6, vdd=VDD + 0.05))

    output = run_cli("pushing", stepped, "--dc", settled, "--range", "high")
    assert output.returncode == 0, output.stderr
    figures = figures_of(output.stdout)
    assert figures["pushing_mhz_per_v"] == pytest.approx(-400, rel=0.01)
    assert figures["pushing_dc_mhz_per_v"] == pytest.approx(-300, rel=0.01)
    assert figures["freq_before_ghz"] == pytest.approx(4.885, rel=1e-4)
    assert "note: vdd step from 39" in output.stdout

    assert "pushing_dc_mhz_per_v" not in main_figures(capsys, "pushing", stepped, "--range", "high")

    assert measure.main(["pushing", str(stepped), "--dc", str(stepped), "--range", "high"]) != 0
    captured = capsys.readouterr()
    assert "stepped.txt: vdd steps in a record that should hold it" in captured.err
    assert " = " not in captured.out

    flat = write_wrdata(tmp_path / "flat.txt", pushing_record(0.0, edges=(), stop=40 * NS))
    assert measure.main(["pushing", str(stepped), "--dc", str(flat), "--range", "high"]) != 0
    assert "mean vdd moves by only" in capsys.readouterr().err
    assert run_cli("pushing", stepped).returncode != 0


# stress

def test_stress_parser_reads_every_mosfet_and_marks_thin_oxide():
    devices = measure.subckt_mosfets(CASES / "vco_stress.spice", "vco_core")

    assert [device.name for device in devices if device.thin_oxide] == ["XM1", "xm2", "XM3"]
    assert [(device.name, device.kind) for device in devices] == [
        ("XM1", "nfet"), ("xm2", "nfet"), ("XM3", "pfet"), ("XM9", "nfet")]
    assert (devices[1].drain, devices[1].gate, devices[1].source) == ("outn", "outp", "tailb")
    assert devices[2].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert (devices[3].drain, devices[3].source, devices[3].bulk) == ("hv1", "hv3", "vss")


def test_stress_worst_pair():
    devices = measure.subckt_mosfets(CASES / "vco_stress.spice", "vco_core")

    pfet = measure.worst_stress(measure.read_data(CASES / "stress_a.txt"), devices)
    nfet = measure.worst_stress(measure.read_data(CASES / "stress_b.txt"), devices)
    assert pfet == (pytest.approx(2.1), "XM3", "vds")
    assert nfet == (pytest.approx(1.9), "xm2", "vgs")


@pytest.mark.parametrize("order", [("stress_a.txt", "stress_b.txt"), ("stress_b.txt", "stress_a.txt")])
def test_stress_cli_takes_worst_file(capsys, order):
    arguments = ["stress", "--netlist", CASES / "vco_stress.spice", "--subckt", "vco_core"]
    assert measure.main([str(argument) for argument in arguments + [CASES / name for name in order]]) == 0
    output = capsys.readouterr().out

    assert figures_of(output)["stress_v"] == pytest.approx(2.1)
    assert "XM3 vds in" in output and "stress_a.txt" in output
    assert figures_of(output)["junction_v"] == pytest.approx(0.3)
    assert "note: junction_v from xm2 source in" in output and "stress_b.txt" in output


def test_stress_errors(tmp_path):
    devices = measure.subckt_mosfets(CASES / "vco_stress.spice", "vco_core")
    data = measure.read_data(CASES / "stress_a.txt")
    del data["pdrain"]
    with pytest.raises(measure.MeasureError, match="pdrain"):
        measure.worst_stress(data, devices)

    short = tmp_path / "short.spice"
    short.write_text("* short\n.subckt cell a b\nXM1 a b sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n")
    with pytest.raises(measure.MeasureError, match="MOSFET line"):
        measure.subckt_mosfets(short, "cell")

    with pytest.raises(measure.MeasureError, match="no subcircuit"):
        measure.subckt_mosfets(CASES / "vco_stress.spice", "vco_tank")

    with pytest.raises(measure.MeasureError, match="unknown MOSFET model sky130_fd_pr__special_nfet_latch"):
        measure.subckt_mosfets(CASES / "vco_stress.spice", "latch_cell")


def test_junction_worst_of_case_files():
    devices = measure.subckt_mosfets(CASES / "vco_stress.spice", "vco_core")

    thick = measure.worst_junction(measure.read_data(CASES / "stress_a.txt"), devices)
    source = measure.worst_junction(measure.read_data(CASES / "stress_b.txt"), devices)
    assert thick == (pytest.approx(0.25), "XM9", "drain")
    assert source == (pytest.approx(0.3), "xm2", "source")

    data = measure.read_data(CASES / "stress_a.txt")
    del data["hv1"]
    assert measure.worst_stress(data, devices)[0] == pytest.approx(2.1)
    with pytest.raises(measure.MeasureError, match="no column for net hv1"):
        measure.worst_junction(data, devices)


def junction_record(nfet_dip=-0.5, pfet_rise=-0.9):
    time = np.arange(4) * 1e-10
    steady = np.full_like(time, 0.9)
    return {"time": time, "ng": steady, "pg": steady,
            "nd": np.array([0.9, -nfet_dip, 0.9, 0.9]), "nsrc": np.full_like(time, 0.4),
            "pd": np.array([0.9, 0.9, VDD + pfet_rise, 0.9]), "psrc": np.full_like(time, 1.2),
            "pw": np.full_like(time, VDD)}


@pytest.mark.parametrize("bias", [0.35, 0.25])
def test_junction_forward_bias(bias):
    devices = measure.subckt_mosfets(CASES / "vco_stress.spice", "junction_cell")

    assert measure.worst_junction(junction_record(nfet_dip=bias), devices) == (
        pytest.approx(bias), "XN1", "drain")
    assert measure.worst_junction(junction_record(pfet_rise=bias), devices) == (
        pytest.approx(bias), "XP1", "drain")


def test_junction_reverse_bias_reads_negative():
    devices = measure.subckt_mosfets(CASES / "vco_stress.spice", "junction_cell")

    assert measure.worst_junction(junction_record(), devices) == (pytest.approx(-0.4), "XN1", "source")

    data = junction_record()
    del data["pw"]
    with pytest.raises(measure.MeasureError, match="no column for net pw"):
        measure.worst_junction(data, devices)


def test_junction_cli_takes_worst_file_in_either_order(tmp_path, capsys):
    nfet = write_wrdata(tmp_path / "nfet.txt", junction_record(nfet_dip=0.35))
    pfet = write_wrdata(tmp_path / "pfet.txt", junction_record(pfet_rise=0.25))
    command = ["stress", "--netlist", CASES / "vco_stress.spice", "--subckt", "junction_cell"]

    for files in ([nfet, pfet], [pfet, nfet]):
        assert measure.main([str(argument) for argument in command + files]) == 0
        output = capsys.readouterr().out
        assert figures_of(output)["junction_v"] == pytest.approx(0.35)
        assert "note: junction_v from XN1 drain in" in output and "nfet.txt" in output.splitlines()[-1]
        assert "stress_v" in figures_of(output)

    missing = tmp_path / "missing.txt"
    data = junction_record()
    del data["nsrc"]
    write_wrdata(missing, data)
    assert measure.main([str(argument) for argument in command + [nfet, missing]]) != 0
    captured = capsys.readouterr()
    assert "no column for net nsrc" in captured.err and " = " not in captured.out


# bad input

GOOD = " time outp outn\n 0 0.1 -0.1\n 1e-12 0.2 -0.2\n 2e-12 0.1 -0.1\n"

GARBLED = {
    "empty": "",
    "header only": " time outp outn\n",
    "non-numeric": " time outp outn\n 0 0.1 -0.1\n 1e-12 0.2x -0.2\n",
    "short row": " time outp outn\n 0 0.1 -0.1\n 1e-12 0.2\n",
    "long row": " time outp outn\n 0 0.1 -0.1 0.3\n 1e-12 0.2 -0.2\n",
    "nan": " time outp outn\n 0 0.1 -0.1\n 1e-12 nan -0.2\n",
    "time repeats": " time outp outn\n 0 0.1 -0.1\n 0 0.2 -0.2\n",
    "time falls": " time outp outn\n 1e-12 0.1 -0.1\n 0 0.2 -0.2\n",
    "no header": " 0 0.1 -0.1\n 1e-12 0.2 -0.2\n",
}


def test_good_file_reads(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    data = measure.read_data(path)
    assert list(data) == ["time", "outp", "outn"]
    assert data["outp"][1] == 0.2


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_raises(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(measure.MeasureError):
        measure.read_data(path)


def test_missing_file_and_column_fail_cli(tmp_path, capsys):
    good = tmp_path / "good.txt"
    good.write_text(GOOD)

    assert measure.main(["edges", "--range", "high", str(tmp_path / "absent.txt"), str(good)]) != 0
    captured = capsys.readouterr()
    assert "no such file" in captured.err and " = " not in captured.out

    assert measure.main(["startup", "--range", "high", str(good), "--reference", str(good)]) != 0
    captured = capsys.readouterr()
    assert "missing column" in captured.err and " = " not in captured.out


SUBCOMMANDS = [["startup", "--range", "high"], ["edges", "--range", "high"], ["function"],
               ["powerup"], ["bankstep", "--from-ns", "1"], ["pushing", "--range", "high"]]


def command_files(command, path):
    if command[0] == "edges":
        return [path, path]
    if command[0] in ("startup", "powerup"):
        return [path, "--reference", path]
    return [path]


def tiny_record(names, bad=None):
    rows = [" ".join(names)]
    for number in range(3):
        values = [f"{number * 1e-12:.3e}"] + ["0.9"] * (len(names) - 1)
        if bad is not None and number == 1:
            values[names.index(bad)] = "0.9q"
        rows.append(" ".join(values))
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("command", SUBCOMMANDS, ids=lambda command: command[0])
def test_gate_columns_are_required(tmp_path, capsys, command):
    names = [name for name in measure.RECORD_COLUMNS if name != "rfgn"]
    path = tmp_path / "record.txt"
    path.write_text(tiny_record(names))
    files = command_files(command, path)

    assert measure.main(command + [str(name) for name in files]) != 0
    captured = capsys.readouterr()
    assert "missing column(s) rfgn" in captured.err and " = " not in captured.out


@pytest.mark.parametrize("command", SUBCOMMANDS, ids=lambda command: command[0])
def test_non_numeric_gate_value_fails(tmp_path, capsys, command):
    path = tmp_path / "record.txt"
    path.write_text(tiny_record(measure.RECORD_COLUMNS, bad="rfgp"))
    files = command_files(command, path)

    assert measure.main(command + [str(name) for name in files]) != 0
    captured = capsys.readouterr()
    assert "non-numeric value '0.9q'" in captured.err and " = " not in captured.out


def test_short_record_fails_cli(tmp_path, capsys):
    path = write_wrdata(tmp_path / "short.txt", edge_record(constant(0.4), stop=8 * NS))
    assert measure.main(["edges", "--range", "high", str(path), str(path)]) != 0
    assert "shorter than" in capsys.readouterr().err


def test_command_line_exit_status(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(GARBLED["non-numeric"])
    result = run_cli("function", path)

    assert result.returncode != 0
    assert "non-numeric" in result.stderr
    assert result.stdout == ""


# bias settling against the reference

def with_bias(data, net, levels, times):
    data = dict(data)
    data[net] = np.interp(data["time"], times, levels)
    return data


def test_bias_settling_time_of_a_known_step():
    start = startup_record(4 * NS, 0.4, 5e-3, stop=60 * NS)
    reference = reference_record(0.4, 5e-3, stop=35 * NS)
    # vtail ramps to its final 0.95 V at 25 ns; the 1 ns mean of a ramp of slope s comes
    # within 1% once sqrt(2 * 0.0095 V ns / s) of its window is left on the ramp
    start = with_bias(start, "vtail", [0.0, 0.0, 0.95, 0.95], [0, 5 * NS, 25 * NS, 60 * NS])
    reference = with_bias(reference, "vtail", [0.95, 0.95], [0, 35 * NS])
    settle_ns, net = measure.bias_settling_ns(start, reference, ["vtail"], 5 * NS)
    assert net == "vtail"
    assert settle_ns == pytest.approx(25 + 1 - np.sqrt(2 * 0.0095 / 0.0475) - 5, abs=0.05)


def test_bias_settling_takes_the_latest_net_in_either_order():
    start = startup_record(4 * NS, 0.4, 5e-3, stop=60 * NS)
    reference = reference_record(0.4, 5e-3, stop=35 * NS)
    start = with_bias(start, "vtail", [0.0, 0.95, 0.95], [0, 15 * NS, 60 * NS])
    start = with_bias(start, "vgate", [0.0, 1.3, 1.3], [0, 35 * NS, 60 * NS])
    reference = with_bias(reference, "vtail", [0.95, 0.95], [0, 35 * NS])
    reference = with_bias(reference, "vgate", [1.3, 1.3], [0, 35 * NS])
    for nets in (["vtail", "vgate"], ["vgate", "vtail"]):
        settle_ns, net = measure.bias_settling_ns(start, reference, nets, 5 * NS)
        assert net == "vgate"
        assert settle_ns == pytest.approx(35 + 1 - np.sqrt(2 * 0.013 / (1.3 / 35)) - 5, abs=0.05)


def test_bias_ending_away_from_its_reference_fails():
    start = startup_record(4 * NS, 0.4, 5e-3, stop=60 * NS)
    reference = reference_record(0.4, 5e-3, stop=35 * NS)
    start = with_bias(start, "vtail", [0.0, 0.93, 0.93], [0, 15 * NS, 60 * NS])
    reference = with_bias(reference, "vtail", [0.95, 0.95], [0, 35 * NS])
    with pytest.raises(measure.MeasureError, match="vtail ends"):
        measure.bias_settling_ns(start, reference, ["vtail"], 5 * NS)


def test_bias_net_missing_fails():
    start = startup_record(4 * NS, 0.4, 5e-3, stop=60 * NS)
    reference = with_bias(reference_record(0.4, 5e-3, stop=35 * NS), "vtail", [0.95], [0])
    with pytest.raises(measure.MeasureError, match="vtail"):
        measure.bias_settling_ns(start, reference, ["vtail"], 5 * NS)


def test_startup_cli_prints_bias_margin(tmp_path, capsys):
    start = startup_record(4 * NS, 0.4, 5e-3, stop=60 * NS)
    reference = reference_record(0.4, 5e-3, stop=35 * NS)
    start = with_bias(start, "vtail", [0.0, 0.95, 0.95], [0, 10 * NS, 60 * NS])
    reference = with_bias(reference, "vtail", [0.95, 0.95], [0, 35 * NS])
    start_path = write_wrdata(tmp_path / "code_0", start)
    reference_path = write_wrdata(tmp_path / "ref_0", reference)
    figures = main_figures(capsys, "startup", "--range", "high", start_path,
                           "--reference", reference_path, "--bias", "vtail")
    settled_at = (10 + 1 - np.sqrt(2 * 0.0095 / 0.095)) * NS
    assert figures["bias_ns"] == pytest.approx((settled_at - measure.enable_rise(start)) / NS, abs=0.05)
    assert figures["bias_margin_ns"] == pytest.approx(figures["time_ns"] - figures["bias_ns"], abs=1e-3)


def test_stress_reads_hierarchical_columns(tmp_path, capsys):
    plain = measure.read_data(CASES / "stress_a.txt")
    renamed = {("xvco.xcore." + name if name not in ("time", "vss") else name): values
               for name, values in plain.items()}
    del renamed["vss"]
    path = write_wrdata(tmp_path / "renamed.txt", renamed)
    direct = main_figures(capsys, "stress", "--netlist", CASES / "vco_stress.spice",
                          "--subckt", "vco_core", CASES / "stress_a.txt")
    prefixed = main_figures(capsys, "stress", "--netlist", CASES / "vco_stress.spice",
                            "--subckt", "vco_core", "--prefix", "xvco.xcore.",
                            "--ground", "vss", path)
    assert prefixed == direct
    result = run_cli("stress", "--netlist", CASES / "vco_stress.spice", "--subckt", "vco_core", path)
    assert result.returncode != 0 and "no column" in result.stderr


def test_reference_matching_reads_vtune_through_its_ripple():
    reference = reference_record(0.4, 4e-3, vtune=1.98, stop=35 * NS)
    reference["vtune"] = 1.98 + 0.04 * np.sin(phase(reference["time"], 4.885e9))
    start = startup_record(4 * NS, 0.4, 4e-3, vtune=1.98, stop=60 * NS)
    start["vtune"] = 1.98 - 0.012 * np.cos(phase(start["time"], 4.885e9))
    references = [measure.settled_reference(reference, "ref")]
    assert measure.matching_reference(start, references).path == "ref"
    start["vtune"] = start["vtune"] - 0.03
    with pytest.raises(measure.MeasureError, match="no reference record"):
        measure.matching_reference(start, references)


# filtered bias outputs

SETTLED = {"vgate": 1.3, "vtail": 0.95, "vrf": 0.7}


def pin_steps(time, steps, start):
    level = np.full_like(time, start)
    for number, step in enumerate(steps):
        before = start if number % 2 == 0 else VDD - start
        level += (VDD - 2 * before) * np.clip((time - (step - 0.05 * NS)) / (0.1 * NS), 0, 1)
    return level


def filter_record(stop=200 * NS, en_rise=20 * NS, range_steps=(), code_steps=(), range_level=VDD):
    time = time_grid(stop)
    code = pin_steps(time, code_steps, 0.0)
    data = {"time": time, "en": enable_ramp(time, en_rise), "vdd": np.full_like(time, VDD),
            "range": pin_steps(time, range_steps, range_level),
            **{name: code for name in measure.BANK_COLUMNS}}
    data.update({net: np.full_like(time, level) for net, level in SETTLED.items()})
    return data


def write_settled(path, levels, rows=1, scale="v-sweep"):
    lines = [" ".join([scale, *levels])]
    lines += [" ".join(["0"] + [f"{level:.9g}" for level in levels.values()])] * rows
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("offset", [0.008, -0.008])
def test_filter_offset_in_either_direction(tmp_path, capsys, offset):
    data = filter_record()
    data["vgate"] = data["vgate"] * (1 + offset)
    path = write_wrdata(tmp_path / "record.txt", data)
    settled = write_settled(tmp_path / "settled.txt", {"VGATE": 1.3, "vtail": 0.95})
    figures = main_figures(capsys, "filters", "--settled", settled, path,
                           "--filter", "vgate", "--filter", "VTAIL")

    assert figures["filter_dev_pct"] == pytest.approx(0.8, abs=0.005)
    assert figures["filter_readings"] == 4


@pytest.mark.parametrize("first, second", [("range", "code"), ("code", "range")])
def test_filter_read_fifty_ns_after_each_event_in_either_order(first, second):
    steps = {first: 60 * NS, second: 100 * NS}
    data = filter_record(range_steps=[steps["range"]], code_steps=[steps["code"]])
    data = with_bias(data, "vgate", [1.3, 1.3, 1.313, 1.313, 1.3, 1.3],
                     [0, 148.999 * NS, 149 * NS, 150 * NS, 150.001 * NS, 200 * NS])
    readings, notes = measure.measure_filters(data, SETTLED, ["vgate"])
    worst = max(readings, key=lambda reading: reading.deviation_pct)

    assert len(readings) == 4 and notes == []
    assert worst.deviation_pct == pytest.approx(1.0, abs=0.005)
    assert worst.instant == pytest.approx(150 * NS, abs=1e-3 * NS)
    assert worst.kind == f"after {second} change"


def test_joined_nets_read_only_while_enabled():
    data = filter_record(en_rise=80 * NS, code_steps=[10 * NS], range_level=0.0)
    data = with_bias(data, "vtail", [0.0, 0.0, 0.95 * 1.008, 0.95 * 1.008],
                     [0, 80 * NS, 90 * NS, 200 * NS])
    data["vrf"] = np.zeros_like(data["time"])
    readings, _ = measure.measure_filters(data, SETTLED, ["vgate"], ["vtail"], ["vrf"])
    worst = max(readings, key=lambda reading: reading.deviation_pct)

    assert len(readings) == 4
    assert (worst.net, worst.kind) == ("vtail", "after en rise")
    assert worst.deviation_pct == pytest.approx(0.8, abs=0.005)
    assert worst.instant == pytest.approx(130 * NS, abs=0.01 * NS)


def test_powerup_record_reads_after_supply_good_only():
    data = filter_record(stop=250 * NS)
    vdd = VDD * np.clip((data["time"] - 5 * NS) / (100 * NS), 0, 1)
    data.update({"vdd": vdd, "en": vdd, "range": vdd, "bank3": vdd})
    events = measure.filter_events(data)

    assert len(events) == 1 and events[0][1] == "supply good"
    assert events[0][0] == pytest.approx(95 * NS, abs=0.01 * NS)


def test_filter_instant_past_the_end_is_read_at_the_end(tmp_path, capsys):
    data = filter_record(code_steps=[180 * NS])
    data = with_bias(data, "vgate", [1.3, 1.3, 1.313, 1.313],
                     [0, 198.999 * NS, 199 * NS, 200 * NS])
    path = write_wrdata(tmp_path / "record.txt", data)
    settled = write_settled(tmp_path / "settled.txt", SETTLED)
    assert measure.main(["filters", "--settled", str(settled), str(path), "--filter", "vgate"]) == 0
    output = capsys.readouterr().out

    assert figures_of(output)["filter_dev_pct"] == pytest.approx(1.0, abs=0.005)
    assert "note: filter_dev_pct from vgate at 200 ns (after code change)" in output
    assert "after the code change at 180 ns is past the record's end" in output


def test_filter_net_missing_fails(tmp_path, capsys):
    data = filter_record()
    path = write_wrdata(tmp_path / "record.txt", data)
    settled = write_settled(tmp_path / "settled.txt", SETTLED)
    assert measure.main(["filters", "--settled", str(settled), str(path),
                         "--filter", "vgate", "--joined", "vsink"]) != 0
    assert "missing column(s) vsink" in capsys.readouterr().err

    del data["vtail"]
    path = write_wrdata(tmp_path / "record.txt", data)
    settled = write_settled(tmp_path / "settled.txt", {"vgate": 1.3, "vsink": 0.6})
    assert measure.main(["filters", "--settled", str(settled), str(path),
                         "--filter", "vgate", "--joined", "vtail"]) != 0
    captured = capsys.readouterr()
    assert "settled.txt: missing column(s) vtail" in captured.err and " = " not in captured.out


def test_settled_file_needs_exactly_one_positive_row(tmp_path):
    path = write_settled(tmp_path / "settled.txt", {"Vgate": 1.3, "vtail": 0.95}, scale="a")
    assert measure.read_settled(path) == {"vgate": 1.3, "vtail": 0.95}

    for rows, levels, message in [(2, SETTLED, "2 data rows"), (0, SETTLED, "no data rows"),
                                  (1, {"vgate": 0.0}, "not above 0 V"),
                                  (1, {"vgate": np.nan}, "NaN")]:
        write_settled(path, levels, rows)
        with pytest.raises(measure.MeasureError, match=message):
            measure.settled_levels(path, ["vgate"])


def test_filter_record_without_events_fails():
    data = filter_record()
    data["en"] = np.full_like(data["time"], VDD)
    with pytest.raises(measure.MeasureError, match="no en, range or bank pin crossing"):
        measure.measure_filters(data, SETTLED, ["vgate"])
