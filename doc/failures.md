# Design failures

Each entry gives what failed, its cause and the fix. Entries are in the order they were met.

## Ring

- **Frequency not linear in current.** A ring on one shared starved supply gave f proportional to I^0.69, too bent for equal band steps. Cause: the shared node's voltage moved with current. Fix: each stage is starved on both sides by its own devices, with wide inverters.
- **MOS capacitor loads broke the operating point.** Devices with drain, source and bulk tied together gave "singular matrix" in the operating point. Fix: removed. The inverters' own gates now load the stages.
- **Operating point towards the ring's metastable state.** gmin stepping now and then reported a singular matrix at vprop. Fix: the ring bench starts each run from initial conditions (`uic` with `.ic` on one ring node, the reference and vprop).

## DAC

- **Full scale off by 19 to 46 %.** In weak inversion the diode sits at a lower drain voltage than the outputs. Fix: the diode was trimmed to 666 fins. The span now drifts with band and temperature (24.5 to 42 % of f), which only widens the overlap.
- **Settling 230 to 250 ps against 200 ps.** Each switched bit's drain node recharges from its own bit current. Going from L = 40 nm to 20 nm brought it from over 300 ps to this figure. Still open; it is listed.

## Pump and bias

- **Pump delivered nothing.** The ports icp_up and icp_dn were not wired inside the cell. Fix: node names.
- **Mismatch 5.5 % at 125 °C.** An lvt M3 was on at V_GS near 0 and pushed M2 and M4 into triode. Fix: rvt, 60 nm M2 to M4 and rvt cascodes.
- **1 to 2 % systematic UP/DN error.** Drain voltages of the bias copies differed. Fix: a second amplifier holds the NMOS reference drain at vdd/2.
- **20 µA with en low.** The drain amplifier conducted through its divider. Fix: the divider's switch moved to the top, with a pull-up on the load.
- **Bias start-up over 400 ns.** The start-up detector on vbn could rise without real current. Fix: it watches the PMOS-fed diode.
- **iunit noise far over the jitter budget.** An estimate from .noise at tt gives 16 ps rms from the bias alone, 18 ps with the band diode, against 5 ps for the whole loop. Cause: thermal noise of the source resistors and the vdd/2 divider, mirrored straight into the ring current. Open: the fix needs a large filter capacitor at the band bank's mirror gate with a bypass that the sequencer opens after the settle. Listed.
- **UP/DN mismatch 5.76 % on one die at ff and -40 °C.** A fixed die of the bias generator and pump gave 5.76 % against the 5 % row, where the pump bench's 20 seeds topped out at 3.20 %. Over 120 seeds the worst at that corner was 4.68 %. Cause: the netlist's mismatch table counted only the four current-setting pairs (1.36 %). A one-sigma move of every device gave 1.61 %, the cascode bias (0.71 %), its copies, the aux sources (0.33 %) and the drain regulation (0.18 %) making up the rest. Fix: every device that sets the ratio (the pump's M1 to M4 and aux sources, and the bias's vbp and vbn copies, PTAT mirror, cascode bias and aux diodes) has three times its fins at the same current, so every density ratio and every current stays as it was. Sigma is 0.94 % at ff and -40 °C, the die gives 3.40 % and the worst of 120 seeds 3.04 %. The die is kept as each offset in units of its device's sigma, as a seed keeps it. At its drawn millivolts it still gives 5.76 %, because more fins narrow the spread and leave g_m/I as it was. The source resistors of M2 and M4 could not grow instead, as M5n has about 30 mV left at 0.17 V at ss and 125 °C. The drain regulation's pair stays at 8 fins, because at 32 it added 0.37 % of systematic mismatch at ff and 125 °C. The larger gates slow the bias's start. icp_up now settles within 1 mV 93 ns after en at ss and 125 °C (53 ns before) and 176 ns at ss and -40 °C (73 ns before), inside the sequencer's 64-cycle settle. The dump node, which turns the two sides' difference into a voltage through 20 kOhm, became the last node of the bias and pump to settle at tt and ff (within 2 mV over 20 ns from 170 ns at tt and 155 ns at ff, against 140 and 125 ns for the slowest node before). The loop bench's 150 ns bias start then failed its settling check at ff, so the loop bench and the jitter estimate start the bias for 250 ns.

## Logic and co-simulation

- **One d_cosim per ngspice process.** A second instance, or a second `tran` in one session, stops the logic while ngspice still exits 0. Fix: every loop pass is its own ngspice run.
- **Behavioural start phase off by 112 ps.** The drift was read at the first ref edge after release, but the PFD was already acting between pfd_en's rise and that edge. Fix: read at pfd_en's rise and extend with the held ring's slope. The transistor loop bench uses the same rule.

## Whole loop on transistors

- **No operating point for the whole PLL.** Source and gmin stepping both failed. Fix: the supplies ramp from zero in 0.5 ns, so the all-zero solution is the start.
- **Sparse 1.3 on 11,903 equations.** 0.6 ns of the held PLL took over 15 minutes, against 10.5 s with KLU. Fix: `.options klu` in the loop decks.
- **The 800 ns run on transistors is many hours long.** The plan estimated 20 minutes. A held run of the whole PLL at tt had not reached 12 ns after 15 minutes with ideal drive on the kit cells, and with the 1 kOhm drive below the first 125 ns preset point had not finished after 30 minutes. Measured at tt on 8 ns slices of parts of the PLL:
  - the analog core (bias, pump, RC node, band bank, DAC, ring) takes 0.9 ms an iteration and 3.4 iterations a step,
  - adding the divider and buffer, whose kit flops bring 6,200 extra equations of extracted parasitics, makes it ten times slower,
  - adding 13 static kit BUFx2 drivers raises Newton iterations to 17 a step and the step count by three.
  - the same 13 buffers driven through 1 kOhm instead of from ideal sources go back to 3.3 iterations a step (15 s instead of 156 s), so the loop decks now drive every kit cell input through 1 kOhm.
  Cause: the kit cells' extracted networks (resistors down to 10 µΩ against sub-attofarad capacitors) and their number. Gear, Sparse 1.3 and rshunt were tried on the buffer case and were no better. Open: lock on transistors is not met. Listed with its plan (custom divider and sampler flops, fewer kit cells in the run, and the specification's two-run form where a run stays over 30 minutes).
- **Loop at ff stops at 12.4 ns.** The held PLL at ff aborted with 'timestep too small' at an internal node of the reference's kit buffer, beside a singular-matrix warning in one of the divider's kit flops. Closed by removing every kit cell from the loop; the hand-written PLL stops at ff in another place, at the release (see Divider without kit cells and signoff/pending).

## Sampler

- **Kit cells driven from ideal sources stall trap at ff.** The bench's stimulus inverters were kit cells fed straight from sources. Fix: plain transistor inverters.
- **Sign sweep at tt stops.** With the plain inverters, the +-T sign sweep at tt aborted 66 ns in with 'timestep too small' at the inverter that drives the kit flops' clock pins. The hand-written sampler's sweep still aborted at ff with 5 ps steps, on the stimulus inverter's node, whatever the options (a 1 kOhm input resistor, cshunt, gear, trtol, xmu, extra capacitance). Fix: 2 ps steps in the sweep.
- **psign wrong near +T.** psign read 0 with fb more than 3.5 ns late at ss (3.75 ns at ff) with the kit flops. Fixed by the hand-written sampler, whose psign is an arbiter on up and dn; the sweep now reads no wrong sign at tt, ss or ff.

