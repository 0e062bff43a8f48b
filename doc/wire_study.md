# Doubled wire loads

The study runs every block bench, the model bench and the loop bench through `signoff sim -j 1
signoff/phorvel.toml` at each corner, once with `--at wire_scale=1` and once with `--at wire_scale=2`, one bench at
one corner at a time. Each run's folder is copied to `build/wire_study/BENCH/LABEL/` when it ends. Every cell
scales its stated wire loads by wire_scale. Rows with `at = {temp = [-40, 125]}` run at both temperature ends, and
a table cell holds the worse end with its temperature.

This file was written by `python3 -m phorvel.wire_study` on 2026-12-23 at commit f1697ae1645c. Its runs were made
from 2026-12-23T08:02:12 to 2026-12-23T09:54:21 at commit `428157582acb`, `8965419ddc37`, `f9e7fe3caa06`, on the
schematic netlists. The command of every run is listed under Runs.

The margin is the distance to the limit in the row's unit, positive inside it. A row with two limits takes the
nearer one. The worst is the least margin over the corners that the row holds at, so a row held at tt alone takes
its worst from tt while the other corners are shown beside it. The margin moved is the worst margin at 2x less the
worst margin at 1x, and a negative figure means that the doubled loads cost margin.

Rows of the flow bench are left out because the stock flow times its own corners and has no bench in this
configuration.

Rows of the logic bench are left out because they judge the logic, once at tt, rather than the analog blocks.

## Wire loads at 1x and 2x

