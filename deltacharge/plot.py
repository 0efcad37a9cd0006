"""Plots of a frames run and of the noise spectra, for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from deltacharge import cds, wrdata  # noqa: E402

TRACES = ("vint", "vpost", "vi", "vf")


def frames(run_folder, output, title):
    data = wrdata.read(Path(run_folder) / "frames_plot.txt", columns=len(TRACES))
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    for index, name in enumerate(TRACES):
        axes.plot(data[:, 0] * 1e6, data[:, index + 1], label=name, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title or "Three frames at n = 1: 0, +100 pA, -300 pA (extracted core, tt)")
    axes.legend(loc="upper right", ncol=4, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def cds_weight(freq, dt=cds.DT):
    return 4 * np.sin(np.pi * freq * dt) ** 2


def mean_cds_weight(edges, dt=cds.DT):
    """Average 4 sin^2(pi f dt) over each band between successive edges."""
    low, high = edges[:-1], edges[1:]
    ripple = np.sin(2 * np.pi * high * dt) - np.sin(2 * np.pi * low * dt)
    return 2 - ripple / (2 * np.pi * dt * (high - low)) * 2


def noise(run_folder, output, title):
    folder = Path(run_folder)
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)

    # Output densities at vpost, both phases
    for phase, label in (("int", "integration phase"), ("reset", "reset phase (removed by CDS)")):
        spectrum = wrdata.read(folder / f"noise_{phase}.txt", columns=1)
        axes.loglog(spectrum[:, 0], spectrum[:, 1] * 1e9, label=f"vpost, {label}", linewidth=1)

    # Integration phase after the CDS transfer
    spectrum = wrdata.read(folder / "noise_int.txt", columns=1)
    edges = np.logspace(np.log10(spectrum[0, 0]), np.log10(spectrum[-1, 0]), 801)
    centres = np.sqrt(edges[:-1] * edges[1:])
    density = np.exp(np.interp(np.log(centres), np.log(spectrum[:, 0]), np.log(spectrum[:, 1])))
    weighted = density * np.sqrt(mean_cds_weight(edges))
    axes.loglog(centres, weighted * 1e9, label="integration phase times CDS weight (band average)", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/rtHz)")
    axes.set_ylim(1e-1, None)
    axes.grid(alpha=0.3, which="both")

    weight_axes = axes.twinx()
    near = np.logspace(0, 5, 20000)
    weight_axes.semilogx(near, cds_weight(near), color="grey", linewidth=0.5, alpha=0.5)
    weight_axes.set_ylabel("CDS weight 4 sin^2(pi f dt)", color="grey")
    weight_axes.set_ylim(0, 8)

    axes.set_title(title or "Noise at vpost, n = 10 (.noise, extracted core, tt)")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("frames", "noise"))
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    plot = {"frames": frames, "noise": noise}[args.kind]
    try:
        plot(args.run_folder, args.output, args.title)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
