# Board channel model

import argparse
import math
import numbers
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

REFERENCE_FREQUENCY = 1e9
DIFFERENTIAL_REFERENCE = 100.0
PORT_SCALE = {"differential": 2.0, "common": 0.5}


@dataclass(frozen=True)
class StriplinePair:
    length: float = 1.0
    dc_resistance: float = 7.8
    skin_frequency: float = 50e6
    self_inductance: float = 367e-9
    mutual_inductance: float = 33e-9
    self_capacitance: float = 122e-12
    mutual_capacitance: float = 11e-12
    permittivity_ref: float = 4.0
    loss_tangent_ref: float = 0.02
    dielectric_low: float = 1e3
    dielectric_high: float = 1e12

    def __post_init__(self):
        values = [getattr(self, name) for name in self.__dataclass_fields__]
        if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in values):
            raise ValueError("line parameters must be finite numbers")
        if self.length <= 0 or self.self_inductance <= 0 or self.self_capacitance <= 0:
            raise ValueError("length, inductance and capacitance must be positive")
        if self.dc_resistance < 0 or self.skin_frequency <= 0 or self.loss_tangent_ref < 0:
            raise ValueError("loss parameters must not be negative")
        if not 0 <= self.mutual_inductance < self.self_inductance:
            raise ValueError("mutual inductance must lie between 0 and the self inductance")
        if not 0 <= self.mutual_capacitance < self.self_capacitance:
            raise ValueError("mutual capacitance must lie between 0 and the self capacitance")
        if not 0 < self.dielectric_low < REFERENCE_FREQUENCY < self.dielectric_high:
            raise ValueError("the dielectric band must contain 1 GHz")

    # Djordjevic-Sarkar permittivity, fixed by er and tan d at 1 GHz
    def _dielectric_terms(self):
        shape = self._dielectric_shape(REFERENCE_FREQUENCY)
        spread = -self.loss_tangent_ref * self.permittivity_ref / shape.imag
        return self.permittivity_ref - spread * shape.real, spread

    def _dielectric_shape(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, float)
        low = 2 * np.pi * self.dielectric_low
        high = 2 * np.pi * self.dielectric_high
        return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)

    def permittivity(self, frequency):
        high_limit, spread = self._dielectric_terms()
        return high_limit + spread * self._dielectric_shape(frequency)

    # conductor impedance, Rdc at DC and Rdc sqrt(f / f_skin) well above f_skin
    def conductor_impedance(self, frequency):
        frequency = np.asarray(frequency, float)
        return self.dc_resistance * np.sqrt(1 + 2j * frequency / self.skin_frequency)

    def inductance_matrix(self):
        return np.array([[self.self_inductance, self.mutual_inductance],
                         [self.mutual_inductance, self.self_inductance]])

    def capacitance_matrix(self):
        return np.array([[self.self_capacitance, -self.mutual_capacitance],
                         [-self.mutual_capacitance, self.self_capacitance]])

    def rlgc(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, float))
        omega = 2 * np.pi * frequency
        conductor = self.conductor_impedance(frequency)
        scale = self.permittivity(frequency) / self.permittivity_ref
        identity = np.eye(2)
        resistance = conductor.real[:, None, None] * identity
        inductance = self.inductance_matrix() + np.divide(
            conductor.imag, omega, out=np.full_like(omega, self.dc_resistance / self.skin_frequency / (2 * np.pi)),
            where=omega > 0)[:, None, None] * identity
        capacitance = scale.real[:, None, None] * self.capacitance_matrix()
        conductance = (-omega * scale.imag)[:, None, None] * self.capacitance_matrix()
        return resistance, inductance, conductance, capacitance

    def series_impedance(self, frequency):
        resistance, inductance, _, _ = self.rlgc(frequency)
        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, float))
        return resistance + 1j * omega[:, None, None] * inductance

    def shunt_admittance(self, frequency):
        _, _, conductance, capacitance = self.rlgc(frequency)
        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, float))
        return conductance + 1j * omega[:, None, None] * capacitance

    # propagation and port impedance of the differential and common modes
    def mode(self, frequency, name):
        series = self.series_impedance(frequency)
        shunt = self.shunt_admittance(frequency)
        if name not in PORT_SCALE:
            raise ValueError(f"unknown mode {name!r}")
        sign = -1.0 if name == "differential" else 1.0
        z = series[:, 0, 0] + sign * series[:, 0, 1]
        y = shunt[:, 0, 0] + sign * shunt[:, 0, 1]
        return np.sqrt(z * y), PORT_SCALE[name] * np.sqrt(z / y)

    # exact four-port chain matrix, [v1, i1] = chain [v2, i2] with i2 leaving
    def chain_matrix(self, frequency):
        chain, _ = self._chain(frequency, scaled=False)
        return chain

    # With scaled set, each mode's block is multiplied by its own exp(-gamma l) so that long lines at
    # high frequency do not overflow; the differential block then carries the differential factor.
    def _chain(self, frequency, scaled):
        count = np.atleast_1d(frequency).size
        transform = np.array([[1.0, 1.0], [1.0, -1.0]]) / math.sqrt(2)
        chain = np.zeros((count, 4, 4), complex)
        factor = np.ones(count, complex)
        for index, name in enumerate(("common", "differential")):
            gamma, impedance = self.mode(frequency, name)
            electrical = gamma * self.length
            impedance = impedance / PORT_SCALE[name]
            if scaled:
                decay = np.exp(-2 * electrical)
                cosh, sinh = (1 + decay) / 2, (1 - decay) / 2
                factor = np.exp(-electrical)
            else:
                cosh, sinh = np.cosh(electrical), np.sinh(electrical)
            chain[:, index, index] = cosh
            chain[:, index, index + 2] = impedance * sinh
            chain[:, index + 2, index] = sinh / impedance
            chain[:, index + 2, index + 2] = cosh
        outer = np.zeros((4, 4))
        outer[:2, :2] = transform
        outer[2:, 2:] = transform
        return outer @ chain @ outer.T, factor

    # chain matrix of (v_d, i_d) with v_d = v_p - v_n and i_d = (i_p - i_n) / 2
    def differential_chain(self, frequency, scaled=False):
        voltage = np.array([[1.0, -1.0], [0.5, 0.5]])
        current = np.array([[0.5, -0.5], [1.0, 1.0]])
        mixed = np.zeros((4, 4))
        mixed[:2, :2] = voltage
        mixed[2:, 2:] = current
        chain, factor = self._chain(frequency, scaled)
        chain = mixed @ chain @ np.linalg.inv(mixed)
        return chain[:, [0, 2]][:, :, [0, 2]], factor

    def sdd21(self, frequency, reference=DIFFERENTIAL_REFERENCE):
        chain, factor = self.differential_chain(frequency, scaled=True)
        a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
        return 2 * factor / (a + b / reference + c * reference + d)

    def loss_db(self, frequency=REFERENCE_FREQUENCY):
        return float(-20 * np.log10(np.abs(self.sdd21(frequency))[0]))

    # phase delay of the differential mode
    def delay(self, frequency=REFERENCE_FREQUENCY):
        gamma, _ = self.mode(frequency, "differential")
        return float(gamma.imag[0] * self.length / (2 * np.pi * frequency))


