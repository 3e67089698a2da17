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
    double vcLock = 0;     // vc where the path equals one period
    double vcStart = 0;    // vc where the path is pathFraction of a period
    double pathFraction = 0;
    int cycles = 0;        // reference periods after the first reference edge
    double supply = 0;
    double switchLevel = 0;
};

struct CycleError {
    int cycle;             // index of the reference edge
    double referenceTime;
    double error;          // sampling edge minus reference edge
};

struct Trajectory {
    std::vector<CycleError> errors;
    std::vector<double> references;
    Waveform vc;
    std::optional<double> power;  // transistor runs only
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

struct LoopFigures {
    double spe = 0;
    double peakToPeak = 0;
    bool settled = false;
    bool locked = false;
};

constexpr std::size_t settleCycles = 20;
constexpr double settleLimit = 3e-12;
constexpr double lockShare = 0.05;

LoopStart chooseStart(const LineTable& table, double period, double pathFraction);
std::vector<CycleError> cycleErrors(const std::vector<double>& references,
                                    const std::vector<double>& samples, double period);
LoopFigures loopFigures(const std::vector<CycleError>& errors, double period);
double supplyPower(const Waveform& current, const std::vector<double>& references, double supply);

void writeTrajectory(const Trajectory& trajectory, double period, const std::string& errorPath,
                     const std::string& vcPath);

}  // namespace dll
