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
- **Loop at ff stops at 12.4 ns.** The held PLL at ff aborted with 'timestep too small' at an internal node of the reference's kit buffer, beside a singular-matrix warning in one of the divider's kit flops. Open, with the run time above.

## Sampler

- **Kit cells driven from ideal sources stall trap at ff.** The bench's stimulus inverters were kit cells fed straight from sources. Fix: plain transistor inverters.
- **Sign sweep at tt stops.** With the plain inverters, the +-T sign sweep at tt aborts 66 ns in with 'timestep too small' at the inverter that drives the kit flops' clock pins. Open and listed. The offset search before it ran to its end.
- **psign wrong near +T.** psign reads 0 with fb more than 3.5 ns late at ss (3.75 ns at ff). Open and listed.

## Divider and PFD

- **TSPC charge sharing at ss, 125 C, 0.9 GHz.** Charge sharing lifted the latch's input node to 0.2 V while the clock was high, the precharged node leaked away and the divider miscounted. Fix, run outside CI and not yet committed: the clock PMOS sits next to the input node.
- **Mixed modulus in the first cycle.** Registering n on m0's falling edge mixed two moduli. Fix: n is registered on m0's rising edge and cell 3 is held in reset while n4 is low.
- **Sampler setup offset.** bb flipped at +7.3 ps. Fix: a 28-fin trim on fb's internal buffer.
- **Sampler flop hysteresis.** The threshold after a 0 lies about 1.5 ps later than after a 1, so plain bisection wandered. Fix: each trial follows a cycle that sets bb, and the even point is midway between the two thresholds.
- **Kit flops and Newton.** With the default abstol, kit flops took 12 to 18 iterations a step in the block decks; `abstol=1e-9 vntol=1e-5` with KLU brought it to about 3. Not yet tried in the loop decks.
