// Sums of c t^n exp(-a t), closed under product and integration
#pragma once

#include <vector>

namespace domainclock {

struct Term {
    double coefficient;
    int power;
    double rate;
};

class ExpPoly {
public:
    ExpPoly() = default;
    explicit ExpPoly(double constant);

    void add(double coefficient, int power, double rate);

    double operator()(double t) const;
    double integral(double t) const;  // from 0 to t

    ExpPoly operator+(const ExpPoly& other) const;
    ExpPoly operator*(const ExpPoly& other) const;
    ExpPoly operator*(double factor) const;

    const std::vector<Term>& terms() const { return terms_; }

private:
    std::vector<Term> terms_;
};

}  // namespace domainclock
