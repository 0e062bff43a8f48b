import argparse
import re
import shutil
import subprocess
import sys

from phorvel import harness, spice

TOOLS = ("iverilog", "vvp", "yosys")
CRASHED = ("crashed", "did not run to its end")


class BenchError(RuntimeError):
    pass


# SYNTHESIS

def count_latches(folder):
    """Synthesises the logic with Yosys and returns the latches it inferred."""
    folder.mkdir(parents=True, exist_ok=True)
    count_file = folder / "latches.txt"
    if count_file.exists():
        count_file.unlink()
    sources = " ".join(str(path) for path in harness.RTL)
    script = (f"read_slang {sources} --top {harness.TOP}; synth -top {harness.TOP}; "
              f"tee -q -o {count_file} select -count t:*latch* t:*LATCH*")
    with open(folder / "yosys.log", "w") as log:
        result = subprocess.run(["yosys", "-p", script], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not count_file.exists():
        raise BenchError(f"yosys failed ({result.returncode}), see {folder / 'yosys.log'}")
    return parse_latch_count(count_file.read_text())


def parse_latch_count(text):
    match = re.search(r"^(\d+) objects\.", text, re.M)
    if match is None:
        raise BenchError(f"no latch count in the Yosys output: {text.strip()!r}")
    return int(match.group(1))


# CASES

def summary(results):
    """Cases run to their end, failures and crashes of a name -> (passed, message) table."""
    ended = [name for name, (_, message) in results.items() if not message.startswith(CRASHED)]
    failed = [name for name, (passed, _) in results.items() if not passed]
    crashed = [name for name in results if name not in ended]
    return len(ended), len(failed), crashed


def measure_blocks(corner, folder, jobs):
    try:
        from phorvel import blocks
    except ImportError as error:
        raise BenchError(f"the block measurements cannot run: {error}")
    try:
        return blocks.measure(corner, folder, jobs=jobs)
    except blocks.MeasurementError as error:
        raise BenchError(f"block measurements: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.logic_bench")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once for the block measurements")
    args = parser.parse_args(argv)
    spice.below_loop()

    corner = spice.corner_from_env()
    folder = corner.folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SystemExit("missing tools: " + ", ".join(missing))

    try:
        latches = count_latches(folder / "yosys")
        print(f"yosys synthesis of {harness.TOP}: {latches} latches")

        blocks = measure_blocks(corner, folder / "blocks", args.jobs)
        print(f"blocks measured at {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C")

        reset = harness.run(["reset_outputs"], blocks, folder / "reset")["reset_outputs"]
        unknown = reset["figures"].get("unknown_outputs")
        if unknown is None:
            raise BenchError(f"reset test: {reset['message']}")
        print(f"reset test in Icarus: {reset['message']}")

        results = harness.run_cases(blocks, folder / "cases")
    except (BenchError, harness.HarnessError) as error:
        raise SystemExit(str(error))

    width = max(len(name) for name in results)
    for name, (passed, message) in results.items():
        print(f"{name:{width}s}  {'met ' if passed else 'MISS'}  {message}")
    if latches:
        print(f"{'no_latches':{width}s}  MISS  {latches} latches inferred")

    ended, failed, crashed = summary(results)
    print(f"cases = {ended}")
    print(f"failures = {failed + (1 if latches else 0)}")
    print(f"unknown_outputs = {unknown}")
    print(f"latches = {latches}")
    if crashed:
        print("cases that crashed or did not finish: " + ", ".join(crashed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
