// Command-line helpers shared by the commands
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace domainclock {

inline double parse_number(const std::string& what, const std::string& text) {
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::invalid_argument(what + " needs a number, got '" + text + "'");
    return value;
}

// Two numeric columns; throws naming the line
inline void read_columns(const std::string& path, std::vector<double>& first, std::vector<double>& second) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        double a, b;
        std::string extra;
        if (!(fields >> a >> b) || (fields >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected two numbers");
        first.push_back(a);
        second.push_back(b);
    }
}

}  // namespace domainclock
