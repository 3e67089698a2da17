#pragma once

#include <string>
#include <vector>

#include "measure.hpp"
#include "spice.hpp"

namespace dll {

// Levels measured at the corner before the line and loop runs
struct Shared {
    double switchVth = 0;
    double switchLevel = 0;  // Vcm + Vth, the sampling-edge threshold
    double floor = 0;        // VCMON low threshold on vc
    double top = 0;          // VCMON high threshold on vc
    double innerFloor = 0;   // VCMON inner levels
    double innerTop = 0;
    double presetLevel = 0;  // ladder tap that the preset drives vc to
};

struct LineRow {
    int band;
    double vc;
    double delay;
};

struct LineTable {
    std::vector<LineRow> rows;

    std::vector<double> controls(int band) const;
    std::vector<double> delays(int band) const;
    BandSpan span(int band) const;
    std::vector<int> bands() const;  // bands with rows, rising
};

struct LineFigures {
    double shortest = 0;
    double longest = 0;
    double overlap = 0;
    std::vector<BandSpan> spans;
};

constexpr int bandCount = 4;
constexpr double commonMode = 0.5;  // switch channel level Vcm, the CDS amplifier's summing node

// The line decodes the band code as Gray (00, 01, 11, 10), so a step to an adjacent band
// moves one switched group
constexpr bool grayBandCode = true;
int bandCode(int band);

// Delay change after a band step that counts as settled
constexpr double bandStepTolerance = 10e-12;

struct BandStep {
    double lowSettled = 0;   // delay in the first band before the step up
    double highSettled = 0;  // delay in the next band before the step down
    double upFirst = 0;      // first delay after the step up
    double downFirst = 0;    // first delay after the step down
    int upEdges = 0;         // edges after the step up that were off the settled delay
    int downEdges = 0;
    double returnError = 0;  // settled delay after the step back less the one before the step up
};


// Deck pieces: bench logic sources through kit buffers (enable_in left to the caller),
// and the core with its switch loads and ck_fb on the ck_data node. The loop's pieces put the
// core and the logic's buffers on core_vdd and core_vss behind benches/lib/supply.spice.
std::string bandSources(double supply, int band, const std::string& rails = "0 0 vbench vbench");
std::string logicSources(double supply, int band);
std::string pathInstance();
std::string coreInstance();

// Sampling-edge threshold: Vcm + Vth of the switch at its operating point
double switchLevel(double threshold, double supply);

Shared measureShared(const Workspace& workspace);
std::vector<double> rangeControls(const Shared& shared);
std::vector<double> denseControls(const Shared& shared, int points);
LineTable measureLine(const Workspace& workspace, const std::vector<double>& controls, double switchThreshold,
                      const std::string& stem, const std::vector<int>& bands = {0, 1, 2, 3});
BandStep measureBandStep(const Workspace& workspace, const Shared& shared, int fromBand, int edgesPerStep);
BandStep bandStepFigures(const std::vector<double>& delays, int edgesPerStep);
LineFigures lineFigures(const LineTable& table);
void writeLineTable(const LineTable& table, const std::string& path);

// Delay of the second of two CKIN falling edges, the first near nominal, to its sampling edge
double stepDelay(const Waveform& ckin, const Waveform& ckData, double halfSupply, double switchLevel,
                 double nominal, double period, double window);

// VCMON thresholds on the rising ramp between from and to
double rampThreshold(const Waveform& control, const Waveform& output, double halfSupply, Edge edge,
                     double from, double to, const std::string& what);

}  // namespace dll
