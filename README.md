# Phorvel

Phorvel is a hybrid integer-N PLL that clocks one tile of a many-tile accelerator. It multiplies a 250 MHz
reference by N = 8 to 16 to give 2.0 to 4.0 GHz on ASAP7 (0.665 to 0.735 V, -40 to 125 °C). The proportional path
is analog: a tri-state PFD drives a low-voltage auto-cascode charge pump into a passive RC node, whose voltage
nudges the ring's current for part of each reference cycle. The pump's current comes from a ΔV_GS reference
over a resistor of the RC node's kind, so it follows kT/q as the ring's weak-inversion gain falls with it, and
the loop gain stays within ±8 % over corners and N. The integral path is digital: a sampling flop gives
one early/late bit per reference cycle, an accumulator in SystemVerilog integrates it with a gear shift, and a
first-order sigma-delta dithers its fraction onto a 9-bit unary current DAC (44 fine cells, 15 coarse cells of
32 LSB) that feeds a three-stage current-starved ring. The band current reaches the ring's stages through two
RC-filtered gate lines, while the DAC's and the proportional currents enter each stage through its own fine
devices, so the loop sees no filter pole. No loop capacitor holds the frequency, so the loop filter is one
small RC node. Every block is hand-written SPICE on the kit's BSIM-CMG devices, and the logic is co-simulated
with ngspice through d_cosim on Icarus.

```
 ref 250 MHz --+-------------> PFD (en) --up/dn--> pump --> RC node --vprop--+
               |                |  ^                                         v
               +--> sampler -bb-+  |       +-band[3:0]-> band bank --iband--+--> ring --+--> buffer (en) --> 25 fF stub
               |   (bb, psign)<-+  |       |                                |    ^      |
               |       | psign     |       +-fn, cn ---> DAC <-- icopy -----+    |      |
               |       v           |       |              +------ idac ----------+      |
               +--> logic (SV) ----+-pfd_en, buf_en, byp, n[4:0]--> divider <--------------+
                       ^                                         |
                       +------------------- fb <-----------------+ (to PFD and sampler too)
  bias generator: icp_up, icp_dn, iaux_up, iaux_dn, vbn_casc, vbp_casc, iunit
```

## Results

Every block is hand-written transistors on the kit's BSIM-CMG devices, with no kit cell anywhere: 433
transistors in the whole PLL, 122 of them in the DAC. Figures are from the schematic, with no layout, or from
the loop model built from the corner's schematic benches, as each row says. The logic's rows come from its
routed layout, with the flow's own parasitic extraction. They come from `signoff sim` runs
of this design, one bench at one corner, except where a row names the last sign-off run on record, which had the
first-cut ring and the binary DAC. The table of record is `signoff run`'s own report in `build/signoff/phorvel/`.
The band bank has 8 times its first cut's fins on every device, at the same ratios. The band-bench and DAC rows
are from `signoff sim` runs on that bank, and the ring rows from the CI sign-off run of 72778e5 on it. Rows that name the sign-off run of
4ab695d come from a clean-clone `signoff run` of that commit, with the 36-fin base and a diffusion estimate on
every node of the divider, sampler and PFD (0.05 fF a fin), which is now in `cells/`. With it the full loop run at
ff ran into the loop bench's 60-minute limit (`doc/failures.md`), so the ff loop rows come from the specification's
two-run form, run through `signoff sim` on this design.

