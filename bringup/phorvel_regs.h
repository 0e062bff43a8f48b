#ifndef PHORVEL_REGS_H
#define PHORVEL_REGS_H

#include <cstdint>

namespace phorvel {

// REGISTER INDICES

// paddr is a register index, not a byte address.
constexpr unsigned CTRL = 0x0;
constexpr unsigned NDIV = 0x1;
constexpr unsigned STATUS = 0x2;
constexpr unsigned GAIN = 0x3;
constexpr unsigned UNREACHABLE = 0x4;
constexpr unsigned BAND = 0x5;
constexpr unsigned CODE = 0x6;

// CTRL
constexpr uint16_t CTRL_ENABLE = 0x0001;
constexpr uint16_t CTRL_CALIBRATE = 0x0002;             // clears itself after one cycle
constexpr uint16_t CTRL_HOLD = 0x0004;
constexpr uint16_t CTRL_OVERRIDE = 0x0008;

// NDIV
constexpr uint16_t NDIV_MASK = 0x001f;
constexpr unsigned NDIV_MIN = 8;
constexpr unsigned NDIV_MAX = 16;
constexpr unsigned NDIV_RESET = 16;

// STATUS
constexpr uint16_t STATUS_LOCKED = 0x0001;
constexpr uint16_t STATUS_LOST_LOCK = 0x0002;           // sticky, cleared by writing 1
constexpr uint16_t STATUS_CAL_DONE = 0x0004;
constexpr uint16_t STATUS_BUSY = 0x0008;
constexpr uint16_t STATUS_N_REFUSED = 0x0010;
constexpr uint16_t STATUS_N_UNREACHABLE = 0x0020;

// GAIN
constexpr uint16_t GAIN_ACQUIRE_SHIFT = 0x000f;
constexpr uint16_t GAIN_TRACK_SHIFT = 0x00f0;
constexpr uint16_t GAIN_RESET = 0x00a0;

// UNREACHABLE, BAND, CODE
constexpr uint16_t UNREACHABLE_MASK = 0x01ff;           // bit k for N = 8 + k
constexpr uint16_t BAND_MASK = 0x000f;
constexpr uint16_t CODE_MASK = 0x01ff;

// FIELD ACCESS

constexpr unsigned field_get(uint16_t mask, uint16_t word)
{
    unsigned value = word & mask;
    while (mask && !(mask & 1u)) {
        mask >>= 1;
        value >>= 1;
    }
    return value;
}

constexpr uint16_t field_put(uint16_t mask, unsigned value)
{
    unsigned shift = 0;
    while (shift < 16 && !((mask >> shift) & 1u))
        ++shift;
    return static_cast<uint16_t>((value << shift) & mask);
}

constexpr uint16_t unreachable_bit(unsigned n)
{
    return static_cast<uint16_t>(1u << (n - NDIV_MIN));
}

static_assert(field_get(GAIN_TRACK_SHIFT, GAIN_RESET) == 10, "tracking shift resets to 10");
static_assert(field_put(GAIN_TRACK_SHIFT, 10) == GAIN_RESET, "GAIN field placement");
static_assert(unreachable_bit(NDIV_MAX) == 0x0100, "UNREACHABLE bit of N = 16");
static_assert(NDIV_RESET >= NDIV_MIN && NDIV_RESET <= NDIV_MAX && NDIV_MAX <= NDIV_MASK, "NDIV range");

}  // namespace phorvel

#endif
