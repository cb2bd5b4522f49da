#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace domainclock {

TuningCurve TuningCurve::quadratic(double vc, double f0, double k1, double k2) {
    TuningCurve curve;
    curve.pieces_.push_back({-INFINITY, INFINITY, vc, {f0, k1, k2, 0}});
    curve.expand_at(vc);
    return curve;
}

TuningCurve TuningCurve::hermite(const std::vector<TablePoint>& points) {
    if (points.empty()) throw std::invalid_argument("tuning curve without points");
    TuningCurve curve;
    const auto& first = points.front();
    const auto& last = points.back();
    curve.pieces_.push_back({-INFINITY, first.vctrl, first.vctrl, {first.frequency, first.gain, 0, 0}});
    for (size_t i = 1; i < points.size(); ++i) {
        const auto& a = points[i - 1];
        const auto& b = points[i];
        const double h = b.vctrl - a.vctrl;
        if (!(h > 0)) throw std::invalid_argument("tuning points must rise in vctrl");
        const double slope = (b.frequency - a.frequency) / h;
        curve.pieces_.push_back({a.vctrl, b.vctrl, a.vctrl,
                                 {a.frequency, a.gain, (3 * slope - 2 * a.gain - b.gain) / h,
                                  (a.gain + b.gain - 2 * slope) / (h * h)}});
    }
    curve.pieces_.push_back({last.vctrl, INFINITY, last.vctrl, {last.frequency, last.gain, 0, 0}});
    curve.expand_at(points[points.size() / 2].vctrl);
    return curve;
}

void TuningCurve::expand_at(double v) {
    const auto& piece = pieces_[piece_at(v)];
    const double u = v - piece.origin;
    vc = v;
    f0 = piece.frequency(v);
    k1 = piece.gain(v);
    k2 = piece.c[2] + 3 * piece.c[3] * u;
}

double TuningCurve::vctrl_at(double frequency) const {
    // The frequency rises with vctrl over the table, so bisect between widening limits
    double low = vc - 1, high = vc + 1;
    for (int i = 0; i < 8 && this->frequency(low) > frequency; ++i) low -= 1;
    for (int i = 0; i < 8 && this->frequency(high) < frequency; ++i) high += 1;
    if (this->frequency(low) > frequency || this->frequency(high) < frequency)
        throw std::invalid_argument("tuning curve does not reach the frequency");
    for (int i = 0; i < 100; ++i) {
        const double middle = 0.5 * (low + high);
        (this->frequency(middle) < frequency ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

int TuningCurve::piece_at(double v) const {
    int index = 0;
    while (index + 1 < pieces() && v >= pieces_[index].hi) ++index;
    return index;
}

BandTable BandTable::single(const Params& p) {
    BandTable table;
    table.temperatures_ = {27};
    table.points_.resize(1);
    table.single_ = TuningCurve::quadratic(p.vc0_v, p.f0_hz, p.kvco_hz_v, p.kvco2_hz_v2);
    table.is_single_ = true;
    return table;
}

BandTable BandTable::parse(const std::string& text, const std::string& source) {
    std::map<int, std::map<double, std::map<double, TablePoint>>> rows;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    auto fail = [&](const std::string& what) {
        throw std::runtime_error(source + ":" + std::to_string(number) + ": " + what);
    };
    while (std::getline(in, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;

        std::istringstream fields(line);
        double band, temp, vctrl, frequency, gain;
        std::string extra;
        if (!(fields >> band >> temp >> vctrl >> frequency >> gain) || (fields >> extra))
            fail("expected 'band temp_c vctrl_v freq_hz gain_hz_v'");
        if (band < 0 || band > 63 || band != std::floor(band)) fail("band must be 0 to 63");
        if (!(frequency > 0) || !std::isfinite(frequency) || !std::isfinite(gain) || !std::isfinite(vctrl) ||
            !std::isfinite(temp))
            fail("frequency must be positive and every field finite");
        auto& points = rows[static_cast<int>(band)][temp];
        if (points.count(vctrl)) fail("point repeated");
        points[vctrl] = {vctrl, frequency, gain};
    }
    if (rows.empty()) throw std::runtime_error(source + ": no bands");

    BandTable table;
    for (const auto& [temp, points] : rows.begin()->second) table.temperatures_.push_back(temp);
    if (table.temperatures_.size() > 2) throw std::runtime_error(source + ": at most two temperatures");

    const int count = rows.rbegin()->first + 1;
    for (int band = 0; band < count; ++band) {
        const std::string name = source + ": band " + std::to_string(band);
        if (!rows.count(band)) throw std::runtime_error(name + " missing");
        if (rows[band].size() != table.temperatures_.size()) throw std::runtime_error(name + " has other temperatures");
        std::vector<std::vector<TablePoint>> at_temperature;
        for (double temp : table.temperatures_) {
            if (!rows[band].count(temp))
                throw std::runtime_error(name + " lacks temperature " + std::to_string(temp));
            std::vector<TablePoint> points;
            for (const auto& [vctrl, point] : rows[band][temp]) points.push_back(point);
            if (!at_temperature.empty()) {
                const auto& other = at_temperature.front();
                bool same = other.size() == points.size();
                for (size_t i = 0; same && i < points.size(); ++i) same = other[i].vctrl == points[i].vctrl;
                if (!same) throw std::runtime_error(name + " has other vctrl points at another temperature");
            }
            at_temperature.push_back(points);
        }
        table.points_.push_back(at_temperature);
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
    if (is_single_) return single_;
    band = std::clamp(band, 0, bands() - 1);
    const auto& at_temperature = points_[band];
    if (at_temperature.size() == 1) return TuningCurve::hermite(at_temperature[0]);

    const double w = std::clamp((temp_c - temperatures_[0]) / (temperatures_[1] - temperatures_[0]), 0.0, 1.0);
    std::vector<TablePoint> mixed = at_temperature[0];
    for (size_t i = 0; i < mixed.size(); ++i) {
        const auto& hot = at_temperature[1][i];
        mixed[i].frequency += w * (hot.frequency - mixed[i].frequency);
        mixed[i].gain += w * (hot.gain - mixed[i].gain);
    }
    return TuningCurve::hermite(mixed);
}

}  // namespace domainclock
