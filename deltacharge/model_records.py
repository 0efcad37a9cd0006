"""Model records: linearity and noise against sample rate."""

import argparse
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from deltacharge import cds, frames, model, model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FULL_SCALE = 500e-12
SWEEP_POINTS = 101
TRANSISTOR_CURRENTS = (-500e-12, -250e-12, 0.0, 250e-12, 500e-12)
RATES = np.arange(1, 21) * 1e3
TABLE_RATES = (1e3, 2e3, 5e3, 10e3, 20e3)
R_F = 25e6
NOISE_PARTS = ("window", "sampled", "post", "vref", "sample", "shot")
ESTIMATE_FIGURES = ("noise_int_pa", "noise_sample_pa", "noise_pa")
# Noise bench of each range, by range1p
NOISE_BENCHES = {0: "noise", 1: "noise_1pf"}
RANGE_KEYS = {0: "200ff", 1: "1pf"}
RANGE_NAMES = {0: "200 fF", 1: "1 pF"}
# Transistor benches that a record can leave out
OPTIONAL_BENCHES = ("linearity", "noise")
AGREEMENT_FIGURES = ("model_mv", "transistor_mv", "error_pct")
WRITTEN = "Written by python3 -m deltacharge.model_records"


def run_folder(runs, bench, corner):
    return Path(runs) / bench / "spec" / bench / corner


def deviation(expected, measured, full_scale=FULL_SCALE):
    """Deviation of each point from the least-squares line, as a percentage of full scale."""
    expected, measured = np.asarray(expected, dtype=float), np.asarray(measured, dtype=float)
    slope, intercept = np.polyfit(expected, measured, 1)
    if slope <= 0:
        raise ValueError(f"recovered current falls as the input rises (slope {slope:g})")
    return (measured - (slope * expected + intercept)) / slope / full_scale * 100


def linearity_sweep(channel, points=SWEEP_POINTS, full_scale=FULL_SCALE):
    """The model's CDS output, recovered current and deviation over plus or minus full scale at n = 1."""
    currents = np.linspace(-full_scale, full_scale, points)
    outputs = np.array([model.cds_output(channel, current, 1) for current in currents])
    recovered = model.recovered_current(outputs, 1, c_f=channel.nominal_c_f)
    return currents, outputs, deviation(currents, recovered, full_scale)


def model_linearity(channel, expected=TRANSISTOR_CURRENTS):
    """The model at the linearity bench's currents: CDS output, deviation and the bench's nonlinearity."""
    outputs = np.array([model.cds_output(channel, current, 1) for current in expected])
    recovered = model.recovered_current(outputs, 1, c_f=channel.nominal_c_f)
    return outputs, deviation(expected, recovered), frames.nonlinearity(recovered, expected)


def transistor_linearity(record, expected=TRANSISTOR_CURRENTS):
    """Deviation of each frame of a linearity run and its nonlinearity, read from its frame record."""
    currents = [cds.current(frame, 1) for frame in cds.read_record(record)]
    if len(currents) != len(expected):
        raise ValueError(f"{record}: {len(currents)} frames, expected {len(expected)}")
    return deviation(expected, currents), frames.nonlinearity(currents, expected)


def noise_against_rate(channel, rates=RATES):
    """The channel's noise at n = 10 in each range and the TIA's over f_s/2, with the same amplifier, at each rate.

    The TIA takes the amplifier's capacitance of the 200 fF range.
    """
    curves = {}
    for level, key in RANGE_KEYS.items():
        in_range = channel.in_range(level)
        curves[f"channel_{key}"] = np.array([model.channel_noise(in_range, rate)["total"] for rate in rates])
    amplifier = channel.in_range(0)
    curves["tia"] = np.array([model.resistive_noise(amplifier.core_noise, amplifier.sensor, R_F, amplifier.temperature,
                                                    rate / 2, c_amp=amplifier.c_amp) for rate in rates])
    return curves


def dominant(parts):
    name = max(NOISE_PARTS[1:], key=lambda key: parts[key])
    share = parts[name] ** 2 / parts["total"] ** 2
    return name, share