| row | limit | unit | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | worst 1x | worst 2x | margin moved |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ring_low | ≤ 2 | GHz | 1.791 (125 °C) | 1.788 (125 °C) | 1.876 (125 °C) | 1.873 (125 °C) | 1.683 (125 °C) | 1.681 (125 °C) | 1.876 at ss, margin 0.1242 | 1.873 at ss, margin 0.1275 | +0.0033 |
| ring_high | ≥ 4 | GHz | 6.143 (-40 °C) | 6.147 (-40 °C) | 6.407 (-40 °C) | 6.409 (-40 °C) | 5.518 (-40 °C) | 5.527 (-40 °C) | 5.518 at ff, margin 1.518 | 5.527 at ff, margin 1.527 | +0.0084 |
| ring_overlap | ≥ 10 | % | 48.72 (-40 °C) | 48.64 (-40 °C) | 49.88 (-40 °C) | 49.81 (-40 °C) | 47.02 (-40 °C) | 46.95 (-40 °C) | 47.02 at ff, margin 37.02 | 46.95 at ff, margin 36.95 | -0.07 |
| settle_drift | ≤ 0.122 | LSB/us | 0.0654 (125 °C) | 0.0654 (125 °C) | 0.0674 (125 °C) | 0.0674 (125 °C) | 0.0548 (125 °C) | 0.0547 (125 °C) | 0.0674 at ss, margin 0.0546 | 0.0674 at ss, margin 0.0546 | +0 |
| band_coverage_low | ≤ 2 | GHz | 1.524 (125 °C) | 1.521 (125 °C) | 1.354 (125 °C) | 1.352 (125 °C) | 1.725 (125 °C) | 1.722 (125 °C) | 1.725 at ff, margin 0.2748 | 1.722 at ff, margin 0.2776 | +0.0028 |
| band_coverage_high | ≥ 4 | GHz | 6.725 (-40 °C) | 6.729 (-40 °C) | 6.057 (-40 °C) | 6.059 (-40 °C) | 7.463 (-40 °C) | 7.467 (-40 °C) | 6.057 at ss, margin 2.057 | 6.059 at ss, margin 2.059 | +0.0016 |
| band_overlap_worst | ≥ 25 | % | 31.78 (-40 °C) | 31.68 (-40 °C) | 32.97 (-40 °C) | 32.82 (-40 °C) | 30.11 (-40 °C) | 30.02 (-40 °C) | 30.11 at ff, margin 5.11 | 30.02 at ff, margin 5.02 | -0.09 |
| pump_current | ≤ 10 | % | 1.656 (-40 °C) | 1.656 (-40 °C) | 1.71 (-40 °C) | 1.71 (-40 °C) | 1.605 (-40 °C) | 1.605 (-40 °C) | 1.71 at ss, margin 8.29 | 1.71 at ss, margin 8.29 | +0 |
| pump_mismatch | ≤ 5 | % | 3.308 (-40 °C) | 3.308 (-40 °C) | 3.419 (-40 °C) | 3.419 (-40 °C) | 3.203 (-40 °C) | 3.203 (-40 °C) | 3.419 at ss, margin 1.581 | 3.419 at ss, margin 1.581 | +0 |
| sampler_offset | ≤ 10 | ps | 1.072 | 1.115 | 1.51 | 1.915 | 0.723 | 1.082 | 1.51 at ss, margin 8.49 | 1.915 at ss, margin 8.085 | -0.405 |
| sampler_signs | ≤ 0 | decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt, margin 0 | 0 at tt, margin 0 | +0 |
| dac_monotonic | ≤ 0 | steps | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 at tt, margin 0 | 0 at tt, margin 0 | +0 |
| divider_count | ≤ 0 | periods | 0 (-40 °C) | 0 (-40 °C) | 0 (-40 °C) | 22 (125 °C) | 0 (-40 °C) | 0 (-40 °C) | 0 at tt, margin 0 | 22 at ss, margin -22 | -22 |
| bandwidth_low | ≥ 3 | MHz | 5.957 | 5.965 | 6.478 | 6.48 | 5.965 | 5.873 | 5.957 at tt, margin 2.957 | 5.873 at ff, margin 2.873 | -0.08456 |
| bandwidth_high | ≤ 10 | MHz | 6.562 | 6.585 | 7.114 | 7.122 | 6.465 | 6.35 | 7.114 at ss, margin 2.886 | 7.122 at ss, margin 2.878 | -0.00792 |
| peaking | ≤ 2 | dB | 0.1763 | 0.1758 | 0.167 | 0.1662 | 0.156 | 0.1586 | 0.1763 at tt, margin 1.824 | 0.1758 at tt, margin 1.824 | +0.000443 |
| relock | ≤ 2 | us | 0.3 | 0.292 | 0.276 | 0.304 | 0.316 | 0.296 | 0.316 at ff, margin 1.684 | 0.304 at ss, margin 1.696 | +0.012 |
| cold_start | ≤ 10 | us | 3.184 | 3.2 | 3.384 | 3.388 | 2.992 | 2.956 | 3.384 at ss, margin 6.616 | 3.388 at ss, margin 6.612 | -0.004 |
| jitter | ≤ 5 | ps | 4.758 | 4.76 | 4.789 | 4.813 | 4.971 | 5.039 | 4.971 at ff, margin 0.02923 | 5.039 at ff, margin -0.03933 | -0.06856 |
| jitter_stretch | ≤ 4 (stretch) | ps | 4.758 | 4.76 | 4.789 | 4.813 | 4.971 | 5.039 | 4.971 at ff, margin -0.9708 | 5.039 at ff, margin -1.039 | -0.06856 |
| lock_typical | ≤ 20 (held at tt) | ps | 10.75 | 8.562 | 8.443 | 10.03 | 9.49 | 11.01 | 10.75 at tt, margin 9.251 | 8.562 at tt, margin 11.44 | +2.187 |
| lock | ≤ 20 | ps | 10.75 | 8.562 | 8.443 | 10.03 | 9.49 | 11.01 | 10.75 at tt, margin 9.251 | 11.01 at ff, margin 8.991 | -0.2594 |
| lock_count | = 0 | cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt, margin 0 | 0 at tt, margin 0 | +0 |
| static_phase | ≤ 10 | ps | 3.731 | 2.69 | 0.2739 | 1.406 | 3.232 | 0.1166 | 3.731 at tt, margin 6.269 | 2.69 at tt, margin 7.31 | +1.042 |
| spur | ≤ -30 | dBc | -41.6 | -42.13 | -48.13 | -48.71 | -40.7 | -39.5 | -40.7 at ff, margin 10.7 | -39.5 at ff, margin 9.501 | -1.198 |
| power | ≤ 12 (held at tt) | mW | 1.139 | 1.196 | 1.022 | 1.069 | 1.38 | 1.442 | 1.139 at tt, margin 10.86 | 1.196 at tt, margin 10.8 | -0.05631 |
| power_stretch | ≤ 8 (held at tt, stretch) | mW | 1.139 | 1.196 | 1.022 | 1.069 | 1.38 | 1.442 | 1.139 at tt, margin 6.861 | 1.196 at tt, margin 6.804 | -0.05631 |
| model_agreement | ≤ 20 | % | 16.07 | 8.717 | 11.75 | 10.77 | 12.85 | 11.84 | 16.07 at tt, margin 3.93 | 11.84 at ff, margin 8.161 | +4.231 |
| area_analog | none (stretch) | um2 | 2.56e+04 | 2.56e+04 | 2.56e+04 | 2.56e+04 | 2.56e+04 | 2.56e+04 | no limit | no limit | no limit |
| integral_settles | ≤ 1 (held at tt) | LSB | 0.06897 | 0.3982 | 0.6305 | 0.4127 | 0.2463 | 0.2259 | 0.06897 at tt, margin 0.931 | 0.3982 at tt, margin 0.6018 | -0.3292 |

