# Channel model tests

import math
from dataclasses import replace

import numpy as np
import pytest

from raistep import channel

UNIT_INTERVAL = 500e-12


@pytest.fixture(scope="module")
def lane_subckt(tmp_path_factory):
    path = tmp_path_factory.mktemp("channel") / "channel_14db.sp"
    assert channel.main(["--loss-db", "14", "--name", "channel_14db", "--out", str(path)]) == 0
    return path


def test_analytic_loss_and_length(report):
    lane = channel.line_for_loss(14.0)
    lossy = channel.line_for_loss(40.0)
    report(f"14 dB line {lane.length:.4f} m, {lane.delay() / UNIT_INTERVAL:.2f} UI; 40 dB line {lossy.length:.4f} m")
    assert abs(lane.loss_db() - 14.0) < 0.01
    assert abs(lossy.loss_db() - 40.0) < 0.01
    assert 1.3 <= lane.length <= 2.5
    assert 19 <= lane.delay() / UNIT_INTERVAL <= 34
    assert lossy.length > 2.5 * lane.length


def test_per_metre_values():
    resistance, inductance, conductance, capacitance = channel.StriplinePair().rlgc(np.array([1e3, 1e9]))
    omega = 2 * np.pi * 1e9
    assert resistance[0, 0, 0] == pytest.approx(7.8, rel=1e-3)
    assert resistance[1, 0, 0] == pytest.approx(7.8 * math.sqrt(1e9 / 50e6), rel=0.02)
    assert resistance[1, 0, 1] == 0
    assert conductance[1, 0, 0] / (omega * capacitance[1, 0, 0]) == pytest.approx(0.02, rel=1e-6)
    assert capacitance[1, 0, 0] == pytest.approx(122e-12, rel=1e-6)
    assert inductance[1, 0, 1] == pytest.approx(33e-9, rel=1e-6)
    assert capacitance[0, 0, 0] > capacitance[1, 0, 0]


# a lossless line of 100 ohm passes everything, and at DC only the loop resistance remains
def test_known_lines():
    lossless = channel.StriplinePair(length=2.0, dc_resistance=0.0, loss_tangent_ref=0.0)
    frequency = np.array([1e6, 3.7e8, 1e9, 2.3e9])
    assert np.allclose(np.abs(lossless.sdd21(frequency)), 1.0, atol=1e-4)
    lossy = channel.line_for_loss(14.0)
    expected = 200 / (200 + 2 * lossy.dc_resistance * lossy.length)
    assert abs(lossy.sdd21(np.array([1e-3]))[0]) == pytest.approx(expected, rel=1e-4)


def test_spice_ac_matches_analytic(lane_subckt, tmp_path, report):
    frequency, spice = channel.simulate_sdd21(lane_subckt, tmp_path, 1e7, 3e9, 300)
    exact = channel.line_for_loss(14.0).sdd21(frequency)
    at_1ghz = -20 * np.log10(abs(np.interp(1e9, frequency, np.abs(spice))))
    worst = np.max(np.abs(20 * np.log10(np.abs(spice) / np.abs(exact))))
    report(f"ngspice loss {at_1ghz:.3f} dB at 1 GHz, worst difference {worst:.4f} dB to 3 GHz")
    assert abs(at_1ghz - 14.0) <= 0.3
    assert worst <= 0.5


# tolerance: peak within 1 %, RMS error within 0.5 % of the peak, leading 50 % point within 5 ps
def test_spice_pulse_matches_fft(lane_subckt, tmp_path, report):
    start, width, edge, stop = 1e-9, 500e-12, 40e-12, 30e-9
    time, spice, _ = channel.simulate_transient(lane_subckt, tmp_path, channel.pulse_waveform(start, width, edge), stop)
    grid = np.arange(0, stop, 1e-12)
    spice = np.interp(grid, time, spice)
    reference = channel.reference_pulse(channel.line_for_loss(14.0), grid, start, width, edge)

    def leading(waveform):
        half = waveform.max() / 2
        index = int(np.argmax(waveform > half))
        return grid[index - 1] + (half - waveform[index - 1]) / (waveform[index] - waveform[index - 1]) * 1e-12

    peak_error = spice.max() / reference.max() - 1
    rms_error = math.sqrt(np.mean((spice - reference) ** 2)) / reference.max()
    shift = leading(spice) - leading(reference)
    report(f"peak {spice.max() * 1e3:.2f} mV ({peak_error * 100:+.3f} %), RMS error {rms_error * 100:.3f} %, "
           f"edge shift {shift * 1e12:+.2f} ps")
    assert reference.max() > 0.1
    assert abs(peak_error) <= 0.01
    assert rms_error <= 0.005
    assert abs(shift) <= 5e-12


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.subckt_name(tmp_path / "missing.sp")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* not a channel\nr1 a b 50\n")
    with pytest.raises(ValueError):
        channel.subckt_name(garbled)
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt channel_x inp inn outp outn\nr1 inp outp\n.ends channel_x\n")
    with pytest.raises(RuntimeError):
        channel.simulate_sdd21(broken, tmp_path / "run")
    with pytest.raises(SystemExit):
        channel.main(["--loss-db", "fourteen", "--name", "x", "--out", str(tmp_path / "x.sp")])
    for loss in (-3.0, float("nan"), 200.0):
        with pytest.raises(ValueError):
            channel.line_for_loss(loss)
    with pytest.raises(ValueError):
        channel.subckt_text(channel.line_for_loss(14.0), "bad name")
    with pytest.raises(ValueError):
        replace(channel.StriplinePair(), length=-1.0)


# a common-mode drive stays common and crosses the line as the even mode does
def test_spice_common_mode(lane_subckt, tmp_path, report):
    line = channel.line_for_loss(14.0)
    deck = "\n".join([
        "* Channel common mode",
        f".include {lane_subckt}",
        "vp sp 0 dc 0 ac 0.5",
        "rp sp ip 50",
        "rn sp in 50",
        "xchannel ip in op on channel_14db",
        "rop op 0 50",
        "ron on 0 50",
        ".control",
        "ac lin 100 10meg 3g",
        "let scc21 = 2 * (v(op) + v(on))",
        "let sdc21 = v(op) - v(on)",
        "wrdata common.txt scc21 sdc21",
        ".endc",
        ".end",
        "",
    ])
    table, = channel.run_ngspice(deck, tmp_path, ["common.txt"])
    frequency, common, converted = table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]
    gamma, impedance = line.mode(frequency, "common")
    electrical = gamma * line.length
    exact = 2 / (2 * np.cosh(electrical) + impedance * np.sinh(electrical) / 25 + np.sinh(electrical) / impedance * 25)
    worst = np.max(np.abs(20 * np.log10(np.abs(common) / np.abs(exact))))
    report(f"common mode: worst difference {worst:.3f} dB to 3 GHz, largest conversion {np.abs(converted).max():.1e}")
    assert worst <= 0.2
    assert np.abs(converted).max() < 1e-6
