"""Icarus runs of the sequencer's self-checking bench and reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/sequencer.sv")
BENCHES = {
    "sequencer_tb": Path("benches/sequencer/sequencer_tb.sv"),
    "sequencer_reset_tb": Path("benches/sequencer/sequencer_reset_tb.sv"),
}
SIMULATION_TIMEOUT_S = 300


class BenchError(Exception):
    """A bench that did not compile, did not run to its end, or printed no result."""


def read_result(output, bench):
    """Return (checks, failures) from the one result line that a bench prints at its end."""
    pattern = re.compile(rf"^{re.escape(bench)}: (\d+) checks, (\d+) failures$")
    results = [pattern.match(line) for line in output.splitlines()]
    results = [match for match in results if match]
    if not results:
        raise BenchError(f"{bench} did not reach its end")
    if len(results) > 1:
        raise BenchError(f"{bench} printed {len(results)} results")
    checks, failures = (int(value) for value in results[0].groups())
    if checks == 0:
        raise BenchError(f"{bench} made no checks")
    return checks, failures


def run_bench(bench, source, folder, rtl=RTL):
    """Compile and run one bench; return (checks, failures)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for path in (source, rtl):
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    image = Path(folder) / f"{bench}.vvp"
    image.unlink(missing_ok=True)

    # Compile the bench first, so that the RTL takes its time unit
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(image), str(source), str(rtl)],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{bench} did not compile:\n{compiled.stdout.strip()}")

    # Refuse an input that the bench leaves floating
    # iverilog only warns, and the floating input would leave its rule untested.
    floating = [line.strip() for line in compiled.stdout.splitlines() if "dangling input port" in line]
    if floating:
        raise BenchError(f"{bench} leaves an input of the sequencer floating:\n" + "\n".join(floating))

    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench} ran past {SIMULATION_TIMEOUT_S} s") from None
    log = Path(folder) / f"{bench}.log"
    log.write_text(simulated.stdout)
    for line in simulated.stdout.splitlines():
        if line.startswith(f"{bench}:"):
            print(f"  {line}")
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode} on {bench}")
    return read_result(simulated.stdout, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL), help="sequencer source to simulate")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/sequencer/bench)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/sequencer/bench")
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for bench, source in BENCHES.items():
            print(f"sequencer_bench: running {bench}", flush=True)
            checks, failures = run_bench(bench, source, folder, Path(args.rtl))
            print(f"sequencer_bench: {bench} made {checks} checks with {failures} failures")
            total += failures
    except BenchError as error:
        print(f"sequencer_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
