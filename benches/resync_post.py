#!/usr/bin/env python3
# Resync skew figures

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep import measure, prbs, skew  # noqa: E402

UI = 500e-12
CLOCK_START = 1e-9          # tck in benches/resync.sp
SETTLED_START = CLOCK_START + 3 * UI
LEAD = 3
SEED = 0x1C
PRBS_BITS = 55
TRAIL = 3
MIN_TRANSITIONS = 32

STAGES = {
    "resync": (("main", "v(xdut.dm)", "v(xdut.dmb)"), ("post", "v(xdut.dp)", "v(xdut.dpb)")),
    "delay_array": (("main", "v(m)", "v(mb)"), ("post", "v(p)", "v(pb)")),
}


def sent_bits():
    # The source holds its last level after the pattern, so the outputs carry zeros to the end.
    return np.concatenate([np.zeros(LEAD, np.uint8), prbs.prbs7(PRBS_BITS, SEED), np.zeros(TRAIL + 8, np.uint8)])


def measure_stages(path):
    """Return every stream's transitions at both stages, each checked against the sent bits."""
    names = ["v(vdd)"] + [name for streams in STAGES.values() for _, q, qb in streams for name in (q, qb)]
    wave = measure.read_wrdata(path, names)
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    if not 0.9 < vdd < 1.5:
        raise ValueError(f"v(vdd) reads {vdd:.4g} V")
    sent = sent_bits()
    expected = int(np.count_nonzero(np.diff(sent.astype(int))))

    results = {}
    for stage, streams in STAGES.items():
        for stream, q, qb in streams:
            print(f"measuring {q} against {qb}", flush=True)
            result = skew.pair_skew(t, wave[q], wave[qb], vdd / 2, UI, sent, SETTLED_START, t[-1] - UI / 4,
                                    min_transitions=MIN_TRANSITIONS)
            if result.count != expected:
                raise ValueError(f"{q} makes {result.count} transitions, the sent bits make {expected}")
            results[stage, stream] = result
    return results


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("resync_post: SIGNOFF_DIR is not set")
    try:
        results = measure_stages(run_dir / "resync.txt")
    except ValueError as error:
        sys.exit(f"resync_post: {error}")

    # Print the figures
    for stage in STAGES:
        suffix = "" if stage == "resync" else f"_{stage}"
        streams = [results[stage, stream] for stream, _, _ in STAGES[stage]]
        print(f"skew{suffix}_ps = {skew.largest_skew(*streams) * 1e12:.4f}")
        for (stream, _, _), result in zip(STAGES[stage], streams):
            print(f"skew{suffix}_{stream}_ps = {skew.largest_skew(result) * 1e12:.4f}")
            print(f"transitions{suffix}_{stream} = {result.count}")


if __name__ == "__main__":
    main()
