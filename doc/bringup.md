# Bring-up

The bring-up program takes the PLL from reset to lock and then steps N through every value it supports, using the register block alone. It is C++17 in `bringup/phorvel_bringup.cpp`, built by `make bringup` with g++ into `build/phorvel_bringup`. Register indices and fields are in `bringup/phorvel_regs.h`, which follows `rtl/phorvel_regs.sv` and the register table in `doc/logic.md`. `phorvel/bringup.py` holds the same map in Python, and `tests/test_bringup.py` checks the header and the RTL's parameters, read multiplexer and reset values against it.

## Transport

Every register access goes through a small `Transport` class with one write and one read call. The program's own transport writes one line a bus access on stdout and reads the data of each read from one line of stdin.

| line | meaning |
|---|---|
| `W 0x1 0x000f` | write 0x000f to register index 1 (NDIV) |
| `R 0x2` | read register index 2 (STATUS); the next line of stdin holds the data, in hex with 0x or in decimal |

Report lines go to stdout between the bus lines, so whatever carries the accesses must tell the two apart. `phorvel.bringup.parse_line` reads both, and refuses any other line.

| report line | fields |
|---|---|
| `reset` | status, ctrl, ndiv, gain as read back after the reset writes |
| `calibrated` | polls of STATUS from the calibrate write, status |
| `unreachable` | flags, the UNREACHABLE register |
| `start` | n, polls from the calibrate write to lock, band, code, status |
| `step` | from, n, polls from the NDIV write to lock, band, code, status |
| `pass` | steps |
| `error` | `status:`, `timeout:` or `transport:` and a sentence |

The exit code is 0 for a pass, 1 for a status error, 2 for a time-out, 3 for a transport error (a closed stdin or read data that is not a 16-bit number) and 4 for a bad option.

## Sequence

| step | accesses | waits for | limit |
|---|---|---|---|
| reset | CTRL 0, STATUS 0x0002 (clears lost_lock), GAIN 0x00a0, NDIV 16, then CTRL, NDIV, GAIN and STATUS read back | | |
| calibrate | CTRL 0x0003 (enable, calibrate) | busy set or cal_done clear, then cal_done set with busy clear | 8 polls, then 1,250 |
| reach | UNREACHABLE read | | |
| start | | locked | 1,250 polls |
| each change of N | NDIV | locked clear, then locked set | 8 polls, then 1,250 |

The reset writes must read back as written, and STATUS after them must have locked, busy, lost_lock, n_refused and n_unreachable clear. Every STATUS poll with lost_lock, n_refused or n_unreachable set ends the run with a status error. So does an N of the sequence whose UNREACHABLE bit is set. After every lock the program reads NDIV, BAND and CODE, then STATUS, which must read exactly 0x0005 (locked and cal_done). N goes from 16 down to 8 and back up to 16 in steps of one, which makes 16 steps.

A poll right after a write can still show the state before it, so each wait after a write first needs the old state to go. For a change of N that is locked falling, and for a calibration it is busy rising or cal_done falling.

At two bus cycles an access, the APB port's fastest, 1,250 polls span 2,500 reference cycles, which is the 10 µs allowed for a cold start. No wait can therefore give up before the loop's own limit has passed. The limits can be set with `--calibrate-polls`, `--lock-polls` and `--drop-polls`.

A CTRL write does not clear the band table, so STATUS can show cal_done at the reset step when the program runs again without a reset of the logic. The enable then loads the kept table, and the calibrate bit is ignored until the sequencer has loaded an entry (see `rtl/phorvel_seq.sv`). In that case the program waits for busy to rise and fall, and then writes CTRL 0x0003 again, which starts a new sweep.

## Start-up and change of N

These figures come from the model with the logic in cocotb, with every block measured on the schematic at tt with nominal devices. They were printed by the logic bench's bringup case in `signoff sim -j 1 signoff/phorvel.toml logic --corner tt` on d658d97, whose program and case are those of this design. In that bench every bus access takes three reference cycles (12 ns), because the bus signals move once a cycle after ref's falling edge. A time is counted from the write that starts a wait to the first STATUS read that shows its end, so it is resolved to one poll (3 cycles).

Start-up, from a reset of the logic:

1. Write NDIV and GAIN if values other than their reset values (16 and 0x00a0) are wanted.
2. Write CTRL with enable and calibrate (0x0003). The sequencer settles the bias for 64 cycles and sweeps the bands.
3. Poll STATUS until cal_done is set and busy is clear. This came 945 cycles (3.78 µs, 315 polls) after the CTRL write.
4. Read UNREACHABLE. An N whose bit is set is refused by NDIV. Here it read 0x000.
5. Poll STATUS until locked is set. This came 1,035 cycles (4.14 µs, 344 polls) after the CTRL write, at band 7 and code 323 for N = 16.

Change of N, from lock:

1. Write NDIV.
2. Poll STATUS until locked falls, then until it is set again.
3. STATUS must then read 0x0005.

Each of the 16 steps locked 261 cycles (1.04 µs, 87 polls) after its NDIV write, down and up alike. locked is set only at the end of the first passing 64-cycle lock window in tracking, so it comes after the acquisition, the gear shift and one window. The phase error is under 20 ps long before that, within 0.29 µs at tt for every step of one in N (relock_steps in the same run). The band and code at lock were the same going down and coming back up:

| N | 16 | 15 | 14 | 13 | 12 | 11 | 10 | 9 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| band | 7 | 7 | 6 | 5 | 4 | 4 | 3 | 2 | 1 |
| code | 323 | 227 | 253 | 286 | 326 | 200 | 236 | 282 | 343 |

The case then ran the program a second time from the locked loop, with the table kept. Calibration ended 879 cycles and lock came 906 cycles after the second CTRL write, and every step again locked 261 cycles after its NDIV write. The new sweep took band 8 at code 207 for N = 16, where the first took band 7 at code 323. Both bands reach 4.0 GHz, and which one the sweep takes depends on the phase of its count window (window_phase in `doc/logic.md`).

The program has not been run on anything but the logic bench and the fake register block in `tests/test_bringup.py`. It has not been run around the transistor loop.
