# Jitter estimate by source

ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter figure
(`jitter_ps`) is therefore an estimate built from simulated sensitivities and device noise at the corner,
never a simulated random jitter. Every number below comes from the schematic (cells/ as transistors, wire
loads as estimated) at 4.0 GHz, N = 16, shaped by the model's linearised closed loop and integrated from
100 kHz to 125 MHz.

The estimate is `phorvel.jitter.estimate(corner, folder, blocks, n=16)`, which the model bench calls. By
hand, in a shell with a corner's SIGNOFF_* variables set as `signoff sim` sets them,

    python3 -m phorvel.jitter --plot doc/phase_noise_by_source.png

prints `jitter_ps = ...` and one line a source. Without `--blocks FILE` (block parameters as JSON) it
measures the block parameters first with `phorvel.blocks.measure`, as the model bench does.

## Method

The core runs as in the PLL: bias generator, pump and RC node, band bank, DAC, ring and buffer, under
their PLL instance names, with the PFD, sampler and divider left out and the pump's switch inputs held off
through 1 kOhm. Every run starts from the bias node voltages of one 150 ns start-up. The ring's own nodes
start from an operating point of the core at the run's band and code, found with the ring's stage nodes
held, because the filtered gate lines take microseconds to settle from zero. The bypass is open (`byp`
low) in every run, as in lock.

Tuning. The band is the one whose middle code is nearest 4.0 GHz in the corner's band table. One short
transient at that band (50 steps a cycle) measures the ring at codes 128, 384 and 256, and at code 256 with
2 uA added to the ring's fine diode (`idac`). The code is interpolated to 4.0 GHz, and the last point gives
the sensitivity of frequency to the fine diode's current, df/dI.

ISF. One transient at 200 steps a cycle puts 20 charge kicks of 0.5 fC (4 ps triangles) on each of the
three ring nodes, 60 in all, four cycles apart. Each node's kicks step across the cycle by the golden
ratio, so they still cover it evenly when the ring runs a few hundred ppm off the tuning run. The ring's stage nodes are
brought out as ports of a copy of the ring's subcircuit, with its devices unchanged, so that the bench can
reach them. One least-squares fit of all rising edges of the ring output (start, period, a cubic drift and
one step a kick, edges within two cycles after a kick left out) gives each kick's edge shift. The ISF is
kept in rad/C (the phase shift over the injected charge), so no q_max has to be guessed. At tt the ISF's
rms at each node moved by at most 1 % between kicks of 0.25, 0.5 and 1.0 fC (3.29 to 3.35e13 rad/C), so
0.5 fC is well inside the linear range.

Ring stages. At ten points of a quiet cycle before the first kick, every stage node (ring nodes, stage
sources and sinks) is held by a voltage source at its value, and `.noise` (default solver) gives the
short-circuit noise current into each ring node. Each spectrum is fitted as W + F/f. The free-running
phase PSD is

    S_phi(f) = [ mean(h^2 W) + mean(h sqrt(F))^2 / f ] / (2 pi f)^2

summed over the three nodes, with h the ISF at the same phase. White noise therefore folds through the
ISF's rms and flicker through its mean, each weighted by the noise at that phase.

Supply of current. With the stage sources and sinks held at their mean voltages over the cycle, one
`.noise` gives the noise of the sum of the six stage currents, referred to the fine diode by the gain that
the same analysis measures from a test current there at 1 kHz. Each device's share times (df/dI)^2 is
frequency noise at the ring. The filters on the gate lines are in this analysis, so every source upstream
of them comes out with their roll-off. The ring's devices are grouped as:

- band path: the band diode, the line diodes and the copies between them,
- filter: the line resistors and the bypass switches,
- coarse sources and sinks, with their degeneration resistors,
- fine path: the fine diodes, their copy and the stages' fine sources and sinks,
- proportional stage: tail and its reference, the pair, the rest divider and the mirrors to the fine diode.

