#!/usr/bin/env python3
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
TARGET = 2.442e9
TRIM_CONTROL = 0.9
CODES = tuple(range(8))
OFFSET = 1e6                        # phase-noise offset of the specification
HARMONICS = (3, 5)                  # odd harmonics of the tank voltage that pull the frequency
ANGLES = np.linspace(0.0, 2 * np.pi, 128, endpoint=False)
GATE_STEPS = 64                     # integration steps of a gate excursion over half a swing
AMPLITUDE_REACH = 0.2               # share of the driven span the amplitude may lie outside


class ModelError(RuntimeError):
    pass


# TANK EQUATIONS
def resonance(inductance, resistance, capacitance):
    """Frequency at which a coil of series loss resistance cancels a shunt capacitance:
    w^2 = 1/(L C) - (R/L)^2."""
    omega_squared = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if omega_squared <= 0:
        raise ModelError("the coil's loss leaves no resonance")
    return math.sqrt(omega_squared) / (2 * math.pi)


def coil_conductance(inductance, resistance, frequency):
    """Parallel loss conductance of the coil: Re 1/(R + jwL)."""
    reactance = 2 * math.pi * frequency * inductance
    return resistance / (resistance ** 2 + reactance ** 2)


def groszkowski(ratios):
    """Relative frequency shift of a tank whose voltage holds odd harmonics V_n / V_1 = r_n:
    the tank's reactive power, weighted by harmonic order, must sum to zero, so
    dw / w = -1/2 sum (n^2 - 1) r_n^2."""
    return -0.5 * sum((order ** 2 - 1) * ratio ** 2 for order, ratio in ratios.items())


def describing_capacitance(capacitance):
    """Fundamental capacitance of C(theta) over one cycle of a cosine drive:
    (1/pi) integral of C sin^2."""
    return np.mean(np.asarray(capacitance) * 2 * np.sin(ANGLES) ** 2, axis=-1)


# PHASE NOISE
def leeson(frequency, offset, noise_factor, temperature, power, quality, flicker_corner=0.0):
    """Leeson's single-sideband phase noise in dBc/Hz."""
    spread = (frequency / (2 * quality * offset)) ** 2
    value = (2 * noise_factor * BOLTZMANN * temperature / power) * (1 + spread)
    value *= 1 + flicker_corner / offset
    return 10 * math.log10(value)


def frequency_noise_dbc(density, offset):
    """Phase noise of a frequency-noise density in Hz^2/Hz: L = S_f / (2 fm^2)."""
    return 10 * math.log10(density / (2 * offset ** 2))