## Crossings

Every block bench also runs at ss at -40 °C and ff at 125 °C, 0.665 V, with its corner's own wire loads.

| row | limit | unit | ss at -40 °C | margin | ff at 125 °C, 0.665 V | margin |
|---|---|---|---|---|---|---|
| ring_low | ≤ 2 | GHz | 1.798 | 0.2024 | 1.733 | 0.2668 |
| ring_high | ≥ 4 | GHz | 6.407 | 2.407 | 5.747 | 1.747 |
| ring_overlap | ≥ 10 | % | 49.88 | 39.88 | 65 | 55 |
| settle_drift | ≤ 0.122 | LSB/us | 0.0503 | 0.0717 | 0.0661 | 0.0559 |
| band_coverage_low | ≤ 2 | GHz | 1.27 | 0.7298 | 1.777 | 0.2231 |
| band_coverage_high | ≥ 4 | GHz | 6.057 | 2.057 | 7.725 | 3.725 |
| band_overlap_worst | ≥ 25 | % | 32.97 | 7.97 | 58.17 | 33.17 |
| pump_current | ≤ 10 | % | 1.71 | 8.29 | 1.563 | 8.437 |
| pump_mismatch | ≤ 5 | % | 3.419 | 1.581 | 2.849 | 2.151 |
| sampler_offset | ≤ 10 | ps | 1.19 | 8.81 | 1.088 | 8.912 |
| sampler_signs | ≤ 0 | decisions | 0 | 0 | 0 | 0 |
| dac_monotonic | ≤ 0 | steps | 0 | 0 | 0 | 0 |
| divider_count | ≤ 0 | periods | 0 | 0 | 0 | 0 |

## Mismatch

`make mismatch` runs the loop at tt on mismatch seeds 12, 13 beside the sign-off run's seed 11 (the study's tt run
at 1x), and the divider bench at tt over 20 samples of its own devices. Every run is at 1x wire loads.

| row | limit | unit | seed 11 | seed 12 | seed 13 | worst | margin |
|---|---|---|---|---|---|---|---|
| lock_typical | ≤ 20 (held at tt) | ps | 10.75 | 9.678 | 15.2 | 15.2 on seed 13 | 4.802 |
| lock | ≤ 20 | ps | 10.75 | 9.678 | 15.2 | 15.2 on seed 13 | 4.802 |
| lock_count | = 0 | cycles | 0 | 0 | 0 | 0 on seed 11 | 0 |
| static_phase | ≤ 10 | ps | 3.731 | 0.8339 | 1.424 | 3.731 on seed 11 | 6.269 |
| spur | ≤ -30 | dBc | -41.6 | -41.71 | -42.87 | -41.6 on seed 11 | 11.6 |
| power | ≤ 12 (held at tt) | mW | 1.139 | 1.128 | 1.129 | 1.139 on seed 11 | 10.86 |
| power_stretch | ≤ 8 (held at tt, stretch) | mW | 1.139 | 1.128 | 1.129 | 1.139 on seed 11 | 6.861 |
| model_agreement | ≤ 20 | % | 16.07 | 13.17 | 7.792 | 16.07 on seed 11 | 3.93 |
| area_analog | none (stretch) | um2 | 2.56e+04 | 2.56e+04 | 2.56e+04 | no limit |  |
| integral_settles | ≤ 1 (held at tt) | LSB | 0.06897 | 0.06124 | 0.1311 | 0.1311 on seed 13 | 0.8689 |

The pump and sampler benches draw 20 samples in every run, so their worst seeds come from the study's tt runs at
1x. The divider's come from its mismatch run. Each place is one temperature end of the run, named by its folder.

