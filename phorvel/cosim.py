"""Icarus builds of the logic for ngspice's d_cosim."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_TOP = ROOT / "benches" / "loop_logic.sv"
VVP_NAME = "phorvel_logic.vvp"


class BuildError(RuntimeError):
    pass


def build_logic(folder, defines=None):
    """Compile the RTL and the bench top into folder/phorvel_logic.vvp; defines maps names to values or None."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / VVP_NAME

    # The bench top goes first: its timescale carries over to the RTL, which has none of its own.
    sources = [BENCH_TOP] + sorted((ROOT / "rtl").glob("*.sv"))
    flags = []
    for name, value in (defines or {}).items():
        flags.append(f"-D{name}" if value is None else f"-D{name}={value}")

    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(target), *flags, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "error" in messages.lower():
        raise BuildError(f"iverilog failed ({result.returncode}):\n{messages}")
    return target
