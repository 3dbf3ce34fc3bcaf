#!/usr/bin/env python3
# Piezo envelope plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import envelope  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the per-cycle piezo peak and the chop phases of a run.")
    parser.add_argument("file")
    parser.add_argument("image")
    parser.add_argument("--arrivals", type=envelope.number_list(float), default=[envelope.FIRST_ARRIVAL])
    parser.add_argument("--freq", type=float, default=envelope.CARRIER_HZ)
    args = parser.parse_args(argv)

    # Read the run
    period = 1 / args.freq
    try:
        data = envelope.read_wrdata(args.file)
    except envelope.MeasureError as error:
        print(f"plot_envelope: {error}", file=sys.stderr)
        return 2
    phases = envelope.chop_phases(data)
    print(f"read {len(data['time'])} samples and {len(phases)} chop phases from {args.file}")

    figure, axes = plt.subplots(len(args.arrivals), 1, figsize=(7, 2.6 * len(args.arrivals)),
                                dpi=90, squeeze=False)
    for axis, arrival in zip(axes[:, 0], args.arrivals):
        cycles = min(envelope.PULSE_CYCLES, int((data["time"][-1] - arrival) / period))
        if cycles <= 0:
            continue
        peaks = envelope.cycle_peaks(data["time"], data["pz"], arrival, period, cycles)

        # Shade chop phases
        for phase in phases:
            start = (phase.t_on - arrival) / period
            stop = (phase.t_off - arrival) / period
            if stop < 0 or start > cycles:
                continue
            color = "tab:blue" if phase.sign > 0 else "tab:orange"
            axis.axvspan(max(start, 0), min(stop, cycles), color=color, alpha=0.15, linewidth=0)

        axis.plot(np.arange(cycles), peaks, color="black", linewidth=0.8)

        # Mark read windows
        windows = envelope.read_windows(data, arrival, period, cycles)
        axis.plot([0.5 * (window.first + window.last + 1) for window in windows],
                  [window.value for window in windows], "o", color="tab:red", markersize=3)
        axis.set_xlim(0, cycles)
        axis.set_ylabel("pz peak (V)")
        axis.set_title(f"pulse at {arrival * 1e6:.2f} us (blue chopa, orange chopb, red read windows)",
                       fontsize=9)
    axes[-1, 0].set_xlabel("carrier cycle from arrival")

    figure.tight_layout()
    figure.savefig(args.image)
    print(f"wrote {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