def line_for_loss(loss_db, frequency=REFERENCE_FREQUENCY, **parameters):
    if not (isinstance(loss_db, numbers.Real) and math.isfinite(loss_db) and 0.5 <= loss_db <= 80):
        raise ValueError(f"loss must be a number of dB from 0.5 to 80, not {loss_db!r}")
    base = StriplinePair(**parameters)

    def excess(length):
        return replace(base, length=length).loss_db(frequency) - loss_db

    length = brentq(excess, 1e-3, 100.0, xtol=1e-9)
    return replace(base, length=length)


# Vector fitting with relaxed pole identification
def _pole_basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _scaled_lstsq(matrix, target):
    norms = np.linalg.norm(matrix, axis=0)
    norms[norms == 0] = 1
    solution, *_ = np.linalg.lstsq(matrix / norms, target, rcond=None)
    return solution / norms


def _split_poles(values):
    values = np.where(values.real > 0, -values.real + 1j * values.imag, values)
    tolerance = 1e-9 * np.abs(values)
    real = [complex(value.real) for value in values[np.abs(values.imag) <= tolerance]]
    pairs = [complex(value) for value in values[values.imag > tolerance]]
    return sorted(real, key=abs) + sorted(pairs, key=abs)


def vector_fit(frequency, response, pole_count, weight, iterations=8):
    s = 2j * np.pi * frequency
    top = 2 * np.pi * frequency.max()
    bottom = 2 * np.pi * max(frequency[frequency > 0].min(), 1.0)
    poles = [complex(-beta / 100, beta) for beta in np.geomspace(bottom, top, pole_count // 2)]
    for _ in range(iterations):
        basis = _pole_basis(s, poles)
        count = basis.shape[1]
        ones = np.ones((len(s), 1))
        block = np.hstack([basis, ones, -response[:, None] * basis, -response[:, None] * ones]) * weight[:, None]
        scale = np.linalg.norm(weight * response) / len(s)
        relax = np.concatenate([np.zeros(count + 1), basis.sum(axis=0).real, [len(s)]]) * scale
        matrix = np.vstack([block.real, block.imag, relax])
        target = np.concatenate([np.zeros(2 * len(s)), [len(s) * scale]])
        solution = _scaled_lstsq(matrix, target)
        sigma = solution[count + 1:2 * count + 1]
        sigma_direct = solution[2 * count + 1]
        if abs(sigma_direct) < 1e-8:
            sigma_direct = math.copysign(1e-8, sigma_direct)
        state = np.zeros((count, count))
        drive = np.zeros(count)
        row = 0
        for pole in poles:
            if pole.imag == 0:
                state[row, row] = pole.real
                drive[row] = 1
                row += 1
            else:
                state[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
                drive[row] = 2
                row += 2
        poles = _split_poles(np.linalg.eigvals(state - np.outer(drive, sigma) / sigma_direct))
    basis = np.hstack([_pole_basis(s, poles), np.ones((len(s), 1))])
    block = basis * weight[:, None]
    coefficients = _scaled_lstsq(np.vstack([block.real, block.imag]),
                                 np.concatenate([(response * weight).real, (response * weight).imag]))
    return poles, coefficients


def rational_response(frequency, poles, coefficients):
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, float))
    return np.hstack([_pole_basis(s, poles), np.ones((len(s), 1))]) @ coefficients


# Method-of-characteristics macromodel of one mode
@dataclass
class ModeFit:
    name: str
    resistance: float
    rc_terms: list
    rl_terms: list
    delay: float
    poles: list
    coefficients: np.ndarray

    def impedance(self, frequency):
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, float))
        total = np.full(s.shape, self.resistance, complex)
        for resistance, corner in self.rc_terms:
            total += resistance / (1 + s / corner)
        for resistance, corner in self.rl_terms:
            total += resistance * (s / corner) / (1 + s / corner)
        return total

    def propagation(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, float))
        delay = np.exp(-2j * np.pi * frequency * self.delay)
        return rational_response(frequency, self.poles, self.coefficients) * delay

    def chain(self, frequency):
        wave = self.propagation(frequency)
        impedance = self.impedance(frequency)
        cosh = (1 / wave + wave) / 2
        sinh = (1 / wave - wave) / 2
        return cosh, impedance * sinh, sinh / impedance