## Divider and PFD

- **TSPC charge sharing at ss, 125 C, 0.9 GHz.** Charge sharing lifted the latch's input node to 0.2 V while the clock was high, the precharged node leaked away and the divider miscounted. Fix: the clock PMOS sits next to the input node. The hand-written divider keeps that order.
- **Mixed modulus in the first cycle.** Registering n on m0's falling edge mixed two moduli. Fix at the time: n registered on m0's rising edge. The hand-written divider has no modulus register, and a change of N mid-run gives one period of mixed length (twelve changes at tt, 4 GHz, never locked it up).
- **Sampler setup offset.** bb flipped at +7.3 ps. Fix at the time: a 28-fin trim on fb's internal buffer. The hand-written sampler below replaced it.
- **Sampler flop hysteresis.** The threshold after a 0 lies about 1.5 ps later than after a 1, so plain bisection wandered. Fix: each trial follows a cycle that sets bb, and the even point is midway between the two thresholds.
- **Kit flops and Newton.** With the default abstol, kit flops took 12 to 18 iterations a step in the block decks; `abstol=1e-9 vntol=1e-5` with KLU brought it to about 3. Not yet tried in the loop decks.

## Loop without kit cells

- **Core sweep drifting for 30 ns.** The first preset sweep started from `uic` with the bias nodes set by `.ic`, and every frequency drifted by up to 10 % over 30 ns. Cause: with `uic` the devices' internal drain and source nodes start at zero, and the first step knocked the bias off its state (vbp reached 1.08 V), from which it takes about 100 ns to return. Fix: the core and loop runs start from an operating point solved with the settled bias held by `.ic`, with no `uic`. Only the bias start itself runs from zero.
- **Whole-PLL operating point did not converge.** With the bias held, gmin and source stepping still failed on the sampler's capture latches, the divider's storage nodes and the logic pins, which the bridges hold at vdd/2 until the logic has run. Fix: a 3 ns run of the PFD, sampler and divider alone, held by pfd_en low, gives a consistent state, and the loop run's `.ic` holds every node of those blocks and every logic pin at its value after reset.

## PFD and sampler without kit cells

- **psign stuck at 0.** Its arbiter was first wired to upb and dnb, which are not sampler ports. Fix: up and dn.
- **Incomplete PFD reset at ss.** Without keepers the reset let go with upn and dnn near 0.5 V, and a ref edge at the end of the reset fired up 2 ns late. Fix: weak keepers on upn and dnn.
- **Sampler offset of 0.6 ps with nominal devices.** The bench loaded ref and fb unequally. Fix: 1 fF on both.
- **PFD reset pulse above 50 ps at ss.** The reset pulse is a gate delay whose ss to ff ratio came out near 1.85 in every sizing tried, wider than the 30 to 50 ps window's 1.67. It is sized so that ff stays at 31 ps, which leaves 57 to 61 ps at ss. Open and listed.

## Divider without kit cells

- **First period N - n0 after the restart.** Releasing the held chain let fb rise early. Fix: while en is low the chain is held in the state it has just after an fb edge, and a small latch (gb) keeps fb low, so the first period is N at every N.
- **fb jumped 230 mV when en fell.** gb was still being set when m0b dropped. Fix: gb's set device is stronger than its weak clear.
- **m0b dipped on every input edge.** The two flops of cell 0 shared their evaluate foot. Fix: a foot for each, a wider evaluate and a smaller output stage.
- **'Timestep too small' at a 5 ps maximum step, mainly at ff.** The divider bench stopped at the clock gate of cell 0's end-of-cycle flop. The solver, integration method, tolerances, gmin, rshunt and the stimulus made no difference; stopping the clock into that flop did. The bench was made to rerun a transient at 3 ps, then 1.5 ps, when ngspice stops this way, and to measure only a run that finished. Fixed later by the diffusion estimate (see Divider at ff), after which no rerun was needed at any corner.

## Co-simulation in the loop

- **'Timestep too small' next to a ref edge in lock.** The first whole-PLL run at tt stopped at 446 ns, 111 cycles in, with the phase error at 0.3 ps; a run with trap damped by xmu = 0.4 stopped at 234 ns. d_cosim cannot abandon a time step: when the logic's output comes more than its delay (then 1 ps) after the last time point, it forces a breakpoint a third of that delay after the input, and ngspice could not take the step there. Fix: a 30 ps output delay, longer than the 5 ps maximum step, so every output is taken directly.
- **'Timestep too small' next to a ref edge in lock, again.** With the 30 ps delay one run at tt and one at ss finished, but the sign-off run at tt stopped at 546 ns, 126 cycles after the release. Two of the three stops came as ref and fb crossed the bridges' threshold within the same time step, and one about 60 ps later, when bb and psign change. d_cosim is irreversible, so ngspice ends a time step at every event on its inputs. Fix tried: the logic's fb and psign inputs, which it does not read in an override run, are held low in the loop deck, so its input events are ref's and bb's alone, at least 20 ps apart.
- **Logic held in reset in the co-simulation.** ref reaches the logic as unknown and steps to 0 at time 0, which Icarus counts as a falling edge; the reset, ended on the first falling edge, was then undone by its own non-blocking assignment. Fix: the reset ends on the first falling edge after a rising one.


## Pump charge for short pulses

- **A 0.1 ns pulse gave twice I_CP·t** (8.0 fC UP and 6.5 fC DN against 4.0 fC at tt; 137 to 187 % worst error over 30 to 100 ps). Cause: while a side is off, M3 and M4 carry the same current, so M4's drain sits about 40 mV low, the M5 drain falls to it and the M5 gate sits 40 mV off its on-state value. At turn-on the output current spiked to 194 µA. Fix: a switch S3 on each side joins the M5 drain to the M5 gate while the side is off, so M5 keeps part of I_CP and its nodes move less. The worst error over 30 to 100 ps is now 9 to 19 % over tt, ss and ff at both temperature ends (19.4 % at ss, 125 °C, so the margin there is small).
- **Resizing S1 or M5 alone did not help.** S1 at three times or a third of its size gave +103 % and +365 %; M5 at half width gave +72 % UP. The M4 drain sits low whatever S1's drop is.
- **S3 too wide or too long.** Four fins pulled the M5 gate 70 mV down while off (DN -27 to -32 %); 40 nm gave 21.0 % at ss, -40 °C and 32 nm 20.7 % at ss, 125 °C. 36 nm on one fin was kept.
- **S1 removed with S3.** 20 % at tt, but UP +83 % at ss, 125 °C.
- **Current steering not taken.** Steering each M5 into a shared node held at the rest ratio met the charge within 8 % at every corner tried, but both output branches then carry I_CP in both states, so the pump took 101 µW at tt against its 70 µW budget.
- **Long pulses short at 125 °C.** With S3, pulses over 0.1 ns at 125 °C fall up to 27 % short of I_CP·t at 0.5 ns, because the mirror gate returns slowly. The model takes the measured table, so it sees this.

## Loop bench with the reworked pump

