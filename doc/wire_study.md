# Doubled wire loads

The study runs every block bench, the model bench and the loop bench through `signoff sim -j 1
signoff/phorvel.toml` at each corner, once with `--at wire_scale=1` and once with `--at wire_scale=2`, one bench at
one corner at a time. Each run's folder is copied to `build/wire_study/BENCH/LABEL/` when it ends. Every cell
scales its stated wire loads by wire_scale. Rows with `at = {temp = [-40, 125]}` run at both temperature ends, and
a table cell holds the worse end with its temperature.

This file was written by `python3 -m phorvel.wire_study` on 2026-12-23 at commit 189e1d28643c. Its runs were made
from 2026-12-23T05:32:14 to 2026-12-23T06:07:34 at commit `189e1d28643c`, `934b7bd20890`, on the schematic
netlists. The command of every run is listed under Runs.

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
| ring_low | ≤ 2 | GHz | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| ring_high | ≥ 4 | GHz | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| ring_overlap | ≥ 10 | % | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| settle_drift | ≤ 0.122 | LSB/us | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| band_coverage_low | ≤ 2 | GHz | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| band_coverage_high | ≥ 4 | GHz | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| band_overlap_worst | ≥ 25 | % | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pump_current | ≤ 10 | % | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pump_mismatch | ≤ 5 | % | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| sampler_offset | ≤ 10 | ps | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| sampler_signs | ≤ 0 | decisions | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| dac_monotonic | ≤ 0 | steps | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| divider_count | ≤ 0 | periods | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| bandwidth_low | ≥ 3 | MHz | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| bandwidth_high | ≤ 10 | MHz | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| peaking | ≤ 2 | dB | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| relock | ≤ 2 | us | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| cold_start | ≤ 10 | us | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| jitter | ≤ 5 | ps | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| jitter_stretch | ≤ 4 (stretch) | ps | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| lock_typical | ≤ 20 (held at tt) | ps | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| lock | ≤ 20 | ps | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| lock_count | = 0 | cycles | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| static_phase | ≤ 10 | ps | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| spur | ≤ -30 | dBc | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| power | ≤ 12 (held at tt) | mW | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| power_stretch | ≤ 8 (held at tt, stretch) | mW | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| model_agreement | ≤ 20 | % | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| area_analog | none (stretch) | um2 | not run | not run | not run | not run | not run | not run | no limit | no limit | no limit |
| integral_settles | ≤ 1 (held at tt) | LSB | not run | not run | not run | not run | not run | not run | not run | not run | not run |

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

## Runs

Of 68 runs, 0 failed and 54 were not run. The rows of a failed run are marked not measured with the reason from its
log.

| command | status | minutes | date | commit |
|---|---|---|---|---|
| `signoff sim -j 1 signoff/phorvel.toml ring --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml band --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml band --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml model --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml model --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml model --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner tt --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ss --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ss --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ff --at wire_scale=1` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml loop --corner ff --at wire_scale=2` | not run |  |  |  |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ss --at temp=-40` | measured | 6.71 | 2026-12-23T05:32:14 | 934b7bd20890 |
| `signoff sim -j 1 signoff/phorvel.toml ring --corner ff --at temp=125 --at vdd=0.665` | measured | 5.97 | 2026-12-23T05:38:56 | 934b7bd20890 |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ss --at temp=-40` | measured | 2.91 | 2026-12-23T05:44:54 | 934b7bd20890 |
| `signoff sim -j 1 signoff/phorvel.toml settle --corner ff --at temp=125 --at vdd=0.665` | measured | 3.01 | 2026-12-23T05:47:49 | 934b7bd20890 |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ss --at temp=-40` | measured | 1.93 | 2026-12-23T05:50:50 | 934b7bd20890 |
| `signoff sim -j 1 signoff/phorvel.toml band --corner ff --at temp=125 --at vdd=0.665` | measured | 4.74 | 2026-12-23T05:52:45 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ss --at temp=-40` | measured | 0.46 | 2026-12-23T05:57:30 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml pump --corner ff --at temp=125 --at vdd=0.665` | measured | 0.32 | 2026-12-23T05:57:58 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ss --at temp=-40` | measured | 2.63 | 2026-12-23T05:58:17 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml sampler --corner ff --at temp=125 --at vdd=0.665` | measured | 2.31 | 2026-12-23T06:00:55 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ss --at temp=-40` | measured | 1.26 | 2026-12-23T06:03:14 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml dac --corner ff --at temp=125 --at vdd=0.665` | measured | 1.09 | 2026-12-23T06:04:29 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ss --at temp=-40` | measured | 1.99 | 2026-12-23T06:05:35 | 189e1d28643c |
| `signoff sim -j 1 signoff/phorvel.toml divider --corner ff --at temp=125 --at vdd=0.665` | measured | 1.85 | 2026-12-23T06:07:34 | 189e1d28643c |
