#include "phorvel_regs.h"

#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace phorvel;

// ERRORS

struct StatusError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Timeout : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct TransportError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum Exit { PASS = 0, EXIT_STATUS = 1, EXIT_TIMEOUT = 2, EXIT_TRANSPORT = 3, EXIT_USAGE = 4 };

std::string hex(unsigned value, int digits)
{
    char text[16];
    std::snprintf(text, sizeof text, "0x%0*x", digits, value);
    return text;
}

// TRANSPORT

class Transport {
public:
    virtual ~Transport() = default;
    virtual void write(unsigned index, uint16_t data) = 0;
    virtual uint16_t read(unsigned index) = 0;
};

// Each access is one line on the output ("W 0x1 0x000f", "R 0x2"), and each read takes its data from one
// line of the input, so a testbench or a bus adapter can carry the accesses to the register block.
class LineTransport : public Transport {
public:
    LineTransport(std::istream& in, std::ostream& out) : in_(in), out_(out) {}

    void write(unsigned index, uint16_t data) override
    {
        out_ << "W " << hex(index, 1) << ' ' << hex(data, 4) << std::endl;
    }

    uint16_t read(unsigned index) override
    {
        out_ << "R " << hex(index, 1) << std::endl;
        std::string line;
        if (!std::getline(in_, line))
            throw TransportError("no read data for register " + hex(index, 1));
        const char* text = line.c_str();
        char* end = nullptr;
        errno = 0;
        unsigned long value = std::strtoul(text, &end, 0);
        while (*end == ' ' || *end == '\r')
            ++end;
        if (end == text || *end != '\0' || errno != 0 || value > 0xffff || line[0] == '-')
            throw TransportError("read data '" + line + "' for register " + hex(index, 1) + " is not a 16-bit value");
        return static_cast<uint16_t>(value);
    }

private:
    std::istream& in_;
    std::ostream& out_;
};

// BRING-UP

struct Limits {
    // At two bus cycles a poll, 1,250 polls span the 2,500 reference cycles (10 us) allowed for a cold start,
    // so no wait gives up before the loop's own limit has passed.
    unsigned calibrate_polls = 1250;
    unsigned lock_polls = 1250;
    unsigned drop_polls = 8;
};

constexpr uint16_t STATUS_ERRORS = STATUS_LOST_LOCK | STATUS_N_REFUSED | STATUS_N_UNREACHABLE;

class Bringup {
public:
    Bringup(Transport& bus, std::ostream& report, const Limits& limits)
        : bus_(bus), report_(report), limits_(limits) {}

    void reset()
    {
        bus_.write(CTRL, 0);
        bus_.write(STATUS, STATUS_LOST_LOCK);
        bus_.write(GAIN, GAIN_RESET);
        bus_.write(NDIV, NDIV_RESET);

        uint16_t ctrl = bus_.read(CTRL);
        uint16_t ndiv = bus_.read(NDIV);
        uint16_t gain = bus_.read(GAIN);
        uint16_t status = bus_.read(STATUS);
        report_ << "reset status=" << hex(status, 4) << " ctrl=" << hex(ctrl, 4) << " ndiv=" << ndiv
                << " gain=" << hex(gain, 4) << std::endl;
        if (ctrl != 0 || ndiv != NDIV_RESET || gain != GAIN_RESET)
            throw StatusError("registers after reset: CTRL " + hex(ctrl, 4) + ", NDIV " + std::to_string(ndiv) +
                              ", GAIN " + hex(gain, 4));
        if (status & (STATUS_ERRORS | STATUS_LOCKED | STATUS_BUSY))
            throw StatusError("STATUS " + hex(status, 4) + " after reset");
        table_kept_ = status & STATUS_CAL_DONE;
        n_ = NDIV_RESET;
    }

    void calibrate()
    {
        // A table kept from an earlier run is loaded at enable and the calibrate bit is ignored until the
        // loop runs, so such a table takes a second write to be swept again. After a reset enable sweeps.
        bus_.write(CTRL, CTRL_ENABLE | CTRL_CALIBRATE);
        polls_ = 0;
        if (table_kept_) {
            wait("no load of the kept table", limits_.drop_polls, [](uint16_t s) { return s & STATUS_BUSY; });
            wait("the kept table not loaded", limits_.calibrate_polls, [](uint16_t s) { return !(s & STATUS_BUSY); });
            bus_.write(CTRL, CTRL_ENABLE | CTRL_CALIBRATE);
        }

        // A poll right after the write can still show the old cal_done, so busy or a cleared cal_done must
        // be seen first.
        wait("calibration did not start", limits_.drop_polls,
             [](uint16_t s) { return (s & STATUS_BUSY) || !(s & STATUS_CAL_DONE); });
        uint16_t status = wait("calibration not done", limits_.calibrate_polls,
                               [](uint16_t s) { return (s & STATUS_CAL_DONE) && !(s & STATUS_BUSY); });
        report_ << "calibrated polls=" << polls_ << " status=" << hex(status, 4) << std::endl;
    }

    void check_reach(const std::vector<unsigned>& sequence)
    {
        uint16_t flags = bus_.read(UNREACHABLE);
        report_ << "unreachable flags=" << hex(flags, 3) << std::endl;
        for (unsigned n : sequence)
            if (flags & unreachable_bit(n))
                throw StatusError("N = " + std::to_string(n) + " flagged unreachable (UNREACHABLE " + hex(flags, 3) + ")");
    }

