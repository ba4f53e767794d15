from types import SimpleNamespace

import numpy as np
import pytest

from model import noise
from model.bench import (BLOCK_FREQS, frequency_of, least_overlap, pushed_cores,
                         pushing_gains)
from model.oscillator import Core, NoOscillation, balance, phase_condition_frequency
from model.spice import (Macro, ModelInputError, gate_group, generator_psd, read_coil,
                         read_columns, read_raw, split_core)
from model.tank import TWO_PI, Coil, differential_admittance, lc_frequency, phasor

FREQS = np.array([4.0e9, 5.0e9, 6.0e9])
AMPLITUDES = np.array([0.5, 1.0, 1.5])
SEARCH = (2e9, 9e9)


def lossless_coil(inductance, parallel_ohm=1e12):
    return Coil(0.0, inductance / 2.0, 0.0, parallel_ohm / 2.0)


def table(function):
    return np.array([[function(f, a) for a in AMPLITUDES] for f in FREQS], dtype=complex)


def core_with(coil, capacitance, active):
    zero = np.zeros((len(FREQS), len(AMPLITUDES)), dtype=complex)
    fixed = table(lambda f, a: 1j * TWO_PI * f * capacitance)
    return Core(coil, FREQS, AMPLITUDES, table(active), fixed, np.array([0.0, 1.8]),
                np.array([zero, zero]), {})


# tank and balance

def test_lc_resonance_within_a_thousandth():
    inductance, capacitance = 2e-9, 0.5e-12
    coil = lossless_coil(inductance, parallel_ohm=2000.0)
    core = core_with(coil, capacitance, lambda f, a: -0.5e-3 * 2.0 / (1.0 + a * a))
    result = balance(core, 0, 0.0, SEARCH, (0.1, 3.0))
    expected = lc_frequency(inductance, capacitance)
    assert abs(result.freq / expected - 1.0) < 1e-3
    assert result.amplitude == pytest.approx(1.0, rel=1e-3)


def test_lag_in_the_active_part_pulls_the_frequency():
    inductance, capacitance, quality = 2e-9, 0.5e-12, 8.0
    f0 = lc_frequency(inductance, capacitance)
    conductance = TWO_PI * f0 * capacitance / quality
    coil = lossless_coil(inductance, parallel_ohm=1.0 / conductance)
    lag = np.radians(20.0)

    def lagging(f, a):
        return -conductance / np.cos(lag) * 2.0 / (1.0 + a * a) * np.exp(-1j * lag)

    result = balance(core_with(coil, capacitance, lagging), 0, 0.0, SEARCH, (0.1, 3.0))
    pull = result.freq / f0 - 1.0
    assert pull == pytest.approx(-0.022, abs=0.001)
    expected = phase_condition_frequency(inductance, capacitance, quality, lag)
    assert result.freq == pytest.approx(expected, rel=2e-4)


def test_lead_pulls_the_other_way():
    inductance, capacitance = 2e-9, 0.5e-12
    f0 = lc_frequency(inductance, capacitance)
    conductance = TWO_PI * f0 * capacitance / 8.0
    coil = lossless_coil(inductance, parallel_ohm=1.0 / conductance)
    lead = np.radians(-20.0)
    result = balance(core_with(coil, capacitance,
                               lambda f, a: -conductance / np.cos(lead) * 2.0 / (1.0 + a * a)
                               * np.exp(-1j * lead)), 0, 0.0, SEARCH, (0.1, 3.0))
    assert result.freq / f0 - 1.0 == pytest.approx(0.022, abs=0.001)


def tanh_admittance(current, knee, amplitude, freq=5e9):
    time = np.linspace(0.0, 4.0 / freq, 4001)
    vp = 0.5 * amplitude * np.cos(TWO_PI * freq * time)
    vd = 2.0 * vp
    differential = -current * np.tanh(vd / knee)
    admittance, level = differential_admittance(time, vp, -vp, differential, -differential,
                                                freq, 0.0, 4.0 / freq)
    assert level == pytest.approx(amplitude, rel=1e-4)
    return admittance


