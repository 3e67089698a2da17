#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <memory>
#include <numeric>

namespace dllmodel {

namespace {

const double pi = std::acos(-1.0);

long cyclesFor(double a, double timeConstants, long least, long most) {
    if (!(a > 0))
        return most;
    return std::clamp(static_cast<long>(std::ceil(timeConstants / a)), least, most);
}

double meanTail(const std::vector<CycleError>& errors, std::size_t count) {
    count = std::min(count, errors.size());
    double sum = 0;
    for (std::size_t i = errors.size() - count; i < errors.size(); ++i)
        sum += errors[i].error;
    return count ? sum / count : 0;
}

void finishLock(const Simulator& sim, const LockOptions& options, LockResult& result) {
    for (const Transition& transition : sim.lockTransitions())
        if (transition.level && transition.time >= options.resetTime) {
            result.lockTime = transition.time - options.resetTime;
            break;
        }
    result.locked = sim.lock();
    result.band = sim.band();
    result.vc = sim.vc();
    result.calFail = sim.calFail();

    // Last eight cycles must all be within the share of the period
    std::vector<CycleError> errors = cycleErrors(sim.edges());
    if (errors.size() < 8)
        return;
    result.onePeriod = true;
    for (std::size_t i = errors.size() - 8; i < errors.size(); ++i)
        if (std::fabs(errors[i].error) > onePeriodShare * sim.period())
            result.onePeriod = false;
    result.error = errors.back().error;
}

std::unique_ptr<Simulator> lockRun(const Params& params, double frequency, const LockOptions& options,
                                   LockResult& result) {
    double period = 1 / frequency;
    auto sim = std::make_unique<Simulator>(params, period, period);
    sim->setNearestWindow(options.nearestWindow);
    sim->runUntil(options.resetTime);
    sim->setReset(false);

    double end = options.resetTime + options.limit;
    while (sim->time() < end && !sim->lock() && !sim->calFail())
        sim->runUntil(std::min(end, sim->time() + 16 * period));
    if (sim->lock() && options.settle)
        sim->runEdges(cyclesFor(sim->loopGain(), 15, 200, 60000));

    finishLock(*sim, options, result);
    return sim;
}

Bandwidth fitAfterStep(Simulator& sim, double frequency) {
    Bandwidth bandwidth;
    double before = meanTail(cycleErrors(sim.edges()), 16);
    long stepEdge = sim.edges().back().index + 1;
    sim.phaseStep(-bandwidthStep);
    sim.runEdges(cyclesFor(sim.loopGain(), 10, 100, 80000));

    std::vector<double> after;
    for (const CycleError& error : cycleErrors(sim.edges()))
        if (error.cycle >= stepEdge)
            after.push_back(error.error);
    bandwidth.fit = fitDecay(after, before, 3);
    if (bandwidth.fit.valid)
        bandwidth.mhz = bandwidthMhz(bandwidth.fit.a, frequency);
    return bandwidth;
}

}  // namespace

std::vector<CycleError> cycleErrors(const std::vector<EdgeRecord>& edges) {
    std::vector<CycleError> errors;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i)
        if (edges[i + 1].index == edges[i].index + 1)
            errors.push_back({edges[i + 1].index, edges[i + 1].time, edges[i].sample - edges[i + 1].time, edges[i].vc});
    return errors;
}

double bandwidthMhz(double a, double frequency) { return -std::log(1 - a) * frequency / (2 * pi) / 1e6; }

// Least squares of ln|e - e_inf| against the cycle, from the first fitted cycle down to 1% of its residue
DecayFit fitDecay(const std::vector<double>& errors, double finalError, std::size_t skip) {
    DecayFit fit;
    fit.finalError = finalError;
    if (errors.size() < skip + 5)
        return fit;
    double first = errors[skip] - finalError;
    std::vector<double> n, logs;
    for (std::size_t i = skip; i < errors.size(); ++i) {
        double residue = errors[i] - finalError;
        if (residue * first <= 0 || std::fabs(residue) < 0.01 * std::fabs(first))
            break;
        n.push_back(static_cast<double>(i));
        logs.push_back(std::log(std::fabs(residue)));
    }
    fit.points = static_cast<int>(n.size());
    if (n.size() < 5)
        return fit;

    double count = static_cast<double>(n.size());
    double meanN = std::accumulate(n.begin(), n.end(), 0.0) / count;
    double meanLog = std::accumulate(logs.begin(), logs.end(), 0.0) / count;
    double sxy = 0, sxx = 0;
    for (std::size_t i = 0; i < n.size(); ++i) {
        sxy += (n[i] - meanN) * (logs[i] - meanLog);
        sxx += (n[i] - meanN) * (n[i] - meanN);
    }
    double slope = sxy / sxx;
    double squares = 0;
    for (std::size_t i = 0; i < n.size(); ++i) {
        double residual = logs[i] - (meanLog + slope * (n[i] - meanN));
        squares += residual * residual;
    }
    fit.rms = std::sqrt(squares / count);
    fit.a = 1 - std::exp(slope);
    fit.valid = fit.a > 0 && fit.a < 2;
    return fit;
}

