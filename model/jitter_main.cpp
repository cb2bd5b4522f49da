#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "cli.hpp"
#include "jitter.hpp"

using namespace domainclock;

int main(int argc, char** argv) {
    try {
        std::string params_path;
        std::vector<Contributor> contributors;
        double f_low = 10e3, f_high = 50e6, division = 2;
        for (int i = 1; i < argc; ++i) {
            const std::string arg = argv[i];
            if (arg == "--source") {
                if (i + 3 >= argc) throw std::invalid_argument("--source needs NAME INJECTION FILE");
                const std::string name = argv[i + 1];
                if (name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
                    throw std::invalid_argument("source name '" + name + "' must be lower case, digits and _");
                contributors.push_back({name, parse_injection(argv[i + 2]), read_profile(argv[i + 3])});
                i += 3;
            } else if (arg == "--from" || arg == "--to" || arg == "--division") {
                if (i + 1 >= argc) throw std::invalid_argument(arg + " needs a value");
                const double value = parse_number(arg, argv[++i]);
                (arg == "--from" ? f_low : arg == "--to" ? f_high : division) = value;
            } else if (arg.rfind("--", 0) == 0) {
                throw std::invalid_argument("unknown option " + arg);
            } else {
                if (!params_path.empty()) throw std::invalid_argument("one parameter file only");
                params_path = arg;
            }
        }
        if (params_path.empty() || contributors.empty())
            throw std::invalid_argument("usage: jitter PARAMS --source NAME INJECTION FILE ... [--from F] [--to F]");

        const auto params = read_params(params_path);
        const auto result = integrate_jitter(params, contributors, f_low, f_high, division);
        for (const auto& [name, rms] : result.rms_s) std::printf("jitter_%s_ps = %.6g\n", name.c_str(), rms * 1e12);
        std::printf("jitter_ps = %.6g\n", result.total_rms_s * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jitter: %s\n", error.what());
        return 1;
    }
    return 0;
}
