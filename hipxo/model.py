"""Oscillator model: the TICF's transconductance, the Pierce network around it, negative
resistance against amplitude, envelope start-up, pulling and a Leeson estimate.

The TICF equations are those of Section II of A Novel Triple Inverter Design for CMOS Clocks and
Oscillators (Wessendorf and Yen). Everything is in SI units, and angular frequencies are w.
"""

import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from hipxo import extracted
from hipxo.measure import MeasurementError

BOLTZMANN = 1.380649e-23


class ModelError(MeasurementError):
    """Model inputs that give no answer, such as an oscillator that never starts."""


# crystal

@dataclass(frozen=True)
class Crystal:
    lm: float
    cm: float
    rm: float
    c0: float
    lead: float

    @property
    def series_resonance(self):
        return 1 / (2 * np.pi * np.sqrt(self.lm * self.cm))


# a .param value of crystal.sp: a number, or one number for range N and another for every other range
RANGE_CHOICE = re.compile(r"\{\s*range\s*==\s*(\d+)\s*\?\s*(\S+)\s*:\s*(\S+)\s*\}")


def parameter_value(text, range_number):
    choice = RANGE_CHOICE.fullmatch(text.strip())
    if choice:
        chosen, first, second = choice.groups()
        return extracted.spice_number(first if range_number == int(chosen) else second)
    return extracted.spice_number(text.strip())


def read_crystal(path, range_number):
    """The bench crystal at one range: its xtal_fs, xtal_cm and xtal_c0 parameters, with the motional
    arm's Rm and the lead from the fixed lines of its subcircuit."""
    parameters, fixed, inside = {}, {}, False
    for line in extracted.logical_lines(path):
        words = line.split()
        name = words[0].lower()
        if name == ".subckt":
            inside = True
        elif name == ".ends":
            inside = False
        elif inside and name in ("rm", "llead"):
            if len(words) != 4:
                raise MeasurementError(f"{path}: {name} is not a fixed value: {line!r}")
            fixed["lead" if name == "llead" else name] = extracted.spice_number(words[3])
        elif not inside and name == ".param":
            match = re.fullmatch(r"\.param\s+(xtal_\w+)\s*=\s*(.+)", line, re.I)
            if not match:
                raise MeasurementError(f"{path}: unreadable parameter line {line!r}")
            key = match.group(1).lower()
            if key in parameters:
                raise MeasurementError(f"{path} defines {key} twice")
            parameters[key] = parameter_value(match.group(2), range_number)
    missing = sorted({"xtal_fs", "xtal_cm", "xtal_c0"} - set(parameters)) + sorted({"rm", "lead"} - set(fixed))
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(missing)}")
    fs, cm = parameters["xtal_fs"], parameters["xtal_cm"]
    return Crystal(lm=1 / (cm * (2 * np.pi * fs) ** 2), cm=cm, c0=parameters["xtal_c0"], **fixed)


# TICF at low frequency, equations (3), (4), (9) and (12)

def center_input_impedance(gm2, ro2, rf):
    return (ro2 + rf) / (gm2 * ro2)


def center_gain(gm2, ro2, rf):
    return (1 / rf - gm2) * (rf * ro2 / (rf + ro2))


def first_gain(ro2, rf):
    return -(ro2 + rf) / ro2


def ticf_transconductance(gm2, rf, gm3):
    """Magnitude of equation (12), (gm2 RF - 1) gm3, for gm1 = gm2."""
    return (gm2 * rf - 1) * gm3


# TICF at the oscillation frequency

@dataclass(frozen=True)
class Ticf:
    """Small-signal TICF at one frequency, from the core's admittances there.

    gm1, gm2 and gm3 are the stages' transconductances (current drawn from the stage's output
    per volt at its input), ya and yb the admittances from nodes a and b to ground (output
    conductance and node capacitance), yf that of RF and CF between a and b. y_in and y_out
    are the core's pin admittances at xi and xo, y_out holding stage 3's output resistance of
    equation (13), and y_bias that of the self-bias resistor from xo to xi.
    """
    gm1: complex
    gm2: complex
    gm3: complex
    ya: complex
    yb: complex
    yf: complex
    y_in: complex
    y_out: complex
    y_bias: complex


def stage2_gain(t):
    return (t.yf - t.gm2) / (t.yb + t.yf)


def stage2_input_admittance(t):
    return t.yf * (1 - stage2_gain(t))


def stage1_gain(t):
    return -t.gm1 / (t.ya + stage2_input_admittance(t))


