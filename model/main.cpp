#include <exception>
#include <iostream>
#include <map>

#include "commands.hpp"
#include "parameters.hpp"

int main(int argc, char** argv) {
    using namespace model;
    const std::map<std::string, int (*)(const Arguments&)> commands = {
        {"train", command_train}, {"eye", command_eye},         {"jtol", command_jtol},
        {"bathtub", command_bathtub}, {"logic", command_logic},
    };
    if (argc < 2 || !commands.count(argv[1])) {
        std::cerr << "usage: hibex-model train|eye|jtol|bathtub|logic [options]" << std::endl;
        return 2;
    }
    try {
        return commands.at(argv[1])(Arguments(argv + 2, argv + argc));
    } catch (const std::exception& error) {
        std::cerr << "hibex-model " << argv[1] << ": " << error.what() << std::endl;
        return 1;
    }
}
