from dataclasses import dataclass

import numpy as np

from model.tank import TWO_PI

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


# phase noise of a white current into the tank, after the impulse sensitivity function

def white_phase_noise_dbc(gamma_rms, current_psd, q_max, offset):
    """L(df) = Gamma_rms^2 * (in^2/df) / (2 q_max^2 (2 pi df)^2), single-sided current PSD."""
    return 10.0 * np.log10(gamma_rms ** 2 * current_psd
                           / (2.0 * q_max ** 2 * (TWO_PI * np.asarray(offset)) ** 2))


def pushing_phase_noise_dbc(gain_hz_per_v, voltage_psd, offset):
    """Narrowband FM from a noisy control node: S_phi = (K v_n / df)^2, L = S_phi / 2."""
    offset = np.asarray(offset, dtype=float)
    return 10.0 * np.log10(gain_hz_per_v ** 2 * voltage_psd / (2.0 * offset ** 2))


def leeson_sinusoidal_dbc(temperature_k, conductance, capacitance, amplitude, offset):
    """Closed form for a lossy LC with a sinusoidal ISF and only its own thermal noise.

    With Gamma = cos, Gamma_rms^2 = 1/2 and in^2/df = 4kTG, the sum above gives
    kTG / (C^2 V^2 (2 pi df)^2).
    """
    return 10.0 * np.log10(BOLTZMANN * temperature_k * conductance
                           / (capacitance ** 2 * amplitude ** 2 * (TWO_PI * offset) ** 2))


def add_dbc(*levels):
    return 10.0 * np.log10(sum(10.0 ** (np.asarray(level) / 10.0) for level in levels))


# the ISF from one transient with charge injected at many phases

@dataclass
class IsfSample:
    phase: float
    gamma: float


def rising_crossings(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values[:-1] < 0
    above = values[1:] >= 0
    index = np.nonzero(below & above)[0]
    share = -values[index] / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def isf_samples(time, vd, injections, charge, q_max, before, after, gap):
    """Gamma at each injection from the shift of the zero crossings it leaves.

    Crossings in [t - before, t - gap] set the undisturbed line; crossings in
    [t + gap, t + after] are compared with it. A delay of the crossings is a phase lag,
    so Gamma = -2 pi f dt q_max / charge.
    """
    crossings = rising_crossings(time, vd)
    samples = []
    for instant in injections:
        early = crossings[(crossings >= instant - before) & (crossings <= instant - gap)]
        late = crossings[(crossings >= instant + gap) & (crossings <= instant + after)]
        if len(early) < 4 or len(late) < 4:
            raise ValueError(f"too few crossings around the injection at {instant * 1e9:.2f} ns")
        index_early = np.arange(len(early))
        period, origin = np.polyfit(index_early, early, 1)
        first_late = int(round((late[0] - origin) / period))
        predicted = origin + period * (first_late + np.arange(len(late)))
        delay = np.mean(late - predicted)
        last = origin + period * np.floor((instant - origin) / period)
        phase = TWO_PI * (instant - last) / period
        samples.append(IsfSample(phase % TWO_PI, -TWO_PI * delay / period * q_max / charge))
    return samples


def isf_rms_dc(samples, harmonics=3):
    """Rms and mean of the ISF from a least-squares Fourier fit through its samples."""
    phases = np.array([sample.phase for sample in samples])
    gammas = np.array([sample.gamma for sample in samples])
    if len(samples) < 2 * harmonics + 1:
        raise ValueError("too few ISF samples for the fit")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), gammas, rcond=None)
    dc = coefficients[0]
    rms = np.sqrt(dc ** 2 + 0.5 * np.sum(coefficients[1:] ** 2))
    return rms, dc


# frequency modulation by tones near a harmonic, from the crossing times

def tone_deviations(time, vd, start, tones, order, iterations=3):
    """Peak frequency deviation that each tone leaves at its offset from order times f0.

    The crossings after start are fitted with a cubic in their index (the carrier and what is
    left of its settling) and a sine and cosine at each tone's offset. f0 comes from the
    linear term, so the offsets are refitted with it.
    """
    crossings = rising_crossings(time, vd)
    crossings = crossings[crossings >= start]
    if len(crossings) < 20:
        raise ValueError("too few crossings to read a frequency deviation")
    index = np.arange(len(crossings))
    scaled = 2.0 * index / index[-1] - 1.0
    period = np.polyfit(index, crossings, 1)[0]
    for _ in range(iterations):
        offsets = [abs(tone - order / period) for tone in tones]
        columns = [np.ones_like(scaled), index, scaled ** 2, scaled ** 3]
        for offset in offsets:
            columns += [np.cos(TWO_PI * offset * crossings), np.sin(TWO_PI * offset * crossings)]
        coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), crossings, rcond=None)
        period = coefficients[1]
    deviations = []
    for number, offset in enumerate(offsets):
        shift = np.hypot(coefficients[4 + 2 * number], coefficients[5 + 2 * number])
        deviations.append(TWO_PI * shift / period * offset)
    return deviations


def folded_phase_noise_dbc(gain_hz_per_v, voltage_psd, offset):
    """Noise near a harmonic that moves the frequency by gain per volt from both sidebands.

    Each sideband gives a frequency noise of gain^2 S, so L = 2 gain^2 S / (2 df^2).
    """
    offset = np.asarray(offset, dtype=float)
    return 10.0 * np.log10(gain_hz_per_v ** 2 * voltage_psd / offset ** 2)