def test_tanh_pair_describing_function_gives_its_amplitude():
    current, knee, resistance = 1e-3, 1e-3, 1000.0
    inductance, capacitance = 2e-9, 0.5e-12
    amplitudes = np.array([0.5, 1.0, 1.5])
    coil = lossless_coil(inductance, parallel_ohm=resistance)
    active = np.array([[tanh_admittance(current, knee, a) for a in amplitudes] for _ in FREQS])
    zero = np.zeros_like(active)
    fixed = np.array([[1j * TWO_PI * f * capacitance] * 3 for f in FREQS])
    core = Core(coil, FREQS, amplitudes, active, fixed, np.array([0.0, 1.8]),
                np.array([zero, zero]), {})
    result = balance(core, 0, 0.0, SEARCH, (0.2, 3.0))
    assert result.amplitude == pytest.approx(4.0 * current * resistance / np.pi, rel=0.01)


def test_limiting_admittance_between_drive_amplitudes():
    coil = lossless_coil(2e-9, parallel_ohm=1000.0)
    core = core_with(coil, 0.5e-12, lambda f, a: -1e-3 / a)
    setting = core.at(0, 0.0)
    for amplitude in (0.7, 1.33, 1.45):
        value = setting.value(setting.conductance, 5e9, amplitude)
        assert value == pytest.approx(-1e-3 / amplitude, rel=1e-3)


def test_no_negative_conductance_is_no_oscillation():
    coil = lossless_coil(2e-9, parallel_ohm=1000.0)
    core = core_with(coil, 0.5e-12, lambda f, a: 1e-4)
    with pytest.raises(NoOscillation):
        balance(core, 0, 0.0, SEARCH, (0.1, 3.0))


def test_coil_admittance_and_quality():
    coil = Coil(2.6714, 1.3333e-9, 0.5, 1088.9)
    assert coil.inductance == pytest.approx(4.0e-9, rel=1e-3)
    assert coil.quality(4.885e9) == pytest.approx(10.0, rel=0.05)


def test_phasor_of_a_known_sine():
    freq = 4.8e9
    time = np.sort(np.concatenate([np.linspace(0, 4e-9, 2000), [1.1e-9, 1.7e-9]]))
    values = 0.7 * np.cos(TWO_PI * freq * time - 0.4) + 0.2
    result = phasor(time, values, freq, 1e-9, 1e-9 + 10 / freq)
    assert abs(result) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(result) == pytest.approx(-0.4, abs=2e-3)


def test_frequency_of_a_record():
    time = np.linspace(0, 20e-9, 20001)
    vd = np.sin(TWO_PI * 4.9e9 * time)
    assert frequency_of(time, vd, 5e-9) == pytest.approx(4.9e9, rel=1e-4)


# overlap of adjacent codes

def curves_from(spans):
    return {code: [SimpleNamespace(freq=low), SimpleNamespace(freq=high)]
            for code, (low, high) in enumerate(spans)}


def test_least_overlap_in_both_orders():
    spans = [(4.60e9, 4.70e9), (4.66e9, 4.76e9), (4.70e9, 4.80e9)]
    share, code = least_overlap(curves_from(spans))
    assert share == pytest.approx(40.0, abs=0.01) and code == 0
    spans = [(4.60e9, 4.70e9), (4.64e9, 4.74e9), (4.72e9, 4.82e9)]
    share, code = least_overlap(curves_from(spans))
    assert share == pytest.approx(20.0, abs=0.01) and code == 1


def test_a_gap_reads_negative():
    share, _ = least_overlap(curves_from([(4.60e9, 4.70e9), (4.72e9, 4.82e9)]))
    assert share == pytest.approx(-20.0, abs=0.01)


# phase noise

