#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "measure.hpp"

namespace dll {

constexpr double settledResidual = 1e-12;   // fitted residual at the last cycle
constexpr double settledRms = 0.3e-12;
constexpr std::size_t figureCycles = 20;
constexpr double centredShare = 0.05;       // |e_inf| as a share of the period
constexpr std::size_t patternCycles = 4;    // clk_logic is CKIN divided by four
constexpr double runFloor = 0.5e-12;        // start error left at the end of the decay, half the settle bound

// e(n) = settledError + amplitude (1 - gain)^n fitted to the tail of a response
struct TailFit {
    double settledError = 0;
    double amplitude = 0;       // at cycle 0 of the response
    double gain = 0;            // per cycle
    double rms = 0;             // over the window, after the decay and the pattern
    double endResidual = 0;     // |amplitude| (1 - gain)^n at the last cycle
    std::size_t cycles = 0;     // length of the response
    std::size_t windowStart = 0;
    std::vector<double> pattern;  // level about settledError at each clk_logic phase

    double decay(std::size_t cycle) const;
    bool settled() const;
};

struct LockVerdict {
    bool settled = false;
    bool slipped = false;
    bool harmClear = false;
    bool windowClear = false;   // early and late clear, as the sequencer counts a cycle toward LOCK
    bool centred = false;
    bool locked = false;
};

struct SettledFigures {
    double phaseError = 0;      // mean of the last cycles
    double jitter = 0;          // peak-to-peak of the last cycles less the fitted decay
};

struct RunLength {
    std::size_t cycles = 0;
    std::size_t needed = 0;     // before the cap
    bool capped = false;
};

// TAIL FIT
TailFit fitTail(const std::vector<double>& errors, double expectedGain);

// The same decay fitted to the whole response, for comparing two responses to one step. The
// tail alone judges settling; a drift well under a picosecond there would decide its gain.
TailFit fitResponse(const std::vector<double>& errors, double expectedGain);
double timeConstant(double gain);

// LOOP FIGURES
// Flags are read after each of the run's reference edges, and the last figureCycles of each count
struct WindowFlags {
    std::vector<bool> harm;
    std::vector<bool> early;
    std::vector<bool> late;
};

LockVerdict lockVerdict(const TailFit& fit, const EdgePairing& pairing, const WindowFlags& flags, double period);

// Least distance of the detector skews (fb less ref at LOCKWIN's inputs) from the window's edges,
// negative where a skew lies outside
double windowMargin(const std::vector<double>& skews, double earlyEdge, double lateEdge);
SettledFigures settledFigures(const std::vector<double>& errors, const TailFit& fit);

// RUN LENGTH
RunLength runLength(double expectedGain, double startError, std::size_t cap);

// LATE SIGN
// A reference phase step made early while locked shortens one period, so the sampling edge of
// that cycle trails its reference edge. The later edges launch from the stepped reference, so
// the loop's answer shows as the path it leaves behind: the late cycle must pump up, vc must
// rise, and the next cycles must come out shorter than before the step, with no slip and no
// runaway.
struct LateStep {
    double before = 0;      // mean error of the cycles before the step
    double first = 0;       // error of the stepped cycle less before
    double correction = 0;  // before less the mean error of the two cycles after it
    double vcRise = 0;      // vc two reference edges after the step less vc at the step
    bool corrects = false;
};

constexpr std::size_t lateCheckCycles = 5;

LateStep lateStep(const EdgePairing& pairing, const Waveform& vc, std::size_t stepLaunch, std::size_t cycles,
                  double period);

// SUPPLY STEP
// Sampling-edge errors from the cycle launched at the step on, against the lock window and a
// finer band. Cycle counts run from the step, and a count of zero means no edge left the band.
struct SupplyRecovery {
    double excursion = 0;       // largest error, with its sign
    int outside = 0;            // cycles outside the window
    int lastOutside = 0;        // last cycle outside the window
    int lastOutsideFine = 0;    // last cycle outside the finer band
    double finalError = 0;      // mean of the last supplyFinalCycles
};

constexpr std::size_t supplyFinalCycles = 10;

// Model against transistors through a supply step and the step back. Each run is read as its
// disturbance from its own mean over the supplyBaseCycles before the step.
struct SupplyComparison {
    double transistorDrop = 0;   // largest disturbance over the step's watch, with its sign
    double transistorBack = 0;   // over the step back's watch
    double modelDrop = 0;
    double modelBack = 0;
    double dropPeakPercent = 0;  // the model's largest disturbance as a share of the transistors'
    double backPeakPercent = 0;
    double largestGap = 0;       // largest model minus transistors over both watches, with its sign
};

constexpr std::size_t supplyBaseCycles = 10;

// model holds the model's error at each launch (NaN where it has none), and the table of both
// disturbances in ps is written to path
SupplyComparison compareSupplySteps(const EdgePairing& pairing, const std::vector<double>& model,
                                    std::size_t stepLaunch, std::size_t dropCycles, std::size_t backCycles,
                                    const std::string& path);

// An error below earlyEdge or above lateEdge lies outside LOCKWIN's window
SupplyRecovery supplyRecovery(const EdgePairing& pairing, std::size_t stepLaunch, std::size_t cycles,
                              double earlyEdge, double lateEdge, double fine);

// MODEL AGREEMENT
double modelErrorPercent(const std::vector<double>& transistor, const TailFit& transistorFit,
                         const std::vector<double>& model, const TailFit& modelFit);

}  // namespace dll