| block | figure | limit | at | samples | worst seed | its figure | margin |
|---|---|---|---|---|---|---|---|
| pump | current error % | ≤ 10 | tt_temp_-40_wire_scale_1.0 | 20 | 7 | 1.66 | 8.34 |
| pump | current error % | ≤ 10 | tt_temp_125_wire_scale_1.0 | 20 | 7 | 1.54 | 8.46 |
| pump | UP/DN mismatch % | ≤ 5 | tt_temp_-40_wire_scale_1.0 | 20 | 7 | 3.31 | 1.69 |
| pump | UP/DN mismatch % | ≤ 5 | tt_temp_125_wire_scale_1.0 | 20 | 7 | 2.81 | 2.19 |
| sampler | offset magnitude ps | ≤ 10 | tt_wire_scale_1.0 | 20 | 15 | 1.07 | 8.93 |
| divider | wrong periods | ≤ 0 | tt_temp_-40_wire_scale_1.0 | not measured: no sample lines in build/wire_study/divider/tt_wire1_samples20/spec/divider/tt_temp_-40_wire_scale_1.0/command.log |  |  |  |
| divider | wrong periods | ≤ 0 | tt_temp_125_wire_scale_1.0 | not measured: no sample lines in build/wire_study/divider/tt_wire1_samples20/spec/divider/tt_temp_125_wire_scale_1.0/command.log |  |  |  |

## Runs

Of 71 runs, 1 failed and 0 were not run. The rows of a failed run are marked not measured with the reason from its
log.

