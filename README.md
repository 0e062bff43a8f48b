# Phorvel

Phorvel is a hybrid integer-N PLL that clocks one tile of a many-tile accelerator. It multiplies a 250 MHz
reference by N = 8 to 16 to give 2.0 to 4.0 GHz on ASAP7 (0.665 to 0.735 V, -40 to 125 °C). The proportional path
is analog: a tri-state PFD drives a low-voltage auto-cascode charge pump into a passive RC node, whose voltage
nudges the ring's current for part of each reference cycle. The pump's current comes from a ΔV_GS reference
over a resistor of the RC node's kind, so it follows kT/q as the ring's weak-inversion gain falls with it, and
the loop gain stays within ±8 % over corners and N. The integral path is digital: a sampling flop gives
one early/late bit per reference cycle, an accumulator in SystemVerilog integrates it with a gear shift, and a
first-order sigma-delta dithers its fraction onto a 9-bit current DAC that feeds a three-stage current-starved
ring. No loop capacitor holds the frequency, so the filter is one small RC node. Every block is hand-written
SPICE on the kit's BSIM-CMG devices, and the logic is co-simulated with ngspice through d_cosim on Icarus.

```
 ref 250 MHz --+-------------> PFD (en) --up/dn--> pump --> RC node --vprop--+
               |                |  ^                                         v
               +--> sampler -bb-+  |       +-band[3:0]-> band bank --iband--+--> ring --+--> buffer (en) --> 25 fF stub
               |   (bb, psign)<-+  |       |                                |    ^      |
               |       | psign     |       +-dac[8:0]--> DAC <-- icopy -----+    |      |
               |       v           |       |              +------ idac ----------+      |
               +--> logic (SV) ----+-pfd_en, buf_en, n[4:0]--> divider <-------------------+
                       ^                                         |
                       +------------------- fb <-----------------+ (to PFD and sampler too)
  bias generator: icp_up, icp_dn, iaux_up, iaux_dn, vbn_casc, vbp_casc, iunit
```

## Results

Every block is hand-written transistors on the kit's BSIM-CMG devices, with no kit cell anywhere: 321
transistors in the whole PLL. Figures are from the schematic, with no layout, or from the loop model built from
the corner's schematic benches, as each row says. They come from `signoff sim` runs of this design, one bench at
one corner, except where a row names the last sign-off run on record, which had the earlier bias and pump. The
table of record is `signoff run`'s own report in `build/signoff/phorvel/`.

| figure | limit | value | run |
|---|---|---|---|
| lowest band, code 0 | ≤ 2.0 GHz | 1.37 GHz at tt, 1.57 GHz worst (ff, -40 °C) | ring bench in the last sign-off run, schematic, all corners and both temperature ends |
| highest band, code 511 | ≥ 4.0 GHz | 6.23 GHz at tt, 5.55 GHz worst (ss, 125 °C) | ring bench in the last sign-off run, schematic |
| band overlap | ≥ 10 % | 34.5 % at tt, 25.0 % worst (ss, -40 °C) | ring bench in the last sign-off run, schematic |
| pump current error, 0.17 to 0.50 V | ≤ 10 % | 1.66 % at tt, 1.71 % worst (ss) | pump bench, schematic, nominal and 20 seeds, both temperature ends |
| pump UP/DN mismatch, untrimmed | ≤ 5 % | 3.31 % at tt, 3.42 % worst (ss) | pump bench, schematic, 20 seeds, both temperature ends |
| pump charge, 30 to 100 ps pulses, against I_CP·t | within 20 % (plan) | 7.8 % at tt, 8.5 % worst (ss) | pump bench, schematic, nominal devices |
| sampler offset, untrimmed | ≤ 10 ps | 0.73 ps at tt; 1.14 ps worst (ss) in the last sign-off run | sampler bench, schematic, 20 seeds |
| divider count, 0.9 to 6.5 GHz, N = 8, 9, 15, 16 | none wrong | none wrong at tt, ss and ff, both temperature ends | divider bench in the last sign-off run, schematic |
| lock at 4.0 GHz, largest phase error over the last 50 cycles | ≤ 20 ps | 6.8 ps at tt, 8.0 ps at ss; ff not run (simulator stop in the core sweep) | loop bench, schematic |
| output cycles over the last 50 cycles, less 16 × 50 | 0 | 0 at tt and ss | loop bench, schematic |
| static phase error, one mismatch sample | ≤ 10 ps | 4.9 ps at tt, 1.0 ps at ss | loop bench, schematic |
| reference spur | ≤ -30 dBc | -43.7 dBc at tt, -47.3 dBc at ss | loop bench, schematic |
| settled code less the model's predicted code | ≤ 1 LSB | 0.27 LSB at tt (234.72 against 234.99), 0.24 LSB at ss | loop bench, schematic against model |
| model against transistors, 40 cycles after a 60 ps step | ≤ 20 % | 10.3 % at tt, 11.9 % at ss | loop bench, model against schematic |
| power at tt, 4.0 GHz, buffer and stub included | ≤ 12 mW | 0.82 mW (ring 0.57, bias 0.07, pump 0.06, buffer 0.06, RC node 0.02, DAC 0.02, divider 0.008) | loop bench, schematic |
| bandwidth over N = 8 to 16 | 3 to 10 MHz | 6.31 to 6.91 MHz at tt, 6.58 to 7.50 MHz at ss, 6.55 to 7.08 MHz at ff | model bench (doc/model.md), model |
| proportional gain a cycle g over N = 8 to 16 | (plan 0.15 ± 15 %) | 0.146 to 0.158 at tt, 0.150 to 0.169 at ss, 0.151 to 0.162 at ff | model bench (doc/model.md), model |
| peaking over N = 8 to 16 | ≤ 2 dB | 0.030 dB worst (ff) | model bench (doc/model.md), model |
| relock after a step of one in N | ≤ 2 µs | 0.31 µs at tt, 0.22 µs at ss, 0.40 µs at ff | model bench (doc/model.md), model with the logic in cocotb |
| cold start with band search, every N | ≤ 10 µs | 3.41 µs at tt, 3.80 µs at ss, 3.15 µs at ff | model bench (doc/model.md), model with the logic in cocotb |
| integrated jitter, 100 kHz to 125 MHz | ≤ 5 ps | 20.9 ps at tt, 23.4 ps at ss, 17.4 ps at ff (missed) | model bench (doc/model.md), estimate from the ISF and .noise |
| logic bench | no failure | 22 cases run, none failed; no unknown output after reset; no latch | logic bench in the last sign-off run, model at tt |
| analog area, from fins and passives | reported | 2,602 µm² | loop bench, estimate with no layout |