def test_sinusoidal_isf_matches_the_closed_form():
    phases = TWO_PI * np.arange(16) / 16
    samples = [noise.IsfSample(p, np.cos(p)) for p in phases]
    rms, dc = noise.isf_rms_dc(samples)
    assert rms == pytest.approx(np.sqrt(0.5), rel=1e-6)
    assert dc == pytest.approx(0.0, abs=1e-9)

    temperature, conductance, capacitance, amplitude = 300.0, 1e-3, 0.6e-12, 1.0
    offset = 1e6
    psd = 4 * noise.BOLTZMANN * temperature * conductance
    level = noise.white_phase_noise_dbc(rms, psd, capacitance * amplitude, offset)
    closed = noise.leeson_sinusoidal_dbc(temperature, conductance, capacitance, amplitude,
                                         offset)
    assert level == pytest.approx(closed, abs=0.01)

    # the same tank by Leeson's expression with the power in the tank's loss
    f0 = 4.9e9
    quality = TWO_PI * f0 * capacitance / conductance
    power = amplitude ** 2 * conductance / 2
    leeson = 10 * np.log10(2 * noise.BOLTZMANN * temperature / power
                           * (f0 / (2 * quality * offset)) ** 2)
    assert level == pytest.approx(leeson, abs=0.01)


def test_isf_recovered_from_crossing_shifts():
    freq = 5e9
    period = 1 / freq
    charge_share = 0.03
    injections = [3e-9 + k * 2.5e-9 + k * period / 16 for k in range(16)]

    def gamma(phase):
        return np.cos(phase + 0.3) + 0.1

    time = np.linspace(0, injections[-1] + 2.5e-9, 400001)
    phase = TWO_PI * freq * time
    for instant in injections:
        own = np.interp(instant, time, phase) % TWO_PI
        phase = phase + np.where(time > instant, gamma(own) * charge_share, 0.0)
    vd = np.sin(phase)
    samples = noise.isf_samples(time, vd, injections, charge_share, 1.0, before=2.3e-9,
                                after=2.3e-9, gap=0.8e-9)
    for sample in samples:
        assert sample.gamma == pytest.approx(gamma(sample.phase), abs=0.02)
    rms, dc = noise.isf_rms_dc(samples)
    assert dc == pytest.approx(0.1, abs=0.01)


def test_pushing_term():
    level = noise.pushing_phase_noise_dbc(1e6, (1e-9) ** 2, 1e6)
    assert level == pytest.approx(10 * np.log10(0.5e-18), abs=1e-6)


def test_adding_levels():
    assert noise.add_dbc(-100.0, -100.0) == pytest.approx(-96.99, abs=0.01)


# block simulation files

def test_missing_block_file_fails(tmp_path):
    with pytest.raises(ModelInputError, match="missing"):
        read_columns(tmp_path / "absent.dat", ["vp"])


def test_garbled_block_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time vp vn\n0 1 2\n1e-12 nan? 2\n")
    with pytest.raises(ModelInputError, match="garbled"):
        read_columns(path, ["vp", "vn"])
    path.write_text("time vp\n0 1\n")
    with pytest.raises(ModelInputError, match="no column vn"):
        read_columns(path, ["vp", "vn"])
    path.write_text("")
    with pytest.raises(ModelInputError, match="empty"):
        read_columns(path, ["vp"])


def test_coil_without_its_coupling_fails(tmp_path):
    path = tmp_path / "coil.spice"
    path.write_text(".subckt coil_tank p n ct\nrsp p p1 2\nlp p1 ct 1n\nrpp p ct 1k\n"
                    ".ends coil_tank\n")
    with pytest.raises(ModelInputError, match="kpn"):
        read_coil(path, "coil_tank")


def test_core_without_its_varactor_fails():
    netlist = ".subckt vco_core vdd vss tankp tankn\nC1 tankp vss 1f\n.ends vco_core\n"
    with pytest.raises(ModelInputError, match="varn"):
        split_core(netlist)


# pushing with the amplitude free

def test_pushed_capacitance_lowers_the_frequency_by_half_its_share():
    inductance, capacitance = 2e-9, 0.5e-12
    coil = lossless_coil(inductance, parallel_ohm=2000.0)
    core = core_with(coil, capacitance, lambda f, a: -0.5e-3 * 2.0 / (1.0 + a * a))
    point = balance(core, 0, 0.0, SEARCH, (0.1, 3.0))
    added = 1e-15
    pushed = {"nominal": np.zeros(3), "vtail": np.full(3, 1j * TWO_PI * point.freq * added)}
    cores = pushed_cores(core, pushed, None)
    gain = pushing_gains(cores, 0, 0.0, point, SEARCH)["vtail"]
    assert gain == pytest.approx(-point.freq / 2 * added / capacitance / 0.01, rel=0.01)