IMPEDANCE_FLOOR = 1e5
PROPAGATION_FLOOR = 1e-3

# The common mode carries no data, so it gets a smaller fit to keep the transient fast.
MODE_ORDER = {"differential": (14, 2.0), "common": (10, 1.5)}


def _fit_impedance(frequency, target, low, high, per_decade):
    corners = 2 * np.pi * np.geomspace(low, high, int(round(per_decade * math.log10(high / low))) + 1)
    s = 2j * np.pi * frequency
    columns = [np.ones_like(s)]
    columns += [1 / (1 + s / corner) for corner in corners]
    columns += [(s / corner) / (1 + s / corner) for corner in corners]
    matrix = np.array(columns).T / np.abs(target)[:, None]
    scaled = target / np.abs(target)
    values, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([scaled.real, scaled.imag]), maxiter=20000)
    count = len(corners)
    rc_terms = [(float(values[1 + k]), float(corners[k])) for k in range(count) if values[1 + k] > 0]
    rl_terms = [(float(values[1 + count + k]), float(corners[k])) for k in range(count) if values[1 + count + k] > 0]
    return float(values[0]), rc_terms, rl_terms


def fit_mode(line, name):
    pole_count, per_decade = MODE_ORDER[name]
    fit_band = np.geomspace(IMPEDANCE_FLOOR, 1e11, 240)
    _, impedance_target = line.mode(fit_band, name)
    resistance, rc_terms, rl_terms = _fit_impedance(fit_band, impedance_target, IMPEDANCE_FLOOR / 10, 1e11, per_decade)
    model = ModeFit(name, resistance, rc_terms, rl_terms, 0.0, [], np.zeros(1))

    # Below the floor the fitted impedance levels off while the line's keeps rising, so the target there
    # is the wave that keeps the line's series impedance, which holds its DC resistance exact.
    frequency = np.unique(np.concatenate([[0.0], np.geomspace(1e2, 1e8, 240), np.arange(1e8, 16e9, 20e6)]))
    evaluated = np.where(frequency == 0, 1e-3, frequency)
    gamma, impedance = line.mode(evaluated, name)
    electrical = gamma * line.length
    wave = np.exp(-electrical)
    series = impedance * np.sinh(electrical)
    fitted = model.impedance(frequency)
    matched = -series / fitted + np.sqrt((series / fitted) ** 2 + 1)
    target = np.where(frequency < IMPEDANCE_FLOOR, matched, wave)
    weight = 1 / np.maximum(np.abs(target), PROPAGATION_FLOOR)

    # Take out as much delay as the rational fit allows
    reference = np.argmin(np.abs(frequency - REFERENCE_FREQUENCY))
    slowest = line.length * gamma.imag[reference] / (2 * np.pi * frequency[reference])
    high_limit, _ = line._dielectric_terms()
    fastest = slowest * math.sqrt(high_limit / line.permittivity_ref)
    trials = []
    for delay in np.linspace(fastest, slowest, 9):
        shifted = target * np.exp(2j * np.pi * frequency * delay)
        poles, coefficients = vector_fit(frequency, shifted, pole_count, weight, iterations=4)
        error = np.max(np.abs(rational_response(frequency, poles, coefficients) - shifted) * weight)
        trials.append((delay, error))
    best = min(error for _, error in trials)
    delay = max(delay for delay, error in trials if error <= 1.5 * best)
    shifted = target * np.exp(2j * np.pi * frequency * delay)
    poles, coefficients = vector_fit(frequency, shifted, pole_count, weight, iterations=10)
    model.delay = float(delay)
    model.poles = poles
    model.coefficients = coefficients
    return model


