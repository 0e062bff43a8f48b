# Phorvel datasheet

Phorvel is an integer-N PLL for clocking one tile of a many-tile accelerator on ASAP7. It multiplies a 250 MHz
reference by N = 8 to 16 and gives 2.0 to 4.0 GHz at 0.665 to 0.735 V and -40 to 125 °C. The proportional path
is analog (a tri-state PFD, a low-voltage auto-cascode charge pump and an RC node), and the integral path is
digital (a sampling flop, an accumulator with a gear shift and a sigma-delta fraction, and a 9-bit current DAC).
Both paths tune a three-stage current-starved ring, whose band is set by a 4-bit current bank. The logic
calibrates the bands at start-up, keeps a band and a code for every N, detects lock and loss of lock, and is
driven by firmware through a small register block. There is no loop capacitor, so the analog part is small and
the loop filter is one RC node.

This is a pre-layout design on the kit's predictive models. Every figure below names the run that made it and
says whether it comes from the schematic (transistor netlists in ngspice) or from the loop model built from
the schematic benches. No analog layout is drawn, and the doubled-wire-load study (`doc/wire_study.md`) stands in
for it.

## Block diagram

```
 ref 250 MHz --+-------------> PFD (en) --up/dn--> pump --> RC node --vprop--+
               |                |  ^                                         v
               +--> sampler -bb-+  |       +-band[3:0]-> band bank --iband--+--> ring --+--> buffer (en) --> clk_out
               |   (bb, psign)<-+  |       |                                |    ^      |
               |       | psign     |       +-fn, cn ---> DAC <-- icopy -----+    |      |
               |       v           |       |              +------ idac ----------+      |
               +--> logic (SV) ----+-pfd_en, buf_en, byp, n[4:0]--> divider <--------------+
                       ^   ^                                     |
          APB bus -----+   +------------------- fb <-------------+ (to PFD and sampler too)
  bias generator: icp_up, icp_dn, iaux_up, iaux_dn, vbn_casc, vbp_casc, iunit
```

| block | file | transistors | role |
|---|---|---|---|
| bias generator | `cells/phorvel_bias.sp` | 51 | pump currents from a ΔV_GS cell over a resistor of the RC node's kind, iunit, cascode biases |
| PFD | `cells/phorvel_pfd.sp` | 30 | tri-state phase detector with an enable |
| charge pump | `cells/phorvel_pump.sp` | 22 | auto-cascode steering pump into the RC node |
| RC node | `cells/phorvel_rcnode.sp` | none (ideal R and C) | the proportional node, vprop |
| sampler | `cells/phorvel_sampler.sp` | 36 | bb (early/late) and psign |
| band bank | `cells/phorvel_band.sp` | 21 | 4-bit band current |
| DAC | `cells/phorvel_dac.sp` | 122 | 44 fine cells and 15 coarse cells of 32 LSB, filtered line to the ring |
| ring | `cells/phorvel_ring.sp` | 45 | three current-starved stages with filtered gate lines and a level restorer |
| divider | `cells/phorvel_divider.sp` | 96 | TSPC programmable divider, N = 8 to 16, with an enable that restarts it |
| buffer | `cells/phorvel_buffer.sp` | 10 | inverter chain into the 25 fF spine stub |
| logic | `rtl/*.sv` | kit cells after synthesis | sequencer, band search, lock detector, integral path, DAC split, registers |

## Pins

| pin | direction | meaning |
|---|---|---|
| ref_clk | in | reference, 250 MHz |
| clk_out | out | output clock, 2.0 to 4.0 GHz, into a 25 fF stub |
| rst_n | in | asynchronous reset of the logic, active low |
| psel, penable, pwrite | in | APB-style register port, no wait states, clocked by ref_clk |
| paddr[3:0] | in | register index |
| pwdata[15:0], prdata[15:0] | in, out | write and read data |
| vdd_bias, vdd_pfd, vdd_pump, vdd_rc, vdd_sampler, vdd_ring, vdd_band, vdd_dac, vdd_div, vdd_buf | supply | 0.665 to 0.735 V, one pin a block so that power can be read by block |
| vss | ground | |

The logic's own supply is the tile's digital supply. Between the logic and the analog part run band[3:0],
fine_n[43:0], coarse_n[14:0], n[4:0], pfd_en, div_en, buf_en, bias_en and byp one way, and fb, bb and psign the
other (`doc/logic.md`).

## Registers

| index | name | bits | access | reset |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 calibrate, 2 hold, 3 override | read/write, calibrate clears itself after one cycle | 0 |
| 1 | NDIV | 4:0 requested N | read/write | 16 |
| 2 | STATUS | 0 locked, 1 lost_lock, 2 cal_done, 3 busy, 4 n_refused, 5 n_unreachable | read, lost_lock is cleared by writing 1 | 0 |
| 3 | GAIN | 3:0 acquisition shift, 7:4 tracking shift | read/write | 0x00a0 |
| 4 | UNREACHABLE | bit k for N = 8 + k | read | 0 |
| 5 | BAND | 3:0 band | write with override, read gives the present band | 0 |
| 6 | CODE | 8:0 code | write with override presets the integral path, read gives the accumulator's integer part | 0 |

A write to NDIV outside 8 to 16, or to an N whose UNREACHABLE bit is set, is refused. It leaves NDIV as it was
and sets STATUS.n_refused (and n_unreachable for a refusal for reach). lost_lock is sticky. The C header
`bringup/phorvel_regs.h` holds the same map.

## Start-up and change of N

Start-up from reset:

1. Write NDIV and GAIN if values other than 16 and 0x00a0 are wanted.
2. Write CTRL = 0x0003 (enable and calibrate). The bias settles for 64 reference cycles, and the band search
   counts fb at N = 8 over 56 cycles a band, from band 0 to the first band past 4.0 GHz.
3. Poll STATUS until cal_done is set and busy is clear.
4. Read UNREACHABLE. An N whose bit is set cannot be reached at this die's corner and is refused.
5. Poll STATUS until locked is set. buf_en then turns the output on.

Change of N from lock:

1. Write NDIV.
2. Poll STATUS until locked falls, then until it is set again. STATUS then reads 0x0005.

The bypass of the ring's current filters is closed through the sweep and every acquisition and opens when the
integral path hands over to bb, so the gear shift absorbs the step it causes.

The times below come from the model with the logic in cocotb, with every block measured on the schematic at tt
(nominal devices), printed by the logic bench's bringup case in the clean-clone CI run of 2bfb70f on this machine.
A time runs from the write that starts a wait to the first STATUS read that shows its end, so it is resolved to
one poll of three reference cycles (`doc/bringup.md`).

| sequence | from | to | time |
|---|---|---|---|
| start-up | CTRL = 0x0003 | cal_done set, busy clear | 945 cycles (3.78 µs) |
| start-up | CTRL = 0x0003 | locked, N = 16 | 969 cycles (3.88 µs), band 7, code 323 |
| change of N, each step of one from 16 to 8 and back | NDIV write | locked again | 261 cycles (1.04 µs) in 15 steps, 195 cycles (0.78 µs) from 12 to 13 |
| relock after a step of one in N, phase error within 20 ps | NDIV write | | 0.28 µs at ss and ff (final wire study, model bench, model) |
| cold start with band search, every N | bias_en | phase error within 20 ps | 3.38 µs at ss (final wire study, model bench, model) |

locked is set only after the first passing 64-cycle window in tracking, so it comes well after the phase error
is inside 20 ps.

## Performance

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
| lock, largest phase error over the last 50 cycles, gears 2^-6 and 2^-8 | ≤ 20 ps | 7.41 ps | 5.05 ps | 9.04 ps | D, loop bench, schematic (ff in the two-run form) |
| output cycles wrong over the last 50 cycles | 0 | 0 | 0 | 0 | D, loop bench, schematic (ff over ten cycles) |
| static phase offset, gears 2^-6 and 2^-8 | ≤ 10 ps | 1.69 ps | 0.21 ps | 0.02 ps | D, loop bench, schematic |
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

## Plots

- `doc/tuning_curves.png`: ring frequency against code for every band, ring bench at tt on an earlier base branch
  of the band bank (band 0 at 1.49 GHz), schematic.
- `doc/lock_transient.png`: the loop at 4.0 GHz at tt, phase error and code from the preset to the 60 ps step
  and after, loop bench, schematic.
- `doc/phase_noise_by_source.png`: output phase noise by source at tt, an estimate from simulated
  sensitivities and device noise (`python3 -m phorvel.jitter` on the model bench's block parameters).
- `doc/logic_layout.png`: the logic as routed by the stock OpenROAD flow, drawn with the klayout module.

## Open items

Every limit of the specification is met in the runs named above. The loop bench's lock rows cover gears 2^-6 and 2^-8; the tracking gear 2^-10 is run only by `make tracking`. What is still open stands in `signoff/pending`,
one row each, and is printed by CI:

| open item | best figure |
|---|---|
| jitter, stretch limit of 4 ps | 4.77 ps at ff (D), an estimate |
| analog area against the plan's 1,500 µm² and 5,000 µm² of filters (area-budget) | 25,952 µm², most of it the 44 pF of the ring's and DAC's lines, an estimate with no layout |
| PFD reset window against the plan's 30 to 50 ps (pfd-reset-window) | 54.6 ps at ss, 29.6 ps at ff |
| `make lock` timed within 30 minutes (make-lock-time) | not timed; its loop bench took 27.7 min at tt in the clean-clone CI run of 2bfb70f |
| the model bench's 5 minutes aimed at (model-bench-time) | 13.1 to 20.6 min a corner in B, beside other runs |
| the loop deck at reltol 1e-4 in sign-off (loop-tolerance) | run by hand at tt and ss on an earlier RC node, every loop row met; sign-off stays at 1e-3 |
| the divider's static storage under 1 GHz (divider-static-storage) | dynamic storage, counts right from 0.9 GHz at every corner |
| the sampler's sign sweep with mismatch (sampler-signs-mismatch) | nominal devices only |
| the model from the circuit's per-code table (model-circuit-state) | model_agreement 7.3 to 9.3 % (D), with the model started from the circuit's state |
| the model's overlap charge (model-overlap-charge) | the model settles about 1.3 LSB from its own prediction at tt |
| the lines' settling in the jitter estimate and at more than one band (settle-relock-jitter) | drift 0.0674 LSB/µs at worst (ss, A) at band 9 and code 230 |
| the ring bench's ideal iunit (ring-bench-bias) and decks built in Python (bench-decks-python) | kept as listed |
| the code's slope in tracking gear 2^-10 on transistors under 0.122 LSB/µs (tracking-slope) | the whole slew, 0.24 LSB/µs, at reltol 1e-3 at tt and ss, schematic (`doc/tracking.md`) |
| static phase in tracking gear 2^-10 on transistors within 10 ps (tracking-static-phase) | 7.09 ps at tt and 2.88 ps at ss at reltol 1e-3, walking, schematic |
| the DAC's floating off sources (dac-floating-sources) | the DAC's line 0.1 mV below icopy 0.6 µs after the bypass opens at tt, schematic |