def transconductance(t):
    """Gm of equation (10), current drawn from xo per volt at xi; near +(gm2 RF - 1) gm3."""
    return stage1_gain(t) * stage2_gain(t) * t.gm3


def amplifier_admittance(t, gm=None):
    """The core as a two-port between xi and xo, currents into it against pin voltages."""
    gm = transconductance(t) if gm is None else gm
    return np.array([[t.y_in + t.y_bias, -t.y_bias],
                     [gm - t.y_bias, t.y_out + t.y_bias]])


# Pierce network

def port_impedance(w, y_amplifier, y_load, crystal):
    """Impedance seen by the motional arm between xi and the lead's far end e, and the voltages
    at xi and xo, all for a unit current in the arm.

    y_amplifier and y_load are two-ports between xi and xo. C0 lies from xi to e and the lead
    from xo to e, as in the bench crystal.
    """
    y = np.zeros((3, 3), dtype=complex)
    y[:2, :2] += np.asarray(y_amplifier) + np.asarray(y_load)
    for (n1, n2), admittance in (((0, 2), 1j * w * crystal.c0), ((1, 2), 1 / (1j * w * crystal.lead))):
        y[n1, n1] += admittance
        y[n2, n2] += admittance
        y[n1, n2] -= admittance
        y[n2, n1] -= admittance
    v = np.linalg.solve(y, np.array([-1, 0, 1], dtype=complex))
    return v[2] - v[0], v[0], v[1]


def negative_resistance(w, y_amplifier, y_load, crystal):
    return port_impedance(w, y_amplifier, y_load, crystal)[0].real


def steady_gm_scale(w, t, y_load, crystal):
    """The factor on the small-signal Gm at which |Rneg| has fallen to Rm, by bisection."""
    def margin(scale):
        return -negative_resistance(w, amplifier_admittance(t, scale * transconductance(t)),
                                    y_load, crystal) - crystal.rm
    low, high = 0.0, 1.0
    if margin(high) <= 0:
        raise ModelError("|Rneg| at small signal is no more than Rm, so the oscillation does not grow")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) <= 0 else (low, middle)
    return high


def pierce_closed_form(gm, c0, c1, c2, w):
    """Real part of the port impedance of an ideal transconductor with C1, C2 and C0."""
    return -gm * c1 * c2 / ((gm * c0) ** 2 + w ** 2 * (c0 * c1 + c0 * c2 + c1 * c2) ** 2)


def load_capacitors(w, c1, c2):
    return np.diag([1j * w * c1, 1j * w * c2])


# negative resistance against amplitude

def rneg_against_amplitude(w, t, y_load, crystal, gm_large):
    """Rneg(A), with the small-signal Gm scaled by the describing function gm_large(A)/gm_large(A0).

    gm_large is the complex transconductance at the fundamental against the amplitude at xi,
    from a sine drive, and its first point stands for small signal.
    """
    gm_large = np.asarray(gm_large, dtype=complex)
    gm = transconductance(t) * gm_large / gm_large[0]
    return np.array([negative_resistance(w, amplifier_admittance(t, g), y_load, crystal) for g in gm])


def describing_gm(t, amplitudes, gm_large, amplitude):
    """Gm at one amplitude, the small-signal Gm scaled as gm_large, interpolated on log A by
    monotone cubics in magnitude and phase."""
    ratio = np.asarray(gm_large, dtype=complex) / gm_large[0]
    x = np.log(amplitudes)
    magnitude = PchipInterpolator(x, np.abs(ratio))(np.log(amplitude))
    phase = PchipInterpolator(x, np.unwrap(np.angle(ratio)))(np.log(amplitude))
    return transconductance(t) * magnitude * np.exp(1j * phase)


def steady_amplitude(amplitudes, rneg, rm):
    """The amplitude where |Rneg(A)| first falls to Rm, interpolated on log A."""
    amplitudes, margin = np.asarray(amplitudes), -np.asarray(rneg) - rm
    if margin[0] <= 0:
        raise ModelError(f"|Rneg| is {-rneg[0]:.0f} ohm at {amplitudes[0] * 1e3:.0f} mV, "
                         f"no more than Rm of {rm:.0f} ohm, so the oscillation does not grow")
    below = np.nonzero(margin <= 0)[0]
    if below.size == 0:
        raise ModelError(f"|Rneg| stays above Rm up to {amplitudes[-1] * 1e3:.0f} mV, "
                         "so the steady amplitude lies beyond the drive's range")
    k = below[0]
    x = np.log(amplitudes[k - 1:k + 1])
    return float(np.exp(np.interp(0, margin[k - 1:k + 1][::-1], x[::-1])))