def macromodel_sdd21(fits, frequency, reference=DIFFERENTIAL_REFERENCE):
    a, b, c = fits["differential"].chain(frequency)
    return 2 / (2 * a + b / reference + c * reference)


def check_fit(line, fits):
    frequency = np.concatenate([[0.0], np.geomspace(1e3, 5e9, 200)])
    evaluated = np.where(frequency == 0, 1e-3, frequency)
    errors = {}
    for name, reference, tolerance in (("differential", DIFFERENTIAL_REFERENCE, 0.006), ("common", 25.0, 0.03)):
        gamma, impedance = line.mode(evaluated, name)
        electrical = gamma * line.length
        decay = np.exp(-2 * electrical)
        cosh, series, shunt = (1 + decay) / 2, impedance * (1 - decay) / 2, (1 - decay) / 2 / impedance
        exact = 2 * np.exp(-electrical) / (2 * cosh + series / reference + shunt * reference)
        cosh, series, shunt = fits[name].chain(frequency)
        model = 2 / (2 * cosh + series / reference + shunt * reference)
        errors[name] = float(np.max(np.abs(model - exact) / np.maximum(np.abs(exact), 1e-3)))
        gain = float(np.max(np.abs(fits[name].propagation(np.geomspace(1, 1e11, 2000)))))
        if errors[name] > tolerance or gain >= 1.0:
            raise RuntimeError(f"{name} fit off by {errors[name]:.4f} of S21 (largest wave gain {gain:.4f})")
    return errors