- **Lock missed at tt after the pump's rework** (hold 23.4 ps, the step in gear 2^-4). Cause: the proportional gain fell from about 0.15 to 0.11 a cycle, so the release phase of -138 ps was pulled in slowly while the override's first gear (2^-2) wound the code up by 7 LSB; the phase overshot to +61 ps and the gears waited long for bb reversals. Fix: the RC node's resistance went from 5 to 5.7 kOhm, which also lifted the model's bandwidth at ss from 2.9 to 3.3 MHz, and the loop bench writes GAIN so that the override starts in 2^-4. The next run held 12.2 ps with the step in 2^-6.
- **Settled code 1.6 LSB from the model's prediction.** Cause: the preset's straight line across 96-code steps. With the loop's mismatch sample the DAC is far from linear at its carries, and a sweep of single codes showed the ring at 4.0005 GHz at code 229 and 3.991 GHz at 227, while the line put 4.0 GHz at 227.6. Neither the divider's load on the ring nor the DAC's dither in lock moved the code by more than 0.1 LSB. Fix: a second, short core sweep of single codes about the first estimate, taking the code where the frequency rises through the target.
- **Settled code 1.07 LSB from the prediction in sign-off (row integral_settles, limit 1 LSB).** With the single-code sweep the preset was 231 and the prediction 228.69, and the loop settled at 229.76. The sweep put the ring at 3.9993 GHz at code 228, 4.0009 GHz at 229 and 4.0013 GHz at 230, so between 229 and 230 one code moves the ring by about a fifth of an LSB. An earlier run held 230.13 in lock at 4.0000 GHz with the node 0.57 mV below rest, where the charge tables gave 0.20 mV, and the sweep put 4.0013 GHz at 230, so the sweep was right and the node's offset was not. Cause: with the PFD driving the pump, both pulses come every cycle and overlap, and the pump then gives about 0.28 fC a cycle more DN charge than its tables of UP alone and DN alone (0.18 to 0.44 fC over the corners). Fix: the pump's net charge a cycle is measured with the PLL's PFD and sampler driving it into the RC node (phorvel.pump_bench.lock_charge), the model carries the difference as an overlap charge, and the loop bench reads the predicted code off its own single-code sweep at the target less the shift, not through a mean LSB. The next run at tt predicted 230.07 and settled at 229.82 (0.25 LSB).
- **'Timestep too small' next to a ref edge in lock, a third time.** With the preset at 232 the run at tt stopped at 538 ns, 122 cycles after the release, as ref rose with fb 6 ps ahead (cause unrecorded). Four of the 134 ref edges before it dipped within 15 ps of the bridge's threshold, because the PFD's and sampler's input inverters kick the 1 kOhm-driven node back as they switch. Fix: the logic senses the reference at its source, ahead of the 1 kOhm. The same run then went to its end (hold 14.1 ps, one run at tt).
- **Standing phase error at ss.** With the reworked pump the proportional gain at ss is about 0.08 a cycle, so one LSB of code error stands as about 24 ps. The sign-off run stood at +38 ps before the step and held 20.3 ps in the window; static phase 15.3 ps. Open.
- **Core sweep at ff stops** with 'timestep too small' at 0.18 ns on the bias's enable node. It has done so since the divider joined the core run; before, the ff run stopped at the release. The cause is not found. Open, with the ff loop.

## Model, logic and sign-off runs

- **Model's step response started before lock.** Preset 2 LSB off and stepped 100 cycles after its release, the model was still recovering (its phase rose from -22 ps to +5 ps over the 30 cycles before the step), so its response overshot to +12 ps. Fix: the comparison presets the model to its own predicted code, holds it in the transistor run's gear at the step, and runs it 400 cycles before the step. The disagreement at tt is then 10 to 15 %.
- **Relock at ss not decided.** The relock case ended its record 200 cycles after the lock detector set locked, so a loop that stood just above 20 ps gave no settle time and no figure, and the model bench failed at ss. Fix: an unsettled run goes on to the row's limit plus the hold, and its reach is printed only when it lies beyond the limit. At ss the relock from N = 13 to 12 then settled in 2.21 µs, a miss.
- **Jitter estimate failed in sign-off.** It required a .spiceinit in its run folder, which signoff does not write there (it points ngspice at its own through SPICE_USERINIT_DIR), so every model row gave no value. Fix: the estimate takes either.
- **Loop bench near its time-out.** With the model and logic benches added, signoff ran about 24 simulations at once on 8 cores, and the tt loop bench was still in its core sweep 17 minutes after its start. Fix: the model, logic and sampler benches run at a lower priority than the loop bench; the tt loop bench then took 42.5 minutes.

## Quiet ring current

The filtered ring and the bench changes that it needed are not in cells/ and phorvel/ (see the last entry). The fixes below were made in its runs, except the band pins held at the preset at the loop run's start, which the loop bench keeps.

- **A filter at the sum node did not fit.** Filtering the ring's current where it is summed would also filter the DAC and the proportional current, and with the DAC behind a 1 kHz pole the loop had a closed-loop pair with a damping of about 0.02. Fix: the filter sits on the two gate lines of the stage sources and sinks, and the DAC and proportional currents enter every stage through their own fine devices after it.
- **A 150 MOhm filter could not be built.** The first cut of the filter used 150 MOhm and 8 MOhm with 1 pF a line, which puts the noise well under the jitter band but is 79,000 µm² of resistor at the area estimate's density. The stage devices' gate leakage through R also moved the lines by 1 to 10 mV when the bypass opened, up to about 115 LSB, settling over 150 µs, faster than the tracking gear can follow. Fix tried: 2.5 MOhm and 2 pF a line. The filter's noise above its corner goes as 1/(R C^2), and the jitter estimate at tt gave 2.14 ps for the filter against 0.70 ps, because gn also carries the DAC's reference and the proportional tail and is far more sensitive than gp. Then 1 MOhm and 3.2 pF: at tt the ring moved by -3.8 LSB at band 0 and -0.3 LSB at 4 GHz when the bypass opened, but at ss and 125 °C by -2.9 LSB at 4 GHz and -5.8 LSB at 2 GHz, almost all from gp, at a rate (I_leak/C) above what the tracking gear follows. Fix: gn 2 MOhm and 4.5 pF, gp 250 kOhm and 9 pF, and the PMOS coarse diode and its copy three times wider so that the larger Cfp still precharges within the settle.
- **The PMOS line started above vdd.** With uic, ngspice charged the PMOS line's capacitor to vdd from the line's .ic value, and a PMOS bypass switch with 0.35 V of drive could not pull the line back, so the ring did not start at band 0. Fix: NMOS bypass switches on both lines (both stay below about 0.44 V), and the ring bench starts from an operating point.
- **The LSB moved by a quarter with the filter's capacitor.** The ring bench started every point from an operating point with one ring node held, and measured after 3 ns. The gate lines settle from the held operating point to the running ring's in about 7 ns (0.15 mV on gn, 0.1 % of f at band 8), so the 8-code step read 0.036 % of f with 2 pF and 0.045 % with 3.2 pF. A run of 150 cycles at band 8 put the time constant at about 12 ns (15 ns at band 0). Fix: the ring bench's band table waits 20 ns and its 8-code LSB 50 ns, and the loop bench's core sweeps wait 50 ns after the operating point and 60 ns after a band step.
- **The ring bench's operating point failed at ss.** With only ring1 held, one operating point (band 4, code 0, ss, 125 °C) left the level restore's output at -2e21 V, and the transient stopped at its first step. Fix: the hold gives all three ring nodes, the level restore's middle node and the output their states.
- **Leakage-cancelling dummies dropped.** An NMOS dummy with its gate at vdd on gn and a PMOS dummy with its gate at vss on gp cut the bypass offset at mid band, but the cancellation swung with the band, and the jitter estimate's operating point met a singular matrix at a dummy's internal node.
- **Rail capacitors on the stage sources and sinks made the ring worse.** 8 fF on each raised the ISF from 3.2 to about 6.5e13 rad/C and the ring stages' jitter from 4.1 to 7.3 ps.
- **The loop bench's core sweep took 15.5 minutes with the filter.** Each of its five band steps waited 60 ns for the gate lines, and the first point of each sweep waited for a band step as well as for the operating point, so the bench would have passed 60 minutes at tt. Fix: one core run a band, side by side from their own operating points, and no band wait on a sweep's first point; the preset then took about 7 minutes of the 11 before the loop run.
- **The first loop run with the filter slipped cycles at tt.** The ring ran at 3.65 to 3.84 GHz from the release on, about 6 % low, and the phase wrapped every 13 to 14 cycles. Cause: the run starts from an operating point with the band pins at 0, and the logic writes the preset band about 28 ns in, so the gate lines had about 20 ns with the bypass closed to follow seven bands before the release opened it, and then moved on with the filters' RC. Fix: the run's operating point takes the preset band, and the bench top holds the band pins at the preset until the logic's band write lands.
- **The filtered ring lost the lock row at tt.** With the band pins held at the preset, the loop counted right, but the code fell about 2 LSB in the 0.5 µs after the step and the run held 36.1 ps (static phase 28.9 ps, model error 44.4 %). The ring alone drifts only 0.5 LSB a microsecond with the bypass open, so the loop itself moves the filtered lines, most likely through the proportional tail and the DAC's reference on gn. Not fixed: cells/ keeps the first-cut ring, and the filter waits for a change that takes those two off the filtered line.

