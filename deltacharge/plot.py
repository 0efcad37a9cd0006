"""Waveform plot of a frames run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from deltacharge import wrdata  # noqa: E402

TRACES = ("vint", "vpost", "vi", "vf")


def plot(run_folder, output):
    data = wrdata.read(Path(run_folder) / "frames_plot.txt", columns=len(TRACES))
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    for index, name in enumerate(TRACES):
        axes.plot(data[:, 0] * 1e6, data[:, index + 1], label=name, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Three frames at n = 1: 0, +100 pA, -300 pA (extracted core, tt)")
    axes.legend(loc="upper right", ncol=4, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        plot(args.run_folder, args.output)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
