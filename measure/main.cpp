#include <iostream>

#include "tool.hpp"

int main(int argc, char** argv) {
    return measure::run(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
