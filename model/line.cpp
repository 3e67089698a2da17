#include "line.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace dllmodel {

namespace {

double linear(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
    double w = (at - x[i]) / (x[i + 1] - x[i]);
    return y[i] + w * (y[i + 1] - y[i]);
}

// End slope by the three-point formula, limited to keep the shape
double endSlope(double h0, double h1, double d0, double d1) {
    double m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (m * d0 <= 0)
        return 0;
    if (d0 * d1 <= 0 && std::fabs(m) > 3 * std::fabs(d0))
        return 3 * d0;
    return m;
}

}  // namespace

// PCHIP

Pchip::Pchip(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    std::size_t n = x_.size();
    if (n < 2 || y_.size() != n)
        throw std::runtime_error("interpolation needs at least two points of x and y");
    std::vector<double> h(n - 1), d(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i) {
        h[i] = x_[i + 1] - x_[i];
        if (!(h[i] > 0))
            throw std::runtime_error("interpolation points are not in rising order");
        d[i] = (y_[i + 1] - y_[i]) / h[i];
    }

    m_.assign(n, 0);
    if (n == 2) {
        m_[0] = m_[1] = d[0];
        return;
    }
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (d[i - 1] * d[i] <= 0)
            continue;
        double w1 = 2 * h[i] + h[i - 1];
        double w2 = h[i] + 2 * h[i - 1];
        m_[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i]);
    }
    m_[0] = endSlope(h[0], h[1], d[0], d[1]);
    m_[n - 1] = endSlope(h[n - 2], h[n - 3], d[n - 2], d[n - 3]);
}

std::size_t Pchip::segment(double at) const {
    std::size_t i = std::upper_bound(x_.begin(), x_.end(), at) - x_.begin();
    return std::min(std::max<std::size_t>(i, 1), x_.size() - 1) - 1;
}

double Pchip::value(double at) const {
    if (at <= x_.front())
        return y_.front() + m_.front() * (at - x_.front());
    if (at >= x_.back())
        return y_.back() + m_.back() * (at - x_.back());
    std::size_t i = segment(at);
    double h = x_[i + 1] - x_[i];
    double t = (at - x_[i]) / h;
    double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * h * m_[i] + (-2 * t3 + 3 * t2) * y_[i + 1] +
           (t3 - t2) * h * m_[i + 1];
}

double Pchip::slope(double at) const {
    if (at <= x_.front())
        return m_.front();
    if (at >= x_.back())
        return m_.back();
    std::size_t i = segment(at);
    double h = x_[i + 1] - x_[i];
    double t = (at - x_[i]) / h;
    double t2 = t * t;
    return (6 * t2 - 6 * t) / h * y_[i] + (3 * t2 - 4 * t + 1) * m_[i] + (6 * t - 6 * t2) / h * y_[i + 1] +
           (3 * t2 - 2 * t) * m_[i + 1];
}

// LINE AND PUMP

MissingBand::MissingBand(int band)
    : std::runtime_error("the line table does not hold band " + std::to_string(band)), band_(band) {}

Line::Line(const Params& params)
    : measured_(params.measured), pumpVc_(params.pumpVc), pumpUp_(params.pumpUp), pumpDn_(params.pumpDn),
      offsetVc_(params.pfdOffsetVc), offset_(params.pfdOffset) {
    for (int band = 0; band < bandCount; ++band) {
        if (!measured_[band])
            continue;
        std::vector<double> logs;
        for (double delay : params.bandDelay[band])
            logs.push_back(std::log(delay));
        logDelay_[band] = Pchip(params.bandVc[band], logs);
    }
}

const Pchip& Line::band(int which) const {
    if (which < 0 || which >= bandCount)
        throw std::runtime_error("band " + std::to_string(which) + " does not exist");
    if (!measured_[which])
        throw MissingBand(which);
    return logDelay_[which];
}

double Line::delay(double vc, int which) const { return std::exp(band(which).value(vc)); }

double Line::gain(double vc, int which) const { return -delay(vc, which) * band(which).slope(vc); }

double Line::currentUp(double vc) const { return linear(pumpVc_, pumpUp_, vc); }

double Line::currentDown(double vc) const { return linear(pumpVc_, pumpDn_, vc); }

double Line::lockVc(int band, double period, double offset, double low, double high) const {
    double target = period - offset;
    if (delay(low, band) <= target)
        return low;
    if (delay(high, band) >= target)
        return high;
    for (int i = 0; i < 100 && high - low > 1e-9; ++i) {
        double middle = 0.5 * (low + high);
        (delay(middle, band) > target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// The offset moves by tens of ps across the window and the delay by nanoseconds, so the sum
// still falls with vc and the bisection holds
double Line::lockVc(int band, double period, double low, double high) const {
    auto excess = [&](double vc) { return delay(vc, band) + interpolate(offsetVc_, offset_, vc) - period; };
    if (excess(low) <= 0)
        return low;
    if (excess(high) >= 0)
        return high;
    for (int i = 0; i < 100 && high - low > 1e-9; ++i) {
        double middle = 0.5 * (low + high);
        (excess(middle) > 0 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace dllmodel
