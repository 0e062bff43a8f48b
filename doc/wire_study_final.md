# Doubled wire loads

The study runs every block bench, the model bench and the loop bench through `signoff sim -j 1
signoff/phorvel.toml` at each corner, once with `--at wire_scale=1` and once with `--at wire_scale=2`, one bench at
one corner at a time. Each run's folder is copied to `build/wire_study/BENCH/LABEL/` when it ends. Every cell
scales its stated wire loads by wire_scale. Rows with `at = {temp = [-40, 125]}` run at both temperature ends, and
a table cell holds the worse end with its temperature.

This file was written by `python3 -m phorvel.wire_study` on 2026-12-23 at commit e1a21d685cab. Its runs were made
from 2026-12-23T13:06:30 to 2026-12-23T13:56:05 at commit `f92e90811554`, on the schematic netlists. The command of
every run is listed under Runs.

The margin is the distance to the limit in the row's unit, positive inside it. A row with two limits takes the
nearer one. The worst is the least margin over the corners that the row holds at, so a row held at tt alone takes
its worst from tt while the other corners are shown beside it. The margin moved is the worst margin at 2x less the
worst margin at 1x, and a negative figure means that the doubled loads cost margin.

It covers the pump, divider, model, loop benches alone, run again on their final circuits. The other benches' rows
stand in `doc/wire_study.md`.

## Wire loads at 1x and 2x

| row | limit | unit | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | worst 1x | worst 2x | margin moved |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pump_current | ≤ 10 | % | 1.656 (-40 °C) | 1.656 (-40 °C) | 1.71 (-40 °C) | 1.71 (-40 °C) | 1.605 (-40 °C) | 1.605 (-40 °C) | 1.71 at ss, margin 8.29 | 1.71 at ss, margin 8.29 | +0 |
| pump_mismatch | ≤ 5 | % | 3.308 (-40 °C) | 3.308 (-40 °C) | 3.419 (-40 °C) | 3.419 (-40 °C) | 3.203 (-40 °C) | 3.203 (-40 °C) | 3.419 at ss, margin 1.581 | 3.419 at ss, margin 1.581 | +0 |
| divider_count | ≤ 0 | periods | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 at tt, margin 0 | 0 at tt, margin 0 | +0 |
| bandwidth_low | ≥ 3 | MHz | not measured: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 6.607 | 7.205 | 7.207 | 6.601 | 6.497 | 6.601 at ff, margin 3.601 | 6.497 at ff, margin 3.497 | -0.1038 (over ss, ff) |
| bandwidth_high | ≤ 10 | MHz | not measured: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 7.306 | 7.928 | 7.937 | 7.162 | 7.032 | 7.928 at ss, margin 2.072 | 7.937 at ss, margin 2.063 | -0.00922 (over ss, ff) |
| peaking | ≤ 2 | dB | not measured: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 0.1539 | 0.1466 | 0.1452 | 0.1373 | 0.1395 | 0.1466 at ss, margin 1.853 | 0.1539 at tt, margin 1.846 | +0.001391 (over ss, ff) |
| relock | ≤ 2 | us | not measured: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 0.26 | 0.28 | 0.232 | 0.28 | 0.288 | 0.28 at ss, margin 1.72 | 0.288 at ff, margin 1.712 | -0.008 (over ss, ff) |
| cold_start | ≤ 10 | us | not measured: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 3.124 | 3.384 | 3.356 | 2.976 | 2.924 | 3.384 at ss, margin 6.616 | 3.356 at ss, margin 6.644 | +0.028 (over ss, ff) |
| jitter | ≤ 5 | ps | not measured: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 4.555 | 4.568 | 4.616 | 4.733 | 4.801 | 4.733 at ff, margin 0.2675 | 4.801 at ff, margin 0.199 | -0.06846 (over ss, ff) |
| jitter_stretch | ≤ 4 (stretch) | ps | not measured: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 4.555 | 4.568 | 4.616 | 4.733 | 4.801 | 4.733 at ff, margin -0.7325 | 4.801 at ff, margin -0.801 | -0.06846 (over ss, ff) |
| lock_typical | ≤ 20 (held at tt) | ps | 4.95 | 7.422 | 7.433 | 8.632 | 7.456 | 6.694 | 4.95 at tt, margin 15.05 | 7.422 at tt, margin 12.58 | -2.472 |
| lock | ≤ 20 | ps | 4.95 | 7.422 | 7.433 | 8.632 | 7.456 | 6.694 | 7.456 at ff, margin 12.54 | 8.632 at ss, margin 11.37 | -1.176 |
| lock_count | = 0 | cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt, margin 0 | 0 at tt, margin 0 | +0 |
| static_phase | ≤ 10 | ps | 1.361 | 2.9 | 0.424 | 1.735 | 0.1939 | 2.005 | 1.361 at tt, margin 8.639 | 2.9 at tt, margin 7.1 | -1.539 |
| spur | ≤ -30 | dBc | -42.18 | -41.81 | -48.31 | -48.75 | -39.01 | -39.56 | -39.01 at ff, margin 9.006 | -39.56 at ff, margin 9.558 | +0.5524 |
| power | ≤ 12 (held at tt) | mW | 1.138 | 1.194 | 1.021 | 1.068 | 1.377 | 1.44 | 1.138 at tt, margin 10.86 | 1.194 at tt, margin 10.81 | -0.05627 |
| power_stretch | ≤ 8 (held at tt, stretch) | mW | 1.138 | 1.194 | 1.021 | 1.068 | 1.377 | 1.44 | 1.138 at tt, margin 6.862 | 1.194 at tt, margin 6.806 | -0.05627 |
| model_agreement | ≤ 20 | % | 7.125 | 5.973 | 7.476 | 7.985 | 9.315 | 11.42 | 9.315 at ff, margin 10.68 | 11.42 at ff, margin 8.578 | -2.107 |
| area_analog | none (stretch) | um2 | 2.561e+04 | 2.561e+04 | 2.561e+04 | 2.561e+04 | 2.561e+04 | 2.561e+04 | no limit | no limit | no limit |
| integral_settles | ≤ 1 (held at tt) | LSB | 0.01818 | 0.4029 | 0.6256 | 0.4319 | 0.2073 | 0.2508 | 0.01818 at tt, margin 0.9818 | 0.4029 at tt, margin 0.5971 | -0.3847 |