def add_dbc(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def am_to_fm_noise(gain, current_noise):
    """Frequency-noise density in Hz^2/Hz of a tail current noise in A/sqrt(Hz) through a gain
    in Hz/A."""
    return (gain * current_noise) ** 2


# TABLES
def read_table(path, columns):
    """Rows of a characterisation table and its '# key value...' lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows, keys = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) < 3:
                raise ModelError(f"{path}:{number}: a key line needs a name and a value")
            try:
                keys[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number in {line[:60]!r}") from None
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if len(values) != columns:
            raise ModelError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path} holds no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    return data, keys


def key(keys, name, count, path):
    if name not in keys or len(keys[name]) != count:
        raise ModelError(f"{path}: no '{name}' line with {count} values")
    return keys[name]


# VARACTOR ARRAY
@dataclass
class Array:
    control: np.ndarray              # gate DC voltage of the .ac points, V
    conductance: np.ndarray          # differential loss conductance, S
    capacitance: np.ndarray          # differential small-signal capacitance, F
    ratio: np.ndarray                # gate over tank-side voltage of each pair, (points, 3)
    coupling: np.ndarray             # fitted Cc of each pair, F
    fixed: float                     # fitted capacitance that does not tune, F
    fit_error: float                 # largest residual of the fit, F
    taps: tuple

    @classmethod
    def read(cls, path):
        data, keys = read_table(path, 9)
        frequency = key(keys, "frequency_hz", 1, path)[0]
        taps = tuple(key(keys, "taps_v", 3, path))
        order = np.argsort(data[:, 0])
        data = data[order]
        if np.any(np.diff(data[:, 0]) <= 0):
            raise ModelError(f"{path}: control points repeat")
        omega = 2 * math.pi * frequency
        control = data[:, 0]
        conductance = data[:, 1]
        capacitance = data[:, 2] / omega
        ratio = data[:, 3:9:2]
        if np.any(ratio <= 0) or np.any(ratio >= 1):
            raise ModelError(f"{path}: a gate ratio lies outside 0 to 1")
        # Each pair draws jw Cc (1 - k) from its tank side, and the two sides are in series.
        design = np.column_stack([(1 - ratio) / 2, np.ones(len(control))])
        if np.linalg.matrix_rank(design, tol=1e-6) < 4:
            raise ModelError(f"{path}: the gate ratios do not tell the pairs apart")
        solution, *_ = np.linalg.lstsq(design, capacitance, rcond=None)
        coupling, fixed = solution[:3], float(solution[3])
        if np.any(coupling <= 0):
            raise ModelError(f"{path}: the fit gives a coupling capacitance of zero or less")
        fit_error = float(np.max(np.abs(design @ solution - capacitance)))
        return cls(control, conductance, capacitance, ratio, coupling, fixed, fit_error, taps)

    def gate_ratio(self, pair, voltage):
        if np.min(voltage) < self.control[0] - 1e-9 or np.max(voltage) > self.control[-1] + 1e-9:
            raise ModelError(f"gate voltage {np.min(voltage):.2f} to {np.max(voltage):.2f} V "
                             "runs off the array table")
        return np.interp(voltage, self.control, self.ratio[:, pair])

    def gate_excursion(self, pair, control, side):
        """Gate voltage over the tank side's voltage from 0 to side, from dg/dv = k(control + g)."""
        step = side / GATE_STEPS
        voltage, gate = [0.0], [0.0]
        for _ in range(GATE_STEPS):
            middle = gate[-1] + 0.5 * step * self.gate_ratio(pair, control + gate[-1])
            gate.append(gate[-1] + step * self.gate_ratio(pair, control + middle))
            voltage.append(voltage[-1] + step)
        return np.array(voltage), np.array(gate)

    def pair_capacitance(self, pair, control, amplitude):
        """Fundamental differential capacitance of one pair with the tank at amplitude (peak,
        differential): each side draws Cc (1 - k) at its instantaneous gate voltage."""
        side = amplitude / 2
        rising, gate_up = self.gate_excursion(pair, control, side)
        falling, gate_down = self.gate_excursion(pair, control, -side)
        tank = np.concatenate([falling[::-1], rising[1:]])
        gate = np.concatenate([gate_down[::-1], gate_up[1:]])
        swing = side * np.cos(ANGLES)
        instant = control + np.interp(swing, tank, gate)
        series = self.coupling[pair] * (1 - self.gate_ratio(pair, instant))
        return float(describing_capacitance(series)) / 2

    def capacitance_at(self, control, amplitude):
        return self.fixed + sum(self.pair_capacitance(pair, control, amplitude) for pair in range(3))

    def conductance_at(self, control):
        return float(np.interp(control, self.control, self.conductance))


# BANK, BUFFER, WIRES AND COIL
@dataclass
class Rest:
    capacitance: dict                # band code: differential capacitance, F
    conductance: dict                # band code: differential conductance, S
    inductance: float
    resistance: float

    @classmethod
    def read(cls, path):
        data, keys = read_table(path, 3)
        frequency = key(keys, "frequency_hz", 1, path)[0]
        inductance, resistance = key(keys, "coil_h_ohm", 2, path)
        codes = [int(round(code)) for code in data[:, 0]]
        if sorted(codes) != list(CODES):
            raise ModelError(f"{path}: codes {codes}, expected 0 to 7 once each")
        if inductance <= 0 or resistance < 0:
            raise ModelError(f"{path}: coil of {inductance} H and {resistance} ohm")
        omega = 2 * math.pi * frequency
        return cls({code: row[2] / omega for code, row in zip(codes, data)},
                   {code: row[1] for code, row in zip(codes, data)}, inductance, resistance)


# CORE
@dataclass
class Core:
    amplitude: np.ndarray            # differential fundamental amplitude, V peak
    conductance: np.ndarray          # fundamental conductance, S (negative)
    capacitance: np.ndarray          # fundamental capacitance, F
    harmonics: dict                  # order: V_n / V_1 on the driven tank
    shunt: float                     # capacitance of the driven tank beside the core, F
    noise: float                     # differential noise current density at the carrier, A/sqrt(Hz)
    flicker_corner: float            # Hz

    @classmethod
    def read(cls, path):
        data, keys = read_table(path, 3 + len(HARMONICS))
        frequency = key(keys, "frequency_hz", 1, path)[0]
        noise, corner = key(keys, "noise_a_corner_hz", 2, path)
        shunt = key(keys, "shunt_f", 1, path)[0]
        data = data[np.argsort(data[:, 0])]
        if len(data) < 3 or np.any(np.diff(data[:, 0]) <= 0):
            raise ModelError(f"{path}: three distinct drive amplitudes needed")
        if np.any(data[:, 1] >= 0):
            raise ModelError(f"{path}: the core shows no negative conductance")
        if noise <= 0 or corner < 0 or shunt <= 0:
            raise ModelError(f"{path}: noise of {noise} A/sqrt(Hz), corner {corner} Hz, "
                             f"shunt {shunt} F")
        if np.any(data[:, 3:] < 0) or np.any(data[:, 3:] > 0.5):
            raise ModelError(f"{path}: a harmonic ratio lies outside 0 to 0.5")
        harmonics = {order: data[:, 3 + index] for index, order in enumerate(HARMONICS)}
        return cls(data[:, 0], data[:, 1], data[:, 2] / (2 * math.pi * frequency), harmonics,
                   shunt, noise, corner)

    def at(self, values, amplitude):
        """Linear in amplitude between the driven points, and along the end segments outside."""
        points = self.amplitude
        index = int(np.clip(np.searchsorted(points, amplitude) - 1, 0, len(points) - 2))
        share = (amplitude - points[index]) / (points[index + 1] - points[index])
        return values[index] + share * (values[index + 1] - values[index])

    def harmonic_ratios(self, amplitude, capacitance):
        """V_n / V_1 on a tank of the given capacitance: the core's harmonic currents are those of
        the driven run, and a tank is capacitive at its harmonics."""
        driven = self.shunt + self.at(self.capacitance, amplitude)
        return {order: max(0.0, self.at(ratios, amplitude)) * driven / capacitance
                for order, ratios in self.harmonics.items()}

    def limit_amplitude(self, load):
        """Amplitude at which the core's conductance cancels the tank's: Gm(A) Rp = 1."""
        span = self.amplitude[-1] - self.amplitude[0]
        low = self.amplitude[0] - AMPLITUDE_REACH * span
        high = self.amplitude[-1] + AMPLITUDE_REACH * span
        net = lambda amplitude: self.at(self.conductance, amplitude) + load
        if net(low) > 0:
            raise ModelError(f"the core cannot start a tank of {load * 1e3:.2f} mS")
        if net(high) < 0:
            raise ModelError("the amplitude lies above the driven span")
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if net(middle) < 0 else (low, middle)
        return 0.5 * (low + high)


# TAIL CURRENT THROUGH AM-TO-FM
@dataclass
class Tail:
    control: np.ndarray              # V
    gain: np.ndarray                 # frequency change per added tail current, Hz/A
    noise: np.ndarray                # tail current noise at OFFSET, A/sqrt(Hz)
    voltage: np.ndarray              # running tail voltage, V

    @classmethod
    def read(cls, path):
        """Columns: control, frequency without and with the added current, tail voltage and
        tail noise."""
        data, keys = read_table(path, 5)
        step = key(keys, "step_a", 1, path)[0]
        offset = key(keys, "offset_hz", 1, path)[0]
        if step <= 0:
            raise ModelError(f"{path}: an added tail current of {step} A")
        if not math.isclose(offset, OFFSET, rel_tol=1e-6):
            raise ModelError(f"{path}: tail noise at {offset:g} Hz, expected {OFFSET:g}")
        data = data[np.argsort(data[:, 0])]
        if np.any(np.diff(data[:, 0]) <= 0):
            raise ModelError(f"{path}: control points repeat")
        if np.any(data[:, 1:3] <= 0):
            raise ModelError(f"{path}: a frequency of zero or less")
        if np.any(data[:, 3] <= 0) or np.any(data[:, 4] <= 0):
            raise ModelError(f"{path}: a tail voltage or noise of zero or less")
        gain = (data[:, 2] - data[:, 1]) / step
        if np.any(gain == 0):
            raise ModelError(f"{path}: the added tail current moved no frequency")
        return cls(data[:, 0], gain, data[:, 4], data[:, 3])

    def index(self, control):
        found = np.nonzero(np.abs(self.control - control) < 1e-6)[0]
        if len(found) != 1:
            raise ModelError(f"no tail measurement at {control} V")
        return int(found[0])

    def frequency_noise(self, control):
        index = self.index(control)
        return am_to_fm_noise(self.gain[index], self.noise[index])


# WHOLE OSCILLATOR
@dataclass
class Operating:
    frequency: float
    amplitude: float
    capacitance: float
    conductance: float


class Oscillator:
    def __init__(self, array, rest, core, temperature):
        self.array, self.rest, self.core = array, rest, core
        self.temperature = temperature + 273.15

    def operating(self, code, control):
        """Frequency and amplitude where the tank's admittance and the core's cancel."""
        frequency = TARGET
        for _ in range(8):
            load = (coil_conductance(self.rest.inductance, self.rest.resistance, frequency)
                    + self.array.conductance_at(control) + self.rest.conductance[code])
            amplitude = self.core.limit_amplitude(load)
            capacitance = (self.array.capacitance_at(control, amplitude)
                           + self.rest.capacitance[code]
                           + self.core.at(self.core.capacitance, amplitude))
            shift = groszkowski(self.core.harmonic_ratios(amplitude, capacitance))
            frequency = resonance(self.rest.inductance, self.rest.resistance, capacitance) * (1 + shift)
        return Operating(frequency, amplitude, capacitance, load)

    def frequency(self, code, control):
        return self.operating(code, control).frequency

    def trim(self, controls=(TRIM_CONTROL,)):
        """Band code whose frequency at the trim control is nearest the target."""
        frequencies = {code: self.frequency(code, controls[0]) for code in CODES}
        return min(CODES, key=lambda code: abs(frequencies[code] - TARGET)), frequencies

    def kvco(self, code, control, step=0.02):
        return (self.frequency(code, control + step) - self.frequency(code, control - step)) / (2 * step)

    def pair_kvco(self, code, control, step=0.02):
        """df/dV of each pair alone, taken through the tank's df/dC."""
        point = self.operating(code, control)
        slope = -point.frequency / (2 * point.capacitance)
        return [slope * (self.array.pair_capacitance(pair, control + step, point.amplitude)
                         - self.array.pair_capacitance(pair, control - step, point.amplitude))
                / (2 * step) for pair in range(3)]

    def noise_factor(self, point):
        return 1 + self.core.noise ** 2 / (4 * BOLTZMANN * self.temperature * point.conductance)

    def leeson(self, code, control, offset=OFFSET):
        point = self.operating(code, control)
        power = point.amplitude ** 2 * point.conductance / 2
        quality = 2 * math.pi * point.frequency * point.capacitance / point.conductance
        return leeson(point.frequency, offset, self.noise_factor(point), self.temperature, power,
                      quality, self.core.flicker_corner)

    def phase_noise(self, code, control, frequency_noise, tail_noise=0.0, offset=OFFSET):
        """Leeson's term plus the frequency noise of the taps and gate resistors and that of the
        tail, dBc/Hz. The ladder and the bias share no device, so their densities add."""
        return add_dbc(self.leeson(code, control, offset),
                       frequency_noise_dbc(frequency_noise + tail_noise, offset))


def load(folder, temperature):
    folder = Path(folder)
    return Oscillator(Array.read(folder / "array.txt"), Rest.read(folder / "rest.txt"),
                      Core.read(folder / "core.txt"), temperature)