| figure | limit | value | run |
|---|---|---|---|
| lowest band, code 0, resistors 20 % low | ≤ 2.0 GHz | 1.618 GHz at tt (-40 °C), 1.876 GHz worst (ss, 125 °C) | ring bench in the CI sign-off run of 72778e5, schematic, every corner at both temperature ends |
| highest band, code 511, resistors 20 % high | ≥ 4.0 GHz | 6.143 GHz at tt (-40 °C), 5.518 GHz worst (ff, -40 °C) | ring bench in the CI sign-off run of 72778e5, schematic |
| band overlap | ≥ 10 % | 48.7 % at tt (-40 °C), 47.0 % worst (ff, -40 °C) | ring bench in the CI sign-off run of 72778e5, schematic |
| lowest band, code 0, worst of 20 mismatch samples | ≤ 2.0 GHz | 1.366 / 1.524 GHz at tt, 1.270 / 1.354 GHz at ss, 1.503 / 1.725 GHz at ff (-40 / 125 °C) | band bench, schematic, `signoff sim` at every corner and temperature end |
| highest band, code 511, worst of 20 mismatch samples | ≥ 4.0 GHz | 6.725 / 6.943 GHz at tt, 6.057 / 6.237 GHz at ss, 7.463 / 7.768 GHz at ff (-40 / 125 °C) | band bench, schematic, as above |
| band overlap, worst of 20 mismatch samples | ≥ 25 % | 31.78 / 57.58 % at tt, 32.97 / 56.22 % at ss, 30.11 / 57.67 % at ff (-40 / 125 °C) | band bench, schematic, as above |
| DAC, negative steps over the fine bank, 20 samples | 0 | 0 at tt, ss and ff, both temperature ends; smallest step 0.53 LSB | DAC bench, schematic |
| pump current error, 0.17 to 0.50 V | ≤ 10 % | 1.49 % at tt, 1.53 % worst (ff) | pump bench, schematic, nominal and 120 seeds, both temperature ends |
| pump UP/DN mismatch, untrimmed | ≤ 5 % | 2.96 % at tt, 3.04 % worst (ff) | pump bench, schematic, 120 seeds, both temperature ends |
| pump UP/DN mismatch, fixed die (`tests/cases/pump_die_ff_cold.txt`) | ≤ 5 % at ff, -40 °C (project's row) | 3.40 % at ff, -40 °C | pump bench, schematic, each offset in units of its device's sigma |
| pump charge, 30 to 100 ps pulses, against I_CP·t | within 20 % (plan) | 6.87 % at tt, 7.05 % worst (ss) | pump bench, schematic, nominal devices |
| sampler offset, untrimmed | ≤ 10 ps | 1.07 ps at tt, 1.51 ps worst (ss), 0.72 ps at ff, with the diffusion estimate | sampler bench in the sign-off run of 4ab695d, schematic, 20 seeds |
| divider count, 0.9 to 6.5 GHz, N = 8, 9, 15, 16 | none wrong | none wrong at tt, ss and ff, both temperature ends, at 1x and 2x wire loads and at both crossings | divider bench through `signoff sim -j 1` at 85fcba2, schematic |
| lock at 4.0 GHz, largest phase error over the last 50 cycles (gears 2^-6 and 2^-8) | ≤ 20 ps | 10.75 ps at tt, 8.44 ps at ss, 9.49 ps at ff | loop bench in the CI sign-off run of 72778e5, schematic; at ff the settling run, behavioural ring and divider fitted at ff |
| output cycles over the last 50 cycles, less 16 × 50 | 0 | 0 at tt and ss; 0 at ff over ten cycles, no output edge within 17.5 ps of the window's ends | loop bench in the CI sign-off run of 72778e5, schematic; at ff ten reference cycles on transistors started in lock |
| static phase error, one mismatch sample (gears 2^-6 and 2^-8) | ≤ 10 ps | 3.73 ps at tt, 0.27 ps at ss, 3.23 ps at ff | loop bench in the CI sign-off run of 72778e5, schematic; at ff the settling run |
| reference spur | ≤ -30 dBc | -41.6 dBc at tt, -48.1 dBc at ss, -40.7 dBc at ff | loop bench in the CI sign-off run of 72778e5, schematic; at ff the settling run, from the behavioural ring's phase |
| correction after a 10 ps reference offset, both signs | right sign | 0 wrong signs of phase error, pump charge and bb over 6 moved cycles at ff | ten reference cycles on transistors at ff, started in lock, CI sign-off run of 72778e5 |
| settled code less the model's predicted code | ≤ 1 LSB | 0.07 LSB at tt (236.18 against 236.11), 0.63 LSB at ss (245.14 against 244.51), 0.25 LSB at ff (188.90 against 189.15) | loop bench in the CI sign-off run of 72778e5, schematic against the model; at ff the settling run |
| ring drift after the bypass opens, steepest 1 µs | ≤ 0.122 LSB/µs | 0.0654 at tt, 0.0674 at ss, 0.0548 at ff, each at 125 °C (0.0481, 0.0503 and 0.0357 at -40 °C) | settling bench in the CI sign-off run of 72778e5, schematic, ring stages held at vdd/2 |
| code drift over the last 50 cycles | (aimed at under 0.1 LSB/µs) | -0.07 LSB/µs at tt, +0.76 LSB/µs at ss, +2.49 LSB/µs at ff (settling run), at reltol 1e-3; +0.57 and +1.59 LSB/µs at tt and ss at 1e-4, run by hand (below) | loop bench in the CI sign-off run of 72778e5, schematic |
| model against transistors, 40 cycles after a 60 ps step | ≤ 20 % | 16.1 % at tt, 11.7 % at ss, 12.8 % at ff | loop bench in the CI sign-off run of 72778e5, schematic, model against schematic; at ff against the settling run; the model started from its own lock, not yet from the circuit's state |
| power at tt, 4.0 GHz, buffer and stub included | ≤ 12 mW | 1.14 mW | loop bench in the CI sign-off run of 72778e5, schematic |
| bandwidth over N = 8 to 16 | 3 to 10 MHz | 5.96 to 6.56 MHz at tt, 6.48 to 7.11 MHz at ss, 5.96 to 6.47 MHz at ff | model bench in the CI sign-off run of 72778e5, model |
| proportional gain a cycle g over N = 8 to 16 | (plan 0.15 ± 15 %) | 0.150 to 0.165 at tt, 0.164 to 0.179 at ss, 0.149 to 0.161 at ff; at ss and N = 8 over the plan's 0.1725, as it was with 4000-fin mirrors (0.175) | model bench (doc/model.md) through `signoff sim` on this design, model |
| peaking over N = 8 to 16 | ≤ 2 dB | 0.18 dB worst (tt) | model bench in the CI sign-off run of 72778e5, model |
| relock after a step of one in N | ≤ 2 µs | 0.30 µs at tt, 0.29 µs at ff; 0.276 µs at ss with the lines' settling | model bench, model with the logic in cocotb: tt and ff in the CI sign-off run of 72778e5, without the lines' settling; ss through `signoff sim` at ss on this design |
| cold start with band search, every N | ≤ 10 µs | 3.18 µs at tt, 2.98 µs at ff; 3.384 µs at ss with the lines' settling | model bench, model with the logic in cocotb, runs as in the relock row |
| integrated jitter, 100 kHz to 125 MHz | ≤ 5 ps | 4.76 ps at tt, 4.79 ps at ss, 4.97 ps at ff (4.61 ps at ff in the sign-off run of 4ab695d) | model bench in the CI sign-off run of 72778e5, estimate from the ISF and .noise |
| logic bench | no failure | 26 cases run, none failed, the bring-up program among them (coarse swap at each corner's worst DAC error, both signs, peak 15.0 ps; N change tracked 30 µs with the lines' settling); no unknown output after reset; no latch | logic bench, `signoff sim -j 1` at tt on d658d97, model |
| bring-up program, reset to lock at N = 16, then N down to 8 and back up to 16 | exit 0, STATUS 0x0005 after every lock | exit 0; calibrated 945 cycles (3.78 µs) and locked 1,035 cycles (4.14 µs) after the enable write; every one of the 16 steps locked 261 cycles (1.04 µs) after its NDIV write | the logic bench's bringup case in the same run, model with the logic in cocotb (`doc/bringup.md`) |
| logic routed by the stock OpenROAD flow, routing violations | 0 | 0 (DRC and antenna) | flow bench, `signoff sim` on this design, extracted layout |
| logic, worst setup slack at slow and fast, 5 % derate | ≥ 0 ps | 366.20 ps at slow, 757.65 ps at fast | flow bench, as above |
| logic, worst hold slack at slow and fast, 5 % derate | ≥ 0 ps | 24.43 ps at fast, 52.42 ps at slow | flow bench, as above |
| logic, check_setup items on the routed layout | 0 (project's row) | 0 | flow bench, as above |
| logic core area | reported | 2,320.14 µm² (1,001.38 µm² of cells) | flow bench, as above |
| analog area, from fins and passives | reported (budget: 1,500 µm² without the filters, 5,000 µm² of filters) | 25,952 µm² (25,605 before the bias generator's and pump's ratio-setting devices took three times their fins), most of it the filters' 44 pF; the budget is missed | loop bench, estimate with no layout |

The ring rows hold over the resistors' own spread at every device corner. The ring bench runs band 0 at code 0
and band 15 at code 511 with res_scale 0.8 and 1.2, whatever the corner pairs with its devices, and prints the
worse end under the row's name with both ends beside it. At tt and -40 °C band 0 runs at 1.056 to 1.574 GHz over
the spread and band 15 at 6.11 to 8.54 GHz. The bench's step at band 0 (9.5 ps, 50 steps a cycle at 1.5 times
the planned frequency) reads the ring 0.017 % slow against a 1 ps step at tt and -40 °C, and 0.010 % fast at
125 °C.

The band bench draws the band bank's currents over 20 fixed mismatch samples (seeds 1 to 20, σ = 15 mV/√fins,
drawn under `xpll` as the loop bench draws them). It takes one operating point a band and sample, with iband and
icopy held at the voltages of the nominal ring's band path and DAC. Each band's edges are read off the nominal
ring's frequency against band current at codes 0 and 511, measured in the same bench at bands 0, 5, 10 and 15,
and each span is scaled by the sample's copy-to-band current ratio. On the first cut's fins the least overlap was
4.96 % at the bottom bands, where bit 0's branch sets the step and the copy's base the span, so every device of the
bank now has 8 times those fins at the same ratios (`doc/failures.md`). An operating point that lands on a false
solution (a current outside a tenth to ten times iunit) is solved again with other shunts.

