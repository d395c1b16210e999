# Far-end termination tests

import re

import pytest

from raistep import corners, termination
from raistep.spice import write_spiceinit

# The drawn 2.04 um leg at each corner, from the kit's res corners
DRAWN_OHMS = {"tt": 50.0, "slow": 54.9, "fast": 45.6}


def corner_header(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    return corners.write_header(folder / "header.spice", **corners.locked_corner(corner))


def ohms_at_fixed_voltage(folder, header, length):
    """Read a leg by another route than the sizing deck: 0.1 V across it and its current."""
    write_spiceinit(folder)
    deck = folder / "check.sp"
    deck.write_text(f"""* Far-end leg at a fixed voltage
.include {header}
vtest leg 0 dc 0.1
{termination.leg("xleg", "leg", "0", length)}
.control
option numdgt=8
op
let check_ohms = 0.1 / abs(i(vtest))
print check_ohms
quit 0
.endc
.end
""")
    text = termination.run_ngspice(deck)
    found = re.findall(r"^check_ohms\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert len(found) == 1, text[-2000:]
    return float(found[0])


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_drawn_leg_follows_the_corner(tmp_path, report, corner):
    header = corner_header(tmp_path, corner)
    ohms = termination.measure_leg(tmp_path, header, termination.START_LENGTH)
    report(f"{corner}: the drawn leg reads {ohms:.3f} ohm")
    assert ohms == pytest.approx(DRAWN_OHMS[corner], abs=0.3)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_sized_leg_reads_50_ohm(tmp_path, report, corner):
    header = corner_header(tmp_path, corner)
    length, ohms = termination.size_far_leg(tmp_path, header, report=report)
    check = ohms_at_fixed_voltage(tmp_path, header, length)
    report(f"{corner}: l = {length * 1e6:.4f} um, {ohms:.4f} ohm sized, {check:.4f} ohm at 0.1 V")
    assert ohms == pytest.approx(50, rel=0.01)
    assert check == pytest.approx(50, rel=0.01)

    # a higher sheet resistance needs a shorter leg
    drawn = DRAWN_OHMS[corner]
    if drawn != 50.0:
        assert (length < termination.START_LENGTH) == (drawn > 50)


def test_next_length_steps_towards_the_target():
    # The first round scales the length, and a secant step lands exactly on an affine leg.
    assert termination.next_length(2e-6, 55.0, None) == pytest.approx(2e-6 * 50 / 55)
    assert termination.next_length(2e-6, 45.0, None) > 2e-6

    def affine(length):
        return 6.0 + 21.5e6 * length

    first, second = 2e-6, 1.8e-6
    step = termination.next_length(second, affine(second), (first, affine(first)))
    assert affine(step) == pytest.approx(50, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "leg_ohms = 5O.0\n",
    "leg_ohms = nan\n",
    "leg_ohms = -5.0e+01\n",
    "leg_ohms = 0\n",
    "leg_ohms = 5.0e+01\nleg_ohms = 5.0e+01\n",
    "far_ohms = 5.0e+01\n",
])
def test_garbled_answer_fails(report, text):
    report(f"ngspice answer {text!r}")
    with pytest.raises(ValueError):
        termination.read_leg_ohms(text)


def test_answer_is_read():
    assert termination.read_leg_ohms("No. of Data Rows : 1\nleg_ohms = 4.99987465e+01\n") == pytest.approx(49.9987465)


def test_missing_answer_stops_sizing(tmp_path, monkeypatch, report):
    report("ngspice runs but prints no reading")
    header = corner_header(tmp_path, "tt")
    monkeypatch.setattr(termination, "run_ngspice", lambda deck: "ngspice-45 done\n")
    with pytest.raises(ValueError, match="expected one line"):
        termination.size_far_leg(tmp_path, header)


def test_leg_that_never_reaches_50_ohm_stops_sizing(tmp_path, monkeypatch, report):
    report("a reading that ignores the length")
    monkeypatch.setattr(termination, "measure_leg", lambda folder, header, length: 60.0)
    with pytest.raises(ValueError, match="not 50 ohm"):
        termination.size_far_leg(tmp_path, tmp_path / "header.spice")


def test_ngspice_error_stops_sizing(tmp_path, report):
    report("a header without the kit models, so rppd is unknown")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        termination.size_far_leg(tmp_path, header)
