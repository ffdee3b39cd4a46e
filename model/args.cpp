// Command-line numbers
#include <cmath>
#include <cstdlib>
#include <stdexcept>

#include "commands.hpp"

namespace model {

double number_arg(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double x = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(x))
        throw std::runtime_error(what + ": not a number: '" + text + "'");
    return x;
}

}  // namespace model
