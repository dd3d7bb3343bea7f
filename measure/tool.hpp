#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

// Prints name = number lines on out and returns 0, or a message on err and non-zero
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