## Crossings

Every block bench also runs at ss at -40 °C and ff at 125 °C, 0.665 V, with its corner's own wire loads.

| row | limit | unit | ss at -40 °C | margin | ff at 125 °C, 0.665 V | margin |
|---|---|---|---|---|---|---|
| pump_current | ≤ 10 | % | 1.71 | 8.29 | 1.563 | 8.437 |
| pump_mismatch | ≤ 5 | % | 3.419 | 1.581 | 2.849 | 2.151 |
| divider_count | ≤ 0 | periods | 0 | 0 | 0 | 0 |

## Mismatch

`make mismatch` runs the loop at tt on mismatch seeds 12, 13 beside the sign-off run's seed 11 (the study's tt run
at 1x), and the divider bench at tt over 20 samples of its own devices. Every run is at 1x wire loads.

| row | limit | unit | seed 11 | seed 12 | seed 13 | worst | margin |
|---|---|---|---|---|---|---|---|
| lock_typical | ≤ 20 (held at tt) | ps | 4.95 | 8.553 | 10.82 | 10.82 on seed 13 | 9.177 |
| lock | ≤ 20 | ps | 4.95 | 8.553 | 10.82 | 10.82 on seed 13 | 9.177 |
| lock_count | = 0 | cycles | 0 | 0 | 0 | 0 on seed 11 | 0 |
| static_phase | ≤ 10 | ps | 1.361 | 3.286 | 0.9826 | 3.286 on seed 12 | 6.714 |
| spur | ≤ -30 | dBc | -42.18 | -41 | -42.79 | -41 on seed 12 | 11 |
| power | ≤ 12 (held at tt) | mW | 1.138 | 1.126 | 1.128 | 1.138 on seed 11 | 10.86 |
| power_stretch | ≤ 8 (held at tt, stretch) | mW | 1.138 | 1.126 | 1.128 | 1.138 on seed 11 | 6.862 |
| model_agreement | ≤ 20 | % | 7.125 | 5.117 | 11.03 | 11.03 on seed 13 | 8.975 |
| area_analog | none (stretch) | um2 | 2.561e+04 | 2.561e+04 | 2.561e+04 | no limit |  |
| integral_settles | ≤ 1 (held at tt) | LSB | 0.01818 | 0.08613 | 0.07068 | 0.08613 on seed 12 | 0.9139 |

