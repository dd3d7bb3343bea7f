#pragma once

#include <cstddef>
#include <vector>

namespace measure {

using Bits = std::vector<bool>;

constexpr size_t prbs7_length = 127;

const Bits& prbs7();

struct Alignment {
    size_t phase = 0;   // index in prbs7() of the first bit
    size_t errors = 0;
};

Alignment align_prbs7(const Bits& bits);
bool prbs7_bit(size_t phase, size_t index);

}  // namespace measure