def test_pushed_conductance_moves_the_frequency_through_the_amplitude():
    # a limiting pair whose capacitance falls as 1/A, which the model interpolates exactly
    inductance, capacitance, conductance = 2e-9, 0.5e-12, 0.5e-3
    shrink = 0.02e-12
    coil = lossless_coil(inductance, parallel_ohm=1.0 / conductance)

    def active(f, a):
        return (-conductance + 1j * TWO_PI * f * shrink) / a

    core = core_with(coil, capacitance, active)
    point = balance(core, 0, 0.0, SEARCH, (0.1, 3.0))
    assert point.amplitude == pytest.approx(1.0, rel=1e-3)
    extra = 0.02 * conductance
    cores = pushed_cores(core, {"nominal": np.zeros(3), "vsink": np.full(3, -extra)}, None)
    gain = pushing_gains(cores, 0, 0.0, point, SEARCH)["vsink"]
    amplitude = conductance / (conductance - extra)
    expected = (lc_frequency(inductance, capacitance + shrink / amplitude)
                - lc_frequency(inductance, capacitance + shrink)) / 0.01
    assert expected > 0
    assert gain == pytest.approx(expected, rel=0.02)


def test_pushed_bank_keeps_the_low_input_state():
    freqs = FREQS
    coil = lossless_coil(2e-9, parallel_ohm=2000.0)
    zero = np.zeros((len(freqs), len(AMPLITUDES)), dtype=complex)
    low, high = zero + 1e-5, zero + 2e-5
    core = Core(coil, freqs, AMPLITUDES, table(lambda f, a: -1e-3 / a), zero,
                np.array([0.0, 1.8]), np.array([zero, zero]), {3: np.stack([low, high])})
    block = np.full((1, len(BLOCK_FREQS), len(AMPLITUDES)), 3e-5, dtype=complex)
    varactor = np.full((2, len(BLOCK_FREQS), len(AMPLITUDES)), 4e-5, dtype=complex)
    cores = pushed_cores(core, {"nominal": np.zeros(3)}, {"vvar": (None, varactor), "vbank": {3: block}})
    assert np.allclose(cores["vbank"].bits[3][0], low)
    assert np.allclose(cores["vbank"].bits[3][1], 3e-5)
    assert np.allclose(cores["vvar"].varactor, 4e-5)
    assert np.allclose(cores["vvar"].bits[3][1], high)


# noise near 2f0 and own device noise

def test_tone_deviations_recover_each_tone():
    f0 = 4.9e9
    tones = (2 * f0 + 100e6, 2 * f0 - 140e6)
    time = np.linspace(0.0, 40e-9, 400001)
    phase = (TWO_PI * f0 * time + 0.02 * np.sin(TWO_PI * 100e6 * time + 0.4)
             + 0.05 * np.cos(TWO_PI * 140e6 * time))
    deviations = noise.tone_deviations(time, np.sin(phase), 2e-9, tones, 2)
    assert deviations[0] == pytest.approx(0.02 * 100e6, rel=0.03)
    assert deviations[1] == pytest.approx(0.05 * 140e6, rel=0.03)
    swapped = noise.tone_deviations(time, np.sin(phase), 2e-9, tones[::-1], 2)
    assert swapped[0] == pytest.approx(deviations[1], rel=1e-6)


def test_tone_deviations_through_a_settling_carrier():
    f0 = 4.6e9
    tones = (2 * f0 + 100e6, 2 * f0 - 140e6)
    time = np.linspace(0.0, 40e-9, 400001)
    # the carrier still settles by 2 MHz with a 15 ns time constant
    drift = TWO_PI * 2e6 * 15e-9 * (1 - np.exp(-time / 15e-9))
    phase = TWO_PI * f0 * time + drift + 0.03 * np.sin(TWO_PI * 100e6 * time)
    deviations = noise.tone_deviations(time, np.sin(phase), 3e-9, tones, 2)
    assert deviations[0] == pytest.approx(0.03 * 100e6, rel=0.05)
    assert deviations[1] < 0.1 * deviations[0]