The pump and sampler benches draw 20 samples in every run, so their worst seeds come from the study's tt runs at
1x. The divider's come from its mismatch run. Each place is one temperature end of the run, named by its folder.

| block | figure | limit | at | samples | worst seed | its figure | margin |
|---|---|---|---|---|---|---|---|
| pump | current error % | ≤ 10 | tt_temp_-40_wire_scale_1.0 | 20 | 7 | 1.66 | 8.34 |
| pump | current error % | ≤ 10 | tt_temp_125_wire_scale_1.0 | 20 | 7 | 1.54 | 8.46 |
| pump | UP/DN mismatch % | ≤ 5 | tt_temp_-40_wire_scale_1.0 | 20 | 7 | 3.31 | 1.69 |
| pump | UP/DN mismatch % | ≤ 5 | tt_temp_125_wire_scale_1.0 | 20 | 7 | 2.81 | 2.19 |
| divider | wrong periods |  |  | not run |  |  |  |

## Runs

Of 31 runs, 1 failed and 1 were not run. The rows of a failed run are marked not measured with the reason from its
log.

| command | status | minutes | date | commit |
|---|---|---|---|---|
| `signoff sim -j 1 signoff/phorvel.toml pump --corner tt --at wire_scale=1` | measured | 0.59 | 2026-12-23T13:54:56 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner tt --at wire_scale=2` | measured | 0.58 | 2026-12-23T13:55:03 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at wire_scale=1` | measured | 0.5 | 2026-12-23T13:55:13 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at wire_scale=2` | measured | 0.56 | 2026-12-23T13:55:31 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at wire_scale=1` | measured | 0.61 | 2026-12-23T13:55:38 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at wire_scale=2` | measured | 0.62 | 2026-12-23T13:55:38 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=1` | measured | 6.51 | 2026-12-23T13:43:50 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=2` | measured | 5.01 | 2026-12-23T13:46:31 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at wire_scale=1` | measured | 3.6 | 2026-12-23T13:50:21 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at wire_scale=2` | measured | 3.51 | 2026-12-23T13:51:32 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at wire_scale=1` | measured | 3.39 | 2026-12-23T13:53:19 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at wire_scale=2` | measured | 3.44 | 2026-12-23T13:53:22 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner tt --at wire_scale=1` | failed: 1 of 1 runs gave no value: at tt wire_scale=1.0, the command of bench model had not finished after 40 minutes (patience = 3 triples every time-out); see build/wire_study/model/tt_wire1/spec/model/tt_wire_scale_1.0/command.log | 40.02 | 2026-12-23T13:06:30 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner tt --at wire_scale=2` | measured | 20.58 | 2026-12-23T13:32:47 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ss --at wire_scale=1` | measured | 20.06 | 2026-12-23T13:33:15 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ss --at wire_scale=2` | measured | 13.09 | 2026-12-23T13:41:20 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ff --at wire_scale=1` | measured | 13.09 | 2026-12-23T13:41:51 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ff --at wire_scale=2` | measured | 12.22 | 2026-12-23T13:43:00 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=1` | measured | 37.33 | 2026-12-23T13:06:30 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=2` | measured | 36.49 | 2026-12-23T13:06:30 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ss --at wire_scale=1` | measured | 34.83 | 2026-12-23T13:06:30 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ss --at wire_scale=2` | measured | 35.34 | 2026-12-23T13:06:30 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ff --at wire_scale=1` | measured | 26.74 | 2026-12-23T13:06:30 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ff --at wire_scale=2` | measured | 26.28 | 2026-12-23T13:06:30 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at temp=-40` | measured | 0.43 | 2026-12-23T13:55:44 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at temp=125 --at vdd=0.665` | measured | 0.25 | 2026-12-23T13:56:05 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at temp=-40` | measured | 1.69 | 2026-12-23T13:53:57 | f92e90811554 |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at temp=125 --at vdd=0.665` | measured | 1.71 | 2026-12-23T13:54:25 | f92e90811554 |
| `PHORVEL_MISMATCH_SEED=12 signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=1` | measured | 37.54 | 2026-12-23T13:06:51 | f92e90811554 |
| `PHORVEL_MISMATCH_SEED=13 signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=1` | measured | 41.92 | 2026-12-23T13:06:51 | f92e90811554 |
| `PHORVEL_DIVIDER_SEEDS=20 signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=1` | not run |  |  |  |