The pump bench draws 120 fixed mismatch samples (seeds 1 to 120) of the bias generator and pump at every corner
and temperature end, and runs one fixed die (`tests/cases/pump_die_ff_cold.txt`) whose offsets gave 5.76 %
UP/DN mismatch at ff and -40 °C when the pump's mirrors had 4000 fins. The die keeps each offset in units of its
device's sigma, as a seed does, so a device with more fins gets a smaller offset. At its drawn millivolts it
still gives 5.76 % on this design. The bench also moves every device of the two blocks by one sigma in turn, with
both sides on at the rest voltage, and prints each device's share of I_UP - I_DN, what the worst sample's and the
die's offsets give through it, and the sigma of each group of devices. The pump's netlist quotes that table at
ff and -40 °C, where g_m/I is highest (0.94 % in all).

`make lock-seed41` runs the loop bench at tt on mismatch sample 41, whose step from band 7 to band 8 was about
twice the nominal on the first cut's band bank. On this design the band search takes band 6, the core reaches
4.0 GHz at code 285.23 and the bench writes code 289. The loop run met every row: hold 5.57 ps, count 0, static
phase 0.10 ps, spur -40.9 dBc, settled code 287.02 against 287.16 predicted (residue 0.14 LSB), code drift
-0.11 LSB/µs, gear 2^-6 at the step and model error 6.4 %. The bench took 39.4 minutes through `signoff sim`
(26.0 for the loop run, 150,060 accepted points) beside the band, DAC and loop runs of other corners.

