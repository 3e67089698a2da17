#pragma once

#include <optional>
#include <string>
#include <vector>

#include "bench.hpp"
#include "measure.hpp"
#include "spice.hpp"

namespace dll {

// Where a closed-loop run begins, shared by every loop implementation
struct LoopStart {
    double period = 0;
    int band = 0;
    double vcLock = 0;      // vc where the path equals one period
    double vcStart = 0;     // vc where the path is pathFraction of a period
    double pathFraction = 0;
    int releaseEdge = 12;   // the enable request rises half a period after this reference edge
    int cycles = 0;         // reference edges after the first, before the phase step
    int stepCycles = 0;     // reference edges after the phase step
    double stepShare = 0;   // reference phase step as a share of the period, negative for earlier edges
    double supply = 0;
    double switchLevel = 0;
    double supplyChange = 0;  // board supply step over supplyRise from the launch of edge cycles, V
    int supplyCycles = 0;     // reference edges after the supply step, before the step back
    int supplyBackCycles = 0; // reference edges after the step back, before the phase step
};

struct Trajectory {
    std::vector<double> references;  // CKIN falling edges
    std::vector<double> samples;     // sampling edges
    std::vector<bool> harm;          // harm after each reference edge
    std::vector<bool> early;         // early and late likewise
    std::vector<bool> late;
    std::vector<double> skews;       // fb less ref at the detector inputs for each reference edge, NaN where missing
    Waveform vc;
    std::optional<double> power;     // transistor runs only, over the last cycles before the step
    std::optional<double> supplyRipple;  // core VDD - VSS peak-to-peak over the power window
    std::optional<double> supplyTone;    // its amplitude at the logic clock, a quarter of the reference
    std::optional<double> supplyHalfTone;  // and at half the reference, DIV4's first stage
};

class LoopRun {
public:
    virtual ~LoopRun() = default;
    virtual Trajectory run(const LoopStart& start) = 0;
};

class SpiceLoop : public LoopRun {
public:
    explicit SpiceLoop(const Workspace& workspace) : workspace_(workspace) {}
    Trajectory run(const LoopStart& start) override;

private:
    const Workspace& workspace_;
};

constexpr std::size_t powerCycles = 20;  // five logic clock cycles

// CKIN ramp of the transistor loop, and whether a make target chose it in place of the bench's own
double ckinRamp();
bool ckinEdgeChosen();

// Period of the loop run's reference, 5 ns unless a make target chose another rate
double ckinPeriod();
bool ckinRateChosen();
bool setCkinRate(const std::string& mhz);  // false where the rate is already set

// Board supply step while locked, chosen by a make target, V
constexpr double supplyRise = 1e-9;
bool supplyStepChosen();
double supplyStepChange();

// CKIN as a PWL source: falling edges from delay, one a period, the edges from stepEdge on
// moved by shift; each edge is a ramp of the given length starting at its time
std::string clockSource(const std::string& name, const std::string& node, double supply, double period,
                        double delay, double edge, int edges, int stepEdge, double shift);
std::vector<double> referenceEdges(double period, double delay, double edge, int edges, int stepEdge, double shift);
double supplyPower(const Waveform& current, double from, double to, double supply);
double rangeOver(const Waveform& wave, double from, double to);
// Amplitude of the component at frequency over a window of whole cycles
double toneAmplitude(const Waveform& wave, double frequency, double from, double to);
std::vector<bool> sampleFlag(const Waveform& flag, const std::vector<double>& times, double after, double half);

// For each reference edge, the first rising crossing of ref through zero within half a period after
// it, and fb's rising crossing nearest to that one within half a period; fb less ref, NaN where
// either crossing is missing. Both waveforms are read against the core's mid-rail.
std::vector<double> detectorSkews(const Waveform& ref, const Waveform& fb, const std::vector<double>& references,
                                  double period);

void writeTrajectory(const std::vector<CyclePair>& pairs, const Waveform& vc, double period,
                     const std::string& errorPath, const std::string& vcPath);

}  // namespace dll
