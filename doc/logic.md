# Logic

The logic runs the PLL from reset to lock and keeps it there. It is SystemVerilog in rtl/, clocked by ref, with fb as a second clock used only for counting. The sequencer brings up the bias, has the band search sweep the ring, loads the band and code found for the requested N, and releases the loop. The integral path acquires with psign and hands over to bb through a gear shift, and the lock detector decides when the loop is locked and when it has lost lock. Software sees all of it through the register block.

| module | file | contains |
|---|---|---|
| phorvel_ctrl | phorvel_ctrl.sv | top, the fb Gray counter, the output multiplexers of the override path |
| phorvel_seq | phorvel_seq.sv | start-up, change of N, band hops, recalibration, buf_en and byp |
| phorvel_bandcal | phorvel_bandcal.sv | band sweep, DAC span, the table of band and starting code for each N, band-step arithmetic |
| phorvel_lockdet | phorvel_lockdet.sv | lock and loss of lock over 64-cycle windows |
| phorvel_integ | phorvel_integ.sv | accumulator, gear shift, sigma-delta, the DAC's coarse and fine counts and their lines |
| phorvel_split | phorvel_split.sv | static split of a code into coarse and fine counts |
| phorvel_regs | phorvel_regs.sv | register block on an APB-style port |

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | ref, 250 MHz (the name ref is a SystemVerilog keyword) |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output, counted only |
| bb, psign | in | 1 | sampler outputs, 1 means fb late |
| psel, penable, pwrite | in | 1 | APB-style bus, no wait states |
| paddr | in | 4 | register index (not a byte address) |
| pwdata, prdata | in, out | 16 | write and read data |
| band | out | 4 | band bank select |
| fine_n | out | 44 | DAC fine bank, one line a cell, low turns the cell on |
| coarse_n | out | 15 | DAC coarse bank, one line a cell of 32 LSB, low turns the cell on |
| n | out | 5 | divider modulus |
| pfd_en | out | 1 | PFD enable, low holds both flops in reset |
| div_en | out | 1 | divider enable, the divider restarts on its rise |
| buf_en | out | 1 | output buffer enable |
| bias_en | out | 1 | bias generator enable |
| byp | out | 1 | 1 closes the bypass of the ring-current filter |

Every output is known after reset: band 0, every DAC line high (code 0), n 16, byp 1 and every enable low.

The sweep counts fb with the PFD held, so cells/phorvel_pll.sp takes div_en as the divider's own enable. It takes byp too, which closes the bypass of the DAC's reference filter, and of the ring's once it has one. In override, div_en equals pfd_en and byp is high until the loop is closed.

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

A write to NDIV is refused when the value is outside 8 to 16 (the whole 16-bit value is compared) or when its UNREACHABLE bit is set. A refused write leaves NDIV unchanged and sets STATUS.n_refused, and a refusal for reach also sets n_unreachable. The next accepted write clears both. n_unreachable is also set while the present N is flagged. lost_lock is sticky. cal_done is set once the table holds every N, and busy is set through the settle, the sweep and each load, and while a band step is worked out. Writes to BAND and CODE are ignored unless CTRL.override is already set.

## Start-up

After reset the firmware writes NDIV and GAIN if it wants other than their reset values, then CTRL.enable. The sequencer then runs these steps, each counted in reference cycles.

| step | cycles | outputs |
|---|---|---|
| bias settle | 1 + 64 | bias_en high, byp 1, every other enable low |
| band sweep | 56 for each band from band 0 to the first band past 4.0 GHz, at most 16 × 56 | n = 8, div_en high, pfd_en low, code 256 |
| DAC span | 2 × 56 | one band at codes 0 and 511 |
| table entry of the requested N | 29 | the other eight N are filled after it, 29 cycles each, while the loop acquires |
| load | 2 | band and code from the table, divider held for one cycle |
| acquisition | about the code error in LSB, at least 9 | pfd_en high, psign at one LSB a cycle, byp 1 |
| gear shift | at least 4 × 40 | bb at 2^-2, 2^-4, 2^-6, 2^-8, byp 0 |
| lock window | 64 | locked at the first window end in tracking, then buf_en |

With the sweep at its longest, 40 cycles of acquisition and the shortest gears, lock comes 1,368 cycles (5.5 µs) after the enable write, inside the plan's 1,600 cycles and the 10 µs allowed. The lock window can end up to 63 cycles after tracking starts, because windows are counted from the release. At tt the sweep counts 10 bands, because band 9 at code 256 is already past 4.0 GHz.

A calibrate write runs the sweep again from any running state, with buf_en cleared first. A later enable after the table is complete goes from the bias settle straight to the load.

## Band search

The sweep holds the PFD and counts fb rising edges at N = 8 for 48 reference cycles after 8 cycles of settling at each band. The Gray count is read on ref's falling edge and passed through a second falling-edge flop before the count is taken, so one count is 1/(24 ns), and 96 counts is 4.0 GHz. Bands are counted upward from 0 at code 256 until one counts more than 96, so the divider never sees more than that band at code 256 (about 4.6 GHz). The band below it, or band 15 if none passed 4.0 GHz, is then counted at codes 0 and 511 to give the DAC span in counts.

