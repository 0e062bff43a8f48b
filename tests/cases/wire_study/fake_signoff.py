#!/usr/bin/env python3
import os
import sys
from pathlib import Path

words = sys.argv[1:]
config, bench = Path(words[3]), words[4]
corner = words[words.index("--corner") + 1]
at = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
with open(os.environ["WIRE_FAKE_CALLS"], "a") as calls:
    calls.write(" ".join(words) + "\n")

folder = Path("build/signoff") / f"{config.stem}.sim.{bench}"
(folder / "spec").mkdir(parents=True, exist_ok=True)
where = " ".join([corner] + at)
scale = float(dict(word.split("=") for word in at).get("wire_scale", 1))
lines = ["row,where,value,unit,netlist"]
if bench == "loop" and corner == "ss":
    print(f"row lock, not measured: 1 of 1 runs gave no value: at {where}, the command of bench loop had not finished "
          f"after 60 minutes; see {folder}/spec/loop/{corner}/command.log")
    print(f"row power, not measured: 1 of 1 runs gave no value: at {where}, the command of bench loop had not finished "
          f"after 60 minutes; see {folder}/spec/loop/{corner}/command.log")
elif bench == "loop":
    seed = int(os.environ.get("PHORVEL_MISMATCH_SEED", "0"))
    lines += [f"lock,{where},{8 + 2 * scale + seed / 10:g},ps,schematic", f"power,{where},{1.0 + 0.1 * scale},mW,schematic"]
elif bench == "ring":
    lines += [f"ring_low,{where},{1.5 + 0.1 * scale},GHz,schematic", f"ring_high,{where},{6.0 - 0.5 * scale},GHz,schematic",
              f"ring_overlap,{where},{40 - scale},%,schematic"]
elif bench == "divider":
    lines += [f"divider_count,{where},0,periods,schematic"]
    if os.environ.get("PHORVEL_DIVIDER_SEEDS"):
        log = folder / "spec" / "divider" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("seed  1: 0 periods of the wrong length\nseed  2: 3 periods of the wrong length\n"
                       "seed  3: 1 periods of the wrong length\nmismatch_count_errors = 3\n")
(folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
print("Not a sign-off.")
sys.exit(0)