The jitter figures are estimates from simulated sensitivities and device noise, not a simulated random jitter.
The ring stages' own noise is the largest part at every corner (3.45 to 3.60 ps), then the DAC, the fine path and
the proportional stage; the bias generator and band bank, which gave 15.4 and 10.4 ps of the first-cut ring's
21 ps at tt, give under 0.3 ps behind the filters (`doc/jitter.md`). The ring bench feeds `iunit` from an ideal
source that follows the bias's law (20 µA × vdd/0.7 / res_scale). `doc/tuning_curves.png` comes from the ring
bench at tt with the earlier 44-fin base branch (band 0 at 1.49 GHz), `doc/phase_noise_by_source.png` from `python3 -m phorvel.jitter` on the block parameters of the
model bench run at tt above, and `doc/lock_transient.png` from the loop bench run at tt above.

### By corner

The table below holds the figures by corner on the final circuits, as in `doc/datasheet.md`. The rows above it
name older runs where this one has no figure.

Figures at 4.0 GHz and N = 16 where the row does not say otherwise, at 1x wire loads. Each corner pairs its devices
with its supply and temperature (tt 0.70 V and 25 °C, ss 0.665 V and 125 °C, ff 0.735 V and -40 °C), and a
block row that runs at both temperature ends gives the worse one. Four runs give the figures:

- A, the first wire study (`doc/wire_study.md`, `signoff sim -j 1` one bench at one corner, at 4281575), for the
  ring, band, settling, DAC and sampler benches, whose cells have not changed since.
- B, the final wire study (`doc/wire_study_final.md`, at f92e908) for the divider bench on the final divider.
- C, the flow bench's `signoff sim` run (`doc/logic.md`), on the routed logic with the flow's own extraction.
- D, `signoff sim` runs of this design for the pump, model and loop benches, with three times the fins on the
  bias generator's and pump's ratio-setting devices: the pump bench at every corner and both temperature ends
  with 120 mismatch samples, the model bench at tt and ss beside each other and at ff, and the loop bench at ss
  beside the other loop and model runs, at ff and at tt. The model runs at tt and ss and the loop run at ss
  started the bias for 150 ns, which settled there; the others ran with the 250 ns start that the benches
  now take.

| figure | limit | tt | ss | ff | run, source |
|---|---|---|---|---|---|
| lowest band at code 0, resistors 20 % low | ≤ 2.0 GHz | 1.791 GHz | 1.876 GHz | 1.683 GHz | A, ring bench, schematic |
| highest band at code 511, resistors 20 % high | ≥ 4.0 GHz | 6.143 GHz | 6.407 GHz | 5.518 GHz | A, ring bench, schematic |
| band overlap | ≥ 10 % | 48.7 % | 49.9 % | 47.0 % | A, ring bench, schematic |
| lowest and highest band, worst of 20 mismatch samples | ≤ 2.0, ≥ 4.0 GHz | 1.524, 6.725 GHz | 1.354, 6.057 GHz | 1.725, 7.463 GHz | A, band bench, schematic |
| band overlap, worst of 20 mismatch samples | ≥ 25 % | 31.8 % | 33.0 % | 30.1 % | A, band bench, schematic |
| ring drift after the bypass opens | ≤ 0.122 LSB/µs | 0.0654 | 0.0674 | 0.0548 | A, settling bench, schematic with the ring held |
| DAC negative steps, 20 samples | 0 | 0 | 0 | 0 | A, DAC bench, schematic |
| pump current error, 120 samples | ≤ 10 % | 1.49 % | 1.45 % | 1.53 % | D, pump bench, schematic |
| pump UP/DN mismatch, 120 samples | ≤ 5 % | 2.96 % | 2.88 % | 3.04 % | D, pump bench, schematic |
| pump UP/DN mismatch, fixed die | ≤ 5 % at ff and -40 °C | 3.32 % | 3.24 % | 3.40 % | D, pump bench, schematic |
| sampler offset, 20 samples | ≤ 10 ps | 1.07 ps | 1.51 ps | 0.72 ps | A, sampler bench, schematic |
| divider, wrong periods, 0.9 to 6.5 GHz | 0 | 0 | 0 | 0 | B, divider bench, schematic |
| lock, largest phase error over the last 50 cycles | ≤ 20 ps | 7.41 ps | 5.05 ps | 9.04 ps | D, loop bench, schematic (ff in the two-run form) |
| output cycles wrong over the last 50 cycles | 0 | 0 | 0 | 0 | D, loop bench, schematic (ff over ten cycles) |
| static phase offset | ≤ 10 ps | 1.69 ps | 0.21 ps | 0.02 ps | D, loop bench, schematic |
| reference spur | ≤ -30 dBc | -41.8 dBc | -48.4 dBc | -39.0 dBc | D, loop bench, schematic |
| model against transistors after a 60 ps step | ≤ 20 % | 8.1 % | 7.3 % | 9.3 % | D, loop bench, model against schematic |
| integrated jitter, 100 kHz to 125 MHz | ≤ 5 ps | 4.55 ps | 4.56 ps | 4.77 ps | D, model bench, estimate from the ISF and .noise |
| bandwidth over N = 8 to 16 | 3 to 10 MHz | 6.62 to 7.31 MHz | 7.35 to 8.09 MHz | 6.53 to 7.08 MHz | D, model bench, model |
| peaking | ≤ 2 dB | 0.15 dB | 0.14 dB | 0.14 dB | D, model bench, model |
| relock after a step of one in N | ≤ 2 µs | 0.30 µs | 0.26 µs | 0.29 µs | D, model bench, model with the logic in cocotb |
| cold start with band search, every N | ≤ 10 µs | 3.17 µs | 3.38 µs | 2.98 µs | D, model bench, as above |
| power, buffer and stub included | ≤ 12 mW at tt | 1.139 mW | 1.024 mW | 1.379 mW | D, loop bench, schematic |
| analog area | reported | 25,952 µm² | | | D, loop bench, estimate from fins and passives with no layout |
| logic core area | reported | 2,320.14 µm² (1,001.38 µm² of cells) | | | C, extracted layout |
| logic setup and hold slack, 5 % derate | ≥ 0 | 366.20 ps setup (slow), 24.43 ps hold (fast) | | | C, extracted layout |

