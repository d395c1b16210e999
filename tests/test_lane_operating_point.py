# Lane operating point and progress

import sys
from pathlib import Path

import pytest

from raistep.spice import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

NEWTON_LOG = "Circuit: * Raistep lane\nInitial Transient Solution\nNo. of Data Rows : 15095\n"
DYNAMIC_LOG = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
               "Circuit: * Raistep lane\n")
TRUE_GMIN_LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
SOURCE_LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: singular matrix:  check node xlane.xout.xresp_db\n"
              "Circuit: * Raistep lane\nNote: Starting source stepping\nNote: Source stepping completed\n")


@pytest.mark.parametrize("text, method", [
    (NEWTON_LOG, "Newton iteration"),
    (DYNAMIC_LOG, "dynamic gmin stepping"),
    (TRUE_GMIN_LOG, "true gmin stepping"),
    (SOURCE_LOG, "source stepping"),
    (DYNAMIC_LOG + "Transient op started\n", "transient operating point"),
])
def test_method_named_from_the_log(text, method):
    print(f"log ending {text.splitlines()[-1]!r} should read {method}", flush=True)
    assert lane.operating_point_method(text) == method


def test_unfinished_method_fails():
    text = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    with pytest.raises(RuntimeError, match="dynamic gmin stepping, not completed"):
        lane.operating_point_method(text)


RAW = """Title: * Raistep lane
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(txp)\tvoltage
\t1\tv(txn)\tvoltage
\t2\tv(n.xlane.xout.xm22.nsg13_lv_nmos#noi)\tvoltage
\t3\tv(xlane.xout.dm)\tvoltage
\t4\tvddtx#branch\tcurrent
Values:
 0\t1.0499022e+00
\t9.5054571e-01
\t3.0e-01
\t1.2e+00
\t-1.2139e-02
"""


def test_nodeset_holds_every_circuit_node(tmp_path):
    raw = tmp_path / "lane_dc.raw"
    raw.write_text(RAW)
    count = lane.write_nodeset(raw, tmp_path / "nodeset.sp")
    lines = [line for line in (tmp_path / "nodeset.sp").read_text().splitlines() if line.startswith(".nodeset")]
    print("\n".join(lines), flush=True)
    assert count == 3
    assert lines == [".nodeset v(txp)=1.0499022", ".nodeset v(txn)=0.95054571", ".nodeset v(xlane.xout.dm)=1.2"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Values:\n", ""), "not an ASCII operating-point file"),
    (lambda text: text.replace("\t-1.2139e-02\n", ""), "4 values for 5 variables"),
    (lambda text: text.replace("\tvoltage", "\tcurrent"), "no node voltage"),
])
def test_garbled_solution_fails(tmp_path, change, message):
    raw = tmp_path / "lane_dc.raw"
    raw.write_text(change(RAW))
    with pytest.raises(RuntimeError, match=message):
        lane.write_nodeset(raw, tmp_path / "nodeset.sp")


def test_channel_dc_resistance_of_a_known_pair(tmp_path):
    # Unequal lines joined at a shared return, so that a common-mode reading or a swapped sign shows.
    # A differential current sees 12 + 3 ohm out and 3 + 20 ohm back, and none in the return.
    (tmp_path / "channel.sp").write_text(""".subckt channel inp inn outp outn
rp inp mp 12
rn inn mn 20
rreturn mp mid 3
rreturnn mn mid 3
rp2 mid outp 1e-3
rn2 mid outn 1e-3
.ends channel
""")
    write_spiceinit(tmp_path)
    ohms = lane.channel_dc_ohms(tmp_path / "channel.sp", tmp_path)
    print(f"line resistance {ohms:.6g} ohm", flush=True)
    assert ohms == pytest.approx((12 + 3 + 3 + 20) / 2, rel=1e-6)


def test_missing_channel_fails(tmp_path):
    write_spiceinit(tmp_path)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        lane.channel_dc_ohms(tmp_path / "missing.sp", tmp_path)


def test_progress_reads_the_last_time_reached(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Initial Transient Solution\n Reference value :  1.20000e-08 Reference value :  4.63000e-08")
    line = lane.transient_progress(log, 115e-9, 61.0)
    print(line, flush=True)
    assert line.startswith("lane transient: 46.3 ns of 115.0 ns simulated (40%")
    log.write_text("Note: Starting dynamic gmin stepping\n")
    assert "operating point" in lane.transient_progress(log, 115e-9, 3.0)


def test_follow_prints_only_whole_new_lines(tmp_path):
    log = tmp_path / "command.log"
    assert lane.new_lines(log, 0, 0.0) == []
    log.write_text("lane at tt\ncharacterise tt: 5 decks\npartial")
    assert lane.new_lines(log, 0, 0.0) == ["lane at tt", "characterise tt: 5 decks"]
    assert lane.new_lines(log, 1, 0.0) == ["characterise tt: 5 decks"]
    # a log left from an earlier run is not shown
    assert lane.new_lines(log, 0, log.stat().st_mtime + 10) == []


def test_deck_without_channel_holds_its_dc_resistance(tmp_path):
    deck = lane.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", [],
                           tmp_path / "channel.sp", [0x5a, 0xa5], 12, 20e-9, lane.TIMING, 1.2, 2.04e-6,
                           channel_ohms=16.417).read_text()
    assert "xchannel" not in deck and "channel.sp" not in deck
    assert "rchannelp txp farp 16.417" in deck and "rchanneln txn farn 16.417" in deck
    assert "\nop\n" in deck and "tran " not in deck
    transient = lane.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", [],
                                tmp_path / "channel.sp", [0x5a, 0xa5], 12, 20e-9, lane.TIMING, 1.2, 2.04e-6,
                                nodeset=tmp_path / "lane_nodeset.sp").read_text()
    assert "xchannel txp txn farp farn channel" in transient
    assert f".include {tmp_path / 'lane_nodeset.sp'}" in transient
    assert "rchannelp" not in transient


def test_ngspice_failure_is_reported(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\nquit 1\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        lane.run_ngspice(deck, tmp_path, "broken.log", stop=1e-9)
