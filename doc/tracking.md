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

## Runs with a clamp on each DAC cell's source (trial)

Each DAC cell was given an NMOS from its source to idac, on its own control line, so that an off cell's source
sat at idac and the cell carried no current (e58d911, 492 transistors). A probe run at tt held every off source at
0.282 V, the idac node's voltage, from 5 ns on. The runs below are of that trial circuit with acquisition at 2^-4
(gears 2^-6 and 2^-8 before tracking), from the loop bench's decks of e58d911 with the model's predicted code
(236.34 at tt, 243.03 at ss). The clamp is not in the cells: with it the DAC bench's DC sweeps failed at some
corners (`doc/failures.md`), and it stands in `signoff/pending` as dac-floating-sources.

| run | tracking from | cycles in it | slope, last 200 cycles | static phase, last 200 | bb late | locked | accepted points | wall | ms a point |
|---|---|---|---|---|---|---|---|---|---|
| tt, reltol 1e-3 | edge 155 | 302 | -0.244 LSB/µs, the whole slew | 7.09 ps | 0 % | never | 373,464 | 75.6 min | 12.15 |
| ss, reltol 1e-3 | edge 238 | 219 | -0.243 LSB/µs | 2.88 ps | 1 % | never | 373,666 | 72.5 min | 11.65 |
| ss, reltol 1e-4 | edge 144 | 313 | -0.244 LSB/µs | 3.76 ps | 0.5 % | edges 201 to 455, then lost_lock | 453,161 of 559,597 | 101.0 min | 13.38 |
| tt, reltol 1e-4 | edge 186 | 271 | -0.244 LSB/µs | 3.19 ps | 0 % | edges 201 to 457, then lost_lock | 552,714 of 753,092 | 130.3 min | 14.14 |

The DAC's line held within 0.01 mV of its value at the opening in every run, so the clamp removes the DAC's
part. At 1e-3 the phase walked about -1.5 ps every 50 cycles at tt (-1.35 ps in the block from edge 160, -7.88 ps
in the block from edge 360, largest 10.9 ps), bb was early on every cycle from edge 210, and the lock detector
never saw a balanced window, so locked and buf_en stayed low. Over the same blocks gp fell 0.016 mV and gn rose
0.012 mV every 50 cycles. At 1e-4 those moves were five to ten times smaller, and both runs locked at edge 201.
At 1e-4 the code still fell at the whole slew from edge 210 on, with bb early on every cycle, but the phase
error held -3.6 to -3.1 ps at tt and came back from -5.5 to -3.3 ps at ss over the last 200 cycles, as gn rose back to its
diode (-0.023 to -0.011 mV) after the bypass switch's kick. gn's 15 µV/µs at ss is eight times its RC recovery,
so most of it is still the solver's. At both corners the lock detector saw bb on one side for four 64-cycle windows
and set lost_lock (edge 455 at ss, 457 at tt) with the phase error at 3.1 to 3.3 ps: its loss test on the bang-bang sum cannot tell a loop whose
integral path is slewing after a drift from one that has lost lock, and the sequencer then presets the code again.

## Cause and what stands

- The DAC's line moved with the floating off sources, the same at both tolerances, and the clamp removed it.
  That part is the circuit's.
- gp and gn move with the tolerance, as in the oscillating check deck, whose lines agree with the held ring only
  from reltol 2e-6 (`doc/jitter.md`). At 1e-3 that error alone is about the tracking gear's whole slew, at 1e-4
  still about its size, so no run at a tolerance the loop deck can afford shows the code's slope under half the
  slew. The tolerance that removes it costs 2.3 times the points and 1.7 times the time a point of the check deck
  at 1e-3 (211,736 points at 4.91 ms against 92,014 at 2.97 ms), which would put the loop bench's 30-minute loop
  run near two hours.
- The held ring's figure (0.067 LSB/µs at ss, settle_drift) is the lines' own drift once the solver's part is
  gone, so the settling bench's stand-in is kept. It does not see the floating sources, because it starts from an
  operating point with the off sources at their leakage balance.
