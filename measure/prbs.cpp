#include "prbs.hpp"

#include "wave.hpp"

namespace measure {

// x^7 + x^6 + 1 as a Fibonacci register, b[n] = b[n-6] ^ b[n-7], started from all ones
const Bits& prbs7() {
    static const Bits sequence = [] {
        Bits bits;
        unsigned state = 0x7f;
        for (size_t n = 0; n < prbs7_length; ++n) {
            const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
            state = ((state << 1) | bit) & 0x7fu;
            bits.push_back(bit != 0);
        }
        return bits;
    }();
    return sequence;
}

bool prbs7_bit(size_t phase, size_t index) { return prbs7()[(phase + index) % prbs7_length]; }

Alignment align_prbs7(const Bits& bits) {
    if (bits.empty()) throw Failure("no bits to align with PRBS7");
    Alignment best;
    best.errors = bits.size() + 1;
    for (size_t phase = 0; phase < prbs7_length; ++phase) {
        size_t errors = 0;
        for (size_t k = 0; k < bits.size() && errors < best.errors; ++k)
            errors += bits[k] != prbs7_bit(phase, k);
        if (errors < best.errors) best = {phase, errors};
    }
    return best;
}

}  // namespace measure
