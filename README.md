# Phorvel

Phorvel is a hybrid integer-N PLL that clocks one tile of a many-tile accelerator. It multiplies a 250 MHz
reference by N = 8 to 16 to give 2.0 to 4.0 GHz on ASAP7 (0.665 to 0.735 V, -40 to 125 °C). The proportional path
is analog: a tri-state PFD drives a low-voltage auto-cascode charge pump into a passive RC node, whose voltage
nudges the ring's current for part of each reference cycle. The integral path is digital: a sampling flop gives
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

Every block is hand-written transistors on the kit's BSIM-CMG devices, with no kit cell anywhere: 316
transistors in the whole PLL. Figures below are from the schematic, with no layout. The table of record is
`signoff run`'s own report in `build/signoff/phorvel/`.

| figure | limit | value | run |
|---|---|---|---|
| lowest band, code 0 | ≤ 2.0 GHz | 1.37 GHz at tt, 1.57 GHz worst (ff, -40 °C) | ring bench, schematic, all corners and both temperature ends |
| highest band, code 511 | ≥ 4.0 GHz | 6.23 GHz at tt, 5.55 GHz worst (ss, 125 °C) | ring bench, schematic |
| band overlap | ≥ 10 % | 34.5 % at tt, 25.0 % worst (ss, -40 °C) | ring bench, schematic |
| pump current error, 0.17 to 0.50 V | ≤ 10 % | 1.65 % at tt (125 °C), 1.72 % worst (ss, 125 °C) | pump bench, schematic, nominal and 20 seeds |
| pump UP/DN mismatch, untrimmed | ≤ 5 % | 3.10 % at tt (125 °C), 3.25 % worst (ss, 125 °C) | pump bench, schematic, 20 seeds |
| sampler offset, untrimmed | ≤ 10 ps | 0.73 ps at tt, 1.14 ps worst (ss) | sampler bench, schematic, 20 seeds |
| bb and psign over ±T | none wrong | none wrong at tt, ss and ff | sampler bench, schematic, nominal devices |
| divider count, 0.9 to 6.5 GHz, N = 8, 9, 15, 16 | none wrong | none wrong at tt, ss and ff, both temperature ends | divider bench, schematic |
| lock at 4.0 GHz, largest phase error over the last 50 cycles | ≤ 20 ps | 5.16 ps at tt; 13.5 ps at ss; ff not measured (simulator stop) | loop bench in `signoff run`, schematic |
| output cycles over the last 50 cycles, less 16 × 50 | 0 | 0 at tt and ss | loop bench in `signoff run`, schematic |
| static phase error, one mismatch sample | ≤ 10 ps | 0.17 ps at tt; 10.9 ps at ss (missed) | loop bench in `signoff run`, schematic |
| reference spur | ≤ -30 dBc | -52.0 dBc at tt; -49.9 dBc at ss | loop bench in `signoff run`, schematic |
| settled code less the core's interpolated code | ≤ 1 LSB | 0.82 LSB at tt (228.56 against 227.74) | loop bench in `signoff run`, schematic |
| power at tt, 4.0 GHz, buffer and stub included | ≤ 12 mW | 0.79 mW (ring 0.57, bias 0.07, buffer 0.06, pump 0.04, RC node 0.02, DAC 0.02, divider 0.008) | loop bench in `signoff run`, schematic |
| analog area, from fins and passives | reported | 2,435 µm² | loop bench, estimate with no layout |
| loop model rows, jitter | see limits | not built | model bench (pending) |

The ring bench figures feed `iunit` from an ideal source that follows the bias's law (20 µA × vdd/0.7 / res_scale);
the bias itself is not yet in that bench. Random jitter is not given anywhere yet: the loop run's devices are
silent, and the estimate from the ISF and .noise comes with the model bench.

## Status

- Blocks: all ten leaf blocks are in `cells/`, joined by `cells/phorvel_pll.sp`. The PFD (30 transistors), the
  sampler (36) and the divider (96) are hand-written, and the logic's outputs and the reference reach the
  blocks through 1 kOhm with 20 ps edges.
- Logic: the integral path (`phorvel_integ`), the register block (`phorvel_regs`) and the top (`phorvel_ctrl`)
  are in `rtl/`. The sequencer, band search and lock detector are not built.
- Loop on transistors (`python3 -m phorvel.loop`, run by `make lock` at tt): one start-up of the bias; one
  transient of the core (bias, pump, RC node, band bank, DAC, ring and buffer, under the PLL's instance names so
  the same mismatch sample applies) that steps band and code and gives the preset; then one run of the whole PLL
  from the settled bias. pfd_en rises on reference edge 10 and restarts the divider, the code is preset 2 LSB above
  the interpolated one, every reference edge from 100 cycles after the release on moves 60 ps late, and the run
  ends 165 cycles after the release, 15 cycles after the step plus the 50-cycle window. The bench prints the gear at the step, the 40-cycle step table, its
  projection, wall time and accepted points, and the figures over the last 50 cycles. At ss and ff a run projected
  past 50 minutes stops, because those corners then take the specification's two-run form, which is not built.
- A behavioural loop (`make loop-behavioural`, behavioural blocks with the real logic co-simulated) locks at
  N = 16 from a preset 2 LSB off. It is no sign-off bench.
- Everything not met or not built is listed in `signoff/pending`.

## Getting started

The machine needs ngspice 45 with the BSIM-CMG OSDI model and d_cosim, Icarus Verilog 13, Python 3.11, the ASAP7
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which this project requires. Only a last line
of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make lock     # the loop at 4.0 GHz at the typical corner, its table and the lock-transient plot
make check    # the tests, then signoff run on signoff/phorvel.toml
```

Both install the Python packages they need (numpy, scipy, matplotlib, pytest) first. CI runs `.ci/run`, which
calls `make check`. In `signoff run` the loop bench took 45 minutes at tt (42 for the loop run, 148,700 accepted points at 3.8
Newton iterations a point) while the other benches shared the machine, against the 30 minutes aimed at.
`doc/lock_transient.png` is drawn from that run.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top `phorvel_pll.sp` |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | the co-simulation top and subcircuit, and the behavioural loop deck |
| `phorvel/` | bench commands, measurement code, raw-file reader, plots |
| `tests/` | pytest cases with known answers (`tests/cases/` holds their inputs) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, failures, logic notes |
