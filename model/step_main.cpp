#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

#include "step.hpp"

namespace {

double number(const std::string& flag, const char* text) {
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0') throw std::invalid_argument(flag + " needs a number, got '" + text + "'");
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string params_path, trace_path;
        double step_ps = NAN;
        int cycles = 0;
        for (int i = 1; i < argc; ++i) {
            const std::string arg = argv[i];
            if (arg.rfind("--", 0) != 0) {
                if (!params_path.empty()) throw std::invalid_argument("one parameter file only");
                params_path = arg;
                continue;
            }
            if (i + 1 >= argc) throw std::invalid_argument(arg + " needs a value");
            const char* value = argv[++i];
            if (arg == "--phase-step-ps")
                step_ps = number(arg, value);
            else if (arg == "--cycles")
                cycles = static_cast<int>(number(arg, value));
            else if (arg == "--trace")
                trace_path = value;
            else
                throw std::invalid_argument("unknown option " + arg);
        }
        if (params_path.empty() || std::isnan(step_ps) || cycles < 1 || trace_path.empty())
            throw std::invalid_argument("usage: step PARAMS --phase-step-ps P --cycles C --trace OUT");

        const auto params = domainclock::read_params(params_path);
        const auto rows = domainclock::phase_step(params, step_ps * 1e-12, cycles);

        FILE* trace = std::fopen(trace_path.c_str(), "w");
        if (!trace) throw std::runtime_error(trace_path + ": cannot be written");
        std::fprintf(trace, "# time_us phase_error_ps vctrl_v\n");
        for (const auto& row : rows)
            std::fprintf(trace, "%.6f %.4f %.6f\n", row.time_s * 1e6, row.phase_error_s * 1e12, row.vctrl_v);
        if (std::fclose(trace) != 0) throw std::runtime_error(trace_path + ": write failed");

        std::printf("settled_error_ps = %.4f\n", rows.back().phase_error_s * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "step: %s\n", error.what());
        return 1;
    }
    return 0;
}
