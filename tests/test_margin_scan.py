# Margin scan and crossed-corner script tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


margins = load("margins")
crossed = load("crossed")


class Bench:
    """Error-free between low and high, counting runs."""

    def __init__(self, low, high):
        self.low, self.high, self.runs = low, high, []

    def __call__(self, value):
        self.runs.append(value)
        return self.low <= value <= self.high


@pytest.mark.parametrize("direction, expected", [(1, 1067), (-1, 791)])
def test_edge_found_within_resolution_on_either_side(direction, expected):
    bench = Bench(791, 1067)
    edge, bounded = margins.find_edge(bench, 930, direction, 100, 5)
    print(f"\n    edge {edge:g} after {len(bench.runs)} runs")
    assert bounded
    assert abs(edge - expected) <= margins.RESOLUTION_PS
    assert bench(edge)
    assert len(bench.runs) <= 5 + 5 + 1


def test_edge_beyond_range_is_marked_unbounded():
    bench = Bench(-10_000, 10_000)
    edge, bounded = margins.find_edge(bench, 20, 1, 100, 5)
    assert (edge, bounded) == (520, False)
    assert len(bench.runs) == 5


def test_first_step_failing_bisects_towards_nominal():
    bench = Bench(0, 33)
    edge, bounded = margins.find_edge(bench, 20, 1, 100, 5)
    assert bounded
    assert 33 - margins.RESOLUTION_PS <= edge <= 33


def test_failing_runs_never_pass():
    edge, bounded = margins.find_edge(lambda value: False, 590, -1, 100, 5)
    assert (edge, bounded) == (590, True)


def test_deck_parameters_read_in_ps():
    text = ".param ui=500p t250=1n off500=590p off1g=0.93n off2g=-20p\n.param tdata=1.0n\n.param x={ui/2}\n"
    values = margins.deck_parameters(text, ["off500", "off1g", "off2g", "tdata"])
    assert values == pytest.approx({"off500": 590, "off1g": 930, "off2g": -20, "tdata": 1000})


def test_serializer_deck_nominals():
    values = margins.deck_parameters((ROOT / "benches" / "serializer.sp").read_text(), list(margins.SEARCH))
    assert values == pytest.approx({"off500": 590, "off1g": 900, "off2g": 20, "tdata": 1000})


def test_missing_or_garbled_parameter_fails():
    with pytest.raises(KeyError, match="tdata"):
        margins.deck_parameters(".param off1g=930p\n", ["off1g", "tdata"])
    with pytest.raises(ValueError):
        margins.deck_parameters(".param off1g=930q\n", ["off1g"])


def test_errors_figure_decides_a_run():
    assert margins.error_free(margins.read_figures("bits_checked = 64\nerrors = 0\n"))
    assert not margins.error_free(margins.read_figures("errors = 3\n"))
    assert not margins.error_free(margins.read_figures("errors_dm = 0\nerrors_dp = 0\n"))
    assert not margins.error_free(margins.read_figures("errors = nan\n"))
    assert not margins.error_free(margins.read_figures(""))


def test_rows_judged_on_both_bounds():
    rows = [{"name": "low", "figure": "swing", "min": 350, "max": None, "unit": "mVppd"},
            {"name": "high", "figure": "step", "min": None, "max": 2, "unit": "dB"}]
    verdicts = crossed.judge({"swing": 349.9, "step": 1.9}, rows)
    assert [held for _, _, held in verdicts] == [False, True]
    verdicts = crossed.judge({"swing": 350.1, "step": 2.1}, rows)
    assert [held for _, _, held in verdicts] == [True, False]


def test_missing_figure_fails_its_row():
    rows = [{"name": "errors", "figure": "errors", "min": None, "max": 0, "unit": "errors"}]
    assert crossed.judge({}, rows)[0][2] is False
    assert crossed.judge({"errors": float("nan")}, rows)[0][2] is False
    assert crossed.judge(crossed.read_figures("errors = 0\n"), rows)[0][2] is True


def test_crossed_rows_cover_both_benches():
    rows = crossed.bench_rows()
    figures = {(row["bench"], row["figure"]) for row in rows}
    assert {("combiner", "swing_mvppd"), ("combiner", "pe_max_db"), ("combiner", "pe_step_max_db"),
            ("combiner", "pe_step_min_db"), ("serializer", "errors"), ("serializer", "setup_min_ps"),
            ("serializer", "hold_min_ps")} <= figures
    assert all(row["min"] is not None or row["max"] is not None for row in rows)


def test_own_deck_places_header_and_cells():
    deck = "Title line\n.include circuits/clkbuf.sp\n.include circuits/txpad.sp\nvsup vdd 0 {vdd}\n.end\n"
    text = crossed.own_deck(deck, "/run/header.spice", {"txout": Path("/run/txout.spice")}, set())
    lines = text.splitlines()
    assert lines[:5] == ["Title line", ".include /run/header.spice", ".include /run/txout.spice",
                         f".include {ROOT / 'circuits' / 'clkbuf.sp'}", f".include {ROOT / 'circuits' / 'txpad.sp'}"]
    with pytest.raises(ValueError):
        crossed.own_deck("Title line\nvsup vdd 0 1.2\n.end\n", "/run/header.spice")


def test_failure_summary_names_streams_and_checks():
    log = ("errors_dm = 0\nerrors_dp = 18\nerrors_m = 0\nerrors_p = 5\n"
           "ERROR: ser crossing count wrong near bit 47\nERROR: ser crossing count wrong near bit 51\n"
           "ERROR: xdelay.l2q crossing count wrong near bit 8\nERROR: clock edge 3 of xdelay.ckb not found once\n"
           "errors = 27\n")
    assert margins.failure_summary(log) == ("dp stream 18, p stream 5, clock edge 1, ser crossings 2, "
                                            "xdelay.l2q crossings 1")
    assert margins.failure_summary("errors_dm = 0\nerrors = 0\n") == "none"

    # checks reported as FAIL, with the deck's closing lines, which name no check
    failed = log.replace("ERROR: ", "FAIL: ") + ("FAIL: a crossing or clock edge is missing or extra, so the figures "
                                                 "that read it are not printed\nFAIL: 27 errors\n")
    assert margins.failure_summary(failed) == margins.failure_summary(log)
    assert margins.failure_summary("errors_dm = 4\n") == "no figures"