# ngspice subcircuit
def _number(value):
    return f"{value:.9g}"


def _mode_lines(fit, prefix):
    lines = [f"* {fit.name} mode"]
    state_resistance = 1e3
    line_impedance = 50.0
    for end in ("a", "b"):
        port = f"{prefix}{end}"
        source = f"{prefix}{end}s"
        wave = f"{prefix}{end}w"
        half = f"{prefix}{end}h"
        terminal = f"{prefix}{end}t"
        output = f"{prefix}{end}y"

        # characteristic impedance
        elements = [("C", resistance, 1 / (resistance * corner)) for resistance, corner in fit.rc_terms]
        elements += [("L", resistance, resistance / corner) for resistance, corner in fit.rl_terms]
        if fit.resistance > 0:
            elements.insert(0, ("", fit.resistance, 0.0))
        nodes = [port] + [f"{prefix}{end}z{k}" for k in range(1, len(elements))] + [source]
        for k, (kind, resistance, reactive) in enumerate(elements):
            lines.append(f"R{prefix}{end}z{k} {nodes[k]} {nodes[k + 1]} {_number(resistance)}")
            if kind:
                lines.append(f"{kind}{prefix}{end}z{k} {nodes[k]} {nodes[k + 1]} {_number(reactive)}")

        # launch the outgoing wave 2 v - e into the delay line
        lines.append(f"E{prefix}{end}w1 {wave} {prefix}{end}wx {port} 0 2")
        lines.append(f"E{prefix}{end}w2 {prefix}{end}wx 0 {source} 0 -1")
        lines.append(f"R{prefix}{end}w {wave} {terminal} {_number(line_impedance)}")
        lines.append(f"R{prefix}{end}h1 {wave} {half} 1e3")
        lines.append(f"R{prefix}{end}h2 {half} 0 1e3")

        # filter the incoming wave, 2 v(t) - v(w)
        lines.append(f"R{prefix}{end}y {output} 0 1")
        index = 0
        for pole in fit.poles:
            magnitude = abs(pole)
            capacitance = 1 / (magnitude * state_resistance)
            if pole.imag == 0:
                state = f"{prefix}{end}x{index}"
                lines.append(f"C{prefix}{end}x{index} {state} 0 {_number(capacitance)}")
                lines.append(f"R{prefix}{end}x{index} {state} 0 {_number(state_resistance)}")
                lines.append(f"G{prefix}{end}x{index} 0 {state} {terminal} {half} {_number(2 / state_resistance)}")
                gain = fit.coefficients[index] / magnitude
                lines.append(f"G{prefix}{end}o{index} 0 {output} {state} 0 {_number(gain)}")
                index += 1
            else:
                first, second = f"{prefix}{end}x{index}", f"{prefix}{end}x{index + 1}"
                damping = state_resistance * magnitude / -pole.real
                coupling = pole.imag / (magnitude * state_resistance)
                for offset, state in ((0, first), (1, second)):
                    lines.append(f"C{prefix}{end}x{index + offset} {state} 0 {_number(capacitance)}")
                    lines.append(f"R{prefix}{end}x{index + offset} {state} 0 {_number(damping)}")
                lines.append(f"G{prefix}{end}x{index} 0 {first} {terminal} {half} {_number(4 / state_resistance)}")
                lines.append(f"G{prefix}{end}k{index} 0 {first} {second} 0 {_number(coupling)}")
                lines.append(f"G{prefix}{end}k{index + 1} {second} 0 {first} 0 {_number(coupling)}")
                gains = fit.coefficients[index:index + 2] / magnitude
                lines.append(f"G{prefix}{end}o{index} 0 {output} {first} 0 {_number(gains[0])}")
                lines.append(f"G{prefix}{end}o{index + 1} 0 {output} {second} 0 {_number(gains[1])}")
                index += 2
        lines.append(f"G{prefix}{end}o{index} 0 {output} {terminal} {half} {_number(2 * fit.coefficients[index])}")
        lines.append(f"E{prefix}{end}s {source} 0 {output} 0 1")
        lines.append("")

    # One line carries both directions because each end is matched. A T line's run time grows with its
    # delay, so two lines cost about half of four. At the default rel a 130 ns run stalled at 42 ns.
    lines.append(f"T{prefix} {prefix}at 0 {prefix}bt 0 z0={_number(line_impedance)} td={_number(fit.delay)} rel=10")
    return lines