## Default tolerances

- **The loop run stopped where ref and fb rise together.** With ngspice's default abstol and vntol, the loop run at tt (first-cut ring, seed 11) stopped at 430.012 ns with 'timestep too small, cause unrecorded', 12.5 ps into a ref edge with fb 3 ps behind it and 1,414 iterations on the last point. Method gear stopped earlier (19 edges). Fix: `cshunt=1e-17` in the loop deck, 0.01 fF from every node to ground. With it the same deck ran to its end at the default tolerances (hold 13.5 ps) and at the loose ones (14.5 ps); the default tolerances cost 6.5 % more Newton iterations (654,728 against 615,025) and 6 % more time for the same 150,200 accepted points.

- **Operating point at reltol 1e-4.** With the loop run's transient at reltol 1e-4, its operating point at tt (seed 11) failed dynamic and true gmin stepping, source stepping and the transient ramp. It failed the same way with every free node clamped by `.ic` to the converged solution at 1e-3, with the logic replaced by held pins, and with 1,000 DC iterations. Cause: nodes between cut-off devices leave the DC matrix nearly singular, which the looser tolerance hides. Fix: `rshunt=1e12` in the loop run's options, 1 TOhm from every node to ground, after which dynamic gmin stepping converges in about 10 s. A node then leaks at most 0.7 pA, which moves a line behind 2 MOhm by 1.4 µV.
- **Loop bench past its time-out at reltol 1e-4.** On a machine shared by about 11 ngspice runs, the loop bench at ss (without the 1 TOhm shunts) was stopped at its 60 minutes with the loop run 43.5 minutes in and at reference edge 112 of 177, so no figure came out. At tt, with the shunts, it was stopped 39.6 minutes into the loop run at reference edge 81, after projecting 97.6 minutes for the loop run. The bench spent 16 minutes at ss and 20 at tt on the block measurements and core sweep before the loop run. Not fixed (see `make-lock-time` in `signoff/pending`).

## Quiet ring current, second build

The second filtered ring is the ring in cells/ (doc/jitter.md); the fixes below were made in its runs.

- **The ring's band path was wired to an internal node.** No band current flowed. Fix: node name.
- **Precharge too slow at ss.** gn took 467 ns and gp 712 ns at band 0, 125 °C, against the 288 ns before band search counts. Fix: the line diodes take 4 and 5 times the band current, gn has 10 pF, gp's capacitor goes to vss, and gp's diode has its own reference diode so that it does not wait for gn. Both lines are now within 1 % by 224 ns.
- **K_p/f off by up to 27 %.** The copies of the differential proportional stage were first sized for the old ring. Fix: copy ratio 4/9, K_p/f 0.709 /V at tt against 0.712 /V for the first cut.
- **Numerical drift of the filtered lines.** The ring alone with the bypass open drifted about 1 LSB a microsecond at the default reltol, and about 0.04 LSB a microsecond at reltol 1e-4. The drift deck uses reltol 1e-4, and so does the loop run, whose code drift over the hold window is printed by the bench.
- **Singular matrix at -40 °C.** Starting the ring bench from the ring's operating point failed the log check with every stepping strategy. Fix: every point starts from `.ic`, with the filtered lines set from an operating point of the band path alone.
- **Reservoir capacitors on the stage supplies.** 30 fF slowed the ring to 0.73 GHz. Dropped.
- **Precharge case at ss and -40 °C.** It stops with 'timestep too small' on iunit. Not fixed; the case runs at ss and 125 °C.
- **integral_settles missed with the flat-gain pump.** At tt the loop held 7.9 ps, but the settled code stood 1.22 LSB above the prediction and was still rising at the tracking gear's full slew, and 2.22 LSB above with the binary DAC's reference filtered. Each change alone met the row (0.29 and 0.27 LSB). Cause: the binary DAC's carry at 255/256 was an 11.5 MHz step with seed 11 at tt, against about 1 MHz a code around it, and the loop sat in it, while the start's code step (see Unary DAC) shifted the lines. Fix: the unary DAC and the start at the preset code; the row then read 0.09 LSB.
- **DAC's reference filter held the DAC off in the ring bench.** The filter's capacitor goes to vdd, and with `uic` the DAC's supply node started at 0 V, so the capacitor started with the whole line voltage across it and the DAC gave no current (overlap read -8,500 %). Fix: the ring bench starts the DAC's supply at vdd and the line from the band path's operating point. With the binary DAC the jitter estimate's ISF deck at ff then found no operating point; the unary DAC's decks meet that as described under Unary DAC.
- **A dropped instance left its continuation lines behind.** The loop bench's reduced tops dropped instances by their first line, and a DAC instance written on continuation lines left its pins joined to the line before, so ngspice read too few nodes. Fix: continuation lines go with their instance, with a test.
- **Source stepping's own completion was read as no recovery.** The log check looked for a word before "stepping completed", which "Note: Source stepping completed" lacks, and it stopped at the first failed stepping although ngspice hands on to the next method; the per-band core sweeps found their operating points that way and were rejected. Fix: the line is read, and a singular matrix counts as recovered when a later stepping completes; a failed last stepping still fails.
- **Preset sweep with band steps.** A band step inside the loop bench's core sweep left the gate lines tens of ns behind even with the bypass closed, so the sweep read 3.32 to 3.66 GHz within one band's points and the single-code sweep then found 4.195 GHz where 4.0 GHz was expected. Fix: each band is its own transient from its own operating point, and the single-code sweep is centred between the codes for 4.0 GHz and for the shifted target.

## Flat loop gain

