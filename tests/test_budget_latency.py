# Latency budget tests

import pytest

from raistep.budget_latency import latency_estimate_ui, latency_steps, main, mid_bit_offsets


def test_mid_bit_case_by_hand():
    # mux out 150, ck500 1150 -> 1300, ck1g 1800 -> 1950, ck2g 2200,
    # L1 2450 -> 2570, resync 2700 -> 2820, combiner 2870 ps
    assert mid_bit_offsets() == pytest.approx((1150, 800, 200))
    assert latency_estimate_ui(1150, 800, 200) == pytest.approx(2870 / 500)


def test_late_ck500_waits_for_next_edge():
    # ck500 at 100 ps is before the first mux output, so 2100 ps selects it
    assert latency_estimate_ui(100, 800, 200) == pytest.approx(3870 / 500)
    assert latency_estimate_ui(2100, 800, 200) == pytest.approx(3870 / 500)


def test_delays_add_where_expected():
    base = latency_estimate_ui(1150, 800, 200)
    assert latency_estimate_ui(1150, 800, 200, combiner_ps=100) == pytest.approx(base + 0.1)
    assert latency_estimate_ui(1150, 800, 200, clock_buffer_ps=80) == pytest.approx(base + 0.16)
    assert latency_estimate_ui(1150, 800, 200, latch_ps=100) == pytest.approx(base - 0.04)


def test_slow_latch_goes_transparent():
    # 300 ps retime out at 2500 misses the L1 edge at 2450
    steps = latency_steps(1150, 800, 200, latch_ps=300)
    assert [name for name, _, _ in steps][-3:] == ["L1 out", "resync latch out", "combiner out at the pads"]
    assert [time for _, time, _ in steps][-3:] == pytest.approx([2800, 3100, 3150])


def test_bad_input_fails():
    with pytest.raises(ValueError):
        latency_estimate_ui(1150, float("nan"), 200)
    with pytest.raises(ValueError):
        latency_estimate_ui(1150, 800, 200, mux_ps=-1)
    with pytest.raises(ValueError):
        latency_estimate_ui(1150, 800, 200, ui_ps=0)


def test_script_prints_total(capsys):
    assert main([]) == 0
    assert "latency 2.870 ns, 5.74 UI" in capsys.readouterr().out


def test_bit_arriving_while_retiming_latch_is_open():
    # The ck1g mux output reaches 1127 ps, 22 ps after ck2g rose at 1105 ps,
    # so it passes the open latch at once: L1 at 1355 + 92, resync at 1605 + 92, pads 50 ps later.
    steps = latency_steps(590, 930, 20, mux_ps=112, latch_ps=92, combiner_ps=50,
                                         clock_buffer_ps=85)
    assert steps[-1][1] == pytest.approx(1747.0)
    assert any("open" in step[0] for step in steps)

    # 30 ps less mux delay lands the bit before the rise, with the same result at the pads
    earlier = latency_steps(590, 930, 20, mux_ps=82, latch_ps=92, combiner_ps=50,
                                           clock_buffer_ps=85)
    assert earlier[-1][1] == pytest.approx(1747.0)
    assert not any("open" in step[0] for step in earlier)
