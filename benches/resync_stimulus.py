#!/usr/bin/env python3
# Resync bench stimulus

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep import prbs  # noqa: E402

DECK = ROOT / "benches" / "resync.sp"
BEGIN = "* begin stimulus written by benches/resync_stimulus.py\n"
END = "* end stimulus\n"

# 64 bits of PRBS7 from all ones, then the window pattern four times. The pattern holds a
# rising and a falling edge of both streams and ends with the same four bits as the PRBS
# stretch, so every repeat follows the same history.
PRBS_BYTES = 8
WINDOW_WORD = 0x75
WINDOW_REPEATS = 4
LATENCY_EDGES = 3          # 2 GHz edges from a byte's load edge to its bit 0 at the resync outputs

# Sections of resync clock edges: the lane's phase, data later by the window (clock earlier),
# data earlier by the window (clock later). The last repeat only carries the post stream's
# edge out of the hold section.
LANE = "lane"
SETUP = "setup"
HOLD = "hold"
SECTIONS = (LANE, SETUP, HOLD)


def words():
    bits = prbs.prbs7(8 * PRBS_BYTES)
    return [int(word) for word in prbs.to_words(bits)] + [WINDOW_WORD] * WINDOW_REPEATS


def sent_bits():
    """Bits on the line, bit 0 of byte 0 first."""
    return np.array([(word >> bit) & 1 for word in words() for bit in range(8)], dtype=np.uint8)


def section_edges():
    """First and last resync clock edge of each section, counted from the first edge at t250."""
    first = LATENCY_EDGES + 8 * PRBS_BYTES
    return {name: (first + 8 * index, first + 8 * index + 7) for index, name in enumerate(SECTIONS)}


def bit_of_edge(edge):
    """Index in sent_bits() of the main bit that a resync clock edge launches."""
    return edge - LATENCY_EDGES


def stop_edge():
    """Last resync clock edge that the transient must pass by a full bit."""
    return section_edges()[HOLD][1] + 1


def data_lines():
    """One PWL source a bit line, each byte changing where the lane's logic launches it."""
    lines = []
    table = words()
    for bit in range(8):
        levels = [(word >> bit) & 1 for word in table]
        points = [f"0 {{vdd*{levels[0]}}}"]
        for index in range(1, len(levels)):
            if levels[index] == levels[index - 1]:
                continue
            launch = "launch_early" if index % 2 == 0 else "launch_late"
            change = f"t250+{8 * index - 4}*ui+{launch}"
            points.append(f"{{{change}}} {{vdd*{levels[index - 1]}}}")
            points.append(f"{{{change}+edge_data}} {{vdd*{levels[index]}}}")
        lines.append(f"vd{bit} sd{bit} 0 pwl({' '.join(points)})\n")
        lines.append(f"rd{bit} sd{bit} d{bit} 50\n")
    return "".join(lines)


def resync_clock():
    """The resync clock: three pulse trains in series, one for each section's phase."""
    edges = section_edges()
    setup_first = edges[SETUP][0]
    hold_first = edges[HOLD][0]
    pulse = "{edge_fast} {edge_fast} {ui/2-edge_fast} {ui}"
    return (f"vck2g_lane s2g_tx s2g_tx1 pulse(0 {{vdd}} {{t250+off2g-edge_fast/2}} {pulse} {setup_first})\n"
            f"vck2g_setup s2g_tx1 s2g_tx2 pulse(0 {{vdd}} {{t250+off2g+{setup_first}*ui-window-edge_fast/2}} "
            f"{pulse} {hold_first - setup_first})\n"
            f"vck2g_hold s2g_tx2 0 pulse(0 {{vdd}} {{t250+off2g+{hold_first}*ui+window-edge_fast/2}} {pulse})\n"
            "r2g_tx s2g_tx ck2g_tx 50\n")


def stimulus():
    return (BEGIN
            + "* data through 50 ohm, bytes in hex with d0 first on the line: "
            + " ".join(f"{word:02x}" for word in words()) + "\n"
            + data_lines()
            + "\n* resync clock through 50 ohm, stepped between the window's repeats\n"
            + resync_clock()
            + f".csparam stop={{t250+off2g+{stop_edge() + 1}*ui+ui/2+window}}\n"
            + END)


def written_stimulus(text):
    """The stimulus block of a deck's text."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the deck must hold exactly one stimulus block")
    start = text.index(BEGIN)
    return text[start:text.index(END, start) + len(END)]


def main():
    text = DECK.read_text()
    old = written_stimulus(text)
    DECK.write_text(text.replace(old, stimulus()))
    print(f"wrote the stimulus of {DECK.relative_to(ROOT)}: {len(words())} bytes, sections {section_edges()}")


if __name__ == "__main__":
    main()
