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


def record(time, vd, **columns):
    data = {"time": time, "outp": 0.9 + vd / 2, "outn": 0.9 - vd / 2}
    data.update({name: np.broadcast_to(value, time.shape).astype(float)
                 for name, value in columns.items()})
    return data


def startup_record(tau, amplitude, isupply, freq=4.885e9, rise=5 * NS, stop=40 * NS, seed=1):
    time = time_grid(stop, seed)
    envelope = amplitude * np.where(time > rise, 1 - np.exp(-(time - rise) / tau), 0.0)
    vd = envelope * np.sin(phase(time, freq))
    return record(time, vd, en=enable_ramp(time, rise), vdd=VDD, isupply=isupply)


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


def test_range_window_gates_swing():
    time = time_grid(20 * NS)
    vd = 0.3 * np.sin(phase(time, 3.78e9))

    assert measure.range_swing_mv(time, vd, 5 * NS, 15 * NS, "low") == pytest.approx(300, rel=0.01)
    assert measure.range_swing_mv(time, vd, 5 * NS, 15 * NS, "high") == 0.0
    assert measure.range_swing_mv(time, vd, 5 * NS, 7 * NS, "low") == 0.0


# start-up and power

def test_startup_time_of_exponential_envelope():
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3), "high")

    assert result["time_ns"] == pytest.approx(4 * np.log(10), abs=0.05)
    assert result["swing_mv"] == pytest.approx(400, rel=0.01)
    assert result["freq_ghz"] == pytest.approx(4.885, rel=1e-4)
    assert result["power_mw"] == pytest.approx(VDD * 4, rel=1e-6)


def test_startup_waits_until_a_later_dip_recovers():
    time = time_grid(40 * NS)
    envelope = 0.4 * np.clip((time - 5 * NS) / (10 * NS), 0, 1)
    envelope[(time > 25 * NS) & (time < 26 * NS)] *= 0.5
    vd = envelope * np.sin(phase(time, 4.885e9))
    data = record(time, vd, en=enable_ramp(time, 5 * NS), vdd=VDD, isupply=4e-3)

    assert measure.measure_startup(data, "high")["time_ns"] == pytest.approx(21, abs=0.15)


def test_startup_outside_range_window():
    result = measure.measure_startup(startup_record(4 * NS, 0.4, 4e-3, freq=3.78e9), "high")

    assert result["time_ns"] == 1000.0
    assert result["swing_mv"] == 0.0


def test_power_is_time_weighted():
    sparse = np.arange(0, 15 * NS, 0.1 * NS)
    dense = np.arange(15 * NS, 20 * NS + 0.5e-12, 1e-12)
    time = np.concatenate((sparse, dense))
    isupply = np.where(time < 15 * NS, 5e-3, 3e-3)
    data = record(time, np.zeros_like(time), vdd=VDD, isupply=isupply)

    assert measure.power_mw(data) == pytest.approx(VDD * 4, rel=0.01)


def test_startup_cli_takes_worst_in_either_order(tmp_path, capsys):
    slow = write_wrdata(tmp_path / "slow.txt", startup_record(5 * NS, 0.4, 4e-3, freq=4.885e9, stop=60 * NS))
    small = write_wrdata(tmp_path / "small.txt", startup_record(2 * NS, 0.3, 3e-3, freq=5.1e9, seed=2))

    forward = main_figures(capsys, "startup", "--range", "high", slow, small)
    reverse = main_figures(capsys, "startup", "--range", "high", small, slow)

    for figures in (forward, reverse):
        assert figures["time_ns"] == pytest.approx(5 * np.log(10), abs=0.05)
        assert figures["swing_mv"] == pytest.approx(300, rel=0.01)
        assert figures["power_mw"] == pytest.approx(VDD * 4, rel=1e-4)
    assert forward["freq_ghz"] == pytest.approx(4.885, rel=1e-4)
    assert reverse["freq_ghz"] == pytest.approx(5.1, rel=1e-4)
    assert forward["freq_ghz_2"] == reverse["freq_ghz_1"]


# band-edge runs

def edge_record(amplitude, tau=np.inf, freq=4.885e9, stop=30 * NS):
    time = time_grid(stop)
    vd = amplitude * np.exp(-time / tau) * np.sin(phase(time, freq))
    return record(time, vd)