The bias generator, band bank, DAC, RC node and pump are each one group. The RC node's resistors reach the
ring through the proportional stage in the same analysis.

Pump. A second `.noise` with UP and DN both held on gives the pump's own devices. Their noise reaches
vprop only while a pulse is on, so the white part is scaled by the duty (the PFD's reset width over T) and
the flicker part by the duty squared.

Dither. The sigma-delta puts a first-order shaped quantisation of 1/12 LSB^2 a cycle on the DAC, and the
bang-bang's quantisation (1 - 2/pi of a unit sign) is integrated by the accumulator at the tracking gain
2^-10. Both are frequency noise held for a reference cycle, with the LSB step and tracking shift taken from
the model at the corner.

Divider, PFD and sampler. Two transients with real edges (1 kOhm, 20 ps) run the divider at N = 16 from a
4.0 GHz input, with the PFD and sampler as its load, and the PFD and sampler with the pump as their load
and fb 10 ps after ref. Every node of a block that crosses mid-rail between the input edge and the path's
end (fb, up, dn, the sampler's grant and fb inverter) is frozen at its crossing, with all of its block's
nodes held, and `.noise` gives its short-circuit noise current W + F/f and the hold gives its net current
I. Over its transition time tau = vdd/slew, the white part moves an edge by a variance W tau/(2 I^2) and the
slow part by i tau/I. These are timing noise at the reference rate.

Loop shaping. Ring-side sources (ring, supply of current, pump, RC node, dither) are shaped by the
model's high-pass transfer from free-running ring phase to output phase, so frequency noise below the
bandwidth is suppressed only to first order by the proportional path. Reference-side timing (divider,
PFD, sampler) is shaped by the low-pass transfer. Each output phase PSD is integrated from 100 kHz to
125 MHz, and the total is the root sum of squares. The bang-bang gain needs the sampler's input jitter, so
the estimate runs twice, the first pass without the integral path giving that jitter for the second.

Approximations to keep in mind:

- The stage sources' and sinks' white noise is counted through df/dI only, not folded through the ISF
  near the harmonics.
- The six stage currents are weighted equally in df/dI.
- The level restore and buffer add no noise to the ring's phase in this estimate.
- The PFD, sampler and divider noise is taken at one frozen point a switching node.
- The ISF fit allows only a slow (cubic) drift of the ring's frequency. A run whose ring is still settling
  when the kicks start gives a wrong ISF, so the fit fails when the edges leave more than 5 % of the kick
  steps' rms after it. Settled runs leave about 1 % (4 to 8 fs against 600 to 720 fs).
- The ISF's mean is a few percent of its rms and not well resolved by 20 kicks a node. It only sets the
  flicker part of the ring stages, which is under 0.1 ps at every corner.

## Results

Runs of `python3 -m phorvel.jitter` on the schematic, nominal devices, 4.0 GHz, N = 16, second pass.
Each is an estimate from simulated sensitivities and device noise. At tt and ss the block parameters were
measured by the same command; at ff they came from the model bench's block measurement at ff, because the
command's own PFD deck did not converge there in an earlier run.

| | tt | ss | ff |
|---|---|---|---|
| corner | 0.70 V, 25 C | 0.665 V, 125 C | 0.735 V, -40 C |
| band, code | 9, 220 | 11, 201 | 7, 244 |
| ring frequency in the ISF run | 3.9975 GHz | 3.9991 GHz | 3.9974 GHz |
| ring power (ring supply) | 0.569 mW | 0.511 mW | 0.691 mW |
| ring L(1 MHz), free-running, own devices | -78.4 dBc/Hz | -77.8 dBc/Hz | -79.0 dBc/Hz |
| ring FOM | -152.9 dBc/Hz | -152.8 dBc/Hz | -152.6 dBc/Hz |
| ISF rms, three nodes | 3.29 to 3.33e13 rad/C | 3.47 to 3.51e13 rad/C | 2.95 to 2.98e13 rad/C |
| df/dI at the sum node | 69.0 MHz/uA | 74.4 MHz/uA | 59.6 MHz/uA |
| sampler input jitter, second pass | 23.8 ps | 35.0 ps | 16.4 ps |
| loop bandwidth at that jitter (model) | 4.8 MHz | 2.9 MHz | 7.3 MHz |

Jitter by source, ps rms from 100 kHz to 125 MHz:

| source | tt | ss | ff |
|---|---|---|---|
| ring stages | 3.85 | 5.10 | 3.03 |
| ring stage sources and sinks | 1.28 | 2.00 | 0.85 |
| ring mirror chain | 9.78 | 13.19 | 7.36 |
| ring proportional stage | 1.82 | 2.37 | 1.43 |
| bias generator | 17.51 | 27.45 | 11.29 |
| band bank | 11.78 | 16.27 | 8.50 |
| DAC | 2.52 | 3.32 | 2.15 |
| RC node | 0.64 | 0.77 | 0.53 |
| pump | 0.23 | 0.32 | 0.18 |
| bang-bang dither | 0.10 | 0.18 | 0.07 |
| sigma-delta dither | 0.42 | 0.45 | 0.44 |
| divider | 0.08 | 0.10 | 0.09 |
| PFD | 0.06 | 0.06 | 0.04 |
| sampler | 0.06 | 0.06 | 0.04 |
| total (`jitter_ps`) | 23.8 | 35.2 | 16.5 |

The row (5 ps at every corner) is not met, and neither is the 3.2 ps target. The bias generator, band bank
and the ring's mirror chain carry their current noise straight into the ring, as the plan's review found,
because the current filter at the stage gates is not in the ring yet. The sources that such a filter would
not remove (ring stages, stage sources and sinks, proportional stage, RC node, pump, dither, divider, PFD
and sampler) add to 4.5 ps at tt, 6.0 ps at ss and 3.5 ps at ff, with the ring stages the largest part.

The estimate took 5 to 7 minutes a corner on one core after the block parameters, of which the ISF
transient took about 3.5 minutes. The block parameters took another 8 minutes when measured with one
ngspice process on a loaded machine.

The plot of phase noise by source at tt is doc/phase_noise_by_source.png.

Not run: the estimate with mismatch, at the temperature crossings, and with doubled wire loads.

## Quiet ring current

The estimate shows that the ring's current is far from quiet. The sources upstream of the stage
sources and sinks (bias generator, band bank, DAC and the ring's mirror chain) give 23.5 ps together at tt,
against 1.2 ps for this whole group in the budget. The numbers below size the filter at the gates of the
stage sources and sinks that the plan calls for. The ring in cells/ is still the first cut.

Inputs, from the tt runs above and one operating point of the supply deck:

| quantity | value at tt |
|---|---|
| df/dI at the ring's sum node | 69.0 MHz/uA |
| stage current sum over sum node current (small signal) | 32.8 |
| df/d(sum of the six stage currents) | 2.10 GHz/mA |
| stage sink at the mean bias point | 362 uA, g_m 6.4 mS (17.6 /V) |
| stage source at the mean bias point | 385 uA, g_m 5.9 mS (15.4 /V) |
| sum diode | 60 uA, g_m 1.19 mS |
| frequency per volt on the sinks' gate (3 sinks) | about 40 GHz/V (37 GHz/V on the sources' gate) |
| K_p at 4.0 GHz (model) | 2.85 GHz/V |
| loop bandwidth at a sampler jitter of 3.2 ps (model) | 4.9 MHz |

Filter corner. A first-order corner f_c at both gate nodes leaves of the upstream 23.5 ps:

| f_c | 10 kHz | 30 kHz | 100 kHz | 300 kHz | 1 MHz |
|---|---|---|---|---|---|
| upstream sources, ps | 0.25 | 0.74 | 2.25 | 5.1 | 10.0 |

Filter noise. The filter resistor's own noise on C (kT/C in total) reaches the ring through the stage
devices' g_m and is suppressed only to first order below the bandwidth. The table gives both gate nodes
together, in ps, at the stage devices' present g_m/I and degenerated to 5 /V:

| C on each gate | 17.6 /V, 10 kHz | 17.6 /V, 30 kHz | 17.6 /V, 100 kHz | 5 /V, 10 kHz | 5 /V, 30 kHz | 5 /V, 100 kHz |
|---|---|---|---|---|---|---|
| 10 pF | 2.08 | 3.57 | 6.03 | 0.59 | 1.01 | 1.71 |
| 20 pF | 1.47 | 2.53 | 4.26 | 0.42 | 0.72 | 1.21 |
| 50 pF | 0.93 | 1.60 | 2.70 | 0.26 | 0.45 | 0.77 |
| 100 pF | 0.66 | 1.13 | 1.91 | 0.19 | 0.32 | 0.54 |

We therefore need both the degeneration and a corner near 10 kHz. A workable point is 20 pF on each of
the two gate nodes with about 0.8 MOhm (f_c = 10 kHz), and the stage sources, sinks and their diodes
degenerated to a g_m/I of about 5 /V. That leaves 0.25 ps upstream and 0.42 ps of filter noise. The
degeneration costs about 0.14 V across a 390 Ohm source resistor in each sink at 362 uA, which has to be
checked against the ring's range at ss and 0.665 V. It also cuts the stage devices' own noise (1.28 ps
now) by about 3.5 times.

Note that 40 pF at the area estimate of 2 fF/um^2 is about 20,000 um^2, and 1.6 MOhm at 2000 Ohm/um^2
about 800 um^2, against the analog area target of 300 um^2. The area target and the filter cannot both be
kept with these densities.

Precharge at ss. The settle is 64 reference cycles (256 ns), and the bias starts within 95 ns of en at ss,
so the filter has about 160 ns to come within 1 %. At ss, C is 24 pF and R about 0.96 MOhm, so the RC
alone (23 us) cannot do it, and the bypass must short R while it is closed. Driven from the degenerated
sum diode alone (0.3 mS) the time constant is 80 ns, and 1 % takes 370 ns, which is too slow. A start-up
diode of the stage devices' size (8 times the sum diode, about 480 uA, 2.4 mS at 5 /V) gives 10 ns, so
1 % is reached 46 ns after an 18 ns slew, well inside the 160 ns. The bypass then opens before tracking
and the integral path removes the step that its charge injection leaves.

Proportional path. With the filter in place, the proportional current can no longer enter through the sum
node, because the filter would remove it. It must enter each stage through its own devices, in parallel
with the filtered sources or sinks. K_p of 2.85 GHz/V at 4.0 GHz over 2.10 GHz/mA needs 1.36 mA/V into the
sum of the stage currents, which is 0.45 mA/V into each of the three sinks (or 0.23 mA/V into each of the
six devices). The proportional stage's own noise (1.82 ps at tt) is then unfiltered, so its tail and
mirror need about a factor of two less noise current to fit the budget.

Ring length. The ring stages give 3.85 ps at tt, of which 0.06 ps is flicker and the rest white. The
ISF's mean is a few percent of its rms, and its sign changes from run to run, so flicker upconversion is
small. Even weighted by the ISF's rms rather than its mean, the flicker part would stay under 1 ps. Inverters
at 40 nm would therefore not move this figure, and they would cost range at ss, where the top band reaches
5.55 GHz against the 4.0 GHz needed. The white part is set by the ring's FOM (-152.9 dBc/Hz at tt) and by
the loop bandwidth, which has fallen from 11 MHz in an earlier block measurement to 4.9 MHz with the
pump's lower charge for short pulses. At 11 MHz the ring stages gave 2.7 ps, so the 2.0 ps budget needs both the wider bandwidth and about 2.6 dB
of FOM (or 1.8 times the ring's power). The estimate gives no reason to lengthen the ring's inverters.

### Filtered ring, built and run

This design filters the ring's current where it enters the stages. The band current runs through two degenerated
coarse diodes onto two gate lines, gn for the three stage sinks and gp for the three stage sources. Each
line has its own RC filter and an NMOS bypass switch that `byp` closes. The DAC and the proportional
current no longer pass through the lines. They enter every stage through its own fine sink and source, so
the integral path and the proportional path never see the filter's pole. The DAC's reference current is
taken from gn, so the DAC carries no noise of the bias generator or the band bank, and its span follows
the band. The stage sources and sinks are 20 nm devices degenerated by 150 Ohm, which lowers the g_m/I
through which the lines' noise reaches the ring and cuts their gate leakage.

| element | value | reason |
|---|---|---|
| gn filter | 2 MOhm, 4.5 pF (18 kHz) | gn also sets the DAC's reference and the proportional tail, so its noise counts most |
| gp filter | 250 kOhm, 9 pF (70 kHz) | the PMOS gates leak about 15 times more a fin, so R is low and C carries the filtering |
| bypass switches | nmos_slvt, 32 fins (gn) and 64 fins (gp) | both lines stay below about 0.44 V, so NMOS switches keep 0.3 V of drive |
| PMOS coarse diode and its copy | 3 times the NMOS side's current | precharges the 9 pF line within the settle |
| stage sources, sinks | 168 and 128 fins at 20 nm, 150 Ohm each | g_m/I and gate leakage |
| stage inverters | 728 and 368 fins | 1.3 times the first cut, for the stages' own noise |

The ring then has 39 transistors and the band bank 11, so the PLL would have 320. The filter's resistors and
capacitors are 7,875 µm² at the area estimate's densities, which is most of the analog area.

#### Sizing

The filter's own noise above its corner falls as 1/(R C^2), and the gate leakage of the stage devices
through R moves a line by I_leak·R when the bypass opens, at a rate of I_leak/C. The first cut of the
filter (150 MOhm and 8 MOhm with 1 pF) met the noise but was 79,000 µm² of resistor and moved the ring by
up to 115 LSB over 150 µs. The filters below were run on the same ring with the jitter estimate at tt
(`python3 -m phorvel.jitter`, schematic, nominal devices, 4.0 GHz, N = 16). Each figure is an estimate from
simulated sensitivities and device noise.

| gn | gp | ring current filter | jitter_ps |
|---|---|---|---|
| 150 MOhm, 1 pF | 8 MOhm, 1 pF | 0.70 ps | 4.56 ps |
| 2.5 MOhm, 2 pF | 2.5 MOhm, 2 pF | 2.14 ps | 5.16 ps |
| 2 MOhm, 4.5 pF | 250 kOhm, 9 pF | 1.09 ps | 4.81 ps |

The move of the ring's frequency when the bypass opens was measured outside the benches, with the ring
bench's deck started once from an operating point with the bypass closed and once with it open, nominal
devices. 1 MOhm on gp gave -2.9 LSB at 4 GHz and -5.8 LSB at 2 GHz at ss and 125 °C, almost all of it from gp, at a rate the tracking
gear (about 0.24 LSB a microsecond at 2^-10) cannot follow. With the final values:

| corner | band 0, code 0 | band 2, code 256 | band 8, code 256 | band 15, code 511 |
|---|---|---|---|---|
| tt, 0.70 V, 25 °C | -0.86 LSB | -0.04 LSB | +0.66 LSB | +0.60 LSB |
| ss, 0.665 V, 125 °C | -1.76 LSB | -1.51 LSB | -1.24 LSB | -1.22 LSB |

The LSB is the ring bench's 8-code step at the corner (0.0363 % of f at tt, 0.0394 % at ss).

The lines settle to this offset with their RC (9 µs on gn and 2.3 µs on gp at tt). The loop model does not carry this move.

#### Precharge

The sequencer closes the bypass from reset through the 64-cycle settle (256 ns) and the band search. The
lines then follow their diodes with a time constant of C over the diode's g_m (about 15 ns for gn at tt).
A start-up case on the ring bench's deck (a run outside the benches, nominal devices) turned iunit on at
1 ns at band 0 (the least current) with the bypass closed, and took the time after the enable when each
line last lay more than 1 % from its final value:

| corner | gn | gp |
|---|---|---|
| tt, 0.70 V, 25 °C | 90.5 ns | 113.6 ns |
| ss, 0.665 V, 125 °C | 132.3 ns | 167.6 ns |
| ss, 0.665 V, -40 °C | 131.8 ns | 169.9 ns |
| ff, 0.735 V, -40 °C | 52.0 ns | 65.0 ns |

The bias generator adds its own start-up in the PLL. With it in the core (the jitter estimate's core deck,
the bias enabled at 1 ns, band 0, code 256, ss at 125 °C, a run outside the benches), gn last lay outside
1 % at 156.7 ns and gp at 196.5 ns, and at the end of the settle (257 ns) both were within 0.07 % of their
final values.

#### Ring length

With the filter the ring stages' own noise is the largest source (4.30 ps at tt, of which 0.05 ps is
flicker). The ISF's mean is a few percent of its rms, so flicker upconversion stays small, and inverters at
40 nm would not move the figure while they would cost range at ss. The filtered ring keeps 20 nm. The 3.2 ps target
needs a better ring FOM (-150.1 dBc/Hz at tt, with the ring at 0.91 mW) or more loop bandwidth.

#### Rows

Ring bench (tt, and ss at 125 °C) and model bench (one run a corner) with the filtered ring, outside sign-off,
schematic, nominal devices. The jitter is an estimate from the ISF and .noise.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| low_ghz, high_ghz | ≤ 2.0, ≥ 4.0 | 1.489, 6.071 | 1.336, 5.148 | 1.694, 7.019 (model bench's band table) |
| overlap_pct | ≥ 10 | 25.57 | 34.34 | |
| ring power at its gain point | 1.0 mW in the plan | 0.93 mW | 0.80 mW | |
| bandwidth over N (MHz) | 3 to 10 | 4.94 to 5.62 | 3.19 to 3.67 | 7.26 to 8.25 |
| peaking_db | ≤ 2 | 0.140 | 0.252 | 0.084 |
| relock_us | ≤ 2 | 0.392 | 0.588 | 0.252 |
| cold_start_us | ≤ 10 | 3.27 | 4.10 | 2.68 |
| jitter_ps | ≤ 5 | 4.81 | 6.19 | 4.09 |

At ss the ring stages alone give 5.40 ps, the filter 1.27 ps and the fine path 1.50 ps.

#### In the loop

The filtered ring, with the PLL top wiring byp to it, was run once in the loop bench at tt (schematic, the
loop's mismatch sample, outside sign-off). The loop counted right, but the code fell from about 255.5 to
253.5 over the 0.5 µs after the step while the integral path sat in gear 2^-6, and the bench printed a hold
of 36.1 ps, a static phase of 28.9 ps, a code residue of 1.52 LSB and a model error of 44.4 %, against 14.1 ps,
2.2 ps, 0.25 LSB and 16.5 % for the first-cut ring in the sign-off run. The ring alone, with the bypass opened after 60 ns, rose
by only 0.76 MHz (0.5 LSB) in 0.9 µs, so most of the drift comes from the loop itself. The likely path is the
filtered gn line, which also holds the proportional tail and the DAC's reference: the RC node's pulses and
the DAC's dither kick it every cycle, and with the bypass open only 2 MOhm returns it. This was not run down.
The lock row is met with the first-cut ring, so cells/ keeps that ring, and the filtered ring waits for a
change that takes the tail and the DAC's reference off the filtered line.
