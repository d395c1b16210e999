# Long-run error rates, bathtub and loss sweep

import math
import re
from dataclasses import dataclass

PHASES = 64
CONFIDENCE_FACTOR = 3.0  # -ln(0.05) rounded up: no error in N bits bounds the rate below 3/N at 95 %

SUMMARY = ("eye_height_mv", "eye_width_ui", "dj_ui", "best_phase", "bits_measured", "slicer_errors",
           "expected_errors")
WHOLE = {"best_phase", "bits_measured", "slicer_errors"}
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?|nan|inf)"
PHASE_LINE = re.compile(rf"^phase = ([0-9]+) height_mv = ({NUMBER}) errors = ([0-9]+) "
                        rf"expected_errors = ({NUMBER})\s*$")


@dataclass(frozen=True)
class Phase:
    height_mv: float
    errors: int
    expected_errors: float


@dataclass(frozen=True)
class LongRun:
    eye_height_mv: float
    eye_width_ui: float
    dj_ui: float
    best_phase: int
    bits: int
    errors: int
    expected_errors: float
    phases: tuple


def parse_long_run(text):
    """Read what `raistep_model long` prints. Every summary line and the line of every phase must
    be there exactly once, and a line that starts like one but does not read fails."""
    figures = {}
    for name in SUMMARY:
        lines = re.findall(rf"^{name} =.*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ValueError(f"expected one line '{name} = ...', found {len(lines)}")
        match = re.fullmatch(rf"{name} = ({NUMBER})\s*", lines[0])
        if not match:
            raise ValueError(f"unreadable line {lines[0]!r}")
        value = float(match.group(1))
        if name in WHOLE:
            if not value.is_integer() or value < 0:
                raise ValueError(f"{name} is {match.group(1)}, not a whole number")
            value = int(value)
        elif not math.isfinite(value):
            raise ValueError(f"{name} is {match.group(1)}")
        figures[name] = value

    # read the phases
    phases = {}
    for line in text.splitlines():
        if not line.startswith("phase"):
            continue
        match = PHASE_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable phase line {line!r}")
        phase = int(match.group(1))
        if phase >= PHASES or phase in phases:
            raise ValueError(f"phase {phase} is out of range or repeats")
        phases[phase] = Phase(float(match.group(2)), int(match.group(3)), float(match.group(4)))
    if sorted(phases) != list(range(PHASES)):
        missing = sorted(set(range(PHASES)) - set(phases))
        raise ValueError(f"no line for phases {missing}")
    if figures["best_phase"] >= PHASES:
        raise ValueError(f"best phase {figures['best_phase']} is out of range")
    best = phases[figures["best_phase"]]
    if best.errors != figures["slicer_errors"]:
        raise ValueError("the errors at the best phase differ from slicer_errors")

    return LongRun(figures["eye_height_mv"], figures["eye_width_ui"], figures["dj_ui"], figures["best_phase"],
                   figures["bits_measured"], figures["slicer_errors"], figures["expected_errors"],
                   tuple(phases[phase] for phase in range(PHASES)))


def _bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"the bit count must be a whole number above 0, not {bits!r}")
    return bits


def counted_rate(errors, bits):
    """Return (rate, kind): the counted rate where errors were seen, else the 95 % upper bound 3/N."""
    bits = _bits(bits)
    if isinstance(errors, bool) or not isinstance(errors, int) or not 0 <= errors <= bits:
        raise ValueError(f"the error count must be a whole number from 0 to {bits}, not {errors!r}")
    if errors == 0:
        return CONFIDENCE_FACTOR / bits, "bound"
    return errors / bits, "counted"


def extrapolated_rate(expected_errors, bits):
    """Rate from the Gaussian tails of the noiseless samples, summed over the bits."""
    bits = _bits(bits)
    if not math.isfinite(expected_errors) or not 0 <= expected_errors <= bits:
        raise ValueError(f"expected errors {expected_errors!r} do not lie between 0 and {bits}")
    return expected_errors / bits


def gaussian_tail(margin, sigma):
    """Chance that Gaussian noise of this sigma exceeds the margin."""
    if not sigma > 0:
        raise ValueError(f"sigma must be above 0, not {sigma!r}")
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def bathtub(run, least_counted=10):
    """Return (phase_ui, rate, kind) for every phase, the counted rate where at least least_counted
    errors were seen and the extrapolated one elsewhere. phase_ui runs from -0.5 to 0.5 about the
    centre of the window."""
    points = []
    for phase, count in enumerate(run.phases):
        phase_ui = phase / PHASES - 0.5
        if count.errors >= least_counted:
            points.append((phase_ui, count.errors / run.bits, "counted"))
        else:
            points.append((phase_ui, extrapolated_rate(count.expected_errors, run.bits), "extrapolated"))
    return points


def opening_ui(rates, best_phase, level):
    """Width in UI of the run of phases at or below level that holds the best phase, wrapping."""
    count = len(rates)
    if not 0 <= best_phase < count:
        raise ValueError(f"best phase {best_phase} lies outside 0 to {count - 1}")
    if rates[best_phase] > level:
        return 0.0
    width = 1
    for step in (1, -1):
        phase = (best_phase + step) % count
        while rates[phase] <= level and width < count:
            width += 1
            phase = (phase + step) % count
    return width / count


def largest_loss(losses, eyes_mv, limit_mv):
    """Largest swept loss below the first one, in order of loss, whose eye falls short of the limit.
    None if the lowest loss already falls short."""
    pairs = _sorted_pairs(losses, eyes_mv)
    best = None
    for loss, eye in pairs:
        if not eye >= limit_mv:
            break
        best = loss
    return best


def _sorted_pairs(losses, eyes_mv):
    losses, eyes_mv = list(losses), list(eyes_mv)
    if not losses or len(losses) != len(eyes_mv):
        raise ValueError(f"{len(losses)} losses and {len(eyes_mv)} eyes do not pair up")
    if len(set(losses)) != len(losses):
        raise ValueError("a loss appears twice")
    if any(eye is None for eye in eyes_mv):
        raise ValueError("an eye height is missing")
    return sorted(zip(losses, eyes_mv))