The table entry of each N takes the swept band whose count at code 256 is nearest 6N, the N's count, found by a scan of one band a cycle. Because the DAC's step is a fixed share of the band's frequency, the starting code is

    code = 256 ± |6N - c_b| · 511 · c_s / (span · c_b)

where c_b is the chosen band's count, c_s the count of the band whose span was measured, and span that band's count at code 511 less its count at code 0. The quotient comes from a restoring division, one bit a cycle, rounded. An N whose starting code falls outside 16 to 495 is flagged unreachable. A count is good to one edge, which is about 1 % of the frequency at N = 16 and 2 % at N = 8, so an N that lies less than about 2 % beyond the last band can pass this test. Such an N is caught in acquisition instead, as described under band steps.

## Integral path

The accumulator has 9 integer and 10 fraction bits and saturates at 0 and 511 + 1023/1024. Each reference cycle it moves by 2^-shift LSB, up when the sign bit is 1 (fb late, so the ring must run faster) and down otherwise. Shifts above 10 are taken as 10.

- Acquisition uses psign and the acquisition shift (0, one LSB a cycle). The first change of psign after the first 8 cycles hands over to the gear shift. Those 8 cycles are ignored because a cold start can leave psign pointing one way while the proportional path is still pulling fb in.
- The gear shift uses bb. It starts at the acquisition shift plus 2 and adds 2 after each gear while the result is below the tracking shift. A gear dwells 32 cycles and then ends at its second bb reversal, which must come at least 8 cycles after the first. The next gear starts from the mean of the last two extremes (see below). With the reset GAIN this gives 2^-2, 2^-4, 2^-6 and 2^-8, at least 160 cycles in all.
- Tracking uses bb and the tracking shift (10). A GAIN write takes effect at once in acquisition and tracking.

The DAC code is the integer part plus the carry of a first-order sigma-delta on the 10-bit fraction, clipped to 511. Its mean over 1024 cycles equals the accumulator exactly. The code is registered, so it changes just after ref's rising edge.

### Gear hand-over

At a bb reversal the accumulator sits at an extreme of the gear's limit cycle. bb turns about 1/g cycles after the code crosses its settled value, and the turn reaches the code two cycles later, so an extreme can lie up to P = 2^-shift · (1/g + 2) LSB from the settled code. With g near 0.15 that is 2.2 LSB at 2^-2 and 0.035 LSB at 2^-8. A gear that ended at a single reversal would hand the next gear up to P.

The accumulator, fraction included, is therefore recorded at every bb reversal. Once a gear has dwelt 32 cycles, it waits for a reversal and then ends at the first reversal at least 8 cycles later. On that edge the accumulator is preset to the mean of the last two extremes (its value there and at the reversal before) instead of taking its step, and the next gear starts from there. The sigma-delta's residue is kept. The 8 cycles are needed because the phase error crosses zero slowly near an extreme, and the sigma-delta's dither can flip bb for a few cycles there. Two reversals of such chatter lie at the same extreme, and their mean would be that extreme. After a coarse swap the swap gear ends in the same way.

From 2^-6 on, the limit cycle's phase excursion is smaller than the dither's, so bb follows the dither. The code then closes in on its settled value at a fraction of the gear's slew, and what is left at the hand-over is the part not yet removed rather than an extreme.

### DAC lines

The DAC has a unary fine bank of 44 cells of one LSB and a unary coarse bank of 15 cells of 32 LSB, so a code stands as 32 × coarse + fine. Each bank gets a thermometer line a cell, active low because each cell is switched at its source by a PMOS. The lines are registered with the code, so they move on the same edge and add no cycle to the integral path.

- In acquisition, in the band sweep and at a preset, the coarse count is the static split of the code: (code - 6) / 32 rounded down, so the fine count lies in [6, 38) except within 6 codes of 0 and at the top, where code 511 is coarse 15 and fine 31.
- From the first gear on, the coarse count is frozen and the sigma-delta dithers only fine cells. When the integer code leaves fine counts [2, 40], the coarse count steps by one and the fine count moves 32 the other way, so the nominal code does not change. The step lands 7 codes inside the other threshold, so a coarse error of up to 7 LSB cannot send the count straight back.
- A coarse step swaps 32 fine cells for one coarse cell, and their mismatch (sigma about 1.3 LSB at tt) is a frequency step. Taken at once, 2 LSB of it (5.5 MHz at N = 12) drove the phase error to 28.7 ps within about 10 cycles, before a gear could follow. In tracking, and in gears no faster than the swap gear, the step is therefore dithered in, as described below. In faster gears it is taken at once, because they remove it within a few cycles. locked stays set through it.

The same split is in phorvel/dac.py (split, levels), which every bench uses to set a static code.

### Coarse swap

When the fine count leaves its middle in tracking, the gear shift restarts two gears above tracking (2^-6 with the reset GAIN) and holds that gear while the swap runs. A swap lasts as many cycles as the swap gear takes to slew 64 LSB, which is 4,096 cycles at 2^-6 and 256 at 2^-2 (tracking shift 3, as in the drift cases). Through them a first-order sigma-delta picks the coarse count each cycle, either the old one or the new one (coarse ± 1 with fine ∓ 32). Its input rises evenly from 0 to 1 over the swap, so the new count is used on more cycles as the swap goes on and on every cycle by its end. The new count then stays, and the swap gear ends at its second bb reversal like any other gear.