- **Pump tuning deck's operating point.** With R_b at 12.0 kOhm, and with a bias variant that used an amplifier, the jitter estimate's tuning deck found its operating point only by source stepping. R_b at 13.1 kOhm passes at all three corners, which is luck rather than margin. Open.
- **Unit current reference at 2 µA.** It raised the jitter estimate at ff from 15.4 to 22.7 ps. Fix: back at 10 µA.
- **Half-size steering switch S3.** The short-pulse charge error rose to 12.2 % at tt and -40 °C. Fix: S3 sized as S2.
- **PFD reset below the charge table's first width at ff.** The reset pulse at ff is 29.6 ps and the table began at 30 ps, so the model's slope ran from zero and g fell to 0.13 at ff. Fix: the table starts at 20 ps.
- **Start-up with en already high at ff.** 'timestep too small' at 0.6 ns, where the start-up node st fell in one step. Fix: 5 fF on st.
- **Predicted code outside the single-code sweep.** With the steering pump, the lock run gives 0.7 to 1.1 fC a cycle more DN charge than the single-pulse tables, so the target moved 3.4 MHz, beyond the sweep's four codes either side of 4.0 GHz. Fix: the sweep spans the codes at 4.0 GHz and at the shifted target, with four codes beyond each. The cause of the extra DN charge is not found.

## Unary DAC

The DAC of 44 unary fine cells and 15 coarse cells of 32 LSB, source-switched pmos_sram sources on a filtered reference (500 kOhm, 14 pF, bypass on byp), with the logic's coarse and fine counts:

- **Reference diode out of saturation hot.** lvt and rvt diodes at 20 nm sat at V_SG near 0.02 V at 125 °C and the LSB came out about three times large. Fix: pmos_sram at 40 nm.
- **-0.6 LSB at the coarse step.** Fine and coarse cells had different fins a finger and unequal switch drops. Fix: every source of 4-fin fingers, each coarse switch 32 fine switches' fins.
- **Mismatch not drawn.** The mismatch draw skips an instance written on continuation lines, so the first DAC bench runs had none. Fix: Xdac on one line.
- **Off cells' source nodes float.** The bench's operating points did not converge at -40 °C and at ss. Fix in the bench: 1 GOhm shunts, tighter gmin and DC sweeps with ramped lines.
- **Turn-off settling of 336 to 771 ps.** The off cell's source node discharges through the cell itself.
- **The loop's core operating point did not converge with it.** The core sweep's operating point failed gmin and source stepping, at tt, with the new DAC alone (old ring and bias) and with it beside the new ring and bias, with rshunt from 1e11 to 1e12 Ohm, with more iterations and without the latches' `.ic`. A DAC, band bank and diode load alone converge by gmin stepping with every cell on and only by source stepping with every cell off. Fix tried: the off cells' source nodes held by `.ic` at vdd/2 during the operating point, which converged by gmin stepping. The ring bench's uic start also left the DAC's filtered line at vdd for about 200 ns. Fix tried: the supplies and the line start from the band path's operating point.
- **The loop's logic stalled with the DAC's 74 lines.** With the core converged, the whole-PLL run's logic trace stayed empty after 50 minutes at tt, as the behavioural loop's had with the same 74-wide d_cosim vector. Cause: the Icarus shim keeps one 32-bit word for each port of the Verilog top and walks a port's changed bits with a 32-bit mask, which never clears the bits of a wider port, so it loops for ever on the first output change. Fix: the bench top's outputs leave in three ports of 32, 32 and 10 bits. The behavioural loop then ran 800 ns in 22 s.
- **The jitter estimate's line operating point failed.** Its `op` deck met a singular matrix at a coarse pin's node and every stepping failed, because the off cells' source nodes float there as they did in the core. Fix: the lines' operating point is the first point of a 1 ps transient, whose operating point holds those nodes by `.ic` as the loop bench's core does.
- **The settled code stood 2.15 LSB above the prediction at tt.** With the DAC in the loop, the run locked (9.97 ps) but the ring ran 10.5 MHz slower at the release than the core's single-code sweep at the same code. The loop run started from an operating point with every DAC pin low (all cells on), and the logic wrote the preset code about 8 ns before the release. That step kicked the DAC's filtered reference by 0.3 mV and the ring's lines gn and gp by 0.1 mV each, all three towards a slower ring, and the bypass opened before they had settled, after which they move with the filters' time constants of 5 to 11 µs. Fix: the run starts at the preset code, and the bench top holds the DAC pins there until the logic's code write lands, as it already did for the band pins.
- **Coarse step out of the lock window.** With the blocks measured at tt, a coarse step with 2 LSB of mismatch (5.5 MHz) peaked at 28.7 ps in the logic bench's coarse_step case against 20 ps (27.8 ps with the ss blocks), because the proportional path alone holds such a step at about 39 ps until the integral path follows. A regear from 2^-2 still peaked at 23.1 ps. Fix: the swap is dithered in over 512 cycles by a first-order sigma-delta in gear 2^-6, so the mismatch arrives as a ramp under the gear's slew (7.0 ps at tt, 9.1 ps at ss).
- **The dithered swap ended early.** The first version stopped the dither once the code ran past the old count's cells, and a mismatch of the unhelpful sign then came as a hard step (53.4 ps for -5 LSB on a step up). Fix: those cycles use the new count. With the step-up threshold at 41 only about one code of room was left (40.8 ps); at 39 it gave 16.4 ps. A step down with -5 LSB of unhelpful mismatch still reaches 24.9 ps, because only 2 codes of room are left; more room needs more fine cells or less hysteresis (5 codes, against the worst coarse swap of 4.9 LSB).
- **Coarse swap at the DAC's worst error left the lock window.** With the DAC bench's worst coarse error (-4.84 LSB at tt and -40 °C) in the sign that drives the code past the old count's cells, a step down in coarse_step peaked at 24.1 ps with the tt blocks. Cause: the 512-cycle swap had 2 codes of room below, and once the code left the old count's cells every cycle took the new count, so about 60 % of the error came in as a step. Fix: the old count's fine bank clips full or empty on its cycles instead, the swap lasts 4,096 cycles at 2^-6 so that the ramp stays within the slew left while clipped, and the thresholds moved to 2 and 40 for 7 codes of hysteresis. The 12 runs of coarse_step, at each corner's worst error in both signs and both directions, then peaked at 14.1 to 16.1 ps with the tt blocks.
- **Handover at the second reversal alone.** Two reversals close together are the dither's chatter at one extreme, and their mean handed +0.28 LSB to gear 2^-6 at N = 14 with the ss blocks. Fix: the second reversal must come at least 8 cycles after the first.
- **Noise decks' operating point at ff.** With the off cells' source nodes floating, every stepping failed in the jitter estimate's `.noise` decks at ff, with a nodeset from the held values too, and with a 100 GOhm shunt at one of ten phases. Fix: a 1 GOhm shunt on every node of those decks, as the DAC bench's DC deck has.

## Divider at ff

