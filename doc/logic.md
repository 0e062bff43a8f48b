# Logic

The logic closes the integral path of the loop and holds the registers. It is SystemVerilog in rtl/, clocked by ref. phorvel_ctrl is the top and contains phorvel_regs and phorvel_integ. In this version the loop runs only in override mode, where software presets the band and code and then releases the loop. The sequencer, band search and lock detector will join phorvel_ctrl, and their STATUS and UNREACHABLE inputs to the register block are tied to zero until then.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | ref, 250 MHz (the name ref is a SystemVerilog keyword) |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output, not used yet |
| bb, psign | in | 1 | sampler outputs, 1 means fb late |
| psel, penable, pwrite | in | 1 | APB-style bus, no wait states |
| paddr | in | 4 | register index (not a byte address) |
| pwdata, prdata | in, out | 16 | write and read data |
| band | out | 4 | band bank select |
| dac | out | 9 | DAC code |
| n | out | 5 | divider modulus |
| pfd_en, buf_en, bias_en | out | 1 | block enables |

Every output is known after reset: band 0, dac 0, n 16 and all enables low.

## Registers

| index | name | bits | access | reset |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 calibrate, 2 hold, 3 override | read/write, calibrate clears itself after one cycle | 0 |
| 1 | NDIV | 4:0 requested N | read/write | 16 |
| 2 | STATUS | 0 locked, 1 lost_lock, 2 cal_done, 3 busy, 4 n_refused, 5 n_unreachable | read, lost_lock is cleared by writing 1 | 0 |
| 3 | GAIN | 3:0 acquisition shift, 7:4 tracking shift | read/write | 0x00a0 |
| 4 | UNREACHABLE | bit k for N = 8 + k | read | 0 |
| 5 | BAND | 3:0 band | write with override, read gives the present band | 0 |
| 6 | CODE | 8:0 code | write with override presets the integral path, read gives the accumulator's integer part | 0 |

A write to NDIV outside 8 to 16 (the whole 16-bit value is compared) leaves NDIV unchanged and sets STATUS.n_refused. The next accepted write clears it. Writes to BAND and CODE are ignored unless CTRL.override is already set. locked, lost_lock, cal_done, busy, n_unreachable and UNREACHABLE read 0 in this version.

## Integral path

The accumulator has 9 integer and 10 fraction bits and saturates at 0 and 511 + 1023/1024. Each reference cycle it moves by 2^-shift LSB, up when the sign bit is 1 (fb late, so the ring must run faster) and down otherwise. Shifts above 10 are taken as 10.

- Acquisition uses psign and the acquisition shift (0, one LSB a cycle). The first change of psign after the first 8 cycles hands over to the gear shift. Those 8 cycles are ignored because a cold start can leave psign pointing one way while the proportional path is still pulling fb in.
- The gear shift uses bb. It starts at the acquisition shift plus 2 and adds 2 after each gear while the result is below the tracking shift. A gear lasts 32 cycles and then ends at the first reversal of bb, so a gear never ends while the loop is still slewing. With the reset GAIN this gives 2^-2, 2^-4, 2^-6 and 2^-8, at least 128 cycles in all.
- Tracking uses bb and the tracking shift (10). A GAIN write takes effect at once in acquisition and tracking.

The DAC code is the integer part plus the carry of a first-order sigma-delta on the 10-bit fraction, clipped to 511. Its mean over 1024 cycles equals the accumulator exactly. The code is registered, so it changes just after ref's rising edge.

bb and psign change just after fb's rising edge, which in lock sits near ref's rising edge. They are therefore captured on ref's falling edge and used on the next rising edge. Note that the capture flops are clocked on the falling edge, so the paths from them are half-cycle paths (2 ns).

## Override, hold and release

A CODE write with override presets the accumulator to the written code plus half an LSB, clears the sigma-delta and sets the DAC to the code at once. An override preset starts at the first gear (2^-2) with bb, because a start at 2^-10 would not let a short loop run show the integral path settling. Once running, the DAC dithers around code + 0.5 until the loop moves it.