The jitter figures are estimates from simulated sensitivities and device noise, not a simulated random jitter.
At tt the bias generator gives 15.4 ps of the 21.0, the band bank 10.4 ps and the ring's mirror chain 8.6 ps,
because the ring in `cells/` carries their current noise unfiltered. A second filtered ring, whose gate lines
hold only the band path, with the DAC's reference filtered too, gave 4.72 ps at tt and 4.81 ps at ss in model
bench runs outside sign-off, and held 5.3 ps in the loop at tt, but its settled code stood 2.22 LSB from the
predicted code, so it is not in `cells/` yet (`doc/jitter.md`). The ring bench feeds `iunit` from an ideal
source that follows the bias's law (20 µA × vdd/0.7 / res_scale). `doc/tuning_curves.png` comes from the ring
bench at tt, `doc/phase_noise_by_source.png` from `python3 -m phorvel.jitter` on the block parameters of the
model bench run at tt above, and `doc/lock_transient.png` from the loop bench run at tt above.

## Status

- Blocks: all ten leaf blocks are in `cells/`, joined by `cells/phorvel_pll.sp`. The PFD (30 transistors), the
  sampler (36) and the divider (96) are hand-written, and the logic's outputs and the reference reach the
  blocks through 1 kOhm with 20 ps edges.
- Logic: the sequencer, band search, lock detector, integral path and register block are in `rtl/` (see
  `doc/logic.md`). The logic bench runs 22 cases around the model in cocotb, with a reset test in Icarus and a
  Yosys synthesis that must infer no latch.
- Model: `phorvel/model.py` is the sampled loop, built by `phorvel/blocks.py` from transistor decks at the corner
  (`doc/model.md`). The model bench prints the proportional gain g at every N, bandwidth, peaking, relock, cold
  start and the jitter estimate by source (`doc/jitter.md`).
- Loop on transistors (`python3 -m phorvel.loop`, run by `make lock` at tt): the blocks are measured for the model
  with the loop's mismatch sample while the bias starts and the core sweeps its bands and codes; the predicted code
  is read off the core's single-code sweep at 4.0 GHz less the shift from the pump's net charge in lock, and the
  preset is put 2 LSB above it; one whole-PLL run from the settled bias then releases on reference edge
  12 in gear 2^-4, steps every reference edge 60 ps late 100 cycles later, and ends 165 cycles after the release.
  The bench prints the gear at the step, the 40-cycle step table beside the model's, the figures over the last
  50 cycles with the accumulator's drift over them, the transistor count and its wall time. Its decks keep
  ngspice's default abstol and vntol, with a 0.01 fF shunt on every node in the loop run. At ss and ff a run projected past 50 minutes stops, because those corners then
  take the specification's two-run form, which is not built.
- A behavioural loop (`make loop-behavioural`, behavioural blocks with the real logic co-simulated) locks at
  N = 16 from a preset 2 LSB off. It is no sign-off bench.
- Everything not met or not built is listed in `signoff/pending`.

## Getting started

The machine needs ngspice 45 with the BSIM-CMG OSDI model and d_cosim, Icarus Verilog 13, Yosys, Python 3.11, the ASAP7
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which this project requires. Only a last line
of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make lock     # the loop at 4.0 GHz at the typical corner, its table and the lock-transient plot
make check    # the tests, then signoff run on signoff/phorvel.toml
```

Both install the Python packages they need (numpy, scipy, matplotlib, pytest, cocotb) first; Icarus Verilog
and Yosys must be on the path. CI runs `.ci/run`, which calls `make check`. Run alone through `signoff sim` on a
shared machine, the loop bench took 17.7 minutes at tt (13.9 for the loop run, 150,414 accepted points) and
15.7 minutes at ss; in the last sign-off run on record it took 42.1 minutes at tt while the other benches shared
the machine, against the 30 minutes aimed at. The model, logic and sampler benches run below the loop bench's
priority.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top `phorvel_pll.sp` |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | the co-simulation top and subcircuit, the behavioural loop deck, and deck templates of the model bench |
| `phorvel/` | bench commands, measurement code, raw-file reader, plots |
| `tests/` | pytest cases with known answers (`tests/cases/` holds their inputs, `tests/faults/` the planted bugs) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, failures, logic, model and jitter notes, plots |
