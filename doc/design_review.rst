Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan. They
worked concrete cases by arithmetic and with a small sampled model of the plan's equations; no circuit was
simulated in the review. A second reading of the plan later added cases S1 to S6. The first landing was reviewed
in turn (cases Q1 to Q12): its cells, benches and logic were read and parts of them run. The logic, the model and
the jitter estimate were reviewed next (cases V1 to V8), with loop runs at tt and ss, and a third review of the
whole design added cases W1 to W7. A fourth review, of the design as signed off, added cases X1 to X7 and L1
to L7, of which X6 has its row so far. Each row below gives the failing case, its severity, the fix taken into the
design, the test or run that covers it, and whether that test exists yet.
Rows whose test does not exist yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - exists
   * - R1
     - serious
     - During the band sweep a live PFD and pump pull each band 6 to 10 % onto the target, so all bands read the
       same count and the table picks the wrong band.
     - The PFD has an ``en`` input that holds both flops in reset. ``pfd_en`` comes from the logic through
       1 kOhm and is low through the settle and the sweep.
     - Logic-bench case with bands at ±6 % and ±12 % of the target; transistor run of ring, divider, PFD, pump
       and RC node counting with ``en`` held and released.
     - partly (logic-bench case ``bands_near_target`` around the model; the transistor run counting with ``en``
       held is not built, because the PLL top ties the divider's enable to ``pfd_en``)
   * - R2
     - serious
     - A tracking gain of 1/16 LSB a cycle gives 4 to 8 dB of peaking, and an integer-only DAC dithers a whole LSB
       on every sign change.
     - Gear shift 1, 2^-2 ... 2^-8, then 2^-10 in tracking, a 9.10 accumulator, a first-order sigma-delta of the
       fraction, and a DAC unit copied from the band current.
     - Model jitter-transfer sweep over g and sampler jitter at N = 8 and 16; model case showing the code trace
       changes with K_i.
     - partly (the model bench prints bandwidth and peaking over N = 8 to 16 at every corner; the sweep over g and
       the sampler's jitter is not built)
   * - R3
     - serious
     - At ss with g = 0.098 a code 244 LSB off needs a standing phase offset beyond ±T/2, where bb has the wrong
       sign, and the code runs away.
     - A second flop (``psign``) samples UP on DN's rising edge and gives the sign over ±T in acquisition.
     - Model case at ss starting 250 LSB above and below the target; sampler bench sweeping the offset over ±T.
     - partly (the sampler bench sweeps ±T at every corner and row sampler_signs counts wrong decisions; the
       model's cold starts and relocks acquire with psign, but the case 250 LSB off is not built)
   * - R4
     - serious
     - Current-setting pairs of 400 fins at g_m/I of 20 to 26 /V give a worst UP/DN mismatch near 9 to 12 % in
       20 seeds.
     - Budget restated as systematic ≤ 1 % and random σ ≤ 1.5 %; 2,000 to 5,000 fins on each current-setting
       pair; the mismatch table at -40 °C beside the pump's devices.
     - Pump bench at every corner and both temperature ends, 20 seeds, with the table printed beside the worst
       sample.
     - yes (pump bench)
   * - R5
     - serious
     - Sixteen bands at 6 % steps reach only 4.03 GHz at tt, and a binary bank read as 1.5 to 6 GHz doubles the LSB
       weight at N = 8.
     - Binary band current with equal steps of about 0.23 GHz from 1.4 GHz or less to 6.0 GHz or more; DAC span
       25 % of the band current, at least 1.3 band steps at band 0.
     - Ring bench at every corner and both temperature ends, printing each band's step beside low, high and
       overlap.
     - yes (ring bench)
   * - R6
     - serious
     - A 32-cycle sweep window at N = 16 resolves only half a band step, so the chosen band can leave the code at
       a rail.
     - Sweep at N = 8 with 48-cycle windows, upward from band 0, stopping one band past 4.0 GHz; the DAC span is
       measured too.
     - Logic-bench case with three bands around the target and the window phase swept; pytest case on the band
       choice.
     - yes (logic-bench case ``window_phase``)
   * - R7
     - serious
     - A band hop on drift lands the code 26 to 200 LSB off, because the band step in codes was never measured.
     - The sweep measures the DAC span; the hop happens 32 LSB from a rail, clears ``locked`` and re-acquires.
     - Model and logic-bench drift case with the band step at 0.6 and 1.8 times nominal.
     - partly (logic-bench cases ``drift_step_0p6`` and ``drift_step_1p8``; the spur is not recorded)
   * - R8
     - serious
     - The loop run cannot afford the sequencer's settle and sweep, and a preset from the nominal model leaves a
       mismatched ring 20 LSB off.
     - After reset the bench writes BAND and CODE with override; the code comes from one transient of the core
       with the same mismatch sample at the corner, interpolated to 4.0 GHz (changed by Q2).
     - Loop bench, which prints the preset, interpolated and settled codes.
     - yes (loop bench)
   * - R9
     - minor
     - A 64-cycle count read on ref's rising edge gives 63, 64 or 65 in lock, so ``lost_lock`` sets falsely.
     - The Gray count is read on ref's falling edge; lock allows ±1 and loss needs 2 or more.
     - Logic-bench case with fb dithered ±3 ps around ref for 200 windows.
     - yes (logic-bench case ``fb_dither``)
   * - R10
     - minor
     - The plan's cold-start and relock times and its overlap target were short of its own sequence.
     - Targets restated: cold start ≤ 6.5 µs, relock ≤ 1.6 µs, overlap ≥ 25 %.
     - Model relock over every step of one in N, and cold start over every N.
     - yes (model bench, at every corner)
   * - R11
     - minor
     - At ff the top band gives fb near 1 GHz at N = 8, above the flow's planned clock.
     - fb is constrained at 1.0 GHz in the flow, and the sweep stops one band past 4.0 GHz.
     - Flow run with fb at 1.0 GHz; divider bench from 0.9 to 6.5 GHz at every corner.
     - yes (divider bench and flow bench in sign-off; the fb domain's worst setup slack is 474.04 ps at slow)
   * - R12
     - minor
     - NDIV written 12, 13, 14 within 0.5 µs stores the N = 13 entry mid-slew.
     - A change of N stores the old entry only while locked.
     - Logic-bench case with back-to-back NDIV writes.
     - yes (logic-bench case ``ndiv_back_to_back``)
   * - R13
     - minor
     - Every sweep and calibration drives the tile's spine with clocks up to 6 GHz.
     - The buffer has an enable, and ``clk_out`` is held low until first lock.
     - Logic-bench case (buf_en low until locked); buffer bench with en low.
     - partly (logic-bench case ``buffer_enable``; no buffer bench with ``en`` low)
   * - R14
     - minor
     - Dynamic TSPC nodes in the divider's slow stages lose charge to hot leakage.
     - Static flops wherever the divider's clock is under 1 GHz. Not built as planned: the hand-written divider
       keeps dynamic storage on rvt devices while it runs and drives every stored node while held, because
       keepers and the exact-N restart did not fit in 100 transistors (listed as divider-static-storage).
     - Divider bench from 0.9 to 6.5 GHz at every corner and both temperature ends (row divider_count).
     - yes (divider bench)
   * - S1
     - serious
     - Bias current noise is mirrored straight into the ring current; with a 40 µA reference branch it alone gives
       about 8 ps rms of jitter, and the jitter budget left out the bias, band bank and DAC.
     - The jitter budget and its bench take the bias, band bank and DAC noise; the reference branch of ``iunit``
       is made quiet (more current or an RC filter on the mirror gate).
     - Model jitter row, from .noise of the bias, band bank and DAC.
     - partly (the model bench's jitter estimate by source takes the bias, band bank and DAC; the quiet
       reference branch is not built, and the estimate is over the limit)
   * - S2
     - serious
     - A loop run preset to the right code that starts in tracking at 2^-10 passes with the integral path dead
       or inverted, and its static phase shows the preset's error.
     - Override starts at the 2^-2 gear; the loop run presets the code 2 LSB off the interpolated code and must
       remove that offset before the hold window.
     - Loop bench row ``integral_settles`` (code residue within 1 LSB), beside lock, static phase and count.
     - yes (loop bench)
   * - S3
     - serious
     - Cold start with fb 2 ns late leaves psign late for 17 cycles, so the code is 17 LSB off at hand-over and
       the gears remove only 10.6 LSB.
     - Psign changes are ignored in the first 8 cycles of acquisition, and each gear ends only at the first bb
       reversal after its 32 cycles.
     - Model cold-start case starting 2 ns late with the right code; relock after a change of N.
     - yes (logic-bench case ``late_release``)
   * - S4
     - serious
     - After warming, a change of N to a stored entry near a rail saturates the code; psign never changes and the
       band steps only while locked, so the loop never locks.
     - In acquisition too, the band steps when the code reaches a rail and psign still points outward; with no
       band left, that N is flagged unreachable.
     - Model and logic-bench case: calibrate at -40 °C, heat at N = 9, change to N = 8.
     - yes (logic-bench case ``heated_change``)
   * - S5
     - serious
     - In a healthy noisy lock successive bb signs are correlated, so the bb sum over 64 cycles exceeds 48 about
       once every 25 µs and the ±16 lock test fails 40 % of windows.
     - Loss of lock on the bb sum needs four windows in a row beyond the limit with one sign; the lock limit is
       ±40; a long noisy-lock case in the logic bench.
     - Logic-bench long noisy-lock case.
     - yes (logic-bench case ``long_lock``)
   * - S6
     - serious
     - A recalibration while the tile runs sends the band sweep, up to 4.6 GHz, to the tile's spine.
     - ``buf_en`` is cleared before every band sweep and set again only at lock.
     - Logic-bench recalibration case watching the buffer enable.
     - yes (logic-bench case ``buffer_enable``)
   * - Q1
     - serious
     - The loop deck cannot run in sign-off time: kit cells in the PFD, sampler, divider and 22 interface and
       reference buffers made a time point of the whole PLL cost 62 ms against 4.5 ms for its analog core.
     - No kit cell in any block or loop deck. The PFD, sampler and divider are hand-written; logic outputs and the
       reference drive the blocks through 1 kOhm with 20 ps edges; the whole PLL stays under 350 transistors.
     - Loop bench at tt, printing its wall time and accepted points.
     - yes (loop bench; in sign-off at tt the loop run took 36.7 minutes for 150,326 accepted points and the
       bench 42.1 minutes, with the other benches below its priority)
   * - Q2
     - serious
     - Seven whole-PLL preset runs with 100 ns of bias start-up each, and a held first pass, come before the
       measured run.
     - The preset comes from the core (bias, pump, RC node, band bank, DAC, ring, divider, buffer) with the
       PLL's instance names: one sweep of bands and codes, then a short sweep of single codes about the first
       estimate, because the DAC's steps at its carries are several LSB off with the loop's mismatch sample.
       The loop is one whole-PLL run from the settled bias, released on a fixed reference edge with the divider
       restarted on it, and a 60 ps reference step from lock.
     - Loop bench (prints the core points, the release phase and the step table).
     - yes (loop bench)
   * - Q3
     - serious
     - Bias noise sets the jitter: 16 ps rms from iunit alone against 5 ps for the whole loop.
     - A filter on the ring's current with a bypass closed in start-up and band search.
     - Model bench jitter by source at every corner; logic-bench settle case.
     - partly (jitter by source in the model bench at every corner, and logic-bench case ``bypass_settle`` for
       the bypass timing; a filtered ring was built and run but lost the lock row in the loop at tt, so the
       ring in cells/ has no filter, listed as ring-quiet-current)
   * - Q4
     - moderate
     - The pump's charge for a 0.1 ns pulse is about twice I_cp·t (charge sharing on the output device's drain).
     - Pump bench prints charge against pulse width; the switch side is reworked to within 20 %; the model takes
       the table.
     - Pump bench charge table; model agreement.
     - yes (the pump bench prints the charge table and charge_error_pct; the model takes the table, and the
       loop bench compares the model with the transistors)
   * - Q5
     - moderate
     - Block faults found outside CI were not in the design: a divider miscount at ss, 125 °C, 0.9 GHz, psign
       wrong beyond +0.9 T, a sampler bench abort at tt, and a skew device in the sampler.
     - Hand-written flops replace the kit's; a divider bench over 0.9 to 6.5 GHz; a symmetric sampler with no skew
       device and a sign sweep over ±T at every corner.
     - Divider bench (row divider_count); sampler bench (offset and sign_errors) at every corner.
     - yes (divider bench and sampler bench at tt, ss and ff)
   * - Q6
     - minor
     - ``make lock`` cannot finish.
     - Q1 and Q2; ``make lock`` prints its table and writes the lock-transient plot within 30 minutes.
     - ``make lock`` at tt.
     - partly (the loop bench that ``make lock`` runs took 27.7 minutes at tt in the clean-clone CI run of
       2bfb70f; ``make lock`` itself was not timed; listed as make-lock-time)
   * - Q7
     - minor
     - The ring's stages are at minimum length, and flicker noise sets a ring's close-in noise.
     - The ring's length is decided from the jitter estimate by source; 40 nm where the range allows.
     - Model bench jitter by source; ring bench range.
     - yes (the estimate puts the ring's flicker at 0.06 ps of its 3.85 ps at tt, so the ring keeps 20 nm, which
       holds the range at ss)
   * - Q8
     - serious
     - A 600 ns run puts the step inside a fast gear, where the integral path adds 12 to 35 ps to the step
       response, and a release up to ±2 ns off stretches the first gear.
     - The divider restarts on the reference edge that raises pfd_en; the step comes in gear 2^-6 or slower and
       the bench refuses a faster one; the hold window starts at least 15 cycles after the step; the run is
       165 reference cycles from the release.
     - Loop bench (prints the gear at the step and the edge of each gear change).
     - yes (loop bench; the step came in gear 2^-6 at tt and ss)
   * - Q9
     - serious
     - integral_settles measures the pump's net charge, not the integral path: the pump's 1.3 fC a cycle moves the
       settled code about 2.3 LSB from the core's code.
     - The row compares the settled code with the model's predicted code; the preset is 2 LSB beyond it.
     - Loop bench code_residue_lsb against the model's prediction.
     - yes (loop bench; the prediction takes the pump's net charge from a run with the PFD driving it, and reads
       the code off the core's single-code sweep, because the DAC's steps at its carries are far from one LSB
       with the loop's mismatch sample, listed as dac-dnl-mismatch)
   * - Q10
     - serious
     - The ring-current filter's own kT/C noise is passed as frequency noise below the bandwidth.
     - Size the filter from kT/C and the loop's suppression, degenerate the filtered mirror, precharge within
       1 % by the end of the settle at ss.
     - Jitter by source names the filter; start-up case at ss in the band and logic benches.
     - partly (a filtered ring with gn at 2 MOhm and 4.5 pF and gp at 250 kOhm and 9 pF gave 1.09 ps for the
       filter at tt in the estimate, and its gate lines came within 1 % 197 ns after the bias's enable at ss;
       it is not in cells/, listed as ring-quiet-current)
   * - Q11
     - serious
     - The ring's own mirror chain lies outside the filter and adds about 9 ps.
     - The filter sits at the gates of the stage sources and sinks; the proportional current enters each stage
       through its own devices.
     - Every device of the chain in the jitter table by source.
     - partly (the jitter estimate takes the ring's mirror chain as a source; the filtered ring with its fine
       path gave 0.30 ps for the chain at tt, but it is not in cells/, listed as ring-quiet-current)
   * - Q12
     - serious
     - The loop bench's time budget had no margin: 13 ms a point at 350 transistors gives about 30 minutes.
     - Under 350 transistors (divider ≤ 100, sampler ≤ 40, PFD ≤ 30); the cost a point is measured on a locked
       slice at ss first; the bench allows 60 minutes against a 30-minute target; every corner runs the full
       run (the two-run form is not used, and no run is stopped by its wall time).
     - Loop bench cost slice at ss and ff, and its wall time and accepted points at every corner.
     - yes (the cost a point was measured on slices at tt and ss before the run was settled; the bench
       projects each corner's run 30 cycles after the release)
   * - V1
     - blocking
     - The ring's current is not filtered (22 ps at tt), and the filtered ring of the first try lost the lock
       because the proportional tail and the DAC's reference gates sat on the filtered sink line, where 0.8 nA
       moves the ring by tens of LSB.
     - Only the band current reaches the two filtered gate lines (gn 1.08 MOhm and 10 pF, gp 270 kOhm and
       20 pF, bypass on byp); the DAC's and the proportional currents enter each stage through its own fine
       devices; the proportional stage is differential with its tail on an unfiltered band copy; the DAC's
       reference has its own 500 kOhm and 14 pF filter with a bypass.
     - Jitter estimate at every corner; loop at tt with the bypass opened by the sequencer and the code's
       drift printed; precharge case at ss in the ring bench.
     - yes (model bench at tt, ss and ff: jitter 4.79, 4.78 and 4.48 ps; precharge within 1 % by 224 ns at
       ss and 125 °C; loop at tt with the bypass opened at the release: hold 8.3 ps, settled code 0.09 LSB from
       the prediction, code drift -0.06 LSB a µs over the hold window)
   * - V2
     - serious
     - The binary DAC of one-fin sources in weak inversion is not monotonic: -4.7 MHz and +6.8 MHz steps around
       the lock code at ss, where the LSB is 1.7 MHz.
     - A unary fine bank with a coarse unary bank frozen in tracking, split by the logic.
     - DAC bench with 20 mismatch samples at every corner (no negative step); loop at ss with seed 11.
     - yes (DAC bench, row dac_monotonic: no negative step over 20 samples at every corner and both
       temperature ends, smallest step 0.54 LSB, DNL -0.46 to +0.74 LSB; loop at ss with seed 11 held 5.8 ps
       and settled 0.55 LSB from the prediction; logic-bench case ``coarse_step`` crosses a coarse swap while
       locked, 7.0 ps at tt with 2 LSB of mismatch)
   * - V3
     - serious
     - The proportional gain spreads 2.4 times over the corners (0.08 at ss to 0.19 at ff), so ss nears the
       3 MHz row and one LSB stands as 29 ps of phase there.
     - I_CP from a delta-V_GS cell over a resistor of R_p's kind, so g goes as R_p/R_b; a steering pump whose
       short pulses carry I_CP·t; a differential proportional pair with a 56-fin tail; g near 0.15 at every
       corner.
     - Model bench prints g at every corner and N beside the bandwidth.
     - yes (model bench at tt, ss and ff: g 0.139 to 0.161, within ±7.3 % of 0.150, bandwidth 6.1 to
       7.2 MHz)
   * - V4
     - serious
     - Each gear starts from the peak of the limit cycle, so the next gear inherits up to K(1/g + 2) codes of
       error.
     - End each gear at its second bb reversal and preset the accumulator to the mean of the last two
       extremes.
     - Logic-bench case printing the code error at every gear change; the ss loop's phase before the step.
     - yes (logic-bench case ``gear_handover``: worst error handed to tracking +0.004 LSB at tt against a
       bound of 0.018 LSB; the earlier hand-over failed it with 0.053 LSB; the second reversal must come at
       least 8 cycles after the first, because the dither can flip bb at one extreme. The ss loop's phase
       before the step was not compared)
   * - V5
     - serious
     - The model cannot agree with the transistors at ss: straight bands in code, a gear change at the step,
       a circuit off lock at the step, and the ring's noise entered as white sampler noise.
     - A per-code frequency table, the model started from the circuit's state at the step, the ring's noise
       entered as frequency noise.
     - model_agreement at every corner; relock and peaking with the noise entered that way.
     - partly (the model comparison starts the model from the circuit's state at the step, with the
       integral path's registers from the loop run's logic trace, vprop and the fb edge, each taken about its
       own lock. Through ``signoff sim`` on this design model_agreement came to 8.79 % at tt, where the
       model started from its own lock gave 16.07 %, and 13.10 % at ff in the two-run form, against 12.85 %.
       The per-code frequency table and the ring's noise as frequency noise are not built; listed as
       ``model-circuit-state``)
   * - V6
     - minor
     - The benches are Python string builders that a designer cannot rerun by hand.
     - Each bench's deck is a plain ngspice file in ``benches/`` that its command fills.
     - The decks in ``benches/``.
     - partly (the model bench's PFD and RC node decks, the ring bench's and the DAC bench's; the pump,
       sampler and loop benches still build theirs; listed as ``bench-decks-python``)
   * - V7
     - serious
     - The ff corner stops in the loop bench's core sweep with 'timestep too small' on the bias's enable node.
     - Find the cause at the node and mend the circuit or the deck's start.
     - The loop at ff to its end.
     - yes (the stop was a Newton failure on a clock edge inside the divider. The diffusion estimate of W6
       lets the core sweep at ff and the loop run past both stops. The full run at ff did not fit the bench's
       60 minutes, so ff's loop rows come from the two-run form, see W6)
   * - V8
     - serious
     - The shared transient options set abstol to 1 nA, which turned a filtered line's current error into a
       drift of about 11 LSB in 0.5 µs.
     - ngspice's default abstol and vntol in every deck with a filtered line or a nA-level current; the loop
       deck adds a 0.01 fF shunt on every node, which the default tolerances need where ref and fb rise
       together.
     - Cost a point at both tolerances on one loop run; the filtered ring's drift measured again.
     - yes (the loop run at tt with the first-cut ring ran at both: 6.5 % more iterations at the defaults.
       The second filtered ring alone, bypass open, drifted about 1 LSB a µs at the default reltol and
       0.04 LSB a µs at reltol 1e-4 at tt. In the loop at tt the code drifted -0.06 LSB a µs over the hold
       window at the default reltol, once the run started at the preset code; its earlier -0.9 LSB a µs was
       the lines carrying the kick of a code step through the release. The loop's operating point failed
       every stepping at reltol 1e-4)
   * - W1
     - serious
     - After the bypass opens the filtered lines settle over 5 to 16 µs, which no bench and no model followed,
       and the ring bench's drift case read 0.43 LSB/µs at ss, 125 °C, over tracking gear 2^-10's slew of
       0.244 LSB/µs.
     - A settling bench follows gn, gp and the DAC's line over four of gn's time constants with the ring's
       stages held at vdd/2, and turns their moves into the ring's drift through its measured sensitivity to
       each line. The worst drift is 0.069 LSB/µs (ss, 125 °C), from the coarse sources' gate leakage on gp,
       so neither the circuit nor the sequencer was changed. The 0.43 LSB/µs was the KCL error of reltol 1e-4
       in the oscillating ring (0.0005 LSB/µs at reltol 1e-5). The model takes each line's kick, move and
       time constant from the bench at tt, ss and ff, and applies them while ``byp`` is low.
     - Row settle_drift at every corner and both temperature ends; the held ring against oscillating runs at
       ss, 125 °C (``make settle-check``); logic-bench case ``settling_n_change``.
     - partly (the row and the logic case exist, and the model bench's relock and cold start run with the
       corner's table, holding three of the slowest line's time constants after the bypass opens: 0.276 and
       3.384 µs at ss through ``signoff sim``, 0.288 and 3.392 µs without the lines on the same blocks. The
       jitter estimate leaves the settling out, because it is a deterministic move after each opening and not
       a noise. ``make settle-check`` was run only as a hand script with its settings, the logic case only with
       the plan's blocks, and the bench runs one band and code; listed as ``settle-relock-jitter``)
   * - W2
     - serious
     - The loop run's transient is at the default reltol, whose KCL error drifts the filtered lines. At ss the
       code moved +0.78 LSB a µs over the hold window with seed 11 and +0.98 with another seed, which fell to
       -0.06 at reltol 1e-4, so integral_settles sits at the solver's accuracy.
     - Not taken into sign-off. A loop run at reltol 1e-4 needs 1 TOhm from every node to ground for its
       operating point at tt, and on a shared machine it projected 58 to 98 minutes for the loop run alone, past
       the bench's 60 minutes. The sign-off loop stays at 1e-3 and ``make lock-fine`` runs it at 1e-4.
     - Loop bench at tt and ss with the code drift printed; ``make loop-slice`` on the tt run; ``make
       lock-fine`` outside sign-off.
     - partly (on the slice at tt, 1e-4 took 17,337 accepted points and 78,741 Newton iterations against
       16,248 and 65,989, 20 % more wall time in lock. Neither 1e-4 loop bench finished within 60 minutes on a
       machine shared by about 11 ngspice runs. The loop bench's command run by hand at 1e-4 with no time limit
       met every loop row at tt and ss, with code drift +0.57 and +1.59 LSB a µs and residue 0.39 and 0.25 LSB,
       so the ss drift is not the solver's alone; the tt bench took 56.4 minutes; listed as loop-tolerance)
   * - W3
     - serious
     - A coarse swap at the DAC bench's worst coarse error (-4.85 LSB) leaves the lock window. coarse_step ran
       with 2 LSB, and with -5 LSB on a step down the phase error reached 24.9 ps against 20 ps, because the
       code ran out of the old count's 2 codes of room and the rest of the error came in as a step.
     - The old count's fine bank clips full or empty on its cycles instead of giving way to the new count,
       the swap lasts 4,096 cycles in gear 2^-6, and the fine thresholds at 2 and 40 give 7 codes of
       hysteresis.
     - Logic-bench case ``coarse_step`` at each corner's worst error from the DAC bench, in both signs,
       stepping up and down, peak under 20 ps.
     - yes (``coarse_step``, 12 runs on the tt blocks: 14.1 to 16.1 ps, worst at +4.84 LSB stepping down;
       the 512-cycle swap gave 24.1 ps at -4.84 LSB stepping down. The case runs on the tt blocks only, with the ss and ff errors typed in)
   * - W4
     - serious
     - The band table is never run with mismatch. In the binary band bank, mismatch sample 41 has a step from
       band 7 to band 8 about twice the nominal, and the loop bench's preset search, which looked only at bands
       7 to 12 between codes 96 and 384, found no band for 4.0 GHz.
     - A band bench draws the bank's currents over 20 fixed mismatch samples (an operating point a band and a
       sample) and reads the band edges off the nominal ring's frequency against band current at the corner and
       temperature, with coverage and the least overlap on the worst sample as rows. The loop bench's preset
       takes the band that the logic's band search takes, over codes 0 to 511.
     - Band bench rows ``band_coverage_low``, ``band_coverage_high`` and ``band_overlap_worst`` at every corner
       and both temperature ends; ``make lock-seed41``.
     - yes (with 8 times the fins on every device of the bank, the band bench's least overlap on the worst
       of 20 samples is 30.1 % at ff, 31.8 % at tt and 33.0 % at ss at -40 °C, and 56 to 58 % at 125 °C, with
       band 0 at most 1.73 GHz and band 15 at least 6.06 GHz, in `signoff sim` runs at every corner and both
       temperature ends; on the first cut's fins it was 4.96 %. ``make lock-seed41`` met every loop row at tt:
       band 6, hold 5.57 ps, static phase 0.10 ps, residue 0.14 LSB, model error 6.4 %)
   * - W5
     - budget
     - The analog area is 25,579 µm² by the project's estimate from fins and passives, most of it the 44 pF of
       the two ring lines and the DAC's filter, against a budget of 1,500 µm² without the filters and 5,000 µm²
       of filters.
     - None yet. The README states the area against the budget as a miss. A denser capacitor would put its own
       gate leakage on the lines, so the choice waits for the settling bench's figures and the rest of the
       specification.
     - Loop bench's area estimate against the budget.
     - no (listed as ``area-budget``)
   * - W6
     - serious
     - The ff stop is trap ringing at a fixed 5 ps step on the divider's sub-femtofarad nodes, because the
       kit's cards carry no junction or fringe capacitance (cfs = cfd = 0). The same step reads the ring up to
       0.3 % slow.
     - Every node of the divider, sampler and PFD carries its source and drain diffusion as an estimate of
       0.05 fF a fin, about one fin's gate capacitance in these cards. The ring bench states its step's error
       against a 1 ps run.
     - The loop at ff through ``signoff run``, its five rows met or pending with the new attempts; the divider
       bench at every corner with no rerun; the sampler bench at ff.
     - partly (divider bench with no rerun and no wrong count at tt, ss and ff, both temperature ends; sampler
       bench at ff with a 0.72 ps worst offset over 20 seeds and no wrong sign; core sweep at ff through all six
       bands. The second stop was at the PFD's da node, kicked 57 mV above vdd by the first fb edge after the
       release with only its wire load. The loop run at ff passed that edge and ran 30 cycles after the
       release, then was stopped at a projection of 110.9 minutes at reltol 1e-4 against the bench's 60. In a
       clean-clone sign-off run at reltol 1e-3 tt and ss met every loop row with the estimate, but the ff bench
       reached its 60 minutes at reference edge 145 of 178. The estimate is in ``cells/``, and ff takes the
       specification's two-run form (a settling run with the ring and divider behavioural, fitted at ff, then ten
       reference cycles on transistors started in lock). Through ``signoff sim`` at ff it met the five rows: hold
       9.49 ps, static phase 3.23 ps, spur -40.7 dBc and model error 12.8 % from the settling run, count 0 and no
       wrong correction sign from the ten cycles, in 21.1 minutes. The ring
       bench's 9.5 ps step at band 0 reads the ring 0.017 % slow against a 1 ps step at tt and -40 °C, and
       0.010 % fast at 125 °C)
   * - W7
     - serious
     - The ring's range follows the resistors' spread, which the corners tie to the devices'. With ss devices
       and resistors 20 % low, band 0 at code 0 ran at 2.14 GHz at -40 °C against 2.0 GHz.
     - The ring bench takes ring_low at res_scale 0.8 and ring_high at 1.2 at every device corner and prints
       both ends. The band bank's base branch went from 44 to 36 fins and the DAC reference copy's base from
       22 to 18.
     - Ring bench rows ``ring_low``, ``ring_high`` and ``ring_overlap`` at every corner and both temperature
       ends.
     - yes
   * - X6
     - serious
     - No transistor run reaches tracking with the logic closed. The loop bench runs the logic in override with fb
       and psign held low, and its hold window ends in gear 2^-8. A 600-cycle run at ss reached gear 2^-10 at
       edge 190, bb was early on every cycle from edge 200, and the phase error walked to a static phase of
       12.2 ps over the last 50 cycles.
     - A tracking run on transistors with the logic under its sequencer, fb and psign connected (``make
       tracking``), at reltol 1e-3 and 1e-4. The DAC's line fell with the off cells' floating sources; a clamp
       on each source removed that in the runs but broke the DAC bench's DC sweeps, so it is not in the cells.
       gp and gn move with the solver's tolerance. The loop bench prints the gears over its hold window.
     - Tracking runs at tt and ss at both tolerances (``doc/tracking.md``); the oscillating check deck at reltol
       1e-3 to 1e-6 (``make solver-study``) and the DAC's line under a dithered code (``make dac-lines``);
       ``loop.window_gear_first`` and ``loop.window_gear_last`` in the loop bench.
     - partly (the tracking rows are missed at both tolerances, because the solver's part of the lines' drift is
       about the tracking gear's slew at 1e-3 and 1e-4, and at ss and 1e-4 the lock detector set lost_lock on a
       slewing but locked loop; listed as tracking-slope, tracking-static-phase, dac-floating-sources,
       lockdet-slewing-loss and loop-tolerance)
   * - M1
     - serious
     - One die at ff, -40 °C gave 5.76 % UP/DN mismatch; 20 seeds topped out at 3.20 %.
     - The pump's and bias's ratio-setting devices at three times their fins, same currents.
     - Pump bench, 120 seeds and ``pump_mismatch_die``.
     - yes
