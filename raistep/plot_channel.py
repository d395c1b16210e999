# Writes doc/channel_loss.png, the channel loss plot

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from raistep import channel

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "channel_loss.png"


def main(output=OUTPUT):
    frequency = np.linspace(5e6, 5e9, 400)
    lane = channel.line_for_loss(14.0)
    lossy = channel.line_for_loss(40.0)

    # ngspice ac of the written 14 dB subcircuit
    print("running ngspice ac on the 14 dB subcircuit", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        subckt = Path(folder) / "channel_14db.sp"
        channel.write_subckt(lane, "channel_14db", subckt)
        spice_frequency, spice_sdd21 = channel.simulate_sdd21(subckt, Path(folder) / "ac", 50e6, 5e9, 100)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(lane.sdd21(frequency))), label=f"14 dB line, {lane.length:.2f} m")
    axes.plot(spice_frequency / 1e9, 20 * np.log10(np.abs(spice_sdd21)), "o", markersize=3, markerfacecolor="none",
              label="14 dB line, ngspice ac")
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(lossy.sdd21(frequency))), label=f"40 dB line, {lossy.length:.2f} m")
    axes.axvline(1.0, color="grey", linewidth=0.5)
    axes.set_xlim(0, 5)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