Both counts give the same nominal code, so only the coarse error sees the dither. It enters as a ramp, which for the DAC bench's worst error (4.85 LSB over 4,096 cycles) takes under a tenth of the swap gear's slew. The sigma-delta's running error stays within one swapped cycle, so the dither moves the phase by at most what the whole error does in one cycle. That kick sets the peak error through a swap, about 3 ps per LSB of error at N = 12 with the tt blocks.

The integral path moves the code to make up for the error. When the new count gives less current than the old one on a step up, or more on a step down, the code moves past the end of the old count's cells. The thresholds leave 2 codes for this going up and 1 going down. Beyond them the old count's cycles keep its fine bank full or empty, so the error still enters at the ramp's rate. While the old count is clipped, only the new count's cycles follow the code, which cuts the integral path's gain to the duty. The ramp and any drift must therefore stay within the swap gear's slew times the duty. With 1 code of room the clip starts near a duty of 0.2, where 2^-6 still has twice the slew that the worst ramp and the coarse_step case's drift of 0.0004 LSB a cycle need.

The 512-cycle swap that this replaces failed at the DAC bench's worst error because of the room, not the slew. It used the new count on every cycle once the code left the old count's cells, and with 2 codes of room a step down with -4.84 LSB sent about 60 % of the error in as a step (24.1 ps, see the figures below). We kept the regear and did not take either of the other ways of meeting that error:

- A swap in the tracking gear would need at least twice 4.85 / 2^-10 cycles (about 10,000). The ramp and the case's drift would then take 0.9 of the tracking gear's slew, and more once the old count clips.
- Coarse weights learned from the accumulator's settled jump would remove the kick at later swaps of a cell. The first swap of each cell after a start or a recalibration still carries the whole error, so the swap must meet the lock window without them.

bb and psign change just after fb's rising edge, which in lock sits near ref's rising edge. They are therefore captured on ref's falling edge and used on the next rising edge. Note that the capture flops are clocked on the falling edge, so the paths from them are half-cycle paths (2 ns).

## Lock detection

The lock detector runs in 64-cycle windows while the loop is closed. A window passes when the fb count is 63, 64 or 65 and the sum of bb (+1 late, -1 early) is within ±40. locked is set at the end of the first passing window in which the integral path is tracking. Loss of lock needs a window whose count is off by 2 or more, or four windows in a row whose bb sum is beyond ±48 with the same sign. A healthy noisy lock passes ±48 now and then with either sign, so one such window is no loss. A loss pulses lock_lost, which sets STATUS.lost_lock.

## Mode changes

- Change of N. When NDIV differs from the present N, the present band and code are stored for the old N only if it is locked. The new N's entry is loaded as at start-up, with the divider held for one cycle and pfd_en raised on the edge that restarts it, and the loop acquires with psign.
- Band step on drift. When the code comes within 32 LSB of a rail while locked, the band steps by one and the code moves by the band step in codes, worked out from the sweep's counts as above. locked is cleared and the loop acquires again. A band above the last swept one takes its count from the last measured step, because the bank's steps are equal in hertz.
- Band step in acquisition. When the code has sat at a rail for 4 cycles with psign pointing outward, the band steps the same way. With no band left the N is flagged unreachable and the loop is parked with pfd_en and buf_en low until another N is written.
- Loss and watchdog. A loss of lock, or 1,024 cycles in the loop without lock, restarts acquisition at the present code.
- Hold. In normal operation CTRL.hold freezes the integral path and the sequencer, and the PFD stays enabled.

The bypass of the ring-current filter is closed through the settle, the sweep and every acquisition, and opened when the integral path hands over to bb, so the gear shift absorbs the step it causes.

## Override, hold and release

A CODE write with override presets the accumulator to the written code plus half an LSB, clears the sigma-delta and sets the DAC to the code at once. An override preset starts at the first gear (2^-2) with bb, because a start at 2^-10 would not let a short loop run show the integral path settling. Once running, the DAC dithers around code + 0.5 until the loop moves it.

pfd_en is enable, override and not hold, retimed on ref's rising edge. div_en equals pfd_en, so the divider restarts on its rise, the first fb edge lands near the next ref edge and the phase at release is bounded. The PFD ignores the ref edge that raises pfd_en, because that edge comes before the enable. buf_en follows pfd_en, because override has no lock detection, and byp is its inverse. The sequencer stays idle while override is set. The accumulator and sigma-delta run from one cycle after pfd_en's rise, once the sampler has decided on the restarted fb. Hold therefore opens the loop: the PFD is disabled and the ring runs at the held code. bias_en is CTRL.enable.

The override start-up is:

1. write NDIV and GAIN,
2. write CTRL with enable, override and hold,
3. write BAND, then CODE (the DAC takes the code at the write),
4. after the settling wanted, write CTRL with enable and override. pfd_en rises on the ref edge after the one that takes the write, and the integral path takes its first step two edges later.

