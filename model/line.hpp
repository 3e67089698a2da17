#pragma once

#include <array>
#include <stdexcept>
#include <vector>

#include "params.hpp"

namespace dllmodel {

// Monotone cubic (Fritsch-Carlson), straight lines beyond the end points
class Pchip {
public:
    Pchip() = default;
    Pchip(std::vector<double> x, std::vector<double> y);
    double value(double at) const;
    double slope(double at) const;

private:
    std::size_t segment(double at) const;
    std::vector<double> x_, y_, m_;
};

// The model needs a band that its partial line table does not hold
class MissingBand : public std::runtime_error {
public:
    explicit MissingBand(int band);
    int band() const { return band_; }

private:
    int band_;
};

// Path delay D(vc, band) from CKIN to the sampling edge, and the pump currents
class Line {
public:
    explicit Line(const Params& params);
    double delay(double vc, int band) const;
    double gain(double vc, int band) const;  // Kdl = -dD/dvc, s/V
    double currentUp(double vc) const;
    double currentDown(double vc) const;

    // vc where D + offset equals the period, clamped to [low, high]
    double lockVc(int band, double period, double offset, double low, double high) const;
    // as above with the detector offset taken at each vc tried
    double lockVc(int band, double period, double low, double high) const;

private:
    const Pchip& band(int which) const;

    std::array<Pchip, bandCount> logDelay_;
    std::array<bool, bandCount> measured_;
    std::vector<double> pumpVc_, pumpUp_, pumpDn_;
    std::vector<double> offsetVc_, offset_;
};

}  // namespace dllmodel
