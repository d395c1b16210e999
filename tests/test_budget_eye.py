# Eye budget tests

import numpy as np
import pytest

from raistep import budget_eye, channel

SAMPLES = budget_eye.SAMPLES_PER_UI


# a one-UI rectangle of 1 V with a post-cursor of b leaves 2 (1 - |b|), whatever the sign of b
@pytest.mark.parametrize("post_cursor", [0.3, -0.3, 0.1])
def test_eye_of_known_pulse(post_cursor):
    pulse = np.zeros(127 * SAMPLES)
    pulse[100:100 + SAMPLES] = 1.0
    pulse[100 + SAMPLES:100 + 2 * SAMPLES] = post_cursor
    height, width = budget_eye.measure_eye(pulse, 1.0, 0.0)
    assert height == pytest.approx(2 * (1 - abs(post_cursor)), abs=1e-9)
    assert width > 0.97
    height, _ = budget_eye.measure_eye(pulse, 2.0, 0.0)
    assert height == pytest.approx(4 * (1 - abs(post_cursor)), abs=1e-9)


# the post tap subtracts the previous bit, so a matching tap cancels a positive post-cursor
def test_post_tap_sign():
    pulse = np.zeros(127 * SAMPLES)
    pulse[100:100 + SAMPLES] = 1.0
    pulse[100 + SAMPLES:100 + 2 * SAMPLES] = 0.25
    height, _ = budget_eye.measure_eye(pulse, 1.0, 0.25)
    assert height == pytest.approx(2 * (1 - 0.25 * 0.25), abs=1e-9)
    main, post = budget_eye.tap_currents(4)
    assert (main, post) == pytest.approx((28 * 125e-6, 4 * 125e-6))


def test_zero_loss_channel_gives_full_swing(report):
    line = channel.StriplinePair(length=2.0, dc_resistance=0.0, loss_tangent_ref=0.0)
    rows = budget_eye.eye_table(line)
    report(f"zero loss: code 0 {rows[0][1] * 1e3:.2f} mV {rows[0][2]:.3f} UI, code 4 {rows[4][1] * 1e3:.2f} mV")
    assert rows[0][1] == pytest.approx(0.400, rel=0.005)
    assert rows[0][2] > 0.97
    assert rows[4][1] == pytest.approx(0.300, rel=0.005)
    scaled = budget_eye.eye_table(line, swing=0.44)
    assert scaled[0][1] == pytest.approx(0.440, rel=0.005)
    weaker = budget_eye.eye_table(line, main_unit=125e-6, post_unit=125e-6)
    assert weaker[0][1] == pytest.approx(0.200, rel=0.005)


def test_lossy_line_closes_every_code(report):
    rows = budget_eye.eye_table(channel.line_for_loss(40.0))
    report(f"40 dB line: best height {max(row[1] for row in rows) * 1e3:.1f} mV")
    assert all(height < 0 and width == 0 for _, height, width in rows)


def test_lane_line_opens_with_pre_emphasis(report):
    rows = budget_eye.eye_table(channel.line_for_loss(14.0))
    best = max(rows, key=lambda row: row[1])
    report(f"14 dB line: code 0 {rows[0][1] * 1e3:.1f} mV, best code {best[0]} {best[1] * 1e3:.1f} mV")
    assert rows[0][1] < best[1]
    assert 6 <= best[0] <= 12
    assert best[1] > 2 * rows[0][1]
    assert budget_eye.best_code() == best[0]


def test_lossy_eye_fails_the_script(monkeypatch, report):
    lane = channel.line_for_loss(14.0)
    monkeypatch.setattr(budget_eye.channel, "line_for_loss", lambda loss: lane)
    monkeypatch.setattr(budget_eye, "flight_ps", lambda path, folder=None: 14000.0)
    report("script with an open eye on its lossy line")
    assert budget_eye.main([]) == 1


def test_run_bits():
    assert budget_eye.run_bits(14271.1) == 20 + 12 + 29 + 32 + 127
    assert budget_eye.run_bits(14271.1, latency_ui=8) == 20 + 8 + 29 + 32 + 127
    for flight in (0.0, 9999.0, 14271.1, 17000.0, 33250.5):
        assert budget_eye.run_bits(flight + 1000.0) - budget_eye.run_bits(flight) == 2

    # 400 ps bits at 2.5 Gb/s: 25 start-up bits and 36 of flight
    assert budget_eye.run_bits(14271.1, unit_interval=400e-12) == 25 + 12 + 36 + 32 + 127
    with pytest.raises(ValueError):
        budget_eye.run_bits(14271.1, unit_interval=0.0)


# the 50 % point of the analytic step, found by integrating its impulse response
def test_flight_on_spice_channel(tmp_path, report):
    line = channel.line_for_loss(14.0)
    subckt = tmp_path / "channel_14db.sp"
    channel.write_subckt(line, "channel_14db", subckt)
    flight = budget_eye.flight_ps(subckt)

    count, interval = 2 ** 17, 1e-12
    frequency = np.fft.rfftfreq(count, interval)
    edge = 40e-12
    impulse = np.fft.irfft(line.sdd21(np.where(frequency == 0, 1e-3, frequency)) / 2
                           * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * edge), count)
    step = np.cumsum(impulse)
    final = abs(line.sdd21(np.array([1e-3]))[0]) / 2
    index = int(np.argmax(step >= final / 2))
    expected = (index - 1 + (final / 2 - step[index - 1]) / (step[index] - step[index - 1])) * interval - edge / 2
    report(f"flight {flight:.1f} ps on ngspice, {expected * 1e12:.1f} ps analytic")
    assert flight == pytest.approx(expected * 1e12, abs=10)
    assert line.delay() * 1e12 < flight < line.delay() * 1e12 + 1000


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget_eye.flight_ps(tmp_path / "missing.sp")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* channel\n.subckt channel_x inp inn\n.ends\n")
    with pytest.raises(ValueError):
        budget_eye.flight_ps(garbled)
    for code in (-1, 13, 2.5):
        with pytest.raises(ValueError):
            budget_eye.tap_currents(code)
    for value in (-250e-6, 0.0, float("nan")):
        with pytest.raises(ValueError):
            budget_eye.tap_currents(0, main_unit=value)
    with pytest.raises(ValueError):
        budget_eye.tap_currents(0, swing=-0.4)
    for flight in (float("nan"), -5.0, "14000"):
        with pytest.raises(ValueError):
            budget_eye.run_bits(flight)
    with pytest.raises(ValueError):
        budget_eye.measure_eye(np.ones(1000), 1.0, 0.0)
    with pytest.raises(SystemExit):
        budget_eye.main(["--main-ua", "lots"])
    with pytest.raises(SystemExit):
        budget_eye.main(["--post-ua", "-250"])
