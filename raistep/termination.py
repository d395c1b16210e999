# Far-end termination

import math
import re
import subprocess
from pathlib import Path

from raistep.spice import write_spiceinit

FAR_OHMS = 50.0
WIDTH = "12u"
START_LENGTH = 2.04e-6     # the drawn near-end leg, 50 ohm at tt
TEST_CURRENT = 2e-3        # about the far-end leg's current at full swing
SETTLED_OHMS = 0.01
TOLERANCE = 0.01
ROUNDS = 4


def leg(name, plus, minus, length):
    """Return the netlist line of one far-end rppd leg."""
    return f"{name} {plus} {minus} 0 rppd w={WIDTH} l={length:.6e} b=0\n"


def leg_deck(folder, header, length):
    """Write a deck that reads one leg's resistance at the test current."""
    deck = f"""* Raistep far-end leg
.include {Path(header).resolve()}

itest 0 leg dc {TEST_CURRENT:g}
{leg("xleg", "leg", "0", length)}
.control
option numdgt=8
op
let leg_ohms = v(leg) / {TEST_CURRENT:g}
print leg_ohms
quit 0
.endc
.end
"""
    path = Path(folder) / "far_leg.sp"
    path.write_text(deck)
    return path


def read_leg_ohms(text):
    """Return the resistance that the leg deck printed. A missing, repeated or garbled answer fails."""
    found = re.findall(r"^leg_ohms\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line 'leg_ohms = value' from ngspice, found {len(found)}")
    try:
        ohms = float(found[0])
    except ValueError:
        raise ValueError(f"ngspice printed leg_ohms = {found[0]!r}, not a number") from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise ValueError(f"ngspice printed leg_ohms = {found[0]}, not a positive resistance")
    return ohms


def run_ngspice(deck):
    """Run one deck in batch mode in its own folder and return the output."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (deck.parent / (deck.stem + ".log")).write_text(text)
    failed = [line for line in text.splitlines() if "error" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck}: {reason}")
    return text


def measure_leg(folder, header, length):
    """Return the resistance of one leg of the given length at the header's corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    return read_leg_ohms(run_ngspice(leg_deck(folder, header, length)))


def next_length(length, ohms, previous=None, target=FAR_OHMS):
    """Return the next length to try from a reading and the (length, ohms) reading before it."""
    if previous is None or ohms == previous[1]:
        return length * target / ohms
    return length + (target - ohms) * (length - previous[0]) / (ohms - previous[1])


def size_far_leg(folder, header, target=FAR_OHMS, report=None):
    """Return the length of a far-end leg that reads target ohms at the header's corner, and its reading.

    The rppd heads add a fixed resistance, so the first round scales the length and later
    rounds take secant steps.
    """
    length, previous = START_LENGTH, None
    ohms = measure_leg(folder, header, length)
    for round_number in range(1, ROUNDS + 1):
        if report:
            report(f"far-end leg, round {round_number}: l = {length * 1e6:.5f} um, {ohms:.4f} ohm")
        if abs(ohms - target) < SETTLED_OHMS or round_number == ROUNDS:
            break

        # step towards the target and read again
        length, previous = next_length(length, ohms, previous, target), (length, ohms)
        if not 0 < length < 100 * START_LENGTH:
            raise ValueError(f"the far-end leg's length ran off to {length:.4g} m")
        ohms = measure_leg(folder, header, length)

    if abs(ohms - target) > TOLERANCE * target:
        raise ValueError(f"the far-end leg reads {ohms:.4f} ohm at l = {length:.4g} m, not {target:g} ohm")
    return length, ohms