# envelope start-up

def thermal_amplitude(crystal, temp_c, xi_per_arm_current):
    """Peak amplitude at xi from the motional current's thermal rms, sqrt(kT/Lm)."""
    current = np.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / crystal.lm)
    return current * xi_per_arm_current


def envelope(a_start, a_stop, amplitudes, rneg, crystal, points=400):
    """Time for dA/dt = A (|Rneg(A)| - Rm) / (2 Lm) to take A from a_start to a_stop.

    |Rneg| below the first tabulated amplitude is that of the first point. Returns the total
    time and the curve (t, A) on a log grid of A.
    """
    if not 0 < a_start < a_stop:
        raise ModelError(f"no growth from {a_start:g} V to {a_stop:g} V")
    log_a = np.linspace(np.log(a_start), np.log(a_stop), points)
    growth = (np.interp(log_a, np.log(amplitudes), -np.asarray(rneg)) - crystal.rm) / (2 * crystal.lm)
    if np.any(growth <= 0):
        stall = np.exp(log_a[np.argmax(growth <= 0)])
        raise ModelError(f"the amplitude stops growing at {stall * 1e3:.3g} mV, "
                         f"below {a_stop * 1e3:.3g} mV")
    rate = 1 / growth
    t = np.concatenate([[0], np.cumsum(np.diff(log_a) * (rate[1:] + rate[:-1]) / 2)])
    return t[-1], t, np.exp(log_a)


def qualified_time(t_wake, t_grow, cycles, frequency):
    return t_wake + t_grow + cycles / frequency


# pulling

def oscillation_frequency(crystal, port, rounds=4):
    """Frequency where the arm's reactance cancels that of port(w), the network's impedance."""
    w = 2 * np.pi * crystal.series_resonance
    for _ in range(rounds):
        x = -port(w).imag
        w = (x + np.sqrt(x ** 2 + 4 * crystal.lm / crystal.cm)) / (2 * crystal.lm)
    return w / (2 * np.pi)


def pulling(frequency, node, step=0.5e-12):
    """Change in ppm per pF of frequency(added), where added is a capacitance from xi (node 0)
    or xo (node 1) to ground."""
    def changed(extra):
        added = np.zeros(2)
        added[node] = extra
        return frequency(added)
    return (changed(step) - changed(-step)) / (2 * step * 1e12) / changed(0.0) * 1e6


def series_resonance_pulling(crystal, c1, c2, node):
    """d(f)/f per pF of C1 (node 0) or C2 (node 1), from f = fs (1 + Cm / 2 (C0 + CL))."""
    cl = c1 * c2 / (c1 + c2)
    share = (c2 if node == 0 else c1) / (c1 + c2)
    return -crystal.cm / (2 * (crystal.c0 + cl) ** 2) * share ** 2 * 1e-12 * 1e6


# Leeson

def noise_factor(port_noise_density, rm, temp_c):
    """1 + the amplifier's open-port noise voltage squared over Rm's, 4kT Rm."""
    return 1 + port_noise_density ** 2 / (4 * BOLTZMANN * (temp_c + 273.15) * rm)


def flicker_corner(freq, input_noise):
    """Highest frequency below the noise floor's minimum where the input noise power is twice it.

    The minimum must lie inside the sweep, with the noise rising above it, or no floor is seen.
    """
    power = np.asarray(input_noise) ** 2
    floor = int(np.argmin(power))
    if floor in (0, len(power) - 1):
        raise ModelError("the input noise has no minimum inside the sweep, so its white floor is not seen")
    above = np.nonzero(power[:floor] >= 2 * power[floor])[0]
    if above.size == 0:
        raise ModelError("the input noise has no flicker region within the sweep")
    k = above[-1]
    return float(np.exp(np.interp(np.log(2 * power[floor]), np.log(power[[k + 1, k]]),
                                  np.log(np.asarray(freq)[[k + 1, k]]))))


def leeson(offset, f0, q_loaded, factor, power, corner, temp_c):
    """Single-sideband phase noise in dBc/Hz, Leeson's formula."""
    kt = BOLTZMANN * (temp_c + 273.15)
    resonator = 1 + (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * np.log10(0.5 * factor * kt / power * resonator * (1 + corner / offset))
