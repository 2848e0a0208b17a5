"""Rectifier model"""

import math
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

HALF_CYCLE_NODES = 400


class ModelError(Exception):
    """Parameters that can't give a figure."""


@lru_cache(maxsize=None)
def cycle_nodes(count):
    """Gauss-Legendre phases and weights over each half-cycle, so each lobe is integrated on its own."""
    nodes, weights = np.polynomial.legendre.leggauss(count)
    half = 0.5 * math.pi * (nodes + 1.0)
    return np.concatenate((half, math.pi + half)), np.concatenate((weights, weights)) * 0.5 * math.pi


def interpolate(table, frequency):
    """Complex value of a frequency table at one frequency.

    Linear in frequency, because above 1 MHz Rx rises as j omega L with a real
    part in omega squared, which a log axis would bow between the points.
    """
    frequencies = sorted(table)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ModelError(f"{frequency:g} Hz lies outside the table ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    real = np.interp(frequency, frequencies, [table[f].real for f in frequencies])
    imaginary = np.interp(frequency, frequencies, [table[f].imag for f in frequencies])
    return complex(real, imaginary)


@dataclass(frozen=True)
class Conveyor:
    """The ccii: i_z = alpha beta (vin - vcm) / (R_in + Rx)"""

    r_in: float
    beta: dict
    rx: dict
    alpha_ac: dict
    alpha_p: tuple
    alpha_n: tuple
    iz_zero: float = 0.0

    def x_current(self, amplitude, frequency):
        """Peak signal current of X at the carrier, from the phasor beta A / (R_in + Rx)."""
        beta = interpolate(self.beta, frequency)
        rx = interpolate(self.rx, frequency)
        return abs(beta * amplitude / (self.r_in + rx))

    def z_scale(self, frequency):
        """Z copy's small-signal ratio at the carrier against its low-frequency value."""
        low = min(self.alpha_ac)
        return abs(interpolate(self.alpha_ac, frequency) / self.alpha_ac[low])

    def z_current(self, signal):
        """Z current for an X signal current, each polarity with its own copy ratio."""
        signal = np.asarray(signal, dtype=float)
        alpha = np.where(signal >= 0,
                         np.interp(np.abs(signal), *zip(*self.alpha_p)),
                         np.interp(np.abs(signal), *zip(*self.alpha_n)))
        return self.iz_zero + alpha * signal


@dataclass(frozen=True)
class Loop:
    """MD1 to MD4: i_md1 i_md3 = Iq1 Iq3, i_md3 - i_md1 = i_d + Iq3 - Iq1"""

    iq_md1: float
    iq_md3: float
    d_levels: dict
    charge_100u: float

    def split(self, current):
        """MD3 and MD1 currents for a net current into D."""
        net = np.asarray(current, dtype=float) + self.iq_md3 - self.iq_md1
        root = np.sqrt(net ** 2 + 4.0 * self.iq_md1 * self.iq_md3)
        md3 = 0.5 * (root + net)
        md1 = 0.5 * (root - net)
        return md3, md1

    def d_level(self, current):
        """Level of D at a DC current, linear in the log of the current between the measured levels."""
        if current == 0:
            return self.d_levels[0.0]
        side = sorted(level for level in self.d_levels if level * current > 0)
        magnitudes = [abs(level) for level in side]
        if current < 0:
            side.reverse()
            magnitudes.reverse()
        voltages = [self.d_levels[level] for level in side]
        return float(np.interp(math.log(abs(current)), np.log(magnitudes), voltages))

    def swing(self, peak):
        """How far D moves between the two polarities at a peak current."""
        return self.d_level(peak) - self.d_level(-peak)

    def capacitance(self):
        """Capacitance at D that the measured charge stands for."""
        return self.charge_100u / self.swing(100e-6)

    def charge(self, peak):
        """Charge that D takes from the starting lobe at each change of polarity: C_D dV_D."""
        if self.charge_100u == 0:
            return 0.0
        return self.capacitance() * self.swing(peak)


@dataclass(frozen=True)
class Output:
    """One output: R_o times its pedestal and each lobe's path gain"""

    r_o: float
    pedestal: float
    positive: tuple
    negative: tuple
    sign: float = 1.0

    def gains(self, md3, md1):
        """Path gains of the positive and negative lobes at the MD3 and MD1 currents."""
        return np.interp(np.abs(md3), *zip(*self.positive)), np.interp(np.abs(md1), *zip(*self.negative))

    def current(self, md3, md1):
        """Output current out of the pin for the MD3 and MD1 currents."""
        gain_p, gain_n = self.gains(md3, md1)
        return self.pedestal + gain_p * md3 + self.sign * gain_n * md1


@dataclass(frozen=True)
class Mirrors:
    """Mirror bank: each lobe's path gain as the product of the mirrors that it crosses"""

    cm1: tuple
    cm2: tuple
    cm3: tuple
    cm4: tuple
    pedestal_fw: float
    pedestal_hwp: float
    pedestal_hwn: float
    leak_hwn_p: float
    leak_hwp_n: float
    poles: dict

    def outputs(self, resistors):
        """fw, hwp and hwn, with the unshared mirrors of the two full-wave lobes as separate terms."""
        def product(first, second):
            return tuple((level, a * second_ratio) for (level, a), (_, second_ratio) in zip(first, second))

        fw = Output(resistors["fw"], self.pedestal_fw, positive=product(self.cm2, self.cm1), negative=self.cm1)
        hwp = Output(resistors["hwp"], self.pedestal_hwp, positive=product(self.cm2, self.cm4),
                     negative=tuple((level, self.leak_hwp_n) for level, _ in self.cm1))
        hwn = Output(resistors["hwn"], self.pedestal_hwn,
                     positive=tuple((level, self.leak_hwn_p) for level, _ in self.cm2),
                     negative=product(self.cm1, self.cm3), sign=-1.0)
        return {"fw": fw, "hwp": hwp, "hwn": hwn}


@dataclass(frozen=True)
class Trim:
    """Trim DAC: the current it adds at D for the chosen code, and its step"""

    lsb: float
    i_code: float

    def best_code(self, offset):
        """Correction in LSB, of the 31, that brings an input current closest to zero."""
        return max(-15, min(15, round(-offset / self.lsb)))

    def residual(self, offset):
        """Input current left at D with the chosen code."""
        return offset + self.i_code


@dataclass(frozen=True)
class Noise:
    """Noise powers from 10 Hz to 1 kHz at each conducting polarity

    The Z current's in A^2, and the bank's at fw in V^2 with its current into
    R_o, which holds R_o's own noise.
    """

    z_positive: float
    z_negative: float
    bank_positive: float
    bank_negative: float


@dataclass(frozen=True)
class Rectifier:
    """The macro at one corner"""

    conveyor: Conveyor
    loop: Loop
    mirrors: Mirrors
    trim: Trim
    resistors: dict
    noise: Noise = None
    outputs: dict = field(init=False, repr=False)

    def __post_init__(self):
        object.__setattr__(self, "outputs", self.mirrors.outputs(self.resistors))

    def input_offset(self):
        """Net current into D at zero input and the chosen code."""
        return self.trim.residual(self.conveyor.iz_zero)

    def x_current_dc(self, vin):
        """X signal current for a DC input, from the lowest frequency of the tables."""
        low = min(self.conveyor.beta)
        return self.conveyor.beta[low].real * vin / (self.conveyor.r_in + self.conveyor.rx[low].real)

    def output_voltage(self, name, signal):
        """Output against vcmo for X signal currents, without charge or poles."""
        md3, md1 = self.loop.split(self.conveyor.z_current(signal) + self.trim.i_code)
        output = self.outputs[name]
        return output.r_o * output.current(md3, md1)

    def average(self, amplitude, frequency, name="fw"):
        """Whole-cycle average of an output against vcmo for a sine input of this peak."""
        peak = self.conveyor.x_current(amplitude, frequency) * self.conveyor.z_scale(frequency)
        phase, weights = cycle_nodes(HALF_CYCLE_NODES)
        signal = peak * np.sin(phase)
        average = float(np.sum(weights * self.output_voltage(name, signal)) / (2.0 * math.pi))

        # Charge at D taken from each lobe once a cycle
        output = self.outputs[name]
        lost = frequency * self.loop.charge(peak)
        gain_p, gain_n = output.gains(peak, peak)
        return average - output.r_o * lost * (gain_p + output.sign * gain_n)

    def waveform(self, amplitude, frequency, name="fw", points=1024):
        """One cycle of an output against vcmo, each lobe filtered by the poles of the mirrors that it crosses."""
        peak = self.conveyor.x_current(amplitude, frequency) * self.conveyor.z_scale(frequency)
        phase = 2.0 * math.pi * np.arange(points) / points
        md3, md1 = self.loop.split(self.conveyor.z_current(peak * np.sin(phase)) + self.trim.i_code)
        output = self.outputs[name]
        poles = self.mirrors.poles
        crossed = {
            "fw": (["cm2", "cm1"], ["cm1"]),
            "hwp": (["cm2", "cm4"], ["cm1"]),
            "hwn": (["cm2"], ["cm1", "cm3"]),
        }[name]
        harmonics = np.fft.rfftfreq(points, d=1.0 / (points * frequency))

        def filtered(current, mirrors):
            spectrum = np.fft.rfft(current)
            for mirror in mirrors:
                spectrum = spectrum / (1.0 + 1j * harmonics / poles[mirror])
            return np.fft.irfft(spectrum, n=points)

        gain_p, gain_n = output.gains(md3, md1)
        current = output.pedestal + filtered(gain_p * md3, crossed[0]) + output.sign * filtered(gain_n * md1, crossed[1])
        return phase / (2.0 * math.pi * frequency), output.r_o * current

    def lobes(self, amplitude=0.1):
        """Full-wave lobes at +/- a DC input, each against the zero-input output, and their asymmetry in %."""
        zero = self.offset()
        positive = self.output_voltage("fw", np.asarray([self.x_current_dc(amplitude)]))[0] - zero
        negative = self.output_voltage("fw", np.asarray([self.x_current_dc(-amplitude)]))[0] - zero
        return positive, negative, 100.0 * (positive - negative) / (0.5 * (positive + negative))

    def offset(self):
        """Full-wave output at zero input."""
        return self.output_voltage("fw", np.asarray([0.0]))[0]

    def output_noise(self):
        """Full-wave output noise over the band, rms, as the mean of the two conducting polarities."""
        if self.noise is None:
            raise ModelError("no noise parameters")
        output = self.outputs["fw"]
        gain_p = output.positive[0][1]
        gain_n = output.negative[0][1]
        positive = (output.r_o * gain_p) ** 2 * self.noise.z_positive + self.noise.bank_positive
        negative = (output.r_o * gain_n) ** 2 * self.noise.z_negative + self.noise.bank_negative
        return math.sqrt(0.5 * (positive + negative)), math.sqrt(positive), math.sqrt(negative)
