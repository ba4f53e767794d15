from dataclasses import dataclass

import numpy as np

TWO_PI = 2.0 * np.pi


@dataclass(frozen=True)
class Coil:
    """Centre-tapped coil: two halves with series loss and coupling, parallel loss per half."""

    series_ohm: float
    half_henry: float
    coupling: float
    parallel_ohm: float

    @property
    def inductance(self):
        return 2.0 * self.half_henry * (1.0 + self.coupling)

    def admittance(self, freq):
        # differential, terminal to terminal
        omega = TWO_PI * np.asarray(freq, dtype=float)
        series = 2.0 * self.series_ohm + 1j * omega * self.inductance
        return 1.0 / series + 1.0 / (2.0 * self.parallel_ohm)

    def quality(self, freq):
        y = self.admittance(freq)
        return -y.imag / y.real


def lc_frequency(inductance, capacitance):
    return 1.0 / (TWO_PI * np.sqrt(inductance * capacitance))


def phasor(time, values, freq, start, stop):
    """Fundamental of a record over [start, stop] as a complex peak amplitude.

    The span should hold a whole number of cycles. The integral is taken piecewise
    linearly on the simulator's own time points.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]])
    weights = np.exp(-1j * TWO_PI * freq * t)
    integrand = v * weights
    integral = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(t))
    return 2.0 * integral / (stop - start)


def differential_admittance(time, vp, vn, ip, i_n, freq, start, stop):
    """Admittance between the tank nodes from symmetric drive records.

    ip and i_n are the currents that the sources push into each node.
    """
    voltage = phasor(time, np.asarray(vp) - np.asarray(vn), freq, start, stop)
    current = phasor(time, 0.5 * (np.asarray(ip) - np.asarray(i_n)), freq, start, stop)
    return current / voltage, abs(voltage)


def weights(points, x):
    """Interpolation weights along one axis.

    Up to four points take the polynomial through them, more take the cubic through the
    four nearest. Outside the points the end segment carries on, because a polynomial can
    turn back.
    """
    points = np.asarray(points, dtype=float)
    count = len(points)
    w = np.zeros(count)
    if count == 1:
        w[0] = 1.0
    elif count >= 3 and points[0] <= x <= points[-1]:
        first = int(np.clip(np.searchsorted(points, x) - 2, 0, max(count - 4, 0)))
        chosen = range(first, min(first + 4, count))
        for i in chosen:
            w[i] = np.prod([(x - points[j]) / (points[i] - points[j]) for j in chosen if j != i])
    else:
        index = int(np.clip(np.searchsorted(points, x) - 1, 0, count - 2))
        share = (x - points[index]) / (points[index + 1] - points[index])
        w[index], w[index + 1] = 1.0 - share, share
    return w


def interpolate(points, values, x):
    return np.tensordot(weights(points, x), np.asarray(values), axes=(0, 0))
