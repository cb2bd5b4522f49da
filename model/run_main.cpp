#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

#include "cli.hpp"
#include "scenario.hpp"

using namespace domainclock;

int main(int argc, char** argv) {
    try {
        std::string params_path, bands_path;
        ScenarioOptions options;
        bool ramp_end_given = false;
        for (int i = 1; i < argc; ++i) {
            const std::string arg = argv[i];
            if (arg.rfind("--", 0) != 0) {
                if (!params_path.empty()) throw std::invalid_argument("one parameter file only");
                params_path = arg;
                continue;
            }
            if (i + 1 >= argc) throw std::invalid_argument(arg + " needs a value");
            const std::string value = argv[++i];
            if (arg == "--bands")
                bands_path = value;
            else if (arg == "--scenario")
                options.name = value;
            else if (arg == "--temp-c")
                options.temp_c = parse_number(arg, value);
            else if (arg == "--to-c") {
                options.ramp_to_c = parse_number(arg, value);
                ramp_end_given = true;
            } else if (arg == "--ramp-us")
                options.ramp_us = parse_number(arg, value);
            else if (arg == "--quiet-us")
                options.quiet_us = parse_number(arg, value);
            else if (arg == "--offset-pct")
                options.offset_pct = parse_number(arg, value);
            else if (arg == "--fault-delay-us")
                options.fault_delay_us = parse_number(arg, value);
            else if (arg == "--aperture-ps")
                options.aperture_ps = parse_number(arg, value);
            else if (arg == "--seed")
                options.seed = static_cast<unsigned>(parse_number(arg, value));
            else if (arg == "--vwin-hi-v")
                options.vwin_hi_v = parse_number(arg, value);
            else if (arg == "--vwin-lo-v")
                options.vwin_lo_v = parse_number(arg, value);
            else if (arg == "--vwin-far-hi-v")
                options.vwin_far_hi_v = parse_number(arg, value);
            else if (arg == "--vwin-far-lo-v")
                options.vwin_far_lo_v = parse_number(arg, value);
            else if (arg == "--lock-limit-us")
                options.lock_limit_us = parse_number(arg, value);
            else
                throw std::invalid_argument("unknown option " + arg);
        }
        if (params_path.empty() || bands_path.empty() || options.name.empty())
            throw std::invalid_argument("usage: run PARAMS --bands FILE --scenario lock|selftest|quiet|ramp [options]");
        if (options.name == "ramp" && !ramp_end_given) throw std::invalid_argument("a ramp needs --to-c");

        const auto params = read_params(params_path);
        const auto bands = BandTable::read(bands_path);
        const auto r = run_scenario(params, bands, options);

        std::printf("locked = %d\n", r.locked ? 1 : 0);
        std::printf("cal_fail = %d\n", r.cal_fail ? 1 : 0);
        std::printf("band = %d\n", r.band);
        if (!r.locked) {
            std::fprintf(stderr, "run: no lock that held within %g us\n", options.lock_limit_us);
            return 1;
        }
        std::printf("lock_time_us = %.4f\n", r.lock_time_us);
        std::printf("settled_error_ps = %.4f\n", r.settled_error_ps);

        if (options.name == "selftest") {
            std::printf("selftest_detected = %d\n", r.selftest_detected ? 1 : 0);
            if (r.selftest_detected) {
                std::printf("selftest_detect_us = %.4f\n", r.selftest_detect_us);
                std::printf("selftest_by_window = %d\n", r.selftest_by_window ? 1 : 0);
            }
            std::printf("selftest_window_detected = %d\n", r.selftest_window_detected ? 1 : 0);
            if (r.selftest_window_detected) std::printf("selftest_window_us = %.4f\n", r.selftest_window_us);
            std::printf("lock_dropped = %d\n", r.lock_dropped ? 1 : 0);
            if (r.lock_dropped) std::printf("lock_drop_us = %.4f\n", r.lock_drop_us);
        } else if (options.name == "quiet") {
            std::printf("selftest_false_flags = %d\n", r.selftest_false_flags);
            std::printf("track_losses = %d\n", r.track_losses);
        } else if (options.name == "ramp") {
            std::printf("track_losses = %d\n", r.track_losses);
            std::printf("walks = %d\n", r.walks);
            std::printf("track_limit = %d\n", r.track_limit ? 1 : 0);
            std::printf("worst_phase_hit_ps = %.4f\n", r.worst_phase_hit_ps);
            std::printf("worst_period_change_ps = %.4f\n", r.worst_period_change_ps);
            std::printf("worst_period_change_pct = %.5f\n", r.worst_period_change_pct);
            std::printf("end_temp_c = %.2f\n", r.end_temp_c);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "run: %s\n", error.what());
        return 1;
    }
    return 0;
}