| command | status | minutes | date | commit |
|---|---|---|---|---|
| `signoff sim -j 1 signoff/phorvel.toml ring --corner tt --at wire_scale=1` | measured | 33.22 | 2026-12-23T08:41:20 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner tt --at wire_scale=2` | measured | 34.09 | 2026-12-23T08:41:35 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ss --at wire_scale=1` | measured | 38.15 | 2026-12-23T08:43:25 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ss --at wire_scale=2` | measured | 36.94 | 2026-12-23T08:44:25 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ff --at wire_scale=1` | measured | 24.89 | 2026-12-23T08:50:59 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ff --at wire_scale=2` | measured | 19.41 | 2026-12-23T09:14:34 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner tt --at wire_scale=1` | measured | 4.83 | 2026-12-23T09:31:27 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner tt --at wire_scale=2` | measured | 4.6 | 2026-12-23T09:31:57 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ss --at wire_scale=1` | measured | 4.42 | 2026-12-23T09:32:51 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ss --at wire_scale=2` | measured | 4.32 | 2026-12-23T09:33:05 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ff --at wire_scale=1` | measured | 4.66 | 2026-12-23T09:33:59 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ff --at wire_scale=2` | measured | 6.21 | 2026-12-23T09:36:17 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner tt --at wire_scale=1` | measured | 6.67 | 2026-12-23T09:21:22 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner tt --at wire_scale=2` | measured | 6.53 | 2026-12-23T09:21:34 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ss --at wire_scale=1` | measured | 3.32 | 2026-12-23T09:27:45 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ss --at wire_scale=2` | measured | 3.43 | 2026-12-23T09:28:02 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ff --at wire_scale=1` | measured | 3.12 | 2026-12-23T09:28:06 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ff --at wire_scale=2` | measured | 3.0 | 2026-12-23T09:28:57 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner tt --at wire_scale=1` | measured | 0.65 | 2026-12-23T09:52:55 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner tt --at wire_scale=2` | measured | 0.69 | 2026-12-23T09:53:02 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at wire_scale=1` | measured | 0.57 | 2026-12-23T09:53:19 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at wire_scale=2` | measured | 0.57 | 2026-12-23T09:53:34 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at wire_scale=1` | measured | 0.62 | 2026-12-23T09:53:44 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at wire_scale=2` | measured | 0.64 | 2026-12-23T09:53:54 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner tt --at wire_scale=1` | measured | 2.45 | 2026-12-23T09:36:33 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner tt --at wire_scale=2` | measured | 3.03 | 2026-12-23T09:37:17 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ss --at wire_scale=1` | measured | 3.11 | 2026-12-23T09:37:24 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ss --at wire_scale=2` | measured | 3.22 | 2026-12-23T09:38:38 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ff --at wire_scale=1` | measured | 3.17 | 2026-12-23T09:39:01 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ff --at wire_scale=2` | measured | 2.91 | 2026-12-23T09:40:19 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner tt --at wire_scale=1` | measured | 2.47 | 2026-12-23T09:49:13 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner tt --at wire_scale=2` | measured | 2.3 | 2026-12-23T09:49:34 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ss --at wire_scale=1` | measured | 2.1 | 2026-12-23T09:50:07 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ss --at wire_scale=2` | measured | 2.08 | 2026-12-23T09:50:50 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ff --at wire_scale=1` | measured | 2.76 | 2026-12-23T09:51:36 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ff --at wire_scale=2` | measured | 2.73 | 2026-12-23T09:51:42 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=1` | measured | 4.49 | 2026-12-23T09:43:13 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=2` | measured | 4.54 | 2026-12-23T09:43:41 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at wire_scale=1` | measured | 4.01 | 2026-12-23T09:44:58 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at wire_scale=2` | measured | 4.1 | 2026-12-23T09:45:07 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at wire_scale=1` | measured | 4.18 | 2026-12-23T09:45:23 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at wire_scale=2` | measured | 3.89 | 2026-12-23T09:47:43 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml model --corner tt --at wire_scale=1` | measured | 22.78 | 2026-12-23T08:54:14 | 8965419ddc37 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner tt --at wire_scale=2` | measured | 22.41 | 2026-12-23T08:54:14 | 8965419ddc37 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ss --at wire_scale=1` | measured | 22.31 | 2026-12-23T08:54:14 | 8965419ddc37 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ss --at wire_scale=2` | measured | 16.1 | 2026-12-23T09:16:33 | 8965419ddc37 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ff --at wire_scale=1` | measured | 16.41 | 2026-12-23T09:16:39 | 8965419ddc37 |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ff --at wire_scale=2` | measured | 16.48 | 2026-12-23T09:17:01 | 8965419ddc37 |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=1` | measured | 42.22 | 2026-12-23T08:02:12 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=2` | measured | 41.22 | 2026-12-23T08:02:12 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ss --at wire_scale=1` | measured | 39.39 | 2026-12-23T08:02:12 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ss --at wire_scale=2` | measured | 39.14 | 2026-12-23T08:02:12 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ff --at wire_scale=1` | measured | 28.76 | 2026-12-23T08:02:12 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ff --at wire_scale=2` | measured | 20.02 | 2026-12-23T08:30:57 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ss --at temp=-40` | measured | 13.27 | 2026-12-23T09:15:41 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ff --at temp=125 --at vdd=0.665` | measured | 11.88 | 2026-12-23T09:15:52 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ss --at temp=-40` | measured | 3.18 | 2026-12-23T09:40:31 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ff --at temp=125 --at vdd=0.665` | measured | 3.1 | 2026-12-23T09:41:52 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ss --at temp=-40` | measured | 2.01 | 2026-12-23T09:31:04 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ff --at temp=125 --at vdd=0.665` | measured | 1.63 | 2026-12-23T09:31:13 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at temp=-40` | measured | 0.35 | 2026-12-23T09:54:08 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at temp=125 --at vdd=0.665` | measured | 0.26 | 2026-12-23T09:54:21 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ss --at temp=-40` | measured | 2.94 | 2026-12-23T09:42:11 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ff --at temp=125 --at vdd=0.665` | measured | 2.89 | 2026-12-23T09:42:30 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ss --at temp=-40` | measured | 1.18 | 2026-12-23T09:51:52 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ff --at temp=125 --at vdd=0.665` | measured | 1.12 | 2026-12-23T09:52:12 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at temp=-40` | measured | 1.88 | 2026-12-23T09:48:14 | 428157582acb |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at temp=125 --at vdd=0.665` | measured | 1.86 | 2026-12-23T09:48:58 | 428157582acb |
| `PHORVEL_MISMATCH_SEED=12 signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=1` | measured | 33.42 | 2026-12-23T08:25:40 | f9e7fe3caa06 |
| `PHORVEL_MISMATCH_SEED=13 signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=1` | measured | 31.0 | 2026-12-23T08:59:05 | f9e7fe3caa06 |
| `PHORVEL_DIVIDER_SEEDS=20 signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=1` | failed: 2 of 2 runs gave no value: at tt temp=-40 wire_scale=1.0, the command of bench divider had not finished after 30 minutes (patience = 3 triples every time-out); see build/wire_study/divider/tt_wire1_samples20/spec/divider/tt_temp_-40_wire_scale_1.0/command.log | 60.01 | 2026-12-23T08:25:40 | f9e7fe3caa06 |
