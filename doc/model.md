# Loop model

The loop model is a sampled model of the analog half of Phorvel, one reference cycle a step. Every parameter comes from a transistor deck run at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the model is always built from that corner's circuits. The logic is not modelled. The integral path, the sequencer and band search are the RTL itself, which cocotb runs around `phorvel.model.Loop` (phorvel/harness.py). The model bench (`python3 -m phorvel.model_bench`) measures the blocks and then prints the bandwidth, peaking, relock, cold start and jitter figures of the specification.

## Sampled loop

`Loop.cycle(band, code, pfd_en, n, ref_shift_s)` runs from one reference edge to the next. The band, code and modulus that the logic drives take effect at the edge. Within the cycle the model follows events in time order (fb edges, the PFD's reset) and solves the ring's phase between them in closed form, so an fb edge is placed to well under a femtosecond.

The ring phase θ (in ring cycles) and the RC node voltage v obey

    dθ/dt = f_s(band, code) + K_p(f_s) · (v - v_rest)
    dv/dt = -(v - v_rest) / (R_p C_p) + i_pump / C_p

where f_s is the ring's frequency with vprop at rest. Between events both are exponentials with τ = R_p C_p, so the node's residue from one cycle carries into the next.

- **Ring.** f_s runs straight from the band's frequency at code 0 to its frequency at code 511. K_p and the DAC step are proportional to f by design, so each is interpolated as a share of f between the measured frequencies and held at the end values outside them.
- **Divider.** fb rises one divider delay after the ring's phase reaches the divider's target. The target then moves by the modulus in force at that moment, so a new n takes effect at the divider's own cycle boundary. A rise of pfd_en restarts the count on that reference edge, and the first fb edge comes n ring edges later. The optional `divider_en` argument holds the divider. The PLL's divider has its own enable (div_en), as the band sweep needs fb with pfd_en low.
- **PFD and pump.** A reference edge sets UP, an fb edge sets DN (late by the PFD's own skew), and both clear one reset width after the later of the two. With a timing error e (fb late positive) the widths are

      w_up = max(e + s, 0) + r,   w_dn = max(-(e + s), 0) + r

  and each pulse puts the charge from the pump's table, Q_up(w_up) and -Q_dn(w_dn), on the node at the pulse's centre. Edges that come during the reset are ignored, and pfd_en low ends a pulse in progress. The table is interpolated between its widths, straight to zero below the first, and extended at the last segment's current above the last.
- **Sampler.** bb compares the nearest fb edge to the reference edge, folded into ±T/2, with the sampler's offset, after adding a Gaussian draw of the sampler's input jitter (fixed seed). psign is UP as DN rises, so it is right over ±T. Both are reported as they stand at the middle of the cycle, where the logic captures them on ref's falling edge. The draw is independent from cycle to cycle, although most of the estimated jitter is slow, so the model's bb is noisier than the circuit's and its lock times are on the long side.

| Cycle field | meaning |
|---|---|
| fb_rise_s | fb rising edges in the cycle, seconds after its reference edge (an edge before a late reference edge is negative) |
| bb, psign | 1 means fb late |
| error_s | reference edge to the nearest fb edge, fb late positive (nan while no fb edge has come) |
| f_out_hz | mean ring frequency over the cycle |

A reference edge may move later by any amount from one cycle to the next, but earlier only within the time since the model's last event, because the model does not go back over an fb edge it has already placed.

## Linearised loop

`transfer(blocks, n, freqs)` linearises the same cycle about lock at f_out = n f_ref. With x the fb timing and r the reference timing (both in seconds, late positive) and e = x - r,

    x[k+1] - x[k] = -g · P(z) e[k] - (q/T) · ((T - d) c[k] + d c[k-1])
    c[k] - c[k-1] = 2^-shift · √(2/π)/σ · e[k-2]

where

- g = K_p R_p (dQ/de) / f_out is the proportional gain a cycle, with dQ/de the mean slope of the UP and DN charge tables at the lock widths,
- P(z) = (1 - b) + b (1 - a) z⁻¹ / (1 - a z⁻¹) spreads the node's residue over the following cycles, with a = exp(-T/τ) and b = exp(-(T - d - w_up/2)/τ), because the next divider crossing comes one divider delay d before the next reference edge,
- q = T · ΔF_LSB / f_out is the fb step of one LSB held for a cycle,
- σ is the sampler's input jitter, and the two-cycle delay is that of the logic, which captures bb on ref's falling edge and registers the DAC code from the accumulator.

The open loop is L(z) = G(z)/(z - 1), where G(z) holds both paths. The reference-to-output transfer is L/(1 + L) and the ring-phase-to-output transfer is 1/(1 + L). The bandwidth is the -3 dB point of L/(1 + L), and the peaking its largest gain in dB. With σ unset (None) the transfer leaves out the integral path. `linear_step` runs the same difference equations in time, for comparison with the transistor loop's step response.

## Lock point

In lock the loop settles where bb decides evenly (e at the sampler's offset). UP and DN then still pulse for the reset width, and their net charge a cycle raises the mean node voltage by Q_net R_p / T. The integral path removes the frequency this adds, ΔF = K_p(f_out) · Q_net · R_p / T, so

    predicted code = interpolated code - ΔF / ΔF_LSB(f_out)

where the interpolated code puts the ring on n f_ref with vprop at rest. A pump that gives more UP than DN charge settles below the interpolated code.

The net charge is that of the single-pulse tables, Q_up(w_up) - Q_dn(w_dn), plus an overlap charge Q_ov:

    Q_net(e) = Q_up(w_up(e)) - Q_dn(w_dn(e)) + Q_ov

With the PFD driving the pump, both pulses come every cycle and overlap, and the pump then gives a net charge that the tables of UP alone and DN alone do not hold. At tt with the loop's mismatch sample the loop bench's blocks gave -0.43 fC a cycle at the sampler's offset, against -0.14 fC from the tables. Q_ov is the mean, over the lock-charge run's offsets, of its measured net charge less the tables' own at the same offset. The predicted code includes it, but `Loop` injects only the tables' charges each cycle, so the model settles about 1.3 LSB from its own prediction at tt and N = 16 (244.05 against 242.72 in a logic-bench run of the model). The logic bench's gear_handover case therefore takes the model's settled code. Its effect on the loop bench's model comparison was not measured.

The loop bench reads the predicted code off its own single-code sweep instead of through ΔF_LSB: it is the code at which the swept frequency rises through n f_ref - ΔF. With the loop's mismatch sample the DAC's step beside the lock code can be a fifth of an LSB or five LSB (see dac-dnl-mismatch in signoff/pending), and a mean LSB would then put the prediction a whole code off.

The loop bench takes the interpolated code from the core's own transients with the loop's mismatch sample: a sweep of bands at codes 96 to 384 picks the band, and a second sweep of single codes about the first estimate gives the code at which the frequency rises through the target. With the binary DAC, a straight line across the first sweep's 96-code steps was 1.3 LSB off at tt, because with this sample that DAC's steps at its carries were far from one LSB (the ring fell 4 MHz from code 222 to 225 and rose 9.5 MHz from 227 to 229).

## Block parameters

`phorvel.blocks.measure` runs every part in its own subfolder, at most three ngspice processes at once, and raises when a deck aborts, a measure is missing or a value is out of its physical range. With a seed, each device gets the same mismatch draw as in the loop run (instances under the path xpll, named as in cells/phorvel_pll.sp).

| parameter | deck | measurement |
|---|---|---|
| v_rest, R_p, C_p | benches/model_rcnode.sp | three drive levels of 2.5 ns through 1 kΩ, with the ring's proportional input device as load. The settled levels give R_p and the rest voltage, and the exponential after each step gives C_p (wire load and gate included) |
| band_hz | ring bench deck (phorvel.ring_bench) | every band at codes 0 and 511, vprop held at the measured rest through 5 kΩ |
| kp_hz_per_v, lsb_hz | ring bench deck | at the band that holds N f_ref nearest its middle (N = 8, 10, 12, 14 and 16), vprop 20 mV above and below rest at code 256 for K_p, and codes 224 and 288 at rest for the LSB |
| charge_widths_s, charge_up_c, charge_dn_c | pump bench charge table (phorvel.pump_bench.charge_table) | UP alone and DN alone, 20 to 500 ps, into the node's rest voltage |
| lock_offsets_s, lock_charge_c | pump bench lock charge (phorvel.pump_bench.lock_charge) | the PLL's PFD and sampler driving the bias and pump into the RC node cell through an ammeter, ref and fb through 1 kΩ with 20 ps edges, fb -4, 0 and +4 ps late for three cycles each; the net charge of the last two cycles of each, less the pump's standing current before the PFD is enabled |
| pfd_reset_s, pfd_skew_s | benches/model_pfd.sp | PFD and sampler with the pump's switch gates as load, ref and fb through 1 kΩ with 20 ps edges, fb at 0, +30, -30 and 0 ps. The UP less DN width against the arrival difference gives the skew, and the shorter width the reset |
| sampler_offset_s | sampler bench search (phorvel.sampler_bench) | where bb decides evenly, nominal devices unless a seed is given |
| divider_delay_s | divider bench deck (phorvel.divider_bench) | ring edge to fb edge at 4.0 GHz, mean over N = 8, 9, 15 and 16, nominal devices |
| sampler_jitter_s | jitter estimate (phorvel.jitter) | the model bench's first jitter pass, which leaves out the integral path |

Note the following about these decks:

- The ring bench deck feeds iunit from a source at the bias's law rather than from the bias cell (listed as ring-bench-bias in signoff/pending).
- The divider bench has no mismatch draw. Its delay moves only the static phase, which the integral path removes, so the nominal delay serves every seed.
- The PFD deck loads the PFD's outputs with copies of the pump's S2 and S3 devices, whose channels are held at the rest voltage. The sampler search still loads them with the earlier pump's S2 and S1 devices, whose gates total 165 fins against 288 today.
- The PFD deck ramps its supply from zero, because at ff and -40 °C ngspice finds no operating point for the latches with the supply up.
- The ring bench deck starts every point with uic from an operating point of the band path and DAC alone, which gives the ring's gate lines, the DAC's reference (icopy) and its filtered line. The supplies start at vdd too, because the line's 14 pF capacitor is tied to vdd and would otherwise put the line near 1.2 V.
- The core and loop runs hold the DAC cells' source nodes by `.ic` while ngspice solves their operating point, on cells at vdd and off cells at vdd/2. With those nodes free, every stepping strategy failed on the core at tt. An off cell then starts cut off and its source drifts up on the switch's leakage.

## Comparison with the loop bench

The loop bench compares the transistors' change of phase error over the 40 cycles after its 60 ps step with the model's, run through the same logic in cocotb (`harness.phase_step`). The model is preset to its own predicted code with the loop run's gains (first gear 2^-4, tracking 2^-10) and runs 400 cycles to its own lock. The cycle before the step then takes the circuit's state at the step, which `loop.step_state` reads from the loop run's logic trace and raw data:

- The integral path's registers as the step edge's update reads them: the accumulator with its fraction, the sigma-delta residue, the phase, the gear, the dwell, the reversal count after the dwell (apart), the last extreme, the last bb and the captured bb. The bench top writes them on every reference edge.
- vprop at the middle of the cycle before the step.
- The fb edge on the step's edge, without the step.

The model and the circuit lock at different codes and node voltages, so each quantity is carried over as an offset from its own lock. The accumulator and the last extreme are taken from the mean accumulator over the hold window, where the circuit is locked again, and added to the model's mean over its last 64 cycles. vprop is taken from its mean at the middle of the window's cycles. The fb edge is taken from the mean phase error over the ten cycles before the step, and the model's next fb edge is placed at that offset from its own mean over the ten cycles before the one that takes the state. The registers are deposited just after ref falls in that cycle, once bb has been captured, and the node and ring phase are moved at its middle, where no fb edge or PFD pulse is near. So the first row of the model's table equals the circuit's by construction, and from there the model's logic makes its own gear hand-overs, starting from the circuit's gear and dwell. The coarse count stays the model's own, and a step that falls in a coarse swap is refused.

This was checked on unit cases: a synthetic loop run for the offsets, the bench top run in Icarus for the trace's columns, and the model with known answers for the fb edge, the first update, a gear ending at the step, and a code and node offset. No loop run has been made with it, so model_agreement has not been measured this way at any corner.

## Model bench

The bench measures the blocks with three ngspice processes, prints the proportional gain a cycle g from `gains()` at every N, and then makes the jitter estimate at N = 16 with the integral path left out. Its total is taken as σ. Every source of the estimate is shaped by one of the two transfers, so if adding the integral path at σ moves |H|² by a share ε at most over 100 kHz to 125 MHz, the estimate's variance moves by ε at most. Above ε = 4 % (2 % in rms) the estimate is made again with σ in the transfer, while the logic runs go on the two other processes. The bandwidth and peaking are taken over N = 8 to 16 at σ. Relock covers every step of one in N, up and down (16 runs), and cold start every N (9 runs), each in cocotb around the model. A figure whose module or run fails is not printed, and the bench then exits non-zero. Without a jitter estimate the logic runs still go, with a noiseless sampler, but their figures are not printed either.

Relock and cold start run with the corner's line settling (`LINE_SETTLING` in `phorvel/model.py`, from the settling bench at band 9 and code 230, `doc/jitter.md`). The `Loop` moves the ring by each line's kick and exponential move while `byp` is low, and puts the lines back when it is high. The bench prints the table it took. A corner whose name, temperature or supply has no table gets no relock or cold-start figure. The lines settle over microseconds, so after lock each run holds on until three of the slowest line's time constants have passed since the last bypass opening (46.7 µs at ss), and the settle time counts only if |error| stays under 20 ps to the end.

| figure | meaning |
|---|---|
| g_min, g_max | least and largest proportional gain a cycle over N, from the measured blocks alone, so they are printed even without a jitter estimate |
| bandwidth_min_mhz, bandwidth_max_mhz | least and largest -3 dB point of the reference-to-output transfer over N |
| peaking_db | largest peaking over N |
| relock_us | slowest relock to under 20 ps after a step of one in N |
| cold_start_us | slowest cold start over N |
| jitter_ps | integrated jitter, 100 kHz to 125 MHz at 4.0 GHz, an estimate from the ISF and .noise |

## Results

The figures below come from one model bench run at each corner (`signoff sim signoff/phorvel.toml model --corner X`), on a machine shared with loop and ring bench runs, with the model built from the schematic and nominal devices: the second filtered ring, the unary DAC and the flat-gain bias and pump. They are model figures, and the jitter is an estimate from the ISF and .noise.

The pump's currents come from a ΔV_GS reference in weak inversion, so I_CP·R_p follows kT/q, while the ring's proportional pair has g_m/I = 1/(n·kT/q). The pump steers M5's current into a dump node while a side is off, so its short-pulse charge follows I_CP·t. Both together hold g within ±7.3 % of 0.150 over the three corners and N = 8 to 16.

| corner | g at N = 8 | g at N = 16 | bandwidth over N (MHz) | peaking (dB) |
|---|---|---|---|---|
| tt, 25 °C | 0.1511 | 0.1388 | 6.08 to 6.65 | 0.168 |
| ss, 125 °C | 0.1613 | 0.1478 | 6.55 to 7.20 | 0.162 |
| ff, -40 °C | 0.1597 | 0.1452 | 6.35 to 7.03 | 0.154 |

With the first-cut ring and the binary DAC the same bench gave g of 0.146 to 0.169 and 6.31 to 7.50 MHz, and on the earlier bias and pump 0.127 to 0.138 at tt, 0.079 to 0.089 at ss and 0.190 to 0.204 at ff.

| parameter | tt | ss | ff |
|---|---|---|---|
| band 0 at code 0, band 15 at code 511 (GHz) | 1.491, 7.318 | 1.356, 6.395 | 1.681, 8.286 |
| K_p / f near 2 GHz and 4 GHz (/V) | 0.739, 0.679 | 0.593, 0.543 | 0.924, 0.840 |
| LSB as a share of f near 2 GHz and 4 GHz (%) | 0.0684, 0.0677 | 0.0750, 0.0734 | 0.0633, 0.0634 |
| R_p (kΩ), C_p (fF), τ (ns) | 5.700, 177.9, 1.014 | 6.840, 212.7, 1.455 | 4.560, 143.4, 0.654 |
| rest voltage (V) | 0.3350 | 0.3183 | 0.3518 |
| pump charge at 20, 40 and 70 ps, UP (fC) | 0.580, 1.340, 2.401 | 0.712, 1.548, 2.750 | 0.533, 1.296, 2.334 |
| pump charge at 20, 40 and 70 ps, DN (fC) | 0.627, 1.363, 2.421 | 0.700, 1.518, 2.709 | 0.614, 1.343, 2.379 |
| PFD reset, UP less DN skew (ps) | 39.8, -1.9 | 54.6, -3.1 | 29.6, -1.3 |
| sampler offset (ps) | -0.002 | -0.003 | 0.000 |
| divider delay (ps) | 17.0 | 23.0 | 13.0 |
| net charge a cycle at fb 0 ps late, lock run and tables (fC) | -1.027, -0.089 | -0.798, -0.087 | -1.193, -0.100 |
| overlap charge Q_ov (fC) | -0.940 | -0.716 | -1.093 |
| sampler input jitter σ (ps) | 4.79 | 4.77 | 4.50 |

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| g_min, g_max | | 0.1388, 0.1511 | 0.1478, 0.1613 | 0.1452, 0.1597 |
| bandwidth_min_mhz | ≥ 3 | 6.08 | 6.55 | 6.35 |
| bandwidth_max_mhz | ≤ 10 | 6.65 | 7.20 | 7.03 |
| peaking_db | ≤ 2 | 0.168 | 0.162 | 0.154 |
| relock_us | ≤ 2 | 0.292 | 0.316 | 0.296 |
| cold_start_us | ≤ 10 | 2.96 | 3.37 | 2.73 |
| jitter_ps | ≤ 5 | 4.79 | 4.78 | 4.48 |
| bench wall time (min) | | 10.4 | 10.6 | 10.2 |

The relock and cold-start figures in the table ran without the lines' settling. With it, the model bench at ss (`signoff sim -j 1 signoff/phorvel.toml model --corner ss` on this design) gave a slowest relock of 0.276 µs (9 to 8) and a slowest cold start of 3.384 µs (N = 11 and 14). The same harness runs on that run's blocks without the lines gave 0.288 and 3.392 µs, and the CI sign-off run of 72778e5 gave 0.29 and 3.39 µs at ss. So the slowest settle times moved by 3 and 2 reference cycles. In the cold starts the lines held the mean phase error 1.0 to 1.9 ps late from 1 to 9 µs after the bypass opened, against 0.1 to 0.3 ps without them, and it fell under 0.6 ps by 16 µs. The largest |error| from 1 µs on was 3.55 to 3.97 ps. tt and ff were not rerun with the lines.

These tables are from R_p at 5.7 kOhm. With 6.27 kOhm (`doc/failures.md`, the jitter at ff with doubled wire
loads) the final wire study (`doc/wire_study_final.md`, f92e908, model) gave g of 0.161 to 0.175 at ss and 0.151
to 0.163 at ff and bandwidths of 7.21 to 7.93 MHz at ss and 6.60 to 7.16 MHz at ff, with peaking under 0.16 dB,
relock within 0.28 µs and cold start within 3.38 µs. The bandwidth at ss is above the plan's 7.5 MHz and inside
the specification's 3 to 10 MHz.
With three times the fins on the bias generator's and pump's ratio-setting devices (run D of the README) it
gives g of 0.150 to 0.165 at tt, 0.164 to 0.179 at ss and 0.149 to 0.161 at ff, and bandwidths of 6.62 to 7.31,
7.35 to 8.09 and 6.53 to 7.08 MHz. I_CP rose 1.9 % at 125 °C, and the short-pulse charge slope at ff fell 1 %.

We note the following about these runs:

- The ring's K_p/f times the absolute temperature is within 5 % over the corners. The rest of g's spread is K_p/f falling with f (about 8 % from N = 8 to 16) and the pump's charge slope at ff, where the PFD's reset of 30 ps puts it on the table's 20 to 30 ps segment.
- We set I_CP (R_b = 13.1 kΩ) for g near 0.15 at tt. The slowest corner keeps 6.1 MHz.
- The lock run gives 0.7 to 1.1 fC a cycle more DN charge than the single-pulse tables. With K_p near 0.7 f it moves the predicted code by about 1.4 LSB at tt, and the loop bench's prediction includes it. In the loop at tt the RC node's mean stood 1.43 mV below its rest against 1.38 mV from this charge (a loop run at tt with the second filtered ring and the binary DAC). The tables are driven by ideal complementary levels and the lock run by the PFD; the cause of the extra charge is not yet confirmed.
- The jitter is met at every corner. The sampler's input jitter σ fell from 17 to 23 ps to under 5 ps, so the bang-bang gain is several times higher than with the first-cut ring, and the peaking rose from 0.03 dB to 0.17 dB.
- The bench took about 10.5 minutes a corner beside other runs, against the 5 aimed at (model-bench-time in signoff/pending). The jitter estimate is most of it.