def subckt_text(line, name, fits=None):
    if not name or not name.replace("_", "").isalnum() or not name[0].isalpha():
        raise ValueError(f"bad subcircuit name {name!r}")
    if fits is None:
        fits = {mode: fit_mode(line, mode) for mode in ("differential", "common")}
    check_fit(line, fits)
    lines = [
        f"* Stripline pair, {line.length:.4f} m, {line.loss_db():.2f} dB at 1 GHz",
        f".subckt {name} inp inn outp outn",
        "",
        "* mode split at the near end",
        "Eda da0 0 inp inn 1",
        "Vda da0 da 0",
        "Eca1 ca0 cax inp 0 0.5",
        "Eca2 cax 0 inn 0 0.5",
        "Vca ca0 ca 0",
        "Fpda inp 0 Vda 1",
        "Fnda inn 0 Vda -1",
        "Fpca inp 0 Vca 0.5",
        "Fnca inn 0 Vca 0.5",
        "",
        "* mode split at the far end",
        "Edb db0 0 outp outn 1",
        "Vdb db0 db 0",
        "Ecb1 cb0 cbx outp 0 0.5",
        "Ecb2 cbx 0 outn 0 0.5",
        "Vcb cb0 cb 0",
        "Fpdb outp 0 Vdb 1",
        "Fndb outn 0 Vdb -1",
        "Fpcb outp 0 Vcb 0.5",
        "Fncb outn 0 Vcb 0.5",
        "",
    ]
    lines += _mode_lines(fits["differential"], "d")
    lines.append("")
    lines += _mode_lines(fits["common"], "c")
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def write_subckt(line, name, path):
    text = subckt_text(line, name)
    Path(path).write_text(text)
    return text


# ngspice runs of a written subcircuit
def subckt_name(path):
    text = Path(path).read_text()
    names = re.findall(r"^\.subckt\s+(\w+)\s+inp\s+inn\s+outp\s+outn\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(names) != 1 or not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{path} holds no single channel subcircuit with ports inp inn outp outn")
    return names[0]


