#pragma once

#include <string>
#include <vector>

#include "params.hpp"
#include "simulator.hpp"

namespace dllmodel {

constexpr double onePeriodShare = 0.05;
constexpr double bandwidthStep = 5e-12;

struct LockResult {
    bool locked = false;     // LOCK high at the end of the run
    double lockTime = -1;    // first LOCK rise after reset release, s (negative if none)
    int band = 0;
    double vc = 0;
    bool calFail = false;
    bool onePeriod = false;  // sampling edge within 5% of T of its own reference edge
    double error = 0;        // that sampling edge error at the end, s
};

struct LockOptions {
    double resetTime = 100e-9;  // rst_n released here
    double limit = 20e-6;       // longest search after release
    bool settle = true;         // go on after LOCK until the error has settled
    bool nearestWindow = true;  // LOCKWIN flags by nearness, as its flip-flops see the edges
};

struct DecayFit {
    bool valid = false;
    double a = 0;            // per-cycle decay of the error
    double finalError = 0;   // e_inf, s
    double rms = 0;          // rms residual of the log fit
    int points = 0;
};

struct Bandwidth {
    LockResult lock;
    DecayFit fit;
    double mhz = 0;          // -ln(1 - a)*Fref/(2*pi), MHz
};

struct SweepPoint {
    double frequency = 0;
    LockResult lock;
    double bandwidthMhz = 0;
    bool bandwidthValid = false;
};

struct Sweep {
    std::vector<SweepPoint> points;
    int missed = 0;          // frequencies without a lock at one period
};

struct CycleError {
    long cycle;              // index of the reference edge the sampling edge is paired with
    double referenceTime;
    double error;            // sampling edge minus that reference edge, s
    double vc;               // vc at the reference edge that launched the sampling edge
};

struct OpenStep {
    double frequency = 0;
    int band = 0;
    double vcStart = 0;
    long enableEdge = 4;
    long cycles = 0;
    long phaseStepEdge = -1;  // optional reference phase step before this edge
    double phaseStep = 0;
};

// A supply step while locked, then the step back once the first has been ridden through
struct SupplyRideOptions {
    double change = -50e-3;     // V
    double rise = 1e-9;
    double settle = 200e-9;     // locked run before the first step
    double hold = 3e-6;         // each step's own run
};

struct SupplyRideStep {
    double change = 0;          // V
    double excursion = 0;       // largest sampling-edge error after the step, with its sign, s
    double outside = 0;         // from the step to the last edge outside the lock window, s
    double lockLow = 0;         // time with LOCK low after the step, s
    bool lockBack = false;      // LOCK high at the end of the step's run
};

struct SupplyRide {
    bool locked = false;        // LOCK high before the first step
    int band = 0;
    double vc = 0;
    std::vector<SupplyRideStep> steps;
    int bandChanges = 0;
    int searchRestarts = 0;     // preset applied again after lock
};

// Sampling edge of reference k against reference k + 1, the pairing by index from the first
std::vector<CycleError> cycleErrors(const std::vector<EdgeRecord>& edges);

double bandwidthMhz(double a, double frequency);
DecayFit fitDecay(const std::vector<double>& errors, double finalError, std::size_t skip);

LockResult runLock(const Params& params, double frequency, const LockOptions& options = {});
Bandwidth measureBandwidth(const Params& params, double frequency, const LockOptions& options = {});
Sweep sweep(const Params& params, double from = 100e6, double to = 200e6, double step = 1e6,
            const LockOptions& options = {});

// Lock from reset at the frequency, then step the supply with the path's sensitivity (s/V)
SupplyRide supplyRide(const Params& params, double frequency, double sensitivity,
                      const SupplyRideOptions& options = {});

// Loop without the logic, for the comparison with the transistor run
std::vector<CycleError> stepResponse(const Params& params, const OpenStep& setup);

// Loop without the logic, locked at vc of the band, then a phase step of 5 ps
Bandwidth openBandwidth(const Params& params, double frequency, int band);

}  // namespace dllmodel