## Testbench

The logic bench (`python3 -m phorvel.logic_bench`) measures the blocks at its corner through phorvel.blocks.measure and runs each case below in cocotb around phorvel_ctrl in Icarus, with model.Loop as the analog part. ref is driven at exactly 4 ns. fb rises at the model's times to 1 ps and is high for half its period, and bb and psign change 1 ps after the fb edge that the sampler compares. An fb edge that the model places at or before the present ref edge is placed 1 ps after it, which the logic cannot tell apart, because fb is read only on ref's falling edge. The bus is driven as firmware drives it, with every signal changed just after ref's falling edge. The bench also counts unknown output bits after reset in Icarus and synthesises the logic with Yosys, counting inferred latches. It prints one line a case, then `cases` (cases run to their end), `failures` (cases missed, and one more for any latch), `unknown_outputs` and `latches`. A case that crashes, a missing tool or unreadable tool output makes it exit non-zero.

Perturbed runs use copies of the measured Blocks. Every case uses fixed seeds.

| case | checks |
|---|---|
| cold_start_n8 to cold_start_n16 | from reset, \|error\| under 20 ps held within 10 µs, buf_en not before lock, no loss |
| unreachable_n | top band 2 % short of 4.0 GHz: UNREACHABLE reads 0x100, an NDIV write of 16 is refused and flagged, and the locked N = 12 loop keeps its n, band, enables and lock |
| bands_near_target | the band table moved so that one band lies -12, -6, +6 and +12 % from 3 GHz: pfd_en low through settle and sweep, the chosen band the nearest (within one count), lock; N = 16 1 % and 3 % beyond the top band flagged and not locked |
| window_phase | a band 0.5 % above 4.0 GHz chosen at eight phases of the count window |
| drift_step_0p6, drift_step_1p8 | band steps 0.6 and 1.8 times nominal, locked at N = 12, the ring slowed until the code drifts to the hop: one band up, locked cleared, lock again, no loss; peak error and time back under 20 ps printed |
| fb_dither | in lock, fb within ±3 ps of ref's rising edge for 200 windows with bb and psign to match: locked held, no lost_lock |
| ndiv_back_to_back | locked at 12, NDIV 13 then 14 within 0.5 µs: the N = 13 entry unchanged, N = 12's stored at its locked code, back to 13 within 2 µs |
| buffer_enable | buf_en low until first lock, low through a recalibration sweep, high again only at lock |
| late_release | cold start with fb 2 ns late after the divider's restart: settled within 10 µs |
| heated_change | locked at N = 9, the ring 20 % slower, lock again at 9, then N = 8: the band steps in acquisition and the loop locks |
| long_lock | 100,000 cycles in lock at 3.2 ps rms sampler input jitter (the jitter budget's total): no loss |
| coarse_step | 12 runs, each locked at N = 12 with the ring slowed or sped up at 0.0004 LSB a cycle at the reset GAIN until the fine count leaves its middle, upward and downward with the DAC bench's worst coarse error at tt, ss and ff (-4.8427, -4.815 and -4.8511 LSB at -40 °C) in both signs, given to the model on every cycle at the new coarse count: one coarse step in the drift's direction, the new count held for 400 cycles within 8,192 of the first swap, no band hop, locked held, no lost_lock, \|error\| under 20 ps from the first swap; each run's peak and dither span are printed |
| bypass_settle | byp 1 until the release, opened before tracking, never closed in lock, locked only after it opens, \|error\| settled after it opens |
| relock_steps | every step of one in N, 8 up to 16 and back down to 8: each settled within 2 µs |
| gear_handover | a cold start at every N from 8 to 16 without sampler jitter, then 3,072 cycles of tracking: the accumulator at each gear's start less the settled code, and the error handed to tracking within half the last gear's P |
| settling_n_change | locked at N = 16 with the ss line settling in the model, then N = 15: lock, 7,500 cycles of tracking with locked held and no lost_lock |
| bringup | the C++ bring-up program (`build/phorvel_bringup`) run as a subprocess, each of its bus accesses carried to the register port: after a reset it calibrates, reads UNREACHABLE, locks at N = 16 and steps N down to 8 and back up to 16, then runs again from the locked loop with the table kept; it must exit 0 with every STATUS at 0x0005, the steps in that order, and no lock_lost pulse (`doc/bringup.md`) |

The drift cases run at a tracking shift of 3, with the code moving 0.04 LSB a cycle, a third of that gear's slew. At the reset shift of 10 the same drift would need millions of cycles to reach the hop. The model takes the nominal code 32 × coarse + fine, read back from the lines, which must be thermometer lines. Only coarse_step adds a coarse error to it, through harness.coarse_error_code in the DAC bench's sign (a negative error gives less current on a step up and more on a step down). bypass_settle runs the model without a line table, so it checks the logic's timing and the loop's settling after the bypass opens, not the filter itself. settling_n_change and the model bench's relock and cold-start runs take one (`doc/model.md`).

### Results at tt

These figures come from the model, with every block measured on the schematic at tt (nominal devices), from `python3 -m phorvel.logic_bench --jobs 1` run outside sign-off, while the pump's switch side was being reworked and before the RC node's resistance went from 5 to 5.7 kOhm. The bench printed `cases = 22`, `failures = 0`, `unknown_outputs = 0` and `latches = 0`.

| N | cold start, settled | locked at cycle from reset | relock from N - 1 | relock from N + 1 |
|---|---|---|---|---|
| 8 | 3.48 µs | 971 |  | 0.17 µs |
| 9 | 3.42 µs | 1,035 | 0.25 µs | 0.36 µs |
| 10 | 3.51 µs | 1,035 | 0.41 µs | 0.41 µs |
| 11 | 3.45 µs | 1,035 | 0.36 µs | 0.37 µs |
| 12 | 3.46 µs | 1,035 | 0.28 µs | 0.37 µs |
| 13 | 3.50 µs | 1,035 | 0.37 µs | 0.37 µs |
| 14 | 3.44 µs | 971 | 0.31 µs | 0.39 µs |
| 15 | 3.48 µs | 1,035 | 0.34 µs | 0.37 µs |
| 16 | 3.48 µs | 1,032 | 0.40 µs |  |

After a drift hop the error was back under 20 ps in 0.36 µs (band step 0.6 times nominal) and 0.37 µs (1.8 times), with peaks of 214 and 256 ps. The heated change to N = 8 took 5.45 µs, because the code first slews to the rail in acquisition before the band steps.

With the DAC's lines, the cases were run outside sign-off around the model with the plan's figures typed in as blocks (0.23 GHz band steps, a 25 % DAC span, 40 µA into 5 kOhm and 200 fF, as in tests/test_harness.py), not with measured blocks. All 23 passed. In coarse_step the coarse count went from 11 to 10 at cycle 15,019 with a peak error of 17.5 ps and no loss. We also ran that case by hand in three variants:

- without a regear after the coarse step, locked fell after the 2 LSB coarse step,
- with 5 LSB of coarse mismatch (the worst coarse step of the DAC bench over 20 samples at -40 °C), locked held with no loss, but the error peaked at 49.6 ps,
- with the same 5 LSB and the regear started four gears above tracking (2^-2), the peak was 56.8 ps, so three gears were kept.

Those runs took the coarse step at once and then restarted the gear shift at 2^-4, which the coarse swap has since replaced.

The sign-off logic bench at tt first stopped in its block measurements with "no band reaches 2.00 GHz for N = 8". The ring bench started each point with uic and a 3 ns settle, and the DAC's filtered line then started at vdd and needed about 200 ns to reach its operating point, so the DAC gave almost no current at code 511. The ring bench now starts the line and the DAC's reference from an operating point of the band path, with the supplies at vdd. With that start and the 267 LSB reference, the same block measurements in the loop bench at tt gave bands from 1.484 to 6.718 GHz, which every N reaches.

The sign-off logic bench was then run at tt with the gear hand-over described above (`signoff sim signoff/phorvel.toml logic --corner tt`, 623 s with the block measurements held to one core while other benches shared the machine). Its block measurements gave bands from 1.491 to 7.318 GHz. It printed `cases = 24`, `failures = 1`, `unknown_outputs = 0` and `latches = 0`. Cold starts settled in 2.82 to 2.94 µs and locked at cycle 859 to 923, the slowest step of one in N (12 to 13) settled in 0.29 µs, and after a drift hop the error was back under 20 ps in 0.24 µs (band step 0.6 times nominal) and 0.31 µs (1.8 times), with peaks of 205 and 469 ps. The failure was coarse_step, whose phase error reached 28.7 ps after the coarse step against 20 ps. The earlier gear hand-over gave the same 28.7 ps on these blocks, because the peak came about 10 cycles after the step, before the regear's gears ended. The 2 LSB of coarse mismatch is a 5.5 MHz step, which the proportional path alone would hold at about 39 ps. A regear from 2^-2 instead of 2^-4 still peaked at 23.1 ps in a run outside sign-off, so it was not kept, and the coarse swap above was built instead.

The sign-off logic bench was run again at tt with the coarse swap (`signoff sim signoff/phorvel.toml logic --corner tt --out build/signoff/logic_tt`, 674 s with the bench held to one core). Its block measurements gave the same bands, from 1.491 to 7.318 GHz. It printed `cases = 24`, `failures = 0`, `unknown_outputs = 0` and `latches = 0`. Cold starts and the steps of one in N gave the figures above. After a drift hop the error was back under 20 ps in 0.28 µs (band step 0.6 times nominal) and 0.31 µs (1.8 times), with peaks of 205 and 488 ps. In coarse_step the coarse count went from 6 to 7, the dither spanned 458 cycles from the first swap at cycle 46,219, and the error peaked at 7.0 ps two cycles after that first swap.

With the 4,096-cycle swap, the logic bench's synthesis, reset test and cases were run at tt on the blocks that a `signoff sim signoff/phorvel.toml logic --corner tt` run of this design measured (bands from 1.491 to 7.318 GHz). That run was stopped once its blocks were measured, and the rest was run on them with phorvel.logic_bench.count_latches and phorvel.harness outside sign-off, in 786 s. It gave `cases = 24`, `failures = 0`, `unknown_outputs = 0` and `latches = 0`. Cold starts settled in 2.82 to 2.94 µs and locked at cycle 859 to 923, the slowest step of one in N (12 to 13) settled in 0.29 µs, and after a drift hop the error was back under 20 ps in 0.24 µs (band step 0.6 times nominal) and 0.30 µs (1.8 times), with peaks of 217 and 474 ps. coarse_step's 12 runs peaked at 14.1 to 16.1 ps, the worst with +4.84 LSB on a step down at the last cycle of the old count. A negative error, which drives the code past the old count's cells, peaked at 14.1 to 15.1 ps.

phorvel/harness.py also gives cold_start, relock and phase_step for other benches, each run in its own process and build folder, with the cocotb process limited to 4 GB.

### Gear hand-over figures

gear_handover compares the accumulator at each gear's start with the settled code, which is the accumulator's mean over the last 1,024 cycles of tracking. The case fails if that mean moved by more than a quarter of the bound from the mean over the 1,024 cycles before. The settled code is measured rather than taken from model.predicted_code, because model.Loop injects only the pump's single-pulse charges and leaves out the overlap charge that predicted_code adds. At tt and N = 16 the two differ by 1.33 LSB (242.72 settled, 244.05 predicted).

If the maximum lies a above the settled code and the minimum b below it, with neither beyond P, their mean is within |a - b|/2 ≤ P/2 of it. A hand-over at one extreme can leave the whole P. The case therefore fails when the error handed to tracking exceeds P/2 of the 2^-8 gear at any N, with g from model.gains at that N (0.016 to 0.018 LSB with the blocks below).

These runs were made outside sign-off with phorvel.harness.run, on the block parameters that the model bench (nominal devices) and the loop bench (mismatch seed 11) measured on the schematic in their sign-off runs of this design. Each took 14 to 19 s. The figures are from the model. The logic bench at tt measured the same tt blocks as the model bench, and its gear_handover line matched the tt row below.

| blocks | hand-over | largest error into tracking (P/2) | N beyond P/2 |
|---|---|---|---|
| ss, model bench | first reversal, as before | +0.0304 LSB at N = 12 (0.0166) | 8, 9, 11, 12, 13, 15 |
| ss, model bench | mean of the last two extremes | +0.0091 LSB at N = 16 (0.0171) | none |
| ss, loop bench | first reversal | -0.0183 LSB at N = 13 (0.0171) | 13 |
| ss, loop bench | mean | -0.0052 LSB at N = 8 (0.0165) | none |
| tt, model and logic benches | first reversal | -0.0527 LSB at N = 11 (0.0172) | 8, 9, 10, 11 |
| tt, model and logic benches | mean | +0.0043 LSB at N = 16 (0.0180) | none |
| tt, loop bench | first reversal | +0.0242 LSB at N = 10 (0.0177) | 10, 14 |
| tt, loop bench | mean | +0.0140 LSB at N = 9 (0.0176) | none |
| plan figures of tests/test_harness.py | first reversal | +0.0156 LSB at N = 13 (0.0179) | none |
| plan figures | mean | -0.0121 LSB at N = 9 (0.0179) | none |

The faster gears gain most. With the ss model-bench blocks the largest error over the nine N at the start of 2^-4 fell from 1.86 to 0.25 LSB, at 2^-6 from 0.46 to 0.073 LSB and at 2^-8 from 0.109 to 0.025 LSB. Acquisition still hands 2^-2 up to 9.0 LSB, because psign is ignored for its first 8 cycles.

The error into tracking reached 0.80 of P/2 (tt loop-bench blocks, N = 9), so the case has little margin there. In the dither regime that error depends on how far the 2^-8 gear got before its reversals. With the plan figures, a spacing of 4 or 16 cycles instead of 8 left -0.0200 and -0.0181 LSB at N = 9, both beyond the 0.0179 LSB bound. Taking the second reversal with no spacing left -0.0254 LSB at N = 14 with the tt loop-bench blocks.

We also ran the loop bench's start in the model (phase_step in phorvel.harness, preset 2 LSB above the settled code at N = 16, first gear 2^-4, step 100 cycles after the release) on the loop-bench blocks. The step still came in 2^-8. The mean phase over the 10 cycles before it went from -2.23 to -0.88 ps at tt and from -1.60 to -0.69 ps at ss.

### Coarse swap figures

coarse_step was run outside sign-off with phorvel.harness.run on the tt blocks of the logic bench (the model bench's tt blocks, which are the same) and on the ss blocks of the model bench's sign-off run. Each run took 20 to 38 s. The figures are from the model. The earlier RTL was run with the case as it then stood (2 LSB, one run), which waits for the new count to hold.

| blocks | coarse step | peak error | cycles from the first swap to the peak | dither span |
|---|---|---|---|---|
| tt | at once, then 2^-4 | 28.7 ps | 12 | none |
| tt | swap | 7.0 ps | 2 | 458 cycles |
| ss | at once, then 2^-4 | 27.8 ps | 9 | none |
| ss | swap | 9.1 ps | 253 | 458 cycles |

At tt the error over the 2,000 cycles of tracking before the swap peaked at 2.6 ps (0.86 ps rms). Through the dither it reached 7.0 ps (2.0 ps rms), and over the 640 cycles after it 3.0 ps. The peak at the first swap is the kick of one swapped cycle. The whole swap, from the gear's restart to tracking, took 592 cycles.

We also ran the case at tt with the mismatch's size and sign changed, and with the drift reversed so that the count steps down, in copies of the case. A positive mismatch is the one the case uses, in which the new count gives more current than nominal on a step up and less on a step down.

| step | mismatch | peak error | dither span |
|---|---|---|---|
| up | +5 LSB | 15.6 ps | 458 cycles |
| up | -2 LSB | 6.2 ps | 458 cycles |
| up | -5 LSB | 16.4 ps | 458 cycles |
| down | +2 LSB | 4.8 ps | 458 cycles |
| down | -2 LSB | 8.7 ps | 458 cycles |
| down | +5 LSB | 14.2 ps | 458 cycles |
| down | -5 LSB | 24.9 ps (missed) | 347 cycles |

A step down has only 2 codes of room, so with -5 LSB the code left the old count's cells after 347 cycles of dither, and the rest of the mismatch came in at once. Two earlier forms of the swap were run with the fine count stepping at 41 rather than 39, step up, -5 LSB. Ending the swap where the code left the old count's cells gave 53.4 ps, and using the new count on those cycles while the ramp went on gave 40.8 ps.

### Coarse swap at the worst error

These runs were made outside sign-off with phorvel.harness.run on the tt blocks that the logic bench measured in a `signoff sim signoff/phorvel.toml logic --corner tt` run of this design (bands from 1.491 to 7.318 GHz). The figures are from the model. Each run locks at N = 12 and drifts to the threshold, which takes 46,000 to 54,000 cycles and about 50 s. The errors are the DAC bench's worst at tt (-4.84 LSB) with either sign, and 6.5 LSB to find the margin.

| swap | step | error | peak error | cycles from the first swap to the peak | dither span |
|---|---|---|---|---|---|
| 512 cycles, new count once the code leaves the old cells, thresholds 3 and 39 | down | -4.84 LSB | 24.1 ps (missed) | 362 | 347 cycles |
| 4,096 cycles, old count clipped, thresholds 3 and 39 | up | -4.84 LSB | 14.7 ps | 1 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 3 and 39 | down | -4.84 LSB | 14.4 ps | 1 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | up | -4.84 LSB | 14.2 ps | 38 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | down | -4.84 LSB | 15.1 ps | 2 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | up | +4.84 LSB | 15.4 ps | 3,942 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | down | +4.84 LSB | 15.9 ps | 3,942 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | up | -6.5 LSB | 18.9 ps | 38 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | down | -6.5 LSB | 19.2 ps | 2 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | up | +6.5 LSB | 19.8 ps | 1 | 3,942 cycles |
| 4,096 cycles, old count clipped, thresholds 2 and 40 | down | +6.5 LSB | 19.1 ps | 38 | 3,942 cycles |

Every peak lies at one of the first two cycles of the new count or at the last cycle of the old one, where a swapped cycle stands alone. It grows by about 3 ps per LSB of error, and the sign moves it by about 1 ps. A coarse error beyond about 6.5 LSB (5 sigma at 1.3 LSB) would therefore leave the lock window through the dither's kick alone, which a longer swap does not reduce. The 7 codes of hysteresis cover that error too, and every run held the new count.

## Co-simulation

benches/loop_logic.sv wraps phorvel_ctrl for ngspice's d_cosim with Icarus (ivlng). It resets the logic until the first falling edge of ref, writes CTRL, GAIN (only when ACQUIRE_SHIFT is not 0), BAND, CODE and NDIV, and times the release write so that pfd_en rises on reference edge RELEASE_EDGE (counted from 0, 12 by default). The defines NDIV, PRESET_BAND, PRESET_CODE, ACQUIRE_SHIFT, RELEASE_EDGE and NO_RELEASE set it. The loop bench sets ACQUIRE_SHIFT to 2, so its override starts in gear 2^-4: with the proportional gain of the reworked pump, a start in 2^-2 wound the code up by 7 LSB while the release phase of about -140 ps was pulled in, and the step came in 2^-4. The flag released rises with pfd_en. bias_en is driven high from the start, because the loop bench starts from a settled bias. On every rising edge of ref it writes a row of logic_trace.txt (edge, phase, shift in force, and the DAC's nominal code 32 × coarse + fine), from which the loop bench reads the gear and the code.

ref reaches the logic as unknown and steps to 0 at time 0, which Icarus takes as a falling edge. The reset therefore ends on the first falling edge after a rising one. phorvel.cosim.build_logic compiles it into phorvel_logic.vvp, which ngspice loads from its working directory.

d_cosim maps element k of each vector to the k-th bit from the left of the Verilog port, so both ports are declared [0:n].

| element | input | element | output |
|---|---|---|---|
| 0 | ref | 0 to 3 | band[0] to band[3] |
| 1 | fb | 4 to 47 | fine_n[0] to fine_n[43] |
| 2 | bb | 48 to 62 | coarse_n[0] to coarse_n[14] |
| 3 | psign | 63 to 67 | n[0] to n[4] |
| | | 68 to 72 | pfd_en, div_en, buf_en, bias_en, byp |
| | | 73 | released |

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

## Layout

The logic goes through OpenROAD-flow-scripts' stock asap7 flow with no change to the flow's own scripts. `flow/run.sh` runs it from the project's root on every file of rtl/, read by Yosys's read_slang, with `flow/config.mk` and `flow/constraint.sdc`, and leaves its work dir in build/flow. Synthesis maps onto the slow (WC) libraries, and every later stage repairs and times the slow and fast corners together (CORNERS = slow fast). The flow bench (`python3 -m phorvel.flow_bench`, run by `make flow` through `signoff sim`) runs the script and reads its figures from the flow's own reports. It runs the flow to the floorplan first (`flow/run.sh floorplan`), where `flow/floorplan_checks.tcl` writes check_setup's list; when that list holds any item, a clock or delay missing from the constraints, the bench stops there and prints the constraint figures alone, so that the layout's rows have no value. Otherwise it goes on to the end (`flow/run.sh finish --keep`) and reads check_setup again on the routed logic. The flow runs on four threads (FLOW_CORES). A run of `flow/run.sh` on four threads on this design gave the same routed figures as the clean-clone CI run on two (setup slack 366.20 ps, hold slack 24.43 ps, 2,320.14 µm², no violation), in 22.0 minutes beside other runs.

| setting | value |
|---|---|
| ref_clk (clock ref) | 250 MHz, 4000 ps |
| fb (clock fb) | 1.0 GHz, 1000 ps |
| derate | 0.95 early, 1.05 late, on cells and nets |
| port delays | 800 ps (a fifth of the ref period) at most and 0 ps at least, against ref, on every input but the clocks and on every output |
| fb Gray count into ref | set_max_delay 1000 ps with -ignore_clock_latency, no hold check |
| ref into fb | false path, because only rst_n crosses and div_en holds fb still around its release |
| floorplan | CORE_UTILIZATION 40 %, aspect ratio 1, 2 µm margin, PLACE_DENSITY 0.60 |
| hold repair | HOLD_SLACK_MARGIN 20 ps |

These settings were the first tried and met every row, so no other floorplan or margin was run. Synthesis gives 7,526 cells, 735 of them flip-flops (the kit's DFFASRHQNx1, each with a TIEHIx1 on its unused set). The core is 48.3 by 48.1 µm. Detailed routing went from 2,092 violations after its first pass to none after its fifth.

The bench takes the routing figures from the router's DRC report, checks them against the router's last count in its log, and adds the antenna check's net violations from the same log. A hook after the final report (`flow/final_checks.tcl`) writes each corner's worst slack by path group and a verbose check_setup to `6_phorvel_checks.rpt`, in the final session with the extracted parasitics. The bench takes the worst over both corners and compares the worst setup slack with the one in the flow's `6_finish.rpt`. It fails if a corner, a table or the 5 % derate in the final SDC is missing, or if a line of a report cannot be read. check_setup's items (unclocked register pins, unconstrained endpoints, ports without a delay) are counted in `constraint_warnings`, so that a clock left out of the constraints fails the project's row flow_constraints.

| figure | value |
|---|---|
| routing violations (DRC and antenna) | 0 |
| worst setup slack | 366.20 ps at slow (757.65 ps at fast) |
| worst hold slack | 24.43 ps at fast (52.42 ps at slow) |
| check_setup items | 0 |
| core area | 2,320.14 µm² (1,001.38 µm² of cells, 43 % utilisation) |
| wall time | 15.5 minutes with two OpenROAD threads |

These figures come from the flow bench run through `signoff sim -j 1 signoff/phorvel.toml flow` (extracted layout, with the flow's own RC extraction), on a machine shared with other runs (load average about 13 on 8 cores). Most of the wall time is detailed routing (11.3 minutes).

The worst setup path is a half-cycle path. gray_sync, on ref's falling edge, goes through the Gray-to-binary conversion and the band count compare into sweep_band on the next rising edge, within 2000 ps. The worst hold path is gray_meta into gray_sync, on the same falling edge, at the fast corner.

The planted fault `tests/faults/fb_clock_unconstrained.patch` leaves fb out of the constraints, so fb takes a ref input delay instead of a clock. In signoff's fault run the flow still routed clean and gave 371.97 ps of setup and 26.11 ps of hold slack, so flow_setup and flow_hold alone would have passed. check_setup listed 15 unclocked clock pins of the fb counter (synthesis merges fb_gray[7] with fb_binary[7]) and 23 unconstrained endpoints, and flow_constraints failed with 38 items.

![Routed logic, metal 2 to 7](logic_layout.png)

The picture is drawn from the routed GDS of that run (build/flow/results/asap7/phorvel/base/6_final.gds) by `flow/draw_layout.py` with the klayout module in $PYTHON_EXE, and shows metal 2 (blue) to metal 7. The wide straps are the power grid on M5 and M6. `make flow` runs the bench and redraws it.