def write_csv(path, header, columns, source):
    with open(path, "w") as handle:
        handle.write(f"# {WRITTEN} from {source}; do not edit\n")
        handle.write(",".join(header) + "\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"wrote {path}", flush=True)


def plot_linearity(path, sweeps, points, transistors):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    currents = np.array(TRANSISTOR_CURRENTS) * 1e12
    for corner, deviations in points.items():
        line, = axes.plot(currents, deviations, "x", label=f"model, {corner}", markersize=6)
        if corner in sweeps:
            axes.plot(sweeps[corner][0] * 1e12, sweeps[corner][2], ":", color=line.get_color(), linewidth=0.8,
                      label=f"model curve, 101 points, {corner}")
        if corner in transistors:
            axes.plot(currents, transistors[corner], "o", color=line.get_color(), fillstyle="none",
                      label=f"transistors, {corner}", markersize=5)
    axes.set_xlabel("cell current (pA), n = 1")
    axes.set_ylabel("deviation from line (% of 500 pA)")
    axes.set_title("Linearity at the linearity bench's five currents", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def plot_noise(path, rates, noise):
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, curves in noise.items():
        line, = axes.plot(rates / 1e3, curves["channel_200ff"] * 1e12, label=f"channel, 200 fF, {corner}", linewidth=1)
        axes.plot(rates / 1e3, curves["channel_1pf"] * 1e12, "-.", color=line.get_color(),
                  label=f"channel, 1 pF, {corner}", linewidth=1)
        axes.plot(rates / 1e3, curves["tia"] * 1e12, "--", color=line.get_color(), label=f"25 Mohm TIA, {corner}",
                  linewidth=1)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("sample rate (kS/s)")
    axes.set_ylabel("input noise (pA rms)")
    axes.set_title("Model noise against sample rate, n = 10", fontsize=10)
    axes.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, bbox_inches="tight")
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def noise_rows(corners, parts, estimates=None):
    """Rows of the model's noise terms with the dominant term, beside the .noise estimate where there is one."""
    rows = []
    for corner in corners:
        model_parts = parts[corner]
        name, share = dominant(model_parts)
        row = [corner] + [f"{model_parts[key] * 1e12:.4f}" for key in NOISE_PARTS + ("total",)]
        if estimates is not None:
            estimate = estimates[corner]
            row += [f"{estimate[key]:.4f}" for key in ESTIMATE_FIGURES]
            row += [f"{model_parts['total'] * 1e12 / estimate['noise_pa']:.2f}"]
        rows.append(row + [f"{name} ({share:.0%})"])
    return rows


def record(runs, out, corners, commands, date, without=()):
    """Read the runs, write the CSV files, the plots and the record, and return the record's path.

    without names the transistor benches whose runs were not made (linearity, noise). Their runs
    are not read, the record says so, and model_linearity.csv and .png are left as they are.
    """
    unknown = sorted(set(without) - set(OPTIONAL_BENCHES))
    if unknown:
        raise ValueError(f"no transistor bench called {', '.join(unknown)}")
    linearity, estimated = "linearity" not in without, "noise" not in without
    channels, agreement, estimates, sweeps, parts, noise = {}, {}, {}, {}, {}, {}
    points, transistors = {}, {}
    netlists = set()
    for corner in corners:
        folder = run_folder(runs, "model", corner)
        print(f"reading {folder}", flush=True)
        channels[corner] = model.read_parameters(folder / "model_parameters.json")
        netlists.add(model_bench.check_netlist(folder / "cells.spice"))
        agreement[corner] = model_bench.read_figures(folder / "command.log", AGREEMENT_FIGURES)
        for level, bench in NOISE_BENCHES.items():
            parts[level, corner] = model.channel_noise(channels[corner].in_range(level))
            if estimated:
                estimates[level, corner] = model_bench.read_figures(run_folder(runs, bench, corner) / "post.log",
                                                                    ESTIMATE_FIGURES)
        if linearity:
            sweeps[corner] = linearity_sweep(channels[corner])
            points[corner] = model_linearity(channels[corner])
            transistors[corner] = transistor_linearity(run_folder(runs, "linearity", corner) / "frames.csv")
        noise[corner] = noise_against_rate(channels[corner])
    if len(netlists) != 1:
        raise ValueError("the corners' runs simulated different netlists")
    netlist = netlists.pop()

    out = Path(out)
    source = f"the runs in {runs}"
    if linearity:
        header = ["current_pa"] + [f"{name}_{corner}" for corner in corners
                                   for name in ("model_mv", "model_deviation_pct", "transistor_deviation_pct")]
        columns = [np.array(TRANSISTOR_CURRENTS) * 1e12]
        for corner in corners:
            columns += [points[corner][0] * 1e3, points[corner][1], transistors[corner][0]]
        write_csv(out / "model_linearity.csv", header, columns, source)
        plot_linearity(out / "model_linearity.png", sweeps, {corner: points[corner][1] for corner in corners},
                       {corner: transistors[corner][0] for corner in corners})
    curves = ("channel_200ff", "channel_1pf", "tia")
    header = ["rate_ksps"] + [f"{name}_pa_{corner}" for corner in corners for name in curves]
    columns = [RATES / 1e3]
    for corner in corners:
        columns += [noise[corner][name] * 1e12 for name in curves]
    write_csv(out / "model_noise_rate.csv", header, columns, source)
    plot_noise(out / "model_noise_rate.png", RATES, noise)

    lines = [f".. {WRITTEN}; do not edit.", "", "Model records", "=============", "",
             f"These records were written on {date} from the runs of these commands, at {', '.join(corners)}:",
             "", "::", ""]
    lines += [f"   {command}" for command in commands]
    benches = ["the model bench's frame"]
    benches += ["the noise benches of both ranges (each a .noise estimate)"] if estimated else []
    benches += ["the linearity bench"] if linearity else []
    lines += ["",
              "The model's parameters come from block simulations of the corner, and those simulate "
              f"{netlist}. The transistor figures come from {' and '.join(benches)}, on the same netlists."]
    lines += ["", "Agreement at 100 pA", "-------------------", "",
              "The model bench compares the model's CDS output for 100 pA at n = 1 in the 200 fF range with one "
              "transistor frame. The specification allows 2%.", ""]
    lines += table(["Corner", "Model (mV)", "Transistors (mV)", "Difference (%)"],
                   [[corner, f"{agreement[corner]['model_mv']:.3f}", f"{agreement[corner]['transistor_mv']:.3f}",
                     f"{agreement[corner]['error_pct']:.3f}"] for corner in corners])

    lines += ["Linearity", "---------", ""]
    if linearity:
        lines += ["The model is read at the linearity bench's five currents (-500, -250, 0, 250 and 500 pA at n = 1) "
                  "as the CDS reader reads a frame, and both columns are the bench's nonlinearity: the largest "
                  "deviation from the least-squares line through the five points, as a share of 500 pA "
                  "(model_linearity.csv holds each point). The plot also shows the model over "
                  f"{SWEEP_POINTS} currents, each against its own line, for its shape only.", ""]
        lines += table(["Corner", "Model, 5 currents (%)", "Transistors, 5 frames (%)"],
                       [[corner, f"{points[corner][2]:.4f}", f"{transistors[corner][1]:.4f}"] for corner in corners])
        lines += [".. image:: model_linearity.png", ""]
    else:
        lines += ["These records were written without runs of the linearity bench, so they hold no linearity "
                  "figures, and model_linearity.csv and model_linearity.png are not from these runs.", ""]

    header = ["Corner", "Window", "Sampled", "Post-amplifier", "vref", "One sample", "Leakage shot", "Model total"]
    if estimated:
        lines += ["Noise against the .noise estimate", "---------------------------------", "",
                  "Both columns are at n = 10 and 10 kS/s in pA rms. "]
        header += [".noise integration", ".noise one sample", ".noise total", "Model / .noise"]
    else:
        lines += ["Noise terms", "-----------", "",
                  "The model's terms are at n = 10 and 10 kS/s in pA rms. These records were written without runs "
                  "of the noise benches, so no .noise estimate stands beside them. "]
    lines[-1] += ("The model's window term is Kim et al.'s equation 11 on the admittance at in (the sensor's with the "
                  "core's and the wire's capacitance beside C_S) over 5 kHz, and is part of the sampled term, so the "
                  "model's total adds the sampled, post-amplifier, vref, two held-sample and leakage shot terms.")
    if estimated:
        lines[-1] += (" The estimate is the noise bench's noise_pa (noise_1pf's in the 1 pF range), with its "
                      "integration phase and one held sample beside it.")
    lines += [""]
    header += ["Dominant term"]
    for level, name in RANGE_NAMES.items():
        lines += [f"In the {name} range:", ""]
        lines += table(header, noise_rows(corners, {corner: parts[level, corner] for corner in corners},
                                          {corner: estimates[level, corner] for corner in corners}
                                          if estimated else None))

    lines += ["Noise against sample rate", "-------------------------", "",
              "The channel runs at n = 10 in each range with dt at 80% of the frame. The TIA has R_F = 25 Mohm, "
              "the same amplifier noise (ota_fc's in the integration loop) and the same sensor, over a band of half "
              "the sample rate from 1 Hz, with the core's and the wire's capacitance of the 200 fF range at its "
              "input. Figures are in pA rms (model_noise_rate.csv holds every rate).", ""]
    rows = []
    for rate in TABLE_RATES:
        index = int(np.argmin(np.abs(RATES - rate)))
        rows.append([f"{rate / 1e3:g}"] + [f"{noise[corner][name][index] * 1e12:.3f}" for corner in corners
                                            for name in curves])
    titles = {"channel_200ff": "200 fF", "channel_1pf": "1 pF", "tia": "TIA"}
    lines += table(["Rate (kS/s)"] + [f"{titles[name]}, {corner}" for corner in corners for name in curves], rows)
    lines += [".. image:: model_noise_rate.png", ""]

    path = out / "model_records.rst"
    path.write_text("\n".join(lines))
    print(f"wrote {path}", flush=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the model, noise and linearity runs of signoff sim")
    parser.add_argument("--out", default="doc", help="folder for the CSV files, plots and record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--command", action="append", default=[], help="a command of the run, for the record")
    parser.add_argument("--without", action="append", default=[], choices=OPTIONAL_BENCHES,
                        help="leave out a transistor bench whose runs were not made; the record says so, and "
                             "model_linearity.csv and .png are left as they are without linearity")
    args = parser.parse_args(argv)
    corners = tuple(args.corners.split(","))
    date = datetime.date.today().isoformat()
    try:
        record(args.runs, args.out, corners, args.command, date, without=args.without)
    except (OSError, ValueError, model.ParameterError, model_bench.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
