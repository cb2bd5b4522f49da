#include "oscillator.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace domainclock {

TuningCurve fit_curve(const std::vector<TablePoint>& points) {
    if (points.empty()) throw std::runtime_error("tuning curve without points");
    double vc = 0;
    for (const auto& point : points) vc += point.vctrl;
    vc /= points.size();

    if (points.size() == 1) return {vc, points[0].frequency, points[0].gain, 0};

    // Normal equations of rows (1, u, u^2) = f and (0, s, 2 s u) = s g
    const double scale = 0.5;
    double a[3][3] = {}, b[3] = {};
    auto row = [&](const double r[3], double value) {
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j) a[i][j] += r[i] * r[j];
            b[i] += r[i] * value;
        }
    };
    for (const auto& point : points) {
        const double u = point.vctrl - vc;
        const double f_row[3] = {1, u, u * u};
        const double g_row[3] = {0, scale, 2 * scale * u};
        row(f_row, point.frequency);
        row(g_row, scale * point.gain);
    }

    // Gaussian elimination with partial pivoting
    for (int col = 0; col < 3; ++col) {
        int pivot = col;
        for (int r = col + 1; r < 3; ++r)
            if (std::fabs(a[r][col]) > std::fabs(a[pivot][col])) pivot = r;
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        if (std::fabs(a[col][col]) < 1e-300) throw std::runtime_error("tuning curve fit is singular");
        for (int r = col + 1; r < 3; ++r) {
            const double factor = a[r][col] / a[col][col];
            for (int j = col; j < 3; ++j) a[r][j] -= factor * a[col][j];
            b[r] -= factor * b[col];
        }
    }
    double x[3];
    for (int i = 2; i >= 0; --i) {
        x[i] = b[i];
        for (int j = i + 1; j < 3; ++j) x[i] -= a[i][j] * x[j];
        x[i] /= a[i][i];
    }
    return {vc, x[0], x[1], x[2]};
}

BandTable BandTable::single(const Params& p) {
    BandTable table;
    table.temperatures_ = {27};
    table.curves_ = {{TuningCurve{p.vc0_v, p.f0_hz, p.kvco_hz_v, p.kvco2_hz_v2}}};
    return table;
}

BandTable BandTable::parse(const std::string& text, const std::string& source) {
    std::map<int, std::map<double, std::vector<TablePoint>>> rows;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;

        std::istringstream fields(line);
        double band, temp, vctrl, frequency, gain;
        std::string extra;
        if (!(fields >> band >> temp >> vctrl >> frequency >> gain) || (fields >> extra))
            throw std::runtime_error(source + ":" + std::to_string(number) +
                                     ": expected 'band temp_c vctrl_v freq_hz gain_hz_v'");
        if (band < 0 || band > 63 || band != std::floor(band))
            throw std::runtime_error(source + ":" + std::to_string(number) + ": band must be 0 to 63");
        if (!(frequency > 0) || !std::isfinite(gain))
            throw std::runtime_error(source + ":" + std::to_string(number) + ": frequency must be positive");
        rows[static_cast<int>(band)][temp].push_back({vctrl, frequency, gain});
    }
    if (rows.empty()) throw std::runtime_error(source + ": no bands");

    BandTable table;
    for (const auto& [temp, points] : rows.begin()->second) table.temperatures_.push_back(temp);
    if (table.temperatures_.size() > 2)
        throw std::runtime_error(source + ": at most two temperatures");

    const int count = rows.rbegin()->first + 1;
    for (int band = 0; band < count; ++band) {
        if (!rows.count(band)) throw std::runtime_error(source + ": band " + std::to_string(band) + " missing");
        std::vector<TuningCurve> curves;
        for (double temp : table.temperatures_) {
            if (!rows[band].count(temp))
                throw std::runtime_error(source + ": band " + std::to_string(band) + " lacks temperature " +
                                         std::to_string(temp));
            curves.push_back(fit_curve(rows[band][temp]));
        }
        if (rows[band].size() != table.temperatures_.size())
            throw std::runtime_error(source + ": band " + std::to_string(band) + " has other temperatures");
        table.curves_.push_back(curves);
    }
    return table;
}

BandTable BandTable::read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

TuningCurve BandTable::curve(int band, double temp_c) const {
    band = std::clamp(band, 0, bands() - 1);
    const auto& curves = curves_[band];
    if (curves.size() == 1) return curves[0];

    const double w = std::clamp((temp_c - temperatures_[0]) / (temperatures_[1] - temperatures_[0]), 0.0, 1.0);
    const auto& cold = curves[0];
    const auto& hot = curves[1];
    // Both ends are expressed around the cold curve's vc before mixing
    auto shifted = [&](const TuningCurve& c) {
        const double du = cold.vc - c.vc;
        return TuningCurve{cold.vc, c.frequency(cold.vc), c.k1 + 2 * c.k2 * du, c.k2};
    };
    const auto h = shifted(hot);
    return {cold.vc, cold.f0 + w * (h.f0 - cold.f0), cold.k1 + w * (h.k1 - cold.k1), cold.k2 + w * (h.k2 - cold.k2)};
}

}  // namespace domainclock
