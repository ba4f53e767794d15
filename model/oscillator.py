from dataclasses import dataclass, field

import numpy as np

from model.tank import TWO_PI, interpolate, lc_frequency, weights


class NoOscillation(RuntimeError):
    pass


@dataclass
class Core:
    """The core seen from the tank: the active part, the varactor, the bank and the rest.

    Each part is a table of differential admittance over the drive frequency and the
    differential peak amplitude at the tank (the varactor also over vtune, each bank bit
    off and on). The tank coil closes the loop.
    """

    coil: object
    freqs: np.ndarray
    amplitudes: np.ndarray
    active: np.ndarray
    fixed: np.ndarray
    vtunes: np.ndarray
    varactor: np.ndarray
    bits: dict

    def parts(self, code, vtune):
        parts = {"active": self.active, "fixed": self.fixed,
                 "varactor": interpolate(self.vtunes, self.varactor, vtune)}
        for bit, table in self.bits.items():
            parts[f"bit{bit}"] = table[(code >> bit) & 1]
        return parts

    def at(self, code, vtune):
        return Setting(self, self.parts(code, vtune))


@dataclass
class Setting:
    """One code and vtune: capacitance and conductance over the drive grid."""

    core: Core
    parts: dict

    def __post_init__(self):
        omega = TWO_PI * np.asarray(self.core.freqs)[:, None]
        total = sum(self.parts.values())
        self.capacitance = total.imag / omega
        self.conductance = total.real

    def value(self, table, freq, amplitude):
        """A table's value between the drive points.

        Over amplitude the product with the amplitude is interpolated, because the fundamental
        current of a limiting pair is close to straight where its admittance goes as 1/A.
        """
        amplitudes = np.asarray(self.core.amplitudes)
        current = weights(self.core.freqs, freq) @ (table * amplitudes) \
            @ weights(amplitudes, amplitude)
        return current / amplitude

    def reactive_balance(self, freq, amplitude):
        coil = self.core.coil.admittance(freq)
        return TWO_PI * freq * self.value(self.capacitance, freq, amplitude) + coil.imag

    def net_conductance(self, freq, amplitude):
        return self.value(self.conductance, freq, amplitude) + self.core.coil.admittance(freq).real

    def part_values(self, freq, amplitude):
        omega = TWO_PI * np.asarray(self.core.freqs)[:, None]
        return {name: (self.value(table.imag / omega, freq, amplitude),
                       self.value(table.real, freq, amplitude))
                for name, table in self.parts.items()}


@dataclass
class Oscillation:
    freq: float
    amplitude: float
    capacitance: float
    tank_conductance: float
    parts: dict = field(default_factory=dict)


def frequency_at(setting, amplitude, low, high):
    """Frequency where the tank's susceptance is zero, by bisection."""
    b_low = setting.reactive_balance(low, amplitude)
    b_high = setting.reactive_balance(high, amplitude)
    if b_low * b_high > 0:
        raise NoOscillation(f"no resonance between {low / 1e9:.2f} and {high / 1e9:.2f} GHz")
    for _ in range(45):
        middle = 0.5 * (low + high)
        b_middle = setting.reactive_balance(middle, amplitude)
        if b_low * b_middle <= 0:
            high = middle
        else:
            low, b_low = middle, b_middle
    return 0.5 * (low + high)


def balance(core, code, vtune, search, amplitude_range):
    """Frequency and amplitude at which the core's conductance cancels the tank's loss."""
    setting = core.at(code, vtune)
    low_a, high_a = amplitude_range

    def residue(amplitude):
        return setting.net_conductance(frequency_at(setting, amplitude, *search), amplitude)

    if residue(low_a) >= 0:
        raise NoOscillation(f"code {code} at vtune {vtune:.2f} V has no negative conductance "
                            f"at {low_a:.2f} V")
    if residue(high_a) < 0:
        raise NoOscillation(f"code {code} at vtune {vtune:.2f} V still grows at {high_a:.2f} V")
    for _ in range(40):
        middle = 0.5 * (low_a + high_a)
        if residue(middle) < 0:
            low_a = middle
        else:
            high_a = middle
    amplitude = 0.5 * (low_a + high_a)
    freq = frequency_at(setting, amplitude, *search)
    return Oscillation(freq, amplitude, setting.value(setting.capacitance, freq, amplitude),
                       core.coil.admittance(freq).real, setting.part_values(freq, amplitude))


def phase_condition_frequency(inductance, capacitance, quality, lag_rad):
    """Frequency of a parallel LC whose drive lags its voltage by lag_rad.

    The loop closes where the tank's own phase cancels the lag: tan(phase) = Q (w/w0 - w0/w)
    with phase = -lag, so w/w0 = x solves x - 1/x = -tan(lag)/Q.
    """
    f0 = lc_frequency(inductance, capacitance)
    a = -np.tan(lag_rad) / quality
    ratio = 0.5 * (a + np.sqrt(a * a + 4.0))
    return f0 * ratio
