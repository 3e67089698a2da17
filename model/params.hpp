#pragma once

#include <array>
#include <string>
#include <vector>

namespace dllmodel {

constexpr int bandCount = 4;

// Loop parameters at one corner and temperature (s, V, A, F)
struct Params {
    std::string source;
    double vdd = 0;
    double temp = 0;
    double cLoop = 0;
    std::vector<double> pumpVc, pumpUp, pumpDn;
    double presetV = 0;
    double presetTime = 0;
    double pfdReset = 0;
    std::vector<double> pfdOffsetVc, pfdOffset;  // added to fb, measured at the VCMON levels
    double vcFloor = 0;
    double vcInnerFloor = 0;
    double vcInnerTop = 0;
    double vcTop = 0;
    double lockwinEarly = 0;
    double lockwinLate = 0;
    double biasStart = 0;
    double refmonTimeout = 0;
    double lineLag = 0;    // time constant of the path delay following vc, 0 for at once
    double lineSense = 0;  // from the pump to the instant an edge launched with it reads vc
    double pfdGain = 1;    // the detector's share of the sampling-edge error
    std::array<std::vector<double>, bandCount> bandVc, bandDelay;
    std::array<bool, bandCount> measured{true, true, true, true};  // bands the line table holds

    bool complete() const;
    double pfdOffsetAt(double vc) const;
};

// Linear between the points, the end value outside them
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// A partial line table names its bands in the key bands. Only a caller that allows a partial
// table gets one; every other reader fails on a missing band.
Params readParams(const std::string& path, bool allowPartial = false);
Params parseParams(const std::string& text, const std::string& source, bool allowPartial = false);

// Linear in every value except the delays, which blend in ln(delay)
Params blendParams(const Params& first, const Params& second, double weight);

}  // namespace dllmodel
