// Commands of dolmen_model
#pragma once
#include <string>
#include <vector>

namespace model {

using Args = std::vector<std::string>;

int run_ac(const Args& args);
int run_cold(const Args& args);
int run_step(const Args& args);
int run_rj(const Args& args);
int run_drift(const Args& args);
int run_sj(const Args& args);

// a number from the command line; throws naming the argument
double number_arg(const std::string& text, const std::string& what);

}  // namespace model
