# Latency budget

import argparse
import math
import sys

UI_PS = 500.0
MUX_PS = 150.0
LATCH_PS = 120.0
COMBINER_PS = 50.0

# clock periods in UI
CK250_UI = 8
CK500_UI = 4
CK1G_UI = 2
CK2G_UI = 1


def latency_steps(ck500_ps, ck1g_ps, ck2g_ps, mux_ps=MUX_PS, latch_ps=LATCH_PS,
                  combiner_ps=COMBINER_PS, clock_buffer_ps=0.0, ui_ps=UI_PS):
    """Follow bit 0 of a word from its ck250 load edge to the near-end pads.

    Offsets are the rising edges of ck500, ck1g and ck2g after the ck250
    load edge at the lane ports. Every clock is delayed by the same
    clock_buffer_ps. Returns a list of (step, time in ps, note).
    """
    for name, value in (("ck500_ps", ck500_ps), ("ck1g_ps", ck1g_ps), ("ck2g_ps", ck2g_ps)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    for name, value in (("mux_ps", mux_ps), ("latch_ps", latch_ps), ("combiner_ps", combiner_ps),
                        ("clock_buffer_ps", clock_buffer_ps)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be finite and >= 0, got {value!r}")
    if not math.isfinite(ui_ps) or ui_ps <= 0:
        raise ValueError(f"ui_ps must be positive, got {ui_ps!r}")

    # load bit 0 into the first mux stage
    load = clock_buffer_ps
    arrival = load + mux_ps
    steps = [("ck250 load edge at the mux clock pins", load, ""),
             ("stage 1 mux out (ck250)", arrival, "")]
    width = CK250_UI / 2 * ui_ps

    # select bit 0 on the next rising edge of each mux clock
    for name, offset, period in (("ck500", ck500_ps, CK500_UI), ("ck1g", ck1g_ps, CK1G_UI)):
        edge = _next_edge(arrival, load + offset, period * ui_ps)
        steps.append((f"{name} rise", edge, f"samples the previous bit at {100 * (edge - arrival) / width:.0f} %"))
        arrival = edge + mux_ps
        steps.append((f"{name} mux out", arrival, ""))
        width = period / 2 * ui_ps

    # retime on ck2g, then L1 and the resync latch half a period apart
    # The retiming latch is open while ck2g is high, so a bit that arrives in
    # that half passes at once and is held from the falling edge.
    period = CK2G_UI * ui_ps
    edge = _next_edge(arrival, load + ck2g_ps, period)
    if edge - arrival > period / 2:
        edge -= period
        steps.append(("ck2g high, retime latch open", edge, f"bit arrives {arrival - edge:.0f} ps into the high half"))
    else:
        steps.append(("ck2g rise, retime latch", edge, f"samples the previous bit at {100 * (edge - arrival) / width:.0f} %"))
    ready = max(edge, arrival) + latch_ps
    for name in ("L1", "resync latch"):
        edge += CK2G_UI * ui_ps / 2
        ready = max(edge, ready) + latch_ps
        steps.append((f"{name} out", ready, "transparent, data late" if ready - edge > latch_ps else ""))

    # drive the pads
    steps.append(("combiner out at the pads", ready + combiner_ps, ""))
    return steps


def latency_estimate_ui(ck500_ps, ck1g_ps, ck2g_ps, mux_ps=MUX_PS, latch_ps=LATCH_PS,
                        combiner_ps=COMBINER_PS, clock_buffer_ps=0.0, ui_ps=UI_PS):
    """Return the estimated latency from the ck250 load edge at the lane
    ports to the near-end pad crossing of the word's first bit, in UI."""
    steps = latency_steps(ck500_ps, ck1g_ps, ck2g_ps, mux_ps, latch_ps, combiner_ps, clock_buffer_ps, ui_ps)
    return steps[-1][1] / ui_ps


def mid_bit_offsets(mux_ps=MUX_PS, ui_ps=UI_PS):
    """Return the ck500, ck1g and ck2g offsets (ps) that put each rising
    edge in the middle of the bit from the stage before it."""
    offsets = []
    arrival = mux_ps
    width = CK250_UI / 2 * ui_ps
    for period in (CK500_UI, CK1G_UI, CK2G_UI):
        edge = arrival + width / 2
        offsets.append(edge % (period * ui_ps))
        arrival = edge + mux_ps
        width = period / 2 * ui_ps
    return tuple(offsets)


def _next_edge(arrival, offset, period):
    return offset + math.ceil((arrival - offset) / period) * period


def main(argv=None):
    parser = argparse.ArgumentParser(description="Raistep latency budget")
    parser.add_argument("--ck500-ps", type=float, help="ck500 rise after ck250 (default mid-bit)")
    parser.add_argument("--ck1g-ps", type=float, help="ck1g rise after ck250 (default mid-bit)")
    parser.add_argument("--ck2g-ps", type=float, help="ck2g rise after ck250 (default mid-bit)")
    parser.add_argument("--mux-ps", type=float, default=MUX_PS)
    parser.add_argument("--latch-ps", type=float, default=LATCH_PS)
    parser.add_argument("--combiner-ps", type=float, default=COMBINER_PS)
    parser.add_argument("--clock-buffer-ps", type=float, default=0.0)
    parser.add_argument("--ui-ps", type=float, default=UI_PS)
    args = parser.parse_args(argv)

    # fill missing offsets
    defaults = mid_bit_offsets(args.mux_ps, args.ui_ps)
    given = (args.ck500_ps, args.ck1g_ps, args.ck2g_ps)
    offsets = [default if value is None else value for value, default in zip(given, defaults)]
    print(f"offsets after ck250: ck500 {offsets[0]:.0f} ps, ck1g {offsets[1]:.0f} ps, ck2g {offsets[2]:.0f} ps"
          + ("" if None not in given else " (missing ones placed mid-bit)"))
    print(f"delays: mux {args.mux_ps:.0f} ps, latch {args.latch_ps:.0f} ps, combiner {args.combiner_ps:.0f} ps, "
          f"clock buffer {args.clock_buffer_ps:.0f} ps")

    # print each step
    steps = latency_steps(*offsets, args.mux_ps, args.latch_ps, args.combiner_ps, args.clock_buffer_ps, args.ui_ps)
    for name, time, note in steps:
        print(f"  {name:<38} {time / 1000:7.3f} ns {time / args.ui_ps:6.2f} UI  {note}".rstrip())
    total = steps[-1][1]
    print(f"latency {total / 1000:.3f} ns, {total / args.ui_ps:.2f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