def run_ngspice(deck, folder, outputs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    # ngspice skips a malformed element with only a warning, so that counts as a failure too
    pattern = re.compile(r"^\s*(error|fatal)|not a valid|could not find|unknown subckt|no such", re.IGNORECASE)
    problems = [row.strip() for row in log.splitlines() if pattern.search(row)]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed in {folder}: {problems[:3] or result.returncode}")
    tables = []
    for output in outputs:
        path = folder / output
        if not path.exists():
            raise RuntimeError(f"ngspice wrote no {output} in {folder}")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[0] < 2 or not np.all(np.isfinite(table)):
            raise RuntimeError(f"ngspice wrote no usable data to {output}")
        tables.append(table)
    return tables


def _bench(subckt_file, source, analysis):
    name = subckt_name(subckt_file)
    return "\n".join([
        "* Channel between 100 ohm ends",
        f".include {Path(subckt_file).resolve()}",
        f"vp sp 0 {source}",
        "en sn 0 sp 0 -1",
        "rp sp ip 50",
        "rn sn in 50",
        f"xchannel ip in op on {name}",
        "rop op 0 50",
        "ron on 0 50",
        ".control",
        *analysis,
        ".endc",
        ".end",
        "",
    ])


def simulate_sdd21(subckt_file, folder, start=1e6, stop=5e9, points=500):
    deck = _bench(subckt_file, "dc 0 ac 0.5", [
        f"ac lin {points} {start:g} {stop:g}",
        "let sdd21 = 2 * (v(op) - v(on))",
        "wrdata sdd21.txt sdd21",
    ])
    table, = run_ngspice(deck, folder, ["sdd21.txt"])
    sdd21 = table[:, 1] + 1j * table[:, 2]
    if abs(sdd21[0]) < 0.1:
        raise RuntimeError(f"channel passes only {abs(sdd21[0]):.3g} of the signal at {table[0, 0]:g} Hz")
    return table[:, 0], sdd21


# Drive a 1 V differential waveform from 100 ohm, so the far end sees half of it times Sdd21. The DC
# sweep after the transient gives the settled far-end level for the same 1 V.
def simulate_transient(subckt_file, folder, waveform, stop, step=1e-12):
    deck = _bench(subckt_file, f"dc 0 {waveform}", [
        "save v(op) v(on)",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let vout = v(op) - v(on)",
        "wrdata vout.txt vout",
        "dc vp 0 0.5 0.5",
        "let vfinal = v(op) - v(on)",
        "wrdata final.txt vfinal",
    ])
    table, final = run_ngspice(deck, folder, ["vout.txt", "final.txt"])
    return table[:, 0], table[:, 1], float(final[-1, 1])


def pulse_waveform(start, width, edge):
    return f"pulse(0 0.5 {start:g} {edge:g} {edge:g} {width - edge:g} 1)"


# far-end pulse of the analytic line for the same 1 V trapezoid, by FFT
def reference_pulse(line, time, start, width, edge, samples=2 ** 17, interval=1e-12):
    frequency = np.fft.rfftfreq(samples, interval)
    spectrum = width * np.sinc(frequency * width) * np.sinc(frequency * edge)
    spectrum = spectrum * np.exp(-2j * np.pi * frequency * (start + edge / 2 + width / 2))
    response = line.sdd21(np.where(frequency == 0, 1e-3, frequency)) * spectrum / 2
    waveform = np.fft.irfft(response, samples) / interval
    return np.interp(time, np.arange(samples) * interval, waveform)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the board channel as an ngspice subcircuit.")
    parser.add_argument("--loss-db", type=float, required=True, help="Sdd21 loss at 1 GHz")
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--out", required=True, help="subcircuit file to write")
    arguments = parser.parse_args(argv)
    line = line_for_loss(arguments.loss_db)
    write_subckt(line, arguments.name, arguments.out)
    print(f"length {line.length:.4f} m")
    print(f"delay {line.delay() * 1e12:.1f} ps at 1 GHz ({line.delay() / 500e-12:.2f} UI)")
    print(f"loss {line.loss_db():.3f} dB at 1 GHz")
    print(f"wrote {arguments.name} to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