LockResult runLock(const Params& params, double frequency, const LockOptions& options) {
    LockResult result;
    lockRun(params, frequency, options, result);
    return result;
}

Bandwidth measureBandwidth(const Params& params, double frequency, const LockOptions& options) {
    LockResult lock;
    std::unique_ptr<Simulator> sim = lockRun(params, frequency, options, lock);
    if (!lock.locked || !lock.onePeriod) {
        Bandwidth none;
        none.lock = lock;
        return none;
    }
    Bandwidth bandwidth = fitAfterStep(*sim, frequency);
    bandwidth.lock = lock;
    return bandwidth;
}

Sweep sweep(const Params& params, double from, double to, double step, const LockOptions& options) {
    Sweep result;
    long count = std::lround((to - from) / step) + 1;
    for (long i = 0; i < count; ++i) {
        SweepPoint point;
        point.frequency = from + i * step;
        Bandwidth bandwidth = measureBandwidth(params, point.frequency, options);
        point.lock = bandwidth.lock;
        point.bandwidthValid = bandwidth.fit.valid;
        point.bandwidthMhz = bandwidth.mhz;
        if (!(point.lock.locked && point.lock.onePeriod))
            ++result.missed;
        result.points.push_back(point);
    }
    return result;
}

SupplyRide supplyRide(const Params& params, double frequency, double sensitivity, const SupplyRideOptions& options) {
    SupplyRide ride;
    LockResult lock;
    std::unique_ptr<Simulator> sim = lockRun(params, frequency, LockOptions{}, lock);
    ride.locked = lock.locked && lock.onePeriod;
    ride.band = lock.band;
    ride.vc = lock.vc;
    if (!ride.locked)
        return ride;
    sim->setSupplySensitivity(sensitivity);

    const double period = 1 / frequency;
    const double first = sim->time() + options.settle;
    for (double change : {options.change, -options.change}) {
        SupplyRideStep step;
        step.change = change;
        double start = sim->time() + options.settle;
        sim->addSupplyStep({start, options.rise, change});
        sim->runUntil(start + options.hold);

        // Sampling edges launched from the step on
        double lastOutside = start;
        for (const CycleError& error : cycleErrors(sim->edges())) {
            if (error.referenceTime - period < start)
                continue;
            if (std::fabs(error.error) > std::fabs(step.excursion))
                step.excursion = error.error;
            if (error.error < -params.lockwinEarly || error.error > params.lockwinLate)
                lastOutside = error.referenceTime;
        }
        step.outside = lastOutside - start;

        // LOCK low time
        double lowSince = -1;
        for (const Transition& transition : sim->lockTransitions()) {
            if (transition.time < start)
                continue;
            if (!transition.level) {
                lowSince = transition.time;
            } else if (lowSince >= 0) {
                step.lockLow += transition.time - lowSince;
                lowSince = -1;
            }
        }
        if (lowSince >= 0)
            step.lockLow += sim->time() - lowSince;
        step.lockBack = sim->lock();
        ride.steps.push_back(step);
    }

    for (const BandChange& change : sim->bandChanges())
        if (change.time >= first)
            ++ride.bandChanges;
    for (const Transition& transition : sim->presetTransitions())
        if (transition.level && transition.time >= first)
            ++ride.searchRestarts;
    return ride;
}

std::vector<CycleError> stepResponse(const Params& params, const OpenStep& setup) {
    double period = 1 / setup.frequency;
    Simulator sim(params, period, period, OpenSetup{setup.band, setup.vcStart, setup.enableEdge});
    if (setup.phaseStepEdge >= 0) {
        sim.runEdges(setup.phaseStepEdge);
        sim.phaseStep(setup.phaseStep);
    }
    sim.runEdges(setup.cycles + 1 - static_cast<long>(sim.edges().size()));
    return cycleErrors(sim.edges());
}

Bandwidth openBandwidth(const Params& params, double frequency, int band) {
    double period = 1 / frequency;
    Line line(params);

    // Start 1% short so the first edge the PFD sees is fb
    double vcStart = line.lockVc(band, 0.99 * period, 0.0, params.vdd);
    double vcLock = line.lockVc(band, period, 0.0, params.vdd);
    double current = 0.5 * (line.currentUp(vcLock) + line.currentDown(vcLock));
    double a = current * line.gain(vcLock, band) / params.cLoop;

    Simulator sim(params, period, period, OpenSetup{band, vcStart, 4});
    sim.runEdges(6 + cyclesFor(a, 15, 200, 60000));
    Bandwidth bandwidth = fitAfterStep(sim, frequency);
    LockResult& lock = bandwidth.lock;
    lock.locked = true;
    lock.band = band;
    lock.vc = sim.vc();
    std::vector<CycleError> errors = cycleErrors(sim.edges());
    lock.error = errors.back().error;
    lock.onePeriod = std::fabs(lock.error) <= onePeriodShare * period;
    return bandwidth;
}

}  // namespace dllmodel
