#pragma once

#include <string>
#include <vector>

#include "bench.hpp"

namespace dll {

// LOCKWIN's window as fb less ref at its inputs: early is set below the early edge, late above the
// late edge
struct LockWindow {
    double early = 0;
    double late = 0;
    double aligned = 0;  // skew at LOCKWIN's inputs with CKIN and CK_FB falling together
};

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
    LockWindow window;
    double biasStart = 0;     // bias_en to 90% of the settled bias current
    double refmonTimeout = 0; // last reference edge to present falling
    double lineLag = 0;       // path following vc, measured at the loop's rate only
    double lineSense = 0;
    double pfdGain = 1;       // the detector's share of the sampling-edge error, at the loop's rate only
    Shared levels;
    LineTable line;
};

std::vector<double> pumpControls(const Shared& shared);
LoopParameters measureLoopParameters(const Workspace& workspace, const Shared& shared, const LineTable& line);
void writeLoopParameters(const LoopParameters& parameters, const std::string& path, const std::string& origin);

// Zero crossing of the net pump charge against the phase error, from three or more points
double zeroChargeOffset(const std::vector<double>& offsets, const std::vector<double>& charges);

}  // namespace dll
