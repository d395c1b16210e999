# Eye diagram plot
# Writes one PNG of about 600 x 400 px, at the path its caller gives.

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

from raistep.measure import _waveform, _window

POINTS_PER_UI = 64


def plot_eye(t, v, ui, t_start, t_stop, path, title):
    """Plot the differential waveform folded over two UI, in mV, from
    t_start to t_stop, and write it as a PNG at path."""
    t, v = _waveform(t, v)
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"ui must be positive and finite, got {ui!r}")
    _window(t, t_start, t_stop)
    count = int(np.floor((t_stop - t_start) / ui + 1e-9)) - 1
    if count < 1:
        raise ValueError(f"window of {(t_stop - t_start) / ui:.3g} UI is shorter than the two UI plotted")

    # resample one trace per UI, two UI long
    phase = np.arange(2 * POINTS_PER_UI + 1) / POINTS_PER_UI
    starts = t_start + ui * np.arange(count)
    traces = np.interp(starts[:, None] + ui * phase[None, :], t, v) * 1e3
    segments = np.stack([np.broadcast_to(phase, traces.shape), traces], axis=-1)

    # draw and write
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.6, alpha=0.35))
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(0, 2)
    margin = 0.05 * max(float(np.ptp(traces)), 1.0)
    axes.set_ylim(traces.min() - margin, traces.max() + margin)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return str(path)
