#pragma once

#include <string>
#include <vector>

namespace model {

using Arguments = std::vector<std::string>;

int command_train(const Arguments& words);
int command_eye(const Arguments& words);
int command_jtol(const Arguments& words);
int command_bathtub(const Arguments& words);
int command_logic(const Arguments& words);

void print_figure(const std::string& name, double value);
void inform(const std::string& text);

}  // namespace model