def test_steady_check():
    steady = edge_record(0.4)
    ringdown = edge_record(0.8, tau=20 * NS)
    small = edge_record(0.15)

    assert measure.steady_oscillation(steady["time"], steady["outp"] - steady["outn"])[0]
    passed, swing, ratio = measure.steady_oscillation(ringdown["time"], ringdown["outp"] - ringdown["outn"])
    assert not passed
    assert swing > 200
    assert ratio == pytest.approx(np.exp(-5 / 20), rel=0.01)
    assert not measure.steady_oscillation(small["time"], small["outp"] - small["outn"])[0]


def test_edges_cli_reports_ringdown_as_not_oscillating(tmp_path, capsys):
    steady_low = write_wrdata(tmp_path / "low.txt", edge_record(0.4, freq=4.75e9))
    steady_high = write_wrdata(tmp_path / "high.txt", edge_record(0.35, freq=5.02e9))
    ringdown = write_wrdata(tmp_path / "ring.txt", edge_record(0.8, tau=20 * NS))

    figures = main_figures(capsys, "edges", steady_low, steady_high)
    assert figures["fmin_ghz"] == pytest.approx(4.75, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(5.02, rel=1e-4)
    assert figures["swing_min_mv"] == pytest.approx(400, rel=0.01)
    assert figures["swing_max_mv"] == pytest.approx(350, rel=0.01)

    assert measure.main(["edges", str(ringdown), str(ringdown)]) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert figures["fmin_ghz"] == 99
    assert figures["fmax_ghz"] == 0
    assert "note: fmin not steady (swing" in output
    assert "note: fmax not steady (swing" in output


# function runs

def function_record(frequencies, amplitudes, stop=115 * NS):
    bounds = [5 * NS, 30 * NS, 55 * NS, 80 * NS]
    time = time_grid(stop)
    freq = np.full_like(time, frequencies[0])
    envelope = np.zeros_like(time)
    for number, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = (time >= start) & (time < end)
        freq[inside] = frequencies[number]
        envelope[inside] = amplitudes[number]
    vd = envelope * np.sin(phase(time, freq))
    range_level = VDD * ((time < 30 * NS) | (time >= 55 * NS))
    isupply = np.where((time > 5 * NS) & (time < 80 * NS), 4e-3, 2e-6)
    return record(time, vd, en=enable_ramp(time, 5 * NS, 80 * NS), range=range_level,
                  vdd=VDD, isupply=isupply)


def test_function_band_margin_and_figures():
    data = function_record([4.885e9, 3.78e9, 4.95e9], [0.30, 0.25, 0.35])
    figures, frequencies, segments = measure.measure_function(data)

    assert [segment.range_name for segment in segments] == ["high", "low", "high"]
    assert np.array(frequencies) == pytest.approx([4.885e9, 3.78e9, 4.95e9], rel=1e-4)
    assert figures["band_margin_mhz"] == pytest.approx(20, abs=1)
    assert figures["swing_mv"] == pytest.approx(250, rel=0.01)
    assert figures["off_ua"] == pytest.approx(2.0, rel=1e-6)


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


# stress

def test_stress_parser_keeps_only_thin_oxide_mosfets():
    devices = measure.subckt_mosfets(CASES / "vco_stress.spice", "vco_core")

    assert [device.name for device in devices] == ["XM1", "xm2", "XM3"]
    assert (devices[1].drain, devices[1].gate, devices[1].source) == ("outn", "outp", "tailb")
    assert devices[2].model == "sky130_fd_pr__pfet_01v8_hvt"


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

    assert measure.main(["edges", str(tmp_path / "absent.txt"), str(good)]) != 0
    captured = capsys.readouterr()
    assert "no such file" in captured.err and " = " not in captured.out

    assert measure.main(["startup", "--range", "high", str(good)]) != 0
    captured = capsys.readouterr()
    assert "missing column" in captured.err and " = " not in captured.out


def test_short_record_fails_cli(tmp_path, capsys):
    path = write_wrdata(tmp_path / "short.txt", edge_record(0.4, stop=8 * NS))
    assert measure.main(["edges", str(path), str(path)]) != 0
    assert "shorter than" in capsys.readouterr().err


def test_command_line_exit_status(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(GARBLED["non-numeric"])
    result = run_cli("function", path)

    assert result.returncode != 0
    assert "non-numeric" in result.stderr
    assert result.stdout == ""
