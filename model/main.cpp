// dolmen_model: the loop model's command line
#include <iostream>
#include <stdexcept>

#include "commands.hpp"

int main(int argc, char** argv) {
    const char* usage =
        "usage: dolmen_model cold PARAMS FREF_HZ\n"
        "       dolmen_model ac PARAMS FREF_HZ\n"
        "       dolmen_model step PARAMS --fref F --band B --vc V --vf V [--kick-ps K] [--foff-hz D]"
        " --cycles N --out FILE\n"
        "       dolmen_model rj PARAMS NOISE FREF_HZ [TABLE [F1_HZ F2_HZ]]\n"
        "       dolmen_model drift PARAMS_FROM PARAMS_TO FREF_HZ --ramp-us T [--out FILE]\n"
        "       dolmen_model sj PARAMS REJECTION FREF_HZ\n";
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    model::Args args(argv + 2, argv + argc);
    try {
        if (command == "ac") return model::run_ac(args);
        if (command == "cold") return model::run_cold(args);
        if (command == "step") return model::run_step(args);
        if (command == "rj") return model::run_rj(args);
        if (command == "drift") return model::run_drift(args);
        if (command == "sj") return model::run_sj(args);
        std::cerr << "dolmen_model: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "dolmen_model " << command << ": " << e.what() << "\n";
        return 1;
    }
}
