#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "cli.hpp"
#include "spur.hpp"

using namespace domainclock;

int main(int argc, char** argv) {
    try {
        double kvco = NAN, tone = 100e6, division = 2;
        std::string ripple_path;
        for (int i = 1; i < argc; i += 2) {
            const std::string arg = argv[i];
            if (i + 1 >= argc) throw std::invalid_argument(arg + " needs a value");
            const std::string value = argv[i + 1];
            if (arg == "--kvco-hz-v")
                kvco = parse_number(arg, value);
            else if (arg == "--ripple")
                ripple_path = value;
            else if (arg == "--tone-hz")
                tone = parse_number(arg, value);
            else if (arg == "--division")
                division = parse_number(arg, value);
            else
                throw std::invalid_argument("unknown option " + arg);
        }
        if (std::isnan(kvco) || ripple_path.empty())
            throw std::invalid_argument("usage: spur --kvco-hz-v K --ripple FILE [--tone-hz F] [--division D]");

        std::vector<double> time, vctrl;
        read_columns(ripple_path, time, vctrl);
        const double amplitude = tone_amplitude(time, vctrl, tone);
        std::printf("ripple_mv = %.6g\n", amplitude * 1e3);
        std::printf("ref_spur_dbc = %.4f\n", reference_spur_dbc(kvco, amplitude, tone, division));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "spur: %s\n", error.what());
        return 1;
    }
    return 0;
}
