#include <cstdio>
#include <exception>

#include "loop_gain.hpp"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: loopgain PARAMS\n");
        return 2;
    }
    try {
        const auto params = domainclock::read_params(argv[1]);
        const auto figures = domainclock::loop_figures(params);
        std::printf("bandwidth_mhz = %.6g\n", figures.bandwidth_hz * 1e-6);
        std::printf("phase_margin_deg = %.6g\n", figures.phase_margin_deg);
        std::printf("crossover_mhz = %.6g\n", figures.crossover_hz * 1e-6);
        std::printf("peaking_db = %.6g\n", figures.peaking_db);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loopgain: %s\n", error.what());
        return 1;
    }
    return 0;
}