- **Newton failure on a clock edge at ff.** The divider bench stopped with 'timestep too small' at a 5 ps step at ff, and the loop bench's core sweep at ff stopped in band 7 naming xbias.enb. The named node was only the first free node in ngspice's list. With the 0.15 fF wire load alone, floating nodes were kicked up to 0.33 V above vdd and 0.1 V below vss, and rshunt, itl4, trtol, lvltim, gear and Sparse all stopped at the same point, while a 4 ps step ran. Removing one of cell 0's end-of-cycle flop devices let it through. Storage on cell 0 alone moved the stop to cell 2, and 0.3 fF on each of the divider's 53 internal nodes, tried off the tree, let the divider bench and the core sweep through. Cause: the kit's BSIM-CMG cards carry no junction or fringe capacitance, so on these sub-fF nodes trap rang from point to point at the fixed 5 ps step. Fix: every node of the divider, sampler and PFD carries its source and drain diffusion at 0.05 fF a fin (0.1 to 1.0 fF a node). The divider bench then counted right at tt, ss and ff at both temperature ends with no rerun, and the core sweep at ff ran through all six bands. The divider bench reads 14.8 µW at ff and -40 °C and 17.2 µW at 125 °C, against 9.6 µW at ff before any storage.
- **Loop run at ff stops at the first fb edge after the release.** With the 0.3 fF divider alone, the loop run at ff stopped at 53.954 ns with 'timestep too small, cause unrecorded', 4 ns after pfd_en rose. A gear method or a 4 ps step ran past it, and a larger cshunt did not. The loop deck of this design, rebuilt with that divider and no diffusion on the sampler and PFD and run by hand at the loop's earlier reltol of 1e-3 with every node saved, stopped the same way at 53.875 ns, as fb rose for the first time after the release (0.2 to 0.6 V in one 5 ps step). The PFD's dn arming node (xpfd.da) stood furthest beyond a rail, 57 mV above vdd, kicked by fb through the gate of its 1-fin switch, and reversed direction on 57 % of the steps in the 0.9 ns before the edge. It carried only its wire load. The same state run with chgtol=1e-18 at reltol 1e-4 went through the edge to 60 ns with no stop, at 147,322 accepted points (about twelve times the 5 ps step's) in 50.6 minutes, so that run named no node. Fix: the same diffusion estimate on the sampler and PFD (0.15 fF on da). The same hand run with the cells as they are now went through 60 ns at reltol 1e-3 (da still rose 54 mV above vdd, but reversed on 25 % of those steps), and so did the loop bench's run at reltol 1e-4, for 30 cycles after the release in gear 2^-4 (code 170 to 172).
- **Loop run at ff too slow for its bench.** At reltol 1e-4, with other loop benches on the machine (load about 8 on 8 cores), the loop run covered about 7 ns of circuit time a minute, and the bench projected 110.9 minutes for the loop run alone from 30 cycles after the release, against the bench's 60-minute allowance, of which 17 minutes had gone to the block measurements and core sweep. The run was stopped there. The same deck, run by hand in its own folder, went 72 cycles past the release with no stop (code 171 down to 168, still in gear 2^-4) before it was stopped for time. Open.
- **Loop bench at ff at its 60-minute limit.** In a clean-clone sign-off run at reltol 1e-3 with the diffusion estimate, the ff loop bench spent 25 minutes on the block measurements and core sweep beside the other benches, and its loop run (projected at 48.8 minutes) was at reference edge 145 of 178 when the bench reached 60 minutes. With the other benches lowered below the loop bench's priority the same run would end near the limit, so whether ff is measured would depend on the load. The estimate was kept out of `cells/` until the loop bench's cost fits, and the ff rows stayed listed with the core sweep's stop. Fix: the estimate is back in `cells/`, and ff takes the specification's two-run form, a settling run with the ring and divider behavioural and ten reference cycles on transistors started in lock. The bench then took 18.2 minutes at ff through `signoff sim` on the first cut's band bank, and 21.1 minutes with the bank at 8 times its fins, with all five ff rows met.
- **Settling run at a longer step.** With the ring and divider behavioural, the settling run was first set to a 20 ps maximum step, so that the PFD's and pump's edges would set the step. At 20 ps it stopped with 'timestep too small' at ff as pfd_en rose at the release, beside singular-matrix warnings on the pump's internal nodes (xpump.na1p, xpump.nm3p), and at 10 and 15 ps 4 ns later, on the first pump pulse. With 1 pF on fb's source and on voltage copies of up and dn, so that the truncation-error control shortens the step on their edges, the 20 ps run passed the release but stopped at 98 ns and the 10 ps run at 108 ns, each just before a reference edge, cause unrecorded. A 5 ps run went to its end. Fix: the settling run keeps the full run's 5 ps step, which costs 4.3 minutes with the ring's, DAC's and divider's transistors gone.

## Divider at doubled wire loads

- **Extra fb edges at 6.5 GHz, ss, 125 °C, twice the wire loads.** The divider bench at ss with `--at wire_scale=2` counted 22 wrong periods, all at 6.5 GHz and 125 °C (N = 8, 9 and 16, and one fb edge while en was low). fb rose once more two input cycles into every period, so N = 8 read as periods of 2 and 6. Every other corner, temperature and wire load counted right. Cause: the path from an input edge through q0, cell 1's end-of-cycle flop (m1b) and its inverter (m1) back to cell 0's NAND (m0_a) did not close within one input period. m1 fell 111 ps after the input edge, and Nm0_pm (2 fins) alone then had to recharge m0_x, m0_y and m0_a, so m0_a stood at 0.41 V when the next edge came. m0_b then evaluated only part way and m0b dipped to 0.23 V, which fb and the swallow (m0) both took as an end of cycle. Each of these nodes carries a few gate fins, so its doubled wire load set the delay. Fix: m1's inverter at 2 fins a side instead of 1, m1b's pull-up Nm1_po at 2 fins instead of 1 and Nm0_pm at 4 fins instead of 2, with the diffusion estimate raised to match on m1 (4 fins), m1b (4) and m0_x (9). m1 now falls 95 ps after the edge, m0_a stands at 0.64 V and m0b dips to 0.42 V, as on an ordinary edge. The transistor count stays at 96.
- The bench then counted no wrong period at tt, ss and ff at 1x and 2x and at both crossings (ss at -40 °C, ff at 125 °C and 0.665 V), through `signoff sim -j 1 signoff/phorvel.toml divider` at 85fcba2, schematic. Its power at ss, 125 °C and 2x moved from 16.91 to 17.01 µW. Decks of the same bench run by hand at ss, 125 °C and 2x counted right up to 7.0 GHz, and at 7.5 GHz failed at N = 9 and 15 on the swallow's path through m0. At three times the wire loads 6.5 GHz still fails, at N = 9 and 15.
- **Mismatch run past the bench's 30 minutes.** `PHORVEL_DIVIDER_SEEDS=20 signoff sim -j 1 signoff/phorvel.toml divider --corner tt --at wire_scale=1` had not finished at either temperature end after 30 minutes on a loaded machine. Cause: every sample repeated the nominal sweep, three fb periods a point at five frequencies, below the loop bench's priority. A sample was one job of five transients, so the last round of the three-process pool ran on fewer cores, and the 0.9 GHz transient (about 40 % of the time points at the 5 ps step) came in every job. Fix: a sample counts the restart and one period after it at every frequency and N of the nominal sweep, because the chain is in the same state at every fb edge and a third period repeats the second. Each transient is a job of its own, the 0.9 GHz ones first. The nominal sweep is unchanged. The same command at 2bef45c, schematic, with the cells of 85fcba2, took 9.6 minutes at -40 °C and 9.5 minutes at 125 °C (19.1 minutes in all) with no rerun at a finer step, and no sample counted a wrong period at either end, so the worst seed is seed 1 only by the bench's tie rule.

## Planted faults

- **Pump faults stopped the pump bench.** With the drive of S2's NMOS half swapped to upb, or M4p at half its fingers, the pump's current error read 100 % and 16 %, but the bench's charge table then stopped (an output that had not settled, a charge of the wrong sign), so its rows read as not measured, which is no catch. The block fault is the divider's swallow control on the wrong bit instead, which the divider bench counts cleanly (15 wrong periods at tt).
- **An RC node capacitor a decade off moved no row.** In the model at tt, C_p ten times larger gave 7.8 to 8.6 MHz and 0.18 dB, inside every limit. The model fault is the node's two resistors a decade low, which gave 1.4 MHz and 5.3 to 5.8 dB in the model at every corner.
- **The psign fault stopped catching.** In the first clean-clone sign-off run with the gear hand-over case, the psign fault made that case stop with an error (the integral path never reached tracking, so the settled code could not be read), and the logic bench then gave no value, which is no catch. Fix: the case first checks that the loop is tracking over its last cycles and fails with that message; with the fault, 23 of 24 cases then failed.

## Settling after the bypass opens

- **The ring drifted 0.43 LSB/µs after the bypass opened at ss.** The ring bench's drift case at 125 °C, band 9 and code 230 (reltol 1e-4) gave 1.8 times the slew of tracking gear 2^-10. Cause: the KCL error that reltol 1e-4 leaves under the coarse devices' gate charge currents while the ring switches, about 0.9 nA into gn. The same deck at reltol 1e-5 drifted 0.0005 LSB/µs. Fix: the settling bench holds the ring's stages at vdd/2, and the lines' own settling gives at most 0.069 LSB/µs.
- **Trap rang on the diodes in the held deck.** With 20 ns steps pgate moved ±190 µV from point to point at tt, and the lines averaged that. Fix: Gear in the settling deck.
- **No operating point at -40 °C.** At tt, ss and ff the settling deck's operating point failed every stepping, and a start from zero with ramped sources met a singular matrix on the devices' internal nodes. Fix: there the deck starts from the band path's lines and the supplies by uic, with a 10 ps first step.
- **The uic start moved the DAC's line at 25 °C.** Started by uic at tt and 25 °C, the bench read 0.26 LSB/µs, with the DAC's line rising 73 µV at a 3.7 µs time constant against its 7 µs RC. Cause: the DAC's off cells' floating source nodes started at zero and charged by leakage during the record. Fix: the deck starts from its operating point, and by uic only where none converges, which gave 0.054 LSB/µs. At -40 °C the uic starts show the lines' own RC time constants.

## Band range over the resistors' spread and mismatch

- **Band 0 above 2.0 GHz with ss devices and low resistors.** The band current goes as 1/res_scale, and the corners pair ss devices with resistors 20 % high, so no corner ran ss devices with resistors 20 % low. There band 0 at code 0 read 2.14 GHz at -40 °C and 2.01 GHz at 125 °C with the 44-fin base branch, against 2.0 GHz. At a given iunit the ring runs faster with ss devices than with ff, so the slow devices do not bring the lowest band down. Fix: the ring bench takes ring_low at res_scale 0.8 and ring_high at 1.2 at every device corner, and the base branch went from 44 to 36 fins, with the DAC reference copy's base from 22 to 18 fins so that it stays half of it.
- **Loop preset search gave up on mismatch sample 41.** The search looked at bands 7 to 12 between codes 96 and 384. In sample 41 the step from band 7 to band 8 is about twice the nominal (4.68 and 5.43 GHz at code 256, tt, 44-fin base), and 4.0 GHz fell in band 7 below code 96. Fix: the preset takes the band that the band search takes, the counted band whose code-256 count lies nearest 6N, and looks for 4.0 GHz over codes 0 to 511 in it. That is band 5 on the 44-fin bank and band 6 (3.90 GHz at code 256) on the 36-fin bank.
- **Band overlap on the worst mismatch sample.** The band bench's least overlap over 20 samples is 4.96 % at tt and 6.66 % at ss, both at -40 °C (seed 2, bands 0 to 1), against 25 %. Every sample's least overlap falls below band 5, where each step swaps the small branches (8, 16 and 32 fins) and the span follows the DAC reference copy's 18-fin base, and none at the carry from band 7 to 8. A thermometer bank of 8-fin units keeps those steps, so it is not the fix. Tried off the tree at ss and -40 °C, with the bench's voltages and frequency curve: every device of the bank at 4 times its fins gave 24.3 %, at 8 times 30.9 %. Fixed by 8 times the fins on every device of the bank at the same ratios (the diode 376 fins, the base 288, a band step 64, the copy's base 144). The band bench then gave a least overlap of 31.78 % at tt, 32.97 % at ss and 30.11 % at ff at -40 °C, and 56 to 58 % at 125 °C, on the worst of the 20 samples (`signoff sim` runs of the band bench, one corner and temperature each, schematic).
- **Band bench operating point at ff and -40 °C.** One sample's operating point converged on a false solution of about 1e23 A at one band, which the bench refused as a current flowing out of the bank. Cause: an off branch's source node floats between two cut-off devices. Fix tried: 1 GOhm from every node and the DAC bench's iterations and gmin in the band bench's deck. At ss and 125 °C a sample still converged on a false solution, and at ff and -40 °C and tt and 125 °C the bench stopped on a sample whose code-511 edge was not above its code-0 edge. The false solutions have one of two shapes: an internal node of a cut-off switch near a megavolt with amperes in the sources, or nanoamperes in both outputs; the shunt's size decides which band lands on one (seed 18, band 1 at ff and -40 °C gave 6.7e9 A with 1 GOhm shunts and 25.7 µA with 1 TOhm). Fix: the bench refuses a band or copy current outside a tenth to ten times iunit (the always-on branches alone mirror 0.77 and 0.38 times iunit, all the band fins 3.3 times) and solves that band again with 1 TOhm, then 10 MOhm shunts. With it every corner and both temperature ends ran, with one to four bands re-solved at ff and -40 °C and at ss and 125 °C. Which pairs of corner and temperature landed on a false solution had changed between sign-off runs (tt and 125 °C in one, ff and -40 °C and ss and 125 °C in others), so the band rows, listed as not measured at three pairs, could be left with nothing failing under them; a sign-off run after 4fb3af4 ended SIGNOFF FAIL on spec, with this the likely cause (its full output was not read here).
- **Band search's sweep stopped the loop bench at every corner.** In the first clean-clone sign-off run with the band search's preset, the core sweep of every band at code 256 reported '3 edges at band 0 code 256' at tt and ss, so the loop bench gave no figures. Cause: the sweep kept the 2.4 ns window of the code sweep, which holds only 3 rising edges of band 0 at about 1.4 GHz, and a frequency needs 4. Fix: the band search's sweep times each band over 6 ns; the next sign-off run passed the preset at tt (band 9) and ss (band 10).
- **Loop benches near their 60-minute limit in sign-off.** With the band and settling benches added and the ff loop running on, tt's loop bench took 57.6 minutes and ff's reached its limit. Cause: the other benches shared the cores with the three loop runs at the same priority. Fix: every bench but the loop bench now runs below its priority, as the model, logic and sampler benches already did.

## Bring-up program

- **A report line split by bus accesses.** The first run of the logic bench's bringup case, around the model on the plan's figures, stopped at the line `start n=16 polls=360R 0x1`. Cause: the program wrote its report line in one stream expression that also called the read-back of NDIV, BAND, CODE and STATUS, so those reads' bus lines went out in the middle of the report line. Fix: the read-back is made before the report line is written. `tests/cases/bringup_output_garbled.txt` holds such a line, which the output parser must refuse.

## Doubled wire loads

- **Jitter over its limit at ff with doubled wire loads.** The first wire study's model bench at ff gave 4.97 ps at 1x and 5.04 ps at 2x, against 5 ps (`doc/wire_study.md`, runs of 8965419). Cause: the ring's side sets the jitter. Of 5.04 ps, the ring stages gave 3.68, the DAC 2.25, the fine path 1.76 and the proportional stage 1.52, all frequency noise that the loop suppresses as its bandwidth grows, and the bandwidth at ff sat at the low end of the corners (5.87 to 6.35 MHz). Fix: R_p from 5.7 to 6.27 kOhm with C_p kept, so that the charge's voltage kick stays the same and g rises 10 % (0.148 to 0.160 at ff and 2x). The model bench at ff and 2x then gave 4.80 ps and 6.50 to 7.03 MHz, and at ss and 1x 7.21 to 7.93 MHz, above the plan's 7.5 MHz at ss but inside the specification's 3 to 10 (`signoff sim -j 1 signoff/phorvel.toml model`, 6fb60a7, schematic blocks, model).
- **Model and logic benches past their 40 minutes in the final wire study.** The model bench at tt and 1x, and a logic bench run at tt beside the study, gave no figure: each ran past its 40 minutes while seven loop and model benches measured their blocks at once (load average about 30 on 8 cores). Cause: the machine's load, as the same benches took 15.3 minutes (model) and passed in the clean-clone CI run of 2bfb70f. Fix: none in the design. The study table marks that run failed, and the datasheet takes tt's model rows from the CI run.

## Tracking on transistors

- **psign never flipped in the first tracking run.** The logic sensed psign through 10 kOhm and 5 fF, to move its events off bb's, and psign stayed under 0.28 V with fb late, so the acquisition ran the code the wrong way. Cause: the 5 fF behind 10 kOhm loaded the sampler's sign latch during its 30 to 40 ps write. Fix: the bench's delay hangs on a copy of psign (an ideal voltage follower in the bench, not in the PLL).
- **The ring ran away from gear 2^-8 after the bypass opened.** In the tracking runs at tt the phase error went to -31 to -39 ps within 100 cycles of the opening, bb was early on every cycle and the code fell at the gear's full slew (0.98 LSB/µs), so the gear never ended. The DAC's line fell 0.1 mV below icopy at both reltol 1e-3 and 1e-4. Cause: an off DAC cell's source floats between its cut-off switch and the cell device. After a turn-off it falls on the cell's own subthreshold current for microseconds (0.58 to 0.49 V over 160 ns in a probe run, where the start had left it high) and pulls the line down through the cell's gate-source capacitance, so every on cell carries more current. A die meets this after every preset, band hop or coarse swap. The settling bench starts from an operating point with the off sources at their leakage balance, and a dithered code alone did not move the line in a small deck of the band bank, DAC and ring (`make dac-lines`), so no bench saw it. Fix tried: an NMOS clamp on each cell's source, on its own control line, to idac or to vss (59 transistors). With the clamp to idac the tracking runs held the DAC's line within 0.01 mV (`doc/tracking.md`). The DAC bench's DC sweeps then failed: with the clamp to idac no operating point at tt and 125 °C and at ss and -40 °C, and a false solution 2 LSB low at one count at tt, 125 °C and seed 11 with the deck's 1 GOhm shunts and gmin 1e-14; with the clamp to vss no operating point for the step deck at ff and -40 °C. The cells keep the floating sources for now, listed as dac-floating-sources.
- **gp and gn moved with the solver's tolerance.** In the same runs gp fell and gn rose three to eight times faster at reltol 1e-3 than at 1e-4, both towards a faster ring, and at ss in tracking at 1e-3 bb was early on 87 % of the last 200 cycles while the phase walked about -1 ps every 50 cycles, the walk of review case X6. Cause: the KCL error under the coarse devices' gate charge currents, which the oscillating check deck showed scaling with reltol down to 2e-6 (`doc/jitter.md`). Fix: none in the circuit. At reltol 1e-4 the code still fell at the tracking gear's whole slew, so the tracking rows stay open (tracking-slope, tracking-static-phase), and the sign-off loop run stays at 1e-3 (loop-tolerance).
- **lost_lock with the phase error at 3.3 ps.** In the tracking runs at reltol 1e-4 bb was early on almost every cycle for 250 cycles while the integral path slewed after the lines' drift, and the lock detector set lost_lock at edge 455 at ss and 457 at tt, with the phase error at 3.3 and 3.1 ps. Cause: the loss test takes four 64-cycle windows whose bang-bang sum is beyond 48 with one sign, which a slewing integral path in lock also gives. Not mended; listed as lockdet-slewing-loss.
- **CI past its 7,200 s.** The clean-clone CI run of the bias and pump with three times the fins (a9eaa0a) did not end within CI's 7,200 s: the spec check alone took 5,675 s, and the planted faults were still running when it was stopped. Cause: the machine. Its loop run took 17.8 ms a time point where the runs of 2bfb70f and 1afcb8f took 8.0, so every bench took about 2.5 times as long, and the spec check went from 2,075 and 2,622 s to 5,675 s. The check is bound by the machine's cores, not by one bench: eight bench runs at once kept every core busy, and the loop runs started only after 20 minutes, behind the ring bench runs. The ring decks, the ring bench's and the block measurements', were a third of the 7.3 million time points that the run's ngspice logs count, and the model and logic benches measured the same blocks at the typical corner. Each planted fault had two bench runs at once, so the RC-node fault's three model bench runs took two rounds, and the flow fault routed the whole logic before its constraints were read. Fix, with no row, corner or sample count changed: a simulation memo for one sign-off run, which simulates each ring deck of the block measurements once for every bench and planted fault that runs it, with the ring's vprop taken from the RC node's divider so that the RC-node fault's ring decks are the same as the clean run's; `signoff run -j` at one and a half times the cores, so that the loop runs start first and each fault gets three runs; the jitter estimate's simulations started with the band table, beside the rest of the block measurements; the ring bench's precharge deck run beside its other decks; and the flow bench stopping at the floorplan when check_setup lists any item there, with the flow on four threads.
- **The RC-node fault's model bench stopped at ff.** In the clean-clone CI run of a0e95e1 the planted fault with the RC node's resistors a decade low gave bandwidths of 0.93 to 0.97 MHz at tt and 1.01 to 1.05 MHz at ss, but at ff the lock-charge deck stopped with 'timestep too small' at its first time point (trouble at xbias.enb), from the bias's node guesses with both the 100 GOhm and the 10 GOhm shunt, so the row had no value there and signoff did not count the fault as caught. The same deck of the clean circuit ran. Cause: the operating-point search from the partial guess with the decade-low divider, on the bias with three times the fins. Fix: a third start with no node guess at all (`pump_bench.run_guessed`), which is only reached when both guessed starts fail; the deck then gave -1.329, -1.192 and -1.072 fC a cycle at -4, 0 and +4 ps, within 0.02 % of the same start with the 10 GOhm shunt. Every clean deck still runs from its first start.