Power by block at tt (D, loop bench, schematic), in µW: ring 877.5, bias generator 67.7, pump 65.0, buffer and
stub 62.1, DAC 29.6, RC node 19.6, divider 14.0, PFD 2.6, sampler 0.6 and band bank under 0.1, 1.139 mW in all.

## Tracking on transistors

The loop bench's hold window covers gears 2^-6 and 2^-8, not the tracking gear 2^-10 in which the product runs
(`window_gear_first` and `window_gear_last` in its output). `make tracking` runs the whole PLL on transistors with
the logic under its own sequencer, fb and psign connected, through acquisition, the bypass opening, tracking,
lock detection and buf_en, for 450 reference cycles, outside CI (`doc/tracking.md`). No run yet holds the code's
slope under half the tracking gear's slew. An off DAC cell's floating source pulls the DAC's line down for
microseconds after a turn-off, and gp and gn drift with the solver's tolerance, at about the gear's whole slew at
reltol 1e-3 and 1e-4. Both stand in `signoff/pending`.

## Status

- Blocks: all ten leaf blocks are in `cells/`, joined by `cells/phorvel_pll.sp`. The PFD (30 transistors), the
  sampler (36) and the divider (96) are hand-written, and the logic's outputs and the reference reach the
  blocks through 1 kOhm with 20 ps edges.
- Logic: the sequencer, band search, lock detector, integral path, DAC split and register block are in `rtl/`
  (see `doc/logic.md`). Each gear ends at its second bb reversal and hands over at the mean of the last two
  extremes, and a coarse DAC swap is dithered in over 4,096 cycles at gear 2^-6. The logic bench runs 26 cases around the
  model in cocotb, with a reset test in Icarus and a Yosys synthesis that must infer no latch.
- Bring-up: `bringup/phorvel_bringup.cpp` is C++17 that drives the PLL through its register block alone
  (`bringup/phorvel_regs.h`, `doc/bringup.md`). The logic bench's bringup case runs it around the model and
  carries each of its bus accesses to the logic's register port.
- Model: `phorvel/model.py` is the sampled loop, built by `phorvel/blocks.py` from transistor decks at the corner
  (`doc/model.md`). The model bench prints the proportional gain g at every N, bandwidth, peaking, relock, cold
  start and the jitter estimate by source (`doc/jitter.md`). Relock and cold start run with the corner's line
  settling from the settling bench, and each holds on for three of the slowest line's time constants after the
  bypass opens.
- Loop on transistors (`python3 -m phorvel.loop`, run by `make lock` at tt): the blocks are measured for the model
  with the loop's mismatch sample while the bias starts and the core sweeps every band at code 256, takes the band
  that the band search would take (of the bands it counts, the one whose count lies nearest 6N) and sweeps codes
  0 to 511 in it; the predicted code
  is read off the core's single-code sweep at 4.0 GHz less the shift from the pump's net charge in lock, and the
  preset is put 2 LSB above it; one whole-PLL run from the settled bias, with the band and DAC pins at the
  preset until the logic's writes land, then releases on reference edge
  12 in gear 2^-4, steps every reference edge 60 ps late 100 cycles later, and ends 165 cycles after the release.
  The bench prints the gear at the step, the 40-cycle step table beside the model's, the figures over the last
  50 cycles with the accumulator's drift over them, the transistor count and its wall time. The model's step
  response starts from the circuit's state at the step, read from the loop run's logic trace and vprop
  (`doc/model.md`); the loop rows above ran before that, with the model started from its own lock in the
  circuit's gear at the step. Its decks keep
  ngspice's default abstol and vntol, with a 0.01 fF shunt on every node in the loop run, at reltol 1e-3.
  `make lock-fine` runs the loop at reltol 1e-4 with a 1 TOhm shunt on every node as well, because at 1e-3 the
  solver's own error can drift the filtered lines; it does not fit the bench's 60 minutes. tt and ss run the full
  run, and ff the two-run form below; the bench prints a projection of its wall time 30 cycles after the release
  and is never stopped by it.
  The logic runs in override with fb and psign held low at its inputs, so on transistors the lock detector, the
  sequencer's bypass and buf_en are not closed with the logic; the logic bench covers them around the model.
