#pragma once

#include <string>
#include <vector>

#include "bench.hpp"

namespace dll {

// Loop model parameters measured at one corner. Written in the model's text format,
// a key and its values a line.
struct LoopParameters {
    double vdd = 0;
    double temp = 0;
    double loopCapacitance = 0;
    std::vector<double> pumpControl, pumpUp, pumpDown;
    double presetLevel = 0;
    double presetTime = 0;    // floor to within 10 mV of the preset level
    double pfdReset = 0;      // up pulse width with ref and fb aligned
    std::vector<double> pfdOffsetVc, pfdOffset;  // added to fb: minus the phase error of zero net pump charge
    double lockwinEarly = 0;
    double lockwinLate = 0;
    double biasStart = 0;     // bias_en to 90% of the settled bias current
    double refmonTimeout = 0; // last reference edge to present falling
    double lineLag = 0;       // path following vc, measured at the loop's rate only
    double lineSense = 0;
    double pfdGain = 1;       // the detector's share of the sampling-edge error, at the loop's rate only
    Shared levels;
    LineTable line;
};

// LOCKWIN's window is held by the lockwin bench's rows at every corner; the model takes the
// tt half-widths of that bench (about 50 ps each side), since its own deck costs minutes a corner
constexpr double lockwinHalfWidth = 50e-12;

std::vector<double> pumpControls(const Shared& shared);
LoopParameters measureLoopParameters(const Workspace& workspace, const Shared& shared, const LineTable& line);
void writeLoopParameters(const LoopParameters& parameters, const std::string& path, const std::string& origin);

// Zero crossing of the net pump charge against the phase error, from three or more points
double zeroChargeOffset(const std::vector<double>& offsets, const std::vector<double>& charges);

}  // namespace dll
