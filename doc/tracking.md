# Tracking on transistors

The loop bench runs the logic in override with fb and psign held low at its inputs, and its hold window ends in
gear 2^-8 (`loop.window_gear_last`), a few cycles before the tracking gear 2^-10 that the product lives in. The
tracking run closes that gap. The whole PLL runs on transistors with the logic under its own sequencer, fb and
psign connected, from a band table entry through acquisition on psign, gears 2^-6 and 2^-8 and the bypass
opening, to tracking in gear 2^-10, lock detection and buf_en, for 450 reference cycles after pfd_en rises.

```
make lock                                   # or: signoff sim signoff/phorvel.toml loop --corner ss
make tracking CORNER=tt TRACKING_RELTOL=1e-4
```

`phorvel/tracking.py` takes the loop bench's run folder for the corner's header, the cells with the sign-off
mismatch sample (seed 11), the supplies and the start state, and writes `build/tracking/CORNER_RELTOL/`. The
bench top (`benches/loop_logic.sv` built with SEQUENCER) loads the band table entry for N = 16 (the band search's result, which the
logic bench covers around the model), writes GAIN (acquisition 2^-4, tracking 2^-10) and CTRL = enable, and cuts
the sequencer's 64-cycle bias wait to its last cycle, because the deck starts with the bias settled. The entry
code is the loop bench's predicted code less its fraction, so the integral path starts within one LSB. The logic
senses fb on its falling edge and psign about 35 ps late, through networks of the bench's own, because in lock
fb's rising edge meets ref's and psign changes on the same fb edge as bb, and d_cosim must end a time step at
each input event. ngspice writes the raw file as it runs, so `--report` reads a run that has not ended.

The run prints a table of 50-cycle blocks from the release (gears, mean code, mean and largest phase error, the
share of bb late and early, gn, gp and the DAC's line and each less its diode side, vprop and the ring's
frequency), the gear changes, the lock flags, and over its last 200 cycles the code's slope and the static
phase. Tracking figures are given only where all of those 200 cycles are in gear 2^-10.

## Runs on the floating-source DAC

The first runs were made on the DAC of 8fe431e, whose off cells' sources floated, with acquisition at 2^-6 so
that the first gear after the hand-over was 2^-8 (schematic, seed 11, runs of e58d911's bench on the loop
bench's decks of 8fe431e).

| run | gears | bypass open from | tracking from | last 200 cycles | slope | static phase | bb late | locked |
|---|---|---|---|---|---|---|---|---|
| tt, reltol 1e-3 | 6, 8 | edge 29 | never | gear 8 | -0.977 LSB/µs, the gear's whole slew | 38.4 ps | 0 % | no |
| tt, reltol 1e-4 (to edge 226) | 6, 8 | edge 24 | never | gear 8 | -0.977 LSB/µs | 31.4 ps | 0 % | no |
| ss, reltol 1e-3 | 6, 8, 10 | edge 111 | edge 257 | gears 8 and 10 | -0.200 LSB/µs | 3.3 ps | 13 % | from edge 265 |
| ss, reltol 1e-4 | 6, 8, 10 | edge 138 | edge 333 | gears 8 and 10 | +0.402 LSB/µs | 0.4 ps | 59 % | from edge 393 |

At tt the phase error went from +7 ps to -23 ps within 50 cycles of the bypass opening and then to -39 ps, bb
was early on every cycle, and the code fell at gear 2^-8's full slew, so the gear never saw the two reversals
that end it. The lines, as each less its diode side over the 50-cycle blocks from edge 60 to 310:

| run | gn | gp | DAC's line |
|---|---|---|---|
| tt, 1e-3 | -0.001 to +0.141 mV | -0.051 to -0.170 mV | -0.061 to -0.125 mV |
| tt, 1e-4 (edges 60 to 160) | -0.028 to -0.014 mV | -0.014 to -0.017 mV | -0.066 to -0.108 mV |
| ss, 1e-3 (edges 160 to 360) | -0.009 to +0.025 mV | -0.037 to -0.087 mV | +0.012 to +0.011 mV |
| ss, 1e-4 (edges 160 to 360) | -0.023 to -0.009 mV | -0.018 to -0.029 mV | +0.012 to +0.011 mV |

- The DAC's line fell by the same 0.1 mV at both tolerances at tt, so its move is the circuit's. A probe run
  that saved the DAC cells' sources showed every off cell's source falling from 0.58 V at 5 ns to 0.49 V at
  160 ns and still falling. An off cell's source floats between its cut-off switch and the cell device, and
  after a turn-off it falls on the cell's own subthreshold current, more slowly as it goes, for microseconds.
  Through the off cells' gate-source capacitance it pulls the line down, and every on cell then carries more
  current, so the ring runs faster. The start state puts the off sources at vdd/2 for the operating point, so
  the run met this at once, and a die meets it after every preset, band hop or coarse swap.
- gp and gn moved three to eight times faster at 1e-3 than at 1e-4 at both corners, gp downwards and gn upwards,
  both towards a faster ring. That part is the solver's, as the held ring against the oscillating one showed at
  1e-4 and 1e-5 (`doc/jitter.md`).
- At ss in tracking at 1e-3 bb was early on 87 % of the last 200 cycles and the phase error walked from -2.9
  to -4.6 ps over 150 cycles, the walk that review case X6 met at 2.2 µs. At 1e-4 it held 0.4 ps.

Cost: 349,296 and 349,531 accepted points in 51.0 and 48.4 minutes at 1e-3 (8.76 and 8.30 ms a point), and
384,492 accepted points of 462,511 in 65.0 minutes at 1e-4 at ss (10.14 ms a point), with six to twelve other
runs on the 8 cores.

## The clamp

Each DAC cell now has an NMOS from its source to idac, gated by its own control line, so an off cell's source
sits at idac and the cell carries no current at all (e58d911). A probe run at tt on the clamped DAC held every off source at
0.282 V, the idac node's voltage, from 5 ns on.