def test_tone_deviations_need_a_record():
    time = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(ValueError, match="too few crossings"):
        noise.tone_deviations(time, np.sin(TWO_PI * 4.9e9 * time), 0.0, (10e9,), 2)


def test_folded_term_counts_both_sidebands():
    pushed = noise.pushing_phase_noise_dbc(1e6, 1e-18, 1e6)
    folded = noise.folded_phase_noise_dbc(1e6, 1e-18, 1e6)
    assert folded - pushed == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_generator_psd_sums_the_generators_and_not_the_totals():
    vectors = {
        "onoise.m.xcore.x20.msky130_fd_pr__nfet_01v8": np.array([5.0]),
        "onoise.m.xcore.x20.msky130_fd_pr__nfet_01v8.id": np.array([3.0]),
        "onoise.m.xcore.x20.msky130_fd_pr__nfet_01v8.1overf": np.array([4.0]),
        "onoise_r.xcore.x4.x0.rbody": np.array([2.0]),
        "onoise_r.xcore.x4.x0.rbody_thermal": np.array([2.0]),
        "onoise.m.xcore.x2.msky130_fd_pr__nfet_01v8.id": np.array([7.0]),
        "onoise_spectrum": np.array([9.0]),
    }
    assert generator_psd(vectors, ["x20"]) == pytest.approx([25.0])
    assert generator_psd(vectors, ["x20", "x4"]) == pytest.approx([29.0])
    assert generator_psd(vectors, ["x2"]) == pytest.approx([49.0])
    with pytest.raises(ModelInputError, match="x9"):
        generator_psd(vectors, ["x9"])
    with pytest.raises(ModelInputError, match="no device"):
        generator_psd(vectors, [])


def test_gate_group_takes_the_gate_transistors_and_their_resistors():
    netlist = (".subckt vco_core vdd vss vtail\n"
               "X1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3\n"
               "X2 vss vtail tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3\n"
               "X3 outp sinkp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3\n"
               "X4 sinkp net_7 vss sky130_fd_pr__res_high_po_0p35 l=2\n"
               "X5 net_7 vsink vss sky130_fd_pr__res_high_po_0p35 l=2\n"
               "X6 vsink vtail vss sky130_fd_pr__res_high_po_0p35 l=2\n"
               "X7 sinkp tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n"
               ".ends vco_core\n")
    assert gate_group(netlist, ("vtail",)) == ["x1", "x2", "x6"]
    assert gate_group(netlist, ("sinkp",)) == ["x3", "x4", "x5"]


def test_raw_file_read_and_garbled(tmp_path):
    path = tmp_path / "noise.raw"
    head = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            "No. Variables: 2\nNo. Points: 2\nVariables:\n"
            "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n")
    path.write_text(head + " 0\t1e6\n\t2e-9\n 1\t1e7\n\t1e-9\n")
    vectors = read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e6, 1e7])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-9, 1e-9])
    path.write_text(head + " 0\t1e6\n\t2e-9\n 1\t1e7\n")
    with pytest.raises(ModelInputError, match="garbled"):
        read_raw(path)
    with pytest.raises(ModelInputError, match="missing"):
        read_raw(tmp_path / "absent.raw")


def test_push_sources_between_each_bias_pin_and_its_block():
    ports = ["vdd", "vss", "vtail", "vsink", "vgate", "vvar", "vbank"]
    macro = Macro(["xcore vdd vss vtail vtail vgate vvar vbank vco_core",
                   "xrfnr rfgp rfgn vrf coil_rfnr"], "", [])
    lines = macro.lines(ports)
    assert lines[0] == "xcore vdd 0 vtail_core vsink_core vgate_core vvar_core vbank_core vco_core"
    assert "vpush_vsink vsink_core vtail dc 0 ac 1" in lines
    assert "vpush_vrf vrf_coil vrf dc 0 ac 1" in lines
    with pytest.raises(ModelInputError, match="vbank"):
        macro.lines(ports[:-1])