    void start()
    {
        wait("no lock at N = " + std::to_string(n_), limits_.lock_polls, [](uint16_t s) { return s & STATUS_LOCKED; });
        std::string state = confirm(n_);
        report_ << "start n=" << n_ << " polls=" << polls_ << state << std::endl;
    }

    void step(unsigned n)
    {
        unsigned from = n_;
        bus_.write(NDIV, static_cast<uint16_t>(n));
        polls_ = 0;
        wait("lock held after NDIV " + std::to_string(n), limits_.drop_polls, [](uint16_t s) { return !(s & STATUS_LOCKED); });
        wait("no lock at N = " + std::to_string(n), limits_.lock_polls, [](uint16_t s) { return s & STATUS_LOCKED; });
        n_ = n;
        std::string state = confirm(n);
        report_ << "step from=" << from << " n=" << n << " polls=" << polls_ << state << std::endl;
    }

private:
    uint16_t poll()
    {
        uint16_t status = bus_.read(STATUS);
        ++polls_;
        if (status & STATUS_ERRORS)
            throw StatusError("STATUS " + hex(status, 4) + " at N = " + std::to_string(n_));
        return status;
    }

    uint16_t wait(const std::string& what, unsigned limit, const std::function<bool(uint16_t)>& done)
    {
        for (unsigned count = 0; count < limit; ++count) {
            uint16_t status = poll();
            if (done(status))
                return status;
        }
        throw Timeout(what + " within " + std::to_string(limit) + " polls");
    }

    std::string confirm(unsigned n)
    {
        uint16_t ndiv = bus_.read(NDIV);
        uint16_t band = bus_.read(BAND);
        uint16_t code = bus_.read(CODE);
        uint16_t status = bus_.read(STATUS);
        if (field_get(NDIV_MASK, ndiv) != n)
            throw StatusError("NDIV reads " + std::to_string(ndiv) + " after a lock at N = " + std::to_string(n));
        if (status != (STATUS_LOCKED | STATUS_CAL_DONE))
            throw StatusError("STATUS " + hex(status, 4) + " after a lock at N = " + std::to_string(n));
        return " band=" + std::to_string(field_get(BAND_MASK, band)) + " code=" +
               std::to_string(field_get(CODE_MASK, code)) + " status=" + hex(status, 4);
    }

    Transport& bus_;
    std::ostream& report_;
    Limits limits_;
    unsigned n_ = NDIV_RESET;
    unsigned polls_ = 0;
    bool table_kept_ = false;
};

// N from 16 down to 8 and back up to 16
std::vector<unsigned> step_sequence()
{
    std::vector<unsigned> sequence;
    for (unsigned n = NDIV_MAX - 1; n >= NDIV_MIN; --n)
        sequence.push_back(n);
    for (unsigned n = NDIV_MIN + 1; n <= NDIV_MAX; ++n)
        sequence.push_back(n);
    return sequence;
}

bool parse_count(const char* text, unsigned& value)
{
    char* end = nullptr;
    errno = 0;
    unsigned long number = std::strtoul(text, &end, 10);
    if (end == text || *end != '\0' || errno != 0 || number == 0 || number > 1000000 || text[0] == '-')
        return false;
    value = static_cast<unsigned>(number);
    return true;
}

void usage(std::ostream& out)
{
    out << "usage: phorvel_bringup [--calibrate-polls N] [--lock-polls N] [--drop-polls N]\n"
           "Bus accesses go to stdout, one a line (W INDEX DATA, R INDEX), and read data comes from stdin.\n";
}

}  // namespace

int main(int argc, char** argv)
{
    Limits limits;
    for (int index = 1; index < argc; ++index) {
        std::string option = argv[index];
        unsigned* target = nullptr;
        if (option == "--calibrate-polls")
            target = &limits.calibrate_polls;
        else if (option == "--lock-polls")
            target = &limits.lock_polls;
        else if (option == "--drop-polls")
            target = &limits.drop_polls;
        else if (option == "--help" || option == "-h") {
            usage(std::cout);
            return PASS;
        }
        if (target == nullptr || index + 1 >= argc || !parse_count(argv[index + 1], *target)) {
            usage(std::cerr);
            return EXIT_USAGE;
        }
        ++index;
    }

    LineTransport bus(std::cin, std::cout);
    Bringup bringup(bus, std::cout, limits);
    std::vector<unsigned> sequence = step_sequence();
    try {
        bringup.reset();
        bringup.calibrate();
        bringup.check_reach(sequence);
        bringup.start();
        for (unsigned n : sequence)
            bringup.step(n);
    } catch (const StatusError& error) {
        std::cout << "error status: " << error.what() << std::endl;
        return EXIT_STATUS;
    } catch (const Timeout& error) {
        std::cout << "error timeout: " << error.what() << std::endl;
        return EXIT_TIMEOUT;
    } catch (const TransportError& error) {
        std::cout << "error transport: " << error.what() << std::endl;
        return EXIT_TRANSPORT;
    }
    std::cout << "pass steps=" << sequence.size() << std::endl;
    return PASS;
}