- Loop at ff in two runs (`phorvel/loop_split.py`): the full run at ff was projected past the bench's 60 minutes,
  so ff takes the specification's two-run form after the same block measurements, core sweeps and preset. Each
  figure line names its run.
  - The settling run keeps the full run's plan, step and options, with the bias, PFD, pump, RC node, sampler
    and band bank (the bias's load) on transistors and the logic co-simulated. The DAC, ring, divider and buffer
    are replaced by a phase integrator. Its frequency follows the core's single-code sweep in the preset band, the
    coarse sweep outside it, the band search's sweep for another band, and K_p from the block measurements times
    vprop's move from its level in the sweeps. The divider counts N ring cycles from div_en's rise and adds the
    divider bench's delay at 4 GHz, and vprop keeps the ring's input device as its load. The spur is read off the
    ring edges of the integrator's phase. The run prints the hold, static phase, spur, code residue and drift,
    the gear at the step and the model comparison. It leaves out the filtered lines' move after the bypass opens
    (0.034 LSB/µs at ff and -40 °C in the settling bench) and takes K_p as a straight line.
  - Ten reference cycles then run on the whole PLL on transistors, with every logic pin from a source: the preset
    band, the settling run's last eleven DAC codes on its coarse count, and div_en, buf_en and the bypass switched
    as the release does. A short run finds the restarted divider's first fb edge, and the reference is placed on
    it less the settling run's mean phase error. Edges 1 to 4 keep that alignment, edges 5 to 7 come 10 ps late
    and edges 8 to 10 come 10 ps early. The run prints count_error over the ten cycles with the least distance of
    an output edge from the window's ends, and counts the moved cycles in which the phase error, the pump's net
    charge or bb moved against the offset. The charge is read from vprop with the RC node's measured R and C, and
    phase and charge are taken against the mean of the first four cycles.
  - A larger step does not run: at 10 to 20 ps the settling run stopped with 'timestep too small' after the
    release (`doc/failures.md`). On the first cut's band bank, the settling run gave 7.95 ps hold, 2.64 ps static
    phase and 11.3 % model error, and 9.09 ps, 3.30 ps and 14.6 % with the fit's points rounded to 0.1 MHz, so
    those figures move by about a picosecond with the fit.
- A behavioural loop (`make loop-behavioural`, behavioural blocks with the real logic co-simulated) locks at
  N = 16 from a preset 2 LSB off. It is no sign-off bench.
- Logic layout: `flow/run.sh` takes rtl/ through the stock OpenROAD-flow-scripts flow for asap7, read by
  Yosys's read_slang, with ref at 250 MHz, fb at 1.0 GHz, a 5 % derate and the slow and fast corners repaired
  and timed together (`doc/logic.md`). The flow bench runs it and reads its own reports. It first runs the flow
  to the floorplan and reads check_setup there; when that lists any item it stops, prints the constraint figures
  alone, and leaves the layout's rows without a value. In its `signoff sim` run
  on this design the routed logic had no routing violation, 366.20 ps of worst setup slack (slow) and 24.43 ps
  of worst hold slack (fast) on a 2,320 µm² core, and the flow took 15.5 minutes. `doc/logic_layout.png` is
  drawn from that run's GDS.
- Faults: `signoff run` applies each planted bug in `tests/faults/` to a copy of the project and expects a row
  to fail: psign captured with its sense inverted (logic bench), the RC node's two resistors a decade low (the
  model bench's bandwidth), the divider's swallow control taken from n1 instead of n0 (divider bench) and fb
  left out of the flow's constraints (flow bench, flow_constraints).
- Everything not met or not built is listed in `signoff/pending`.

## Getting started

The machine needs ngspice 45 with the BSIM-CMG OSDI model and d_cosim, Icarus Verilog 13, Yosys, Python 3.11, the ASAP7
kit under `$PDK_ROOT`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command, which this project requires. Only a last line
of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make          # the Python packages and the bring-up program, build/phorvel_bringup
make bringup  # the bring-up program alone, with g++ (-std=c++17 -O2 -Wall -Wextra)
make lock     # the loop at 4.0 GHz at the typical corner, its table and the lock-transient plot
make lock-seed41  # the same loop run on mismatch sample 41, outside CI
make tracking CORNER=tt TRACKING_RELTOL=1e-4  # the loop in its tracking gear under its sequencer, after make lock
make check    # the tests, then signoff run on signoff/phorvel.toml
make wire-study   # every bench at 1x and 2x wire loads, and the block benches at the crossings, outside CI
make flow     # the logic through the stock OpenROAD flow, and doc/logic_layout.png from its GDS
```

Each target above but `bringup` installs the Python packages it needs (numpy, scipy, matplotlib, pytest, cocotb) and builds
the bring-up program first; Icarus Verilog, Yosys and g++ must be on the path, and `.ci/run` installs g++ where it is
missing. CI runs `.ci/run`, which calls `make check`. Every bench but the loop bench runs
below the loop bench's priority.

`make check` runs `signoff run -j N` with N half as many again as the machine's cores (12 on 8), so that the loop
runs start in the first minutes and each of the four planted faults gets three bench runs at once. It also switches
on the simulation memo (`phorvel/spice.py`) for that one run, in an emptied `build/spice_memo`: the ring decks of
the block measurements are simulated once and copied to every bench, and every planted fault's copy, that runs the
same deck. A deck's key is the deck with its includes' text, the subcircuits its instances reach, the start-up file
with the model library's bytes, and the ngspice program; a deck that reads any other file is never memoized. The
model and logic benches measure the same blocks at the typical corner, and the RC-node and psign faults leave the
ring decks alone. Those ring decks take the ring's vprop from the RC node's divider in the netlist, which the RC
fit matches to within a microvolt. The model bench starts the jitter estimate's simulations as soon as the band
table is known, beside the rest of the block measurements, and the ring bench runs its precharge deck beside the
others.

`make wire-study` is the doubled-wire-load study. It runs every block bench at tt, ss and ff with wire_scale 1 and
2 and at the crossings (ss at -40 °C, ff at 125 °C and 0.665 V), then the model and loop benches at tt, ss and ff
with wire_scale 1 and 2, one bench at one corner at a time through `signoff sim -j 1`. Each run's folder is copied
to `build/wire_study/BENCH/LABEL/` (such as `tt_wire2` or `ff_temp125_vdd0.665`), and a run that already has its
values.csv there is kept unless `WIRE_STUDY_FRESH=1` is given. The table of figures, worst margins and margin moved is printed and written to
`doc/wire_study.md` with every run's command, and a run that failed or was not run is marked there.
`make crossings` runs the crossings alone.
`WIRE_JOBS=N` runs N at once, each in a detached worktree of HEAD beside the project. `make mismatch` runs the loop
at tt on mismatch seeds 12 and 13 and the divider bench over 20 samples of its own devices, and adds them to the
same document.

## Doubled wire loads and mismatch

The first study ran every bench on 4281575 (`doc/wire_study.md`, 71 runs, five at once, started between 08:02 and 09:54 on a
shared machine). Every row held at 2x but two. The divider counted 22 wrong periods at ss, 125 °C and 6.5 GHz, and
the jitter estimate read 5.04 ps at ff against 5 ps (4.97 ps at 1x). Both were fixed in the circuit
(`doc/failures.md`): the divider's m1 inverter and the pull-ups that recharge cell 0 are twice as wide, and R_p
is 6.27 kOhm instead of 5.7 kOhm, 10 % more bandwidth against the ring's noise. The benches whose cells these
change (pump, divider, model, loop) ran again on f92e908 with `python3 -m phorvel.wire_study --jobs 7 --bench pump
--bench divider --bench model --bench loop --listed-only --document doc/wire_study_final.md` (31 runs with the
mismatch loops, started between 13:06 and 13:56, seven and two at once). The ring, band, settling, DAC and sampler rows stand
from the first study, as their cells have not changed.

On the final circuits every row holds at 2x. The largest moves are static phase at tt (1.36 to 2.90 ps),
integral_settles at tt (0.02 to 0.40 LSB), model agreement at ff (9.3 to 11.4 %), lock at ss (7.43 to 8.63 ps) and
the jitter at ff (4.73 to 4.80 ps). In the first study lock_typical at tt and the sampler offset at ss moved by
2.19 ps and 0.41 ps. The final study's model run at tt and 1x ran past its 40 minutes while the loop benches'
block measurements loaded the machine (load average about 30 on 8 cores), so tt's model rows at 1x come from the
sign-off run, and the study gives them at 2x.

The loop at tt on seeds 12 and 13 held 8.55 and 10.82 ps, with static phase 3.29 and 0.98 ps, spur -41.0 and
-42.8 dBc, model agreement 5.1 and 11.0 % and the integral path settled within 0.09 LSB, against 4.95 ps, 1.36 ps,
-42.2 dBc, 7.1 % and 0.02 LSB on seed 11. The pump's worst sample at tt is seed 7 (1.66 % current error, 3.31 %
UP/DN mismatch) and the sampler's seed 15 (1.07 ps, first study). The divider's 20-sample run is not in the final
study. It ran on 2bef45c, whose divider and bench are those of f92e908, through `PHORVEL_DIVIDER_SEEDS=20 signoff
sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=1`, and counted no wrong period on any sample at
either temperature end in 9.6 and 9.5 minutes.

The bring-up program speaks one line a bus access on stdout (`W 0x1 0x000f`, `R 0x2`) and takes each read's data
from one line of stdin, so it needs something on the other end of its pipes. The logic bench is that in its
bringup case: `signoff sim -j 1 signoff/phorvel.toml logic --corner tt` runs it after a reset of the logic and
again from the locked loop, and leaves each run's output in
`build/signoff/phorvel.sim.logic/spec/logic/tt/logic/cases/` (`bringup_reset_output.txt` and `bringup_again_output.txt`). The figures in the table above and in `doc/bringup.md` come from that run of
this design (530 s for the whole bench at a load average of 21 to 24 on 8 cores, 3.9 s of it the bringup case).

## Loop bench run time

The loop bench has 60 minutes at each corner, and we aim at 30. The machine of run D runs the loop deck at 17.8 ms
a time point even alone (tt: 44.6 minutes and 150,164 accepted points for the loop run, 61.1 for the bench), where
the 60 minutes were set on 8.0 ms, so `signoff/phorvel.toml` sets patience = 2, which doubles every bench's
time-out. The same run on the earlier bias and pump ran as slowly there (ten-cycle alignment run at ff, 1,454
points, 31.6 s on this design and 42.5 s on the earlier one), so the circuit did not cause it.
In the clean-clone CI run of 2bfb70f on an earlier machine (8 cores, nothing else running)
it took 27.7 minutes at tt (20.1 for the loop run, 150,172 accepted points), 25.4 at ss (18.4, 145,037) and 17.3
at ff in the two-run form, and the whole `signoff run` spec check took 2,075 s. The older figures below were
taken beside other runs. In the clean-clone CI run of a0e95e1 on the machine of run D (8 cores, `signoff run -j 12`,
the simulation memo on) the loop bench took 73.1 minutes at tt (49.9 for the loop run, 150,164 accepted points,
19.94 ms a point), 67.9 at ss (46.2, 144,977) and 51.8 at ff in the two-run form, the model bench 53.5 to 56.5, the
flow bench 47.3, and the spec check 5,387 s with every core busy; the planted faults took 895 s, and the whole CI
run 6,354 s. At reltol 1e-3, run through `signoff sim` while
other benches shared the machine, it took 35.0 minutes at tt (23.9 for the loop run, 150,143 accepted points,
9.6 ms a point with 433 transistors) and 28.5 minutes at ss (22.6 for the loop run, 145,179 points).

At ff the bench takes the two-run form. Through `signoff sim -j 1` with a load average of 2 to 6 on 8 cores, it
took 21.1 minutes: 14.1 for the block measurements beside the bias start and core sweeps, 5.4 for the settling
run (144,783 accepted points, 2.26 ms a point with 161 transistors), and 0.2 and 1.4 minutes for the alignment
and ten-cycle runs (1,454 and 9,604 points), with the model's step response beside them. The full run at ff had
spent 25 minutes before its loop run in a sign-off run and projected 48.8 minutes for the loop run.

At reltol 1e-4 (now `make lock-fine`, outside sign-off) neither corner finished within the 60 minutes on a
machine shared by about 11 ngspice runs (load average 8 to 11 on 8 cores), so sign-off keeps the loop run at 1e-3:

| corner | before the loop run | loop run when stopped | reference edge reached | whole bench, projected |
|---|---|---|---|---|
| ss | 16 min | 43.5 min | 112 of 177 | about 85 min |
| tt | 20 min | 39.6 min | 81 of 177 | about 110 min |

On this design we ran the loop bench's command by hand at 1e-4 with the corner settings that signoff hands it and
no time limit (seed 11, load average 4 to 7 on 8 cores). Every loop row was met:

| corner | hold | static phase | spur | residue | code drift | model error | accepted points | loop run | bench |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.74 ps | 0.44 ps | -42.1 dBc | 0.39 LSB | +0.57 LSB/µs | 7.7 % | 231,786 | 47.1 min | 56.4 min |
| ss | 6.78 ps | 0.24 ps | -48.1 dBc | 0.25 LSB | +1.59 LSB/µs | 10.6 % | 188,000 | 36.3 min | 45.4 min |

The ss code still drifts over the hold window at 1e-4, so that drift is not the solver's alone. In the stopped
runs above, the ss run had no 1 TOhm shunts, and the tt run had them. When they were stopped, the ss run had reached the step
at edge 112 in gear 2^-6 with its code at 213.04 over edges 62 to 111 (212.79 predicted), and the tt run was in
gear 2^-6 at code 242 (242.07 predicted). Most of the time goes to the loop run, whose cost a time point we
measured on one slice in lock (`make loop-slice`, after `make lock`). The slice holds the logic's pins at the tt
run's band 8 and code 242 (the settled code at reltol 1e-3), runs 40 reference cycles at 1e-3 to lock on the
proportional path, and then runs the same 20 cycles from that state with the loop run's options before and after
the change:

| loop run's options | accepted points | rejected points | Newton iterations | iterations a point | ms a point | wall time | static phase | largest phase error |
|---|---|---|---|---|---|---|---|---|
| reltol 1e-3 | 16,248 | 0 | 65,989 | 4.06 | 15.7 | 4.25 min | 0.95 ps | 1.85 ps |
| reltol 1e-4 with 1 TOhm shunts | 17,337 | 1,430 | 78,741 | 4.20 | 17.7 | 5.12 min | 0.79 ps | 1.16 ps |

Iterations a point count rejected points, and ms a point is the wall time over the accepted points. In lock the
tighter tolerance costs 6.7 % more accepted points and 19 % more Newton iterations, which matches the 20 % more
wall time because device evaluation sets the cost. Whole runs with other mismatch seeds took 187,781 accepted
points at ss and 233,989 at tt at 1e-4, against 145,161 and 150,238 at 1e-3, so most of the extra points come
before lock and after the step. The rest of the loss is the shared machine: the ss run at 1e-4 took 23 s a
reference cycle against 7.6 s at 1e-3, and the slice ran at 15.7 to 17.7 ms a point against the 9.6 ms of the
tt run at 1e-3.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top `phorvel_pll.sp` |
| `rtl/` | the logic in SystemVerilog |
| `bringup/` | the C++ bring-up program and its register header |
| `benches/` | the co-simulation top and subcircuit, the behavioural loop deck, and deck templates of the model bench |
| `phorvel/` | bench commands, measurement code, raw-file reader, plots |
| `tests/` | pytest cases with known answers (`tests/cases/` holds their inputs, `tests/faults/` the planted bugs) |
| `flow/` | the OpenROAD flow script for the logic, its config.mk, constraints, final-report hook and layout plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, failures, logic, model and jitter notes, plots |