pfd_en is enable, override and not hold, retimed on ref's rising edge. pfd_en also enables the divider, which restarts on its rise, so the first fb edge lands near the next ref edge and the phase at release is bounded. The PFD ignores the ref edge that raises pfd_en, because that edge comes before the enable. buf_en follows pfd_en, because override has no lock detection. The accumulator and sigma-delta run from one cycle after pfd_en's rise, once the sampler has decided on the restarted fb. Hold therefore opens the loop: the PFD is disabled and the ring runs at the held code. bias_en is CTRL.enable.

The override start-up is:

1. write NDIV and GAIN,
2. write CTRL with enable, override and hold,
3. write BAND, then CODE (the DAC takes the code at the write),
4. after the settling wanted, write CTRL with enable and override. pfd_en rises on the ref edge after the one that takes the write, and the integral path takes its first step two edges later.

## Co-simulation

benches/loop_logic.sv wraps phorvel_ctrl for ngspice's d_cosim with Icarus (ivlng). It resets the logic until the first falling edge of ref, writes CTRL, BAND, CODE and NDIV, and times the release write so that pfd_en rises on reference edge RELEASE_EDGE (counted from 0). The defines NDIV, PRESET_BAND, PRESET_CODE, RELEASE_EDGE and NO_RELEASE set it. The flag released rises with pfd_en. bias_en is driven high from the start, because the loop bench starts from a settled bias. On every rising edge of ref it writes a row of logic_trace.txt (edge, phase, shift in force, DAC code), from which the loop bench reads the gear and the code.

ref reaches the logic as unknown and steps to 0 at time 0, which Icarus takes as a falling edge. The reset therefore ends on the first falling edge after a rising one. phorvel.cosim.build_logic compiles it into phorvel_logic.vvp, which ngspice loads from its working directory.

d_cosim maps element k of each vector to the k-th bit from the left of the Verilog port, so both ports are declared [0:n].

| element | input | element | output |
|---|---|---|---|
| 0 | ref | 0 to 3 | band[0] to band[3] |
| 1 | fb | 4 to 12 | dac[0] to dac[8] |
| 2 | bb | 13 to 17 | n[0] to n[4] |
| 3 | psign | 18, 19, 20 | pfd_en, buf_en, bias_en |
| | | 21 | released |

The subcircuit phorvel_logic_cosim in benches/phorvel_logic_cosim.sp adds the bridges: adc_bridge at vdd/2 with 1 ps delays, d_cosim with a 30 ps output delay, and dac_bridge to 0 and vdd with 20 ps edges, driving each block's input through 1 kOhm. An output therefore moves about 41 ps after the ref edge that causes it (1 ps in, 30 ps in the logic, half the 20 ps edge). A run can hold one instance and one analysis, because the Icarus shim runs a single VVP simulation a process. The transistor loop run holds the logic's fb and psign inputs low, because d_cosim is irreversible and ngspice ends a time step at every event on its inputs; neither is read in an override run.

## Behavioural loop

benches/loop_behavioural.sp closes the loop at N = 16 around the co-simulated logic with behavioural models of the ring, divider, PFD, pump, RC node and sampler, using the plan's gains. `python3 -m phorvel.behavioural --plot` builds the logic, presets band 9 two LSB below the exact code (312.20), releases on reference edge 26, and sets the ring's starting phase so that fb is 60 ps late at the first ref edge after release. It runs 800 ns at 5 ps steps.

| figure (tt, behavioural) | value |
|---|---|
| fb delay at the first edge after release | 57.6 ps (aimed at 60 ps; the behavioural divider does not restart on pfd_en) |
| first cycle after which the phase error stays within 5 ps | 87 |
| phase error over the last 50 cycles (mean, rms, peak) | 0.39 ps, 0.69 ps, 1.47 ps |
| mean code over the last 50 cycles | 312.18 (exact 312.20) |
| wall time | 33 s, with the machine shared by other runs |
