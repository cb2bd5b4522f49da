#include "exp_poly.hpp"

#include <cmath>

namespace domainclock {

namespace {

// Integral of t^n exp(-a t) from 0 to T
double moment(int n, double a, double T) {
    const double x = a * T;
    if (std::fabs(x) < 1e-3) {
        // Series, because the closed form cancels for small a T
        double sum = 0, factor = 1, power = 1;
        for (int k = 0; k <= n; ++k) power *= T;
        for (int k = 0; k < 8; ++k) {
            sum += factor * power / (n + k + 1);
            factor *= -a / (k + 1);
            power *= T;
        }
        return sum;
    }
    double value = -std::expm1(-x) / a;
    if (n == 0) return value;
    const double decay = std::exp(-x);
    double power = 1;
    for (int k = 1; k <= n; ++k) {
        power *= T;
        value = (k * value - power * decay) / a;
    }
    return value;
}

}  // namespace

ExpPoly::ExpPoly(double constant) { add(constant, 0, 0); }

void ExpPoly::add(double coefficient, int power, double rate) {
    if (coefficient == 0) return;
    for (auto& term : terms_)
        if (term.power == power && term.rate == rate) {
            term.coefficient += coefficient;
            return;
        }
    terms_.push_back({coefficient, power, rate});
}

double ExpPoly::operator()(double t) const {
    double sum = 0;
    for (const auto& term : terms_) {
        double value = term.coefficient;
        for (int k = 0; k < term.power; ++k) value *= t;
        if (term.rate != 0) value *= std::exp(-term.rate * t);
        sum += value;
    }
    return sum;
}

double ExpPoly::integral(double t) const {
    double sum = 0;
    for (const auto& term : terms_) sum += term.coefficient * moment(term.power, term.rate, t);
    return sum;
}

ExpPoly ExpPoly::operator+(const ExpPoly& other) const {
    ExpPoly result;
    result.terms_.reserve(terms_.size() + other.terms_.size());
    result.terms_ = terms_;
    for (const auto& term : other.terms_) result.add(term.coefficient, term.power, term.rate);
    return result;
}

ExpPoly ExpPoly::operator*(const ExpPoly& other) const {
    ExpPoly result;
    result.terms_.reserve(terms_.size() * other.terms_.size());
    for (const auto& a : terms_)
        for (const auto& b : other.terms_) result.add(a.coefficient * b.coefficient, a.power + b.power, a.rate + b.rate);
    return result;
}

ExpPoly ExpPoly::operator*(double factor) const {
    ExpPoly result;
    for (const auto& term : terms_) result.add(term.coefficient * factor, term.power, term.rate);
    return result;
}

}  // namespace domainclock
