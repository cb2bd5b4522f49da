#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace domainclock {

namespace {

struct Key {
    const char* name;
    double Params::*field;
};

const Key keys[] = {
    {"fref_hz", &Params::fref_hz},
    {"n_div", &Params::n_div},
    {"icp_up_a", &Params::icp_up_a},
    {"icp_dn_a", &Params::icp_dn_a},
    {"icp_leak_a", &Params::icp_leak_a},
    {"r1_ohm", &Params::r1_ohm},
    {"c1_f", &Params::c1_f},
    {"c2_f", &Params::c2_f},
    {"wells_r_ohm", &Params::wells_r_ohm},
    {"wells_c_f", &Params::wells_c_f},
    {"vdd_v", &Params::vdd_v},
    {"f0_hz", &Params::f0_hz},
    {"vc0_v", &Params::vc0_v},
    {"kvco_hz_v", &Params::kvco_hz_v},
    {"kvco2_hz_v2", &Params::kvco2_hz_v2},
    {"pfd_reset_s", &Params::pfd_reset_s},
    {"div_delay_s", &Params::div_delay_s},
    {"vctrl_min_v", &Params::vctrl_min_v},
    {"vctrl_max_v", &Params::vctrl_max_v},
};

std::string trim(const std::string& s) {
    const auto first = s.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = s.find_last_not_of(" \t\r");
    return s.substr(first, last - first + 1);
}

}  // namespace

Params parse_params(const std::string& text, const std::string& source) {
    Params params{};
    std::map<std::string, int> seen;
    std::istringstream in(text);
    std::string line;
    int number = 0;

    auto fail = [&](const std::string& what) {
        throw ParamError(source + ":" + std::to_string(number) + ": " + what);
    };

    while (std::getline(in, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;

        const auto equals = line.find('=');
        if (equals == std::string::npos) fail("expected 'key = value': " + line);
        const std::string name = trim(line.substr(0, equals));
        const std::string value = trim(line.substr(equals + 1));

        const Key* key = nullptr;
        for (const auto& k : keys)
            if (name == k.name) key = &k;
        if (!key) fail("unknown key '" + name + "'");
        if (seen.count(name))
            fail("key '" + name + "' repeated (first on line " + std::to_string(seen[name]) + ")");

        char* end = nullptr;
        errno = 0;
        const double number_value = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(number_value))
            fail("value of '" + name + "' is not a number: '" + value + "'");

        params.*(key->field) = number_value;
        seen[name] = number;
    }

    for (const auto& k : keys)
        if (!seen.count(k.name)) {
            number = 0;
            throw ParamError(source + ": key '" + std::string(k.name) + "' missing");
        }

    // Physical sanity
    auto positive = [&](const char* name, double v) {
        if (!(v > 0)) throw ParamError(source + ":" + std::to_string(seen[name]) + ": '" + name + "' must be positive");
    };
    positive("fref_hz", params.fref_hz);
    positive("n_div", params.n_div);
    positive("r1_ohm", params.r1_ohm);
    positive("c1_f", params.c1_f);
    positive("c2_f", params.c2_f);
    positive("wells_r_ohm", params.wells_r_ohm);
    positive("wells_c_f", params.wells_c_f);
    positive("vdd_v", params.vdd_v);
    positive("f0_hz", params.f0_hz);
    positive("kvco_hz_v", params.kvco_hz_v);
    if (params.icp_up_a < 0 || params.icp_dn_a < 0 || params.icp_up_a + params.icp_dn_a <= 0)
        throw ParamError(source + ":" + std::to_string(seen["icp_up_a"]) + ": pump currents must be positive");
    if (params.pfd_reset_s < 0 || params.div_delay_s < 0)
        throw ParamError(source + ":" + std::to_string(seen["pfd_reset_s"]) + ": delays must not be negative");
    if (!(params.vctrl_min_v < params.vctrl_max_v))
        throw ParamError(source + ":" + std::to_string(seen["vctrl_max_v"]) + ": vctrl_max_v must exceed vctrl_min_v");
    return params;
}

Params read_params(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParamError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

}  // namespace domainclock
