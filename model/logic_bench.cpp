#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "loop_model.hpp"
#include "params.hpp"
#include "simulator.hpp"

using namespace dllmodel;

namespace {

constexpr double releaseTime = 100e-9;
constexpr double lockLimit = 10e-6;
constexpr long graceEdges = 100;  // loss of lock takes M cycles plus the synchroniser
constexpr int lossCycles = 4;     // M
constexpr int syncCycles = 2;

struct ParamSet {
    std::string name;
    Params params;
};

using Problems = std::vector<std::string>;

std::string format(double value, int digits = 4) {
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

std::string setName(const std::string& path) {
    std::string name = path.substr(path.find_last_of('/') + 1);
    name = name.substr(0, name.find('.'));
    if (name.rfind("params_", 0) == 0)
        name = name.substr(7);
    return name;
}

// RUN HELPERS

std::unique_ptr<Simulator> fromReset(const Params& params, double frequency, bool nearest = false) {
    double period = 1 / frequency;
    auto sim = std::make_unique<Simulator>(params, period, period);
    sim->setNearestWindow(nearest);
    sim->runUntil(releaseTime);
    sim->setReset(false);
    return sim;
}

bool runToLock(Simulator& sim, double until) {
    while (!sim.lock() && !sim.calFail() && sim.time() < until)
        sim.runUntil(std::min(until, sim.time() + 16 * sim.period()));
    return sim.lock();
}

bool runToCalFail(Simulator& sim, double until) {
    while (!sim.calFail() && sim.time() < until)
        sim.runUntil(std::min(until, sim.time() + 16 * sim.period()));
    return sim.calFail();
}

double firstRise(const std::vector<Transition>& transitions, double after) {
    for (const Transition& transition : transitions)
        if (transition.level && transition.time >= after)
            return transition.time;
    return -1;
}

bool fellBetween(const std::vector<Transition>& transitions, double from, double to) {
    for (const Transition& transition : transitions)
        if (!transition.level && transition.time >= from && transition.time <= to)
            return true;
    return false;
}

// Last cycles all within 5% of the period of their own reference edge
bool onePeriod(const Simulator& sim, std::size_t count = 8) {
    std::vector<CycleError> errors = cycleErrors(sim.edges());
    if (errors.size() < count)
        return false;
    for (std::size_t i = errors.size() - count; i < errors.size(); ++i)
        if (std::fabs(errors[i].error) > onePeriodShare * sim.period())
            return false;
    return true;
}

// Every cycle with LOCK high, past the grace after a disturbance, is at one period
void lockOnlyAtOnePeriod(const Simulator& sim, long fromEdge, Problems& problems) {
    const std::vector<EdgeRecord>& edges = sim.edges();
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        if (edges[i].index < fromEdge || !edges[i + 1].lock)
            continue;
        double error = edges[i].sample - edges[i + 1].time;
        if (std::fabs(error) > onePeriodShare * edges[i + 1].period) {
            problems.push_back("LOCK high with the sampling edge " + format(error * 1e9) + " ns off at " +
                               format(edges[i + 1].time * 1e6) + " us");
            return;
        }
    }
}

void lockedWithin(Simulator& sim, double from, Problems& problems) {
    if (!runToLock(sim, from + lockLimit)) {
        problems.push_back(sim.calFail() ? "cal_fail instead of LOCK" : "no LOCK within 10 us");
        return;
    }
    sim.runEdges(400);
    if (!sim.lock())
        problems.push_back("LOCK fell again after lock");
    if (!onePeriod(sim))
        problems.push_back("lock is not at one period");
    if (sim.calFail())
        problems.push_back("cal_fail with LOCK");
}

// Loop controls at every clk_logic edge, which tell tracking in the band from a search
struct Watch {
    int band = 0;
    bool preset = false;
    bool bandMoved = false;
    bool pfdLow = false;

    void clock(Simulator& sim) {
        sim.runClocks(1);
        const LogicOutputs& out = sim.outputs();
        preset = preset || out.preset;
        bandMoved = bandMoved || out.band != band;
        pfdLow = pfdLow || !out.pfdEn;
    }

    void check(const std::string& when, Problems& problems) const {
        if (preset)
            problems.push_back("preset applied " + when);
        if (bandMoved)
            problems.push_back("band left " + when);
        if (pfdLow)
            problems.push_back("pfd_en fell " + when);
    }
};

// clk_logic cycles until LOCK is at the level, or -1 past the limit
int cyclesToLock(Simulator& sim, bool level, int limit, Watch& watch) {
    for (int cycle = 1; cycle <= limit; ++cycle) {
        watch.clock(sim);
        if (sim.lock() == level)
            return cycle;
    }
    return -1;
}

bool lockedBefore(Simulator& sim, const std::string& what, Problems& problems) {
    if (runToLock(sim, releaseTime + lockLimit)) {
        sim.runEdges(400);
        return true;
    }
    problems.push_back("no lock before " + what);
    return false;
}

// CASES

Problems lockFromReset(const Params& params, double frequency) {
    Problems problems;
    auto sim = fromReset(params, frequency);
    lockedWithin(*sim, releaseTime, problems);
    if (!sim->calFailTransitions().empty())
        problems.push_back("cal_fail was raised");
    lockOnlyAtOnePeriod(*sim, 0, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

Problems calFailCase(const Params& params, double frequency, bool nearest) {
    Problems problems;
    auto sim = fromReset(params, frequency, nearest);
    if (!runToCalFail(*sim, releaseTime + 60e-6))
        problems.push_back("no cal_fail within 60 us");
    sim->runEdges(400);
    if (!sim->calFail())
        problems.push_back("cal_fail did not stay");
    if (firstRise(sim->lockTransitions(), 0) >= 0)
        problems.push_back("LOCK was raised at " + format(firstRise(sim->lockTransitions(), 0) * 1e6) + " us");
    if (sim->pfdEnable())
        problems.push_back("pfd_en high with cal_fail");
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

Problems rateStep(const Params& params, bool nearest) {
    Problems problems;
    auto sim = fromReset(params, 100e6, nearest);
    if (!runToLock(*sim, releaseTime + lockLimit)) {
        problems.push_back("no lock at 100 MHz before the step");
        return problems;
    }
    sim->runEdges(400);
    double stepTime = sim->time();
    long stepEdge = sim->edges().back().index;
    sim->setPeriod(5e-9);

    sim->runEdges(graceEdges);
    if (sim->lock())
        problems.push_back("LOCK still high " + std::to_string(graceEdges) + " cycles after the step");
    lockedWithin(*sim, stepTime, problems);
    lockOnlyAtOnePeriod(*sim, stepEdge + graceEdges, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

// A move of the reference while locked can leave the loop tracking in its band with vc under
// the inner floor. LOCK comes back only in a band with room on both sides, and never while vc
// is outside the inner levels. With no rate given, the new rate puts the band's lock point
// midway between the floor and the inner floor.
Problems rateStepRoom(const Params& params, double to, std::string& detail) {
    Problems problems;
    auto sim = fromReset(params, 200e6);
    if (!lockedBefore(*sim, "the step", problems))
        return problems;
    const int bandBefore = sim->band();
    if (to <= 0) {
        const double vcTarget = 0.5 * (params.vcFloor + params.vcInnerFloor);
        to = 1 / (sim->line().delay(vcTarget, bandBefore) + params.pfdOffsetAt(vcTarget));
        if (to < 100e6 || to >= 200e6)
            return {"band " + std::to_string(bandBefore) + " has no lock point under its inner floor from 100 to 200 MHz"};
    }
    const double stepTime = sim->time();
    const long stepEdge = sim->edges().back().index;
    const std::size_t searchesBefore = sim->presetTransitions().size();
    sim->setPeriod(1 / to);

    sim->runEdges(graceEdges);
    if (sim->lock())
        problems.push_back("LOCK still high " + std::to_string(graceEdges) + " cycles after the step");
    lockedWithin(*sim, stepTime, problems);
    const bool searched = sim->presetTransitions().size() > searchesBefore;
    detail = "band " + std::to_string(bandBefore) + " at 200 MHz, band " + std::to_string(sim->band()) + " at " +
             format(to / 1e6) + " MHz, vc " + format(sim->vc(), 4) + " V" +
             (searched ? ", search run again" : ", no search");
    if (sim->vc() < params.vcInnerFloor || sim->vc() > params.vcInnerTop)
        problems.push_back("locked at vc " + format(sim->vc(), 4) + " V, outside the inner levels " +
                           format(params.vcInnerFloor, 4) + " to " + format(params.vcInnerTop, 4) + " V");
    for (const EdgeRecord& edge : sim->edges())
        if (edge.index > stepEdge + graceEdges && edge.lock &&
            (edge.vc < params.vcInnerFloor || edge.vc > params.vcInnerTop)) {
            problems.push_back("LOCK high with vc " + format(edge.vc, 4) + " V at " + format(edge.time * 1e6) +
                               " us, outside the inner levels");
            break;
        }
    lockOnlyAtOnePeriod(*sim, stepEdge + graceEdges, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

// A step while locked that holds early or late for more than M cycles. LOCK falls, and the loop
// pulls the edge back in TRACK, in the same band and without a search.
Problems steppedWhileLocked(const Params& params, double frequency, const std::function<void(Simulator&)>& step) {
    Problems problems;
    auto sim = fromReset(params, frequency);
    if (!lockedBefore(*sim, "the step", problems))
        return problems;
    const double stepTime = sim->time();
    step(*sim);

    Watch watch{sim->band()};
    if (cyclesToLock(*sim, false, graceEdges / 4, watch) < 0)
        problems.push_back("LOCK did not fall within " + std::to_string(graceEdges) + " cycles of the step");
    if (cyclesToLock(*sim, true, static_cast<int>(lockLimit / (4 * sim->period())), watch) < 0)
        problems.push_back("no LOCK within 10 us of the step");
    watch.check("after the step", problems);
    if ((sim->readRegister(1) & 2) == 0)
        problems.push_back("STATUS.lost not set");
    lockedWithin(*sim, stepTime, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

// A period step of a few percent
Problems periodStep(const Params& params, double factor) {
    return steppedWhileLocked(params, 150e6, [&](Simulator& sim) { sim.setPeriod(factor * sim.period()); });
}

// A step of the path delay, such as a supply step gives. The case runs at 100 MHz, where 3% is
// 300 ps. At 150 and 200 MHz a 3% step toward early was pulled back inside the window before four
// flagged clk_logic cycles at tt, -20 C, so LOCK stayed high.
Problems delayStep(const Params& params, double share) {
    return steppedWhileLocked(params, 100e6, [&](Simulator& sim) { sim.setEdgeOffset(share * sim.period()); });
}

// Early held while locked drops LOCK after M cycles. Cleared 8 cycles before the limit of
// TIMEOUT x 8 flagged cycles, it lets LOCK back after LOCKCOUNT clear cycles in the same band.
Problems earlyUnderLimit(const Params& params) {
    Problems problems;
    auto sim = fromReset(params, 150e6);
    if (!lockedBefore(*sim, "early was held", problems))
        return problems;
    int limit = 8 * sim->readRegister(3);
    int lockCount = std::max(1, sim->readRegister(2));
    int band = sim->band();

    Watch watch{band};
    sim->forceWindowFlags(true, false, false);
    int fall = cyclesToLock(*sim, false, 4 * lossCycles, watch);
    if (fall < 0) {
        problems.push_back("LOCK did not fall with early held");
        return problems;
    }
    for (int cycle = 1; cycle < limit - 8; ++cycle) {
        watch.clock(*sim);
        if (sim->lock()) {
            problems.push_back("LOCK rose with early held");
            break;
        }
    }
    int status = sim->readRegister(1);
    if ((status & 0x0b) != 0x02 || ((status >> 4) & 3) != band || ((status >> 6) & 3) != 2)
        problems.push_back("STATUS reads " + format(status) + " while tracking");

    sim->forceWindowFlags(false, false, false);
    int rise = cyclesToLock(*sim, true, lockCount + 4 * syncCycles, watch);
    if (rise < 0)
        problems.push_back("no LOCK within LOCKCOUNT cycles of the clear");
    else if (rise < lockCount || rise > lockCount + syncCycles + 2)
        problems.push_back("LOCK back " + std::to_string(rise) + " cycles after the clear, LOCKCOUNT is " +
                           std::to_string(lockCount));
    watch.check("while tracking", problems);

    sim->runEdges(400);
    if (!sim->lock() || !onePeriod(*sim))
        problems.push_back("not locked at one period after the clear");
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

// Early held past the limit after LOCK falls restarts the search
Problems earlyPastLimit(const Params& params) {
    Problems problems;
    auto sim = fromReset(params, 150e6);
    if (!lockedBefore(*sim, "early was held", problems))
        return problems;
    int limit = 8 * sim->readRegister(3);

    Watch watch{sim->band()};
    sim->forceWindowFlags(true, false, false);
    if (cyclesToLock(*sim, false, 4 * lossCycles, watch) < 0) {
        problems.push_back("LOCK did not fall with early held");
        return problems;
    }
    int restart = -1;
    for (int cycle = 1; cycle <= limit + 16 && restart < 0; ++cycle) {
        watch.clock(*sim);
        if (watch.preset)
            restart = cycle;
    }
    if (restart < 0)
        problems.push_back("no search within " + std::to_string(limit + 16) + " cycles of the fall");
    else if (restart < limit || restart > limit + 2)
        problems.push_back("search restarted " + std::to_string(restart) + " cycles after the fall, limit " +
                           std::to_string(limit));

    double release = sim->time();
    sim->forceWindowFlags(false, false, false);
    int status = sim->readRegister(1);
    if ((status & 0x0a) != 0x02)
        problems.push_back("STATUS reads " + format(status) + " after the restart");
    lockedWithin(*sim, release, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

// A shift of the sampling edge that the band can hold drops LOCK. A second one that takes
// vc past the floor while tracking restarts the search, run where the band has least room.
// The shift is removed once the search starts, because in band 0 it would take the path
// below zero delay.
Problems floorAfterLoss(const Params& params, std::string& detail) {
    Problems problems;
    Line line(params);
    double frequency = 0, room = 0, share = 1e9;
    for (int megahertz = 100; megahertz <= 200; megahertz += 10) {
        LockResult result = runLock(params, megahertz * 1e6);
        if (!result.locked || result.band == bandCount - 1)
            continue;
        double below = line.delay(params.vcFloor, result.band) - line.delay(result.vc, result.band);
        if (below * megahertz * 1e6 < share) {
            share = below * megahertz * 1e6;
            frequency = megahertz * 1e6;
        }
    }
    if (frequency == 0)
        return {"no frequency locks below band 3"};

    auto sim = fromReset(params, frequency);
    if (!lockedBefore(*sim, "the shift", problems))
        return problems;
    int band = sim->band();
    room = line.delay(params.vcFloor, band) - line.delay(sim->vc(), band);
    detail = format(frequency / 1e6) + " MHz, band " + std::to_string(band) + ", " + format(room * 1e9, 3) +
             " ns to the floor";

    Watch watch{band};
    sim->setEdgeOffset(-0.5 * room);
    if (cyclesToLock(*sim, false, 4 * lossCycles, watch) < 0) {
        problems.push_back("LOCK did not fall after the first shift");
        return problems;
    }
    if (sim->vc() <= params.vcFloor)
        problems.push_back("vc at the floor when LOCK fell");
    watch.check("as LOCK fell", problems);

    sim->setEdgeOffset(-1.25 * room);
    int floor = -1, restart = -1;
    for (int cycle = 1; cycle <= 64 && restart < 0; ++cycle) {
        watch.clock(*sim);
        if (floor < 0 && sim->vc() <= params.vcFloor)
            floor = cycle;
        if (watch.preset)
            restart = cycle;
    }
    if (floor < 0)
        problems.push_back("vc did not reach the floor");
    else if (restart < floor || restart > floor + syncCycles + 2)
        problems.push_back("search restarted at cycle " + std::to_string(restart) + ", vc at the floor at cycle " +
                           std::to_string(floor));

    double release = sim->time();
    sim->setEdgeOffset(0);
    sim->runClocks(1);
    int status = sim->readRegister(1);
    if ((status & 0x0a) != 0x0a)
        problems.push_back("STATUS reads " + format(status) + " after the restart, lost and edge expected");
    lockedWithin(*sim, release, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

Problems referenceStop(const Params& params) {
    Problems problems;
    auto sim = fromReset(params, 150e6);
    if (!runToLock(*sim, releaseTime + lockLimit)) {
        problems.push_back("no lock before the stop");
        return problems;
    }
    sim->runEdges(400);
    double stopTime = sim->time();
    sim->stopReference(1e-6);
    sim->runUntil(stopTime + 0.99e-6);
    if (sim->lock() || !fellBetween(sim->lockTransitions(), stopTime, stopTime + 0.99e-6))
        problems.push_back("LOCK did not fall while the reference was stopped");
    if (sim->present())
        problems.push_back("REFMON still reports the reference");

    long restartEdge = sim->edges().back().index + 1;
    lockedWithin(*sim, stopTime + 1e-6, problems);
    lockOnlyAtOnePeriod(*sim, restartEdge + graceEdges, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

Problems resetDuringSearch(const Params& params) {
    Problems problems;
    auto sim = fromReset(params, 200e6);

    // Reset lands eight clk_logic cycles after the search first releases the detector, half
    // the lock count, so it always falls inside the search whatever the loop's speed
    const double searchLimit = releaseTime + 10e-6;
    while (!sim->outputs().pfdEn && sim->time() < searchLimit)
        sim->runClocks(1);
    if (!sim->outputs().pfdEn)
        problems.push_back("the search never released the detector");
    sim->runClocks(8);
    if (firstRise(sim->lockTransitions(), 0) >= 0)
        problems.push_back("the search had already locked when reset was asserted");

    sim->setReset(true);
    sim->runUntil(sim->time() + 200e-9);
    const LogicOutputs& out = sim->outputs();
    if (out.pfdEn || !out.preset || out.band != 0 || out.lock || out.biasEn || out.calFail)
        problems.push_back("outputs not at their reset values during reset");

    double release = sim->time();
    sim->setReset(false);
    lockedWithin(*sim, release, problems);
    lockOnlyAtOnePeriod(*sim, 0, problems);
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

Problems forcedBand(const Params& params, double frequency, int band) {
    Problems problems;
    auto sim = fromReset(params, frequency);

    // The register block leaves reset two clk cycles after rst_n, well inside the bias wait
    sim->runClocks(4);
    sim->writeRegister(0, 0x01 | 0x04 | (band << 3));
    lockedWithin(*sim, releaseTime, problems);
    if (sim->band() != band)
        problems.push_back("locked in band " + std::to_string(sim->band()) + ", not in the forced band " +
                           std::to_string(band));

    int status = sim->readRegister(1);
    if ((status & 1) == 0 || ((status >> 4) & 3) != band || ((status >> 6) & 3) != 2)
        problems.push_back("STATUS reads " + format(status) + " after a forced lock");

    // Restart in the same band through CONTROL.restart
    double restart = sim->time();
    sim->writeRegister(0, 0x01 | 0x02 | 0x04 | (band << 3));
    sim->runEdges(16);
    if (sim->lock())
        problems.push_back("LOCK stayed high through a restart");
    lockedWithin(*sim, restart, problems);
    if (sim->band() != band)
        problems.push_back("restart left the forced band");
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

// Search at every frequency from 100 to 200 MHz: lock at one period within 10 us
Problems sweepCase(const Params& params, bool nearest, std::string& detail) {
    Problems problems;
    LockOptions options;
    options.nearestWindow = nearest;
    options.settle = false;
    std::string missed;
    int count = 0;
    double slowest = 0;
    for (int megahertz = 100; megahertz <= 200; ++megahertz) {
        LockResult result = runLock(params, megahertz * 1e6, options);
        slowest = std::max(slowest, result.lockTime);
        if (result.locked && result.onePeriod && result.lockTime <= lockLimit)
            continue;
        ++count;
        missed += " " + std::to_string(megahertz);
        if (result.calFail)
            missed += " (cal_fail)";
        else if (result.locked)
            missed += " (" + format(result.lockTime * 1e6, 3) + " us)";
    }
    if (count)
        problems.push_back(std::to_string(count) + " frequencies without lock at one period within 10 us (MHz):" +
                           missed);
    detail = std::to_string(count) + " of 101 frequencies missed, slowest lock " + format(slowest * 1e6, 3) + " us";
    return problems;
}

// DRIFT

int searchBand(const Params& params, double frequency) { return runLock(params, frequency).band; }

// Least distance of the lock point to vc_floor or vc_top over the drift, in V
double driftMargin(const Params& cold, const Params& hot, double frequency, int band) {
    double margin = 1e9;
    for (int i = 0; i <= 20; ++i) {
        Params blend = blendParams(cold, hot, i / 20.0);
        Line line(blend);
        double vc = line.lockVc(band, 1 / frequency, 0, blend.vdd);
        margin = std::min({margin, vc - blend.vcFloor, blend.vcTop - vc});
    }
    return margin;
}

Problems temperatureDrift(const Params& cold, const Params& hot, std::string& detail) {
    Problems problems;
    double worstFrequency = 0, worstMargin = 1e9;
    for (int megahertz = 100; megahertz <= 200; ++megahertz) {
        double frequency = megahertz * 1e6;
        double margin = driftMargin(cold, hot, frequency, searchBand(cold, frequency));
        if (margin < worstMargin) {
            worstMargin = margin;
            worstFrequency = frequency;
        }
    }
    detail = "worst frequency " + format(worstFrequency / 1e6) + " MHz, lock point " + format(worstMargin * 1e3) +
             " mV from a window edge";

    auto sim = fromReset(cold, worstFrequency);
    if (!runToLock(*sim, releaseTime + lockLimit)) {
        problems.push_back("no lock before the drift");
        return problems;
    }
    sim->runEdges(400);
    double start = sim->time();
    int band = sim->band();
    double lowest = sim->vc(), highest = sim->vc();

    // 200 us each way, tables moved every 0.25 us
    const double leg = 200e-6, step = 0.25e-6;
    int steps = static_cast<int>(std::lround(leg / step));
    for (int i = 1; i <= 2 * steps; ++i) {
        double weight = i <= steps ? double(i) / steps : double(2 * steps - i) / steps;
        sim->setParams(blendParams(cold, hot, weight));
        sim->runUntil(start + i * step);
        lowest = std::min(lowest, sim->vc());
        highest = std::max(highest, sim->vc());
    }
    detail += ", vc " + format(lowest) + " to " + format(highest) + " V";

    if (sim->band() != band || (!sim->bandChanges().empty() && sim->bandChanges().back().time > start))
        problems.push_back("band changed during the drift");
    if (fellBetween(sim->lockTransitions(), start, sim->time()) || !sim->lock())
        problems.push_back("LOCK lost during the drift");
    if (!onePeriod(*sim))
        problems.push_back("not at one period after the drift");
    for (const std::string& violation : sim->violations())
        problems.push_back(violation);
    return problems;
}

// Forced band: a frequency and a band other than the searched one with the most room in the window
struct ForcedChoice {
    double frequency = 0;
    int band = 0;
    double room = -1;
};

ForcedChoice forcedChoice(const Params& params) {
    ForcedChoice choice;
    Line line(params);
    for (int megahertz = 100; megahertz <= 200; megahertz += 10) {
        double frequency = megahertz * 1e6;
        int searched = searchBand(params, frequency);
        for (int band = 0; band < bandCount; ++band) {
            if (band == searched)
                continue;
            double vc = line.lockVc(band, 1 / frequency, 0, params.vdd);
            double room = std::min(vc - params.vcFloor, params.vcTop - vc);
            if (room > choice.room)
                choice = {frequency, band, room};
        }
    }
    return choice;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << "usage: logicbench PARAMS [PARAMS ...]\n";
        return 2;
    }
    std::vector<ParamSet> sets;
    try {
        for (int i = 1; i < argc; ++i)
            sets.push_back({setName(argv[i]), readParams(argv[i])});
    } catch (const std::exception& error) {
        std::cerr << "logicbench: " << error.what() << "\n";
        return 2;
    }

    int cases = 0, failures = 0;
    auto run = [&](const std::string& name, const std::function<Problems(std::string&)>& body) {
        ++cases;
        std::string detail;
        Problems problems;
        try {
            problems = body(detail);
        } catch (const std::exception& error) {
            problems.push_back(std::string("could not run: ") + error.what());
        }
        if (!detail.empty())
            std::cerr << name << ": " << detail << "\n";
        if (problems.empty()) {
            std::cout << "# case " << name << ": pass\n";
            return;
        }
        ++failures;
        std::string reason = problems.front();
        for (std::size_t i = 1; i < problems.size() && i < 3; ++i)
            reason += "; " + problems[i];
        std::cout << "# case " << name << ": FAIL " << reason << "\n";
    };

    for (const ParamSet& set : sets) {
        const Params& params = set.params;
        Line line(params);
        for (int megahertz : {100, 150, 200})
            run(set.name + ".lock_" + std::to_string(megahertz) + "MHz",
                [&](std::string&) { return lockFromReset(params, megahertz * 1e6); });

        // Beyond band 0 at its top and band 3 at its floor
        double fast = 1 / (0.8 * line.delay(params.vcTop, 0));
        double slow = 1 / (1.25 * line.delay(params.vcFloor, bandCount - 1));
        // LOCKWIN by nearness as well, where only harm tells two periods from one
        for (bool nearest : {false, true}) {
            std::string suffix = nearest ? "_nearest" : "";
            run(set.name + ".too_fast" + suffix, [&](std::string& detail) {
                detail = format(fast / 1e6) + " MHz";
                return calFailCase(params, fast, nearest);
            });
            run(set.name + ".too_slow" + suffix, [&](std::string& detail) {
                detail = format(slow / 1e6) + " MHz";
                return calFailCase(params, slow, nearest);
            });
            run(set.name + ".rate_step_100_200MHz" + suffix, [&](std::string&) { return rateStep(params, nearest); });
        }
        run(set.name + ".rate_step_200_160MHz", [&](std::string& detail) { return rateStepRoom(params, 160e6, detail); });
        run(set.name + ".rate_step_no_room", [&](std::string& detail) { return rateStepRoom(params, 0, detail); });
        run(set.name + ".period_step_late", [&](std::string&) { return periodStep(params, 0.92); });
        run(set.name + ".period_step_early", [&](std::string&) { return periodStep(params, 1.08); });
        run(set.name + ".delay_step_late", [&](std::string&) { return delayStep(params, 0.03); });
        run(set.name + ".delay_step_early", [&](std::string&) { return delayStep(params, -0.03); });
        run(set.name + ".early_under_limit", [&](std::string&) { return earlyUnderLimit(params); });
        run(set.name + ".early_past_limit", [&](std::string&) { return earlyPastLimit(params); });
        run(set.name + ".floor_after_loss", [&](std::string& detail) { return floorAfterLoss(params, detail); });
        run(set.name + ".reference_stop", [&](std::string&) { return referenceStop(params); });
        run(set.name + ".reset_in_search", [&](std::string&) { return resetDuringSearch(params); });
        run(set.name + ".sweep", [&](std::string& detail) { return sweepCase(params, false, detail); });
        run(set.name + ".sweep_nearest", [&](std::string& detail) { return sweepCase(params, true, detail); });
        run(set.name + ".forced_band", [&](std::string& detail) -> Problems {
            ForcedChoice choice = forcedChoice(params);
            if (choice.room <= 0)
                return {"no band other than the searched one holds the period in the window"};
            detail = "band " + std::to_string(choice.band) + " at " + format(choice.frequency / 1e6) + " MHz";
            return forcedBand(params, choice.frequency, choice.band);
        });
    }

    run("temperature_drift", [&](std::string& detail) -> Problems {
        if (sets.size() < 2)
            return {"needs a cold and a hot parameter set"};
        auto byTemp = [](const ParamSet& a, const ParamSet& b) { return a.params.temp < b.params.temp; };
        const ParamSet& cold = *std::min_element(sets.begin(), sets.end(), byTemp);
        const ParamSet& hot = *std::max_element(sets.begin(), sets.end(), byTemp);
        if (cold.params.temp == hot.params.temp)
            return {"parameter sets are all at one temperature"};
        return temperatureDrift(cold.params, hot.params, detail);
    });

    std::cout << "failures = " << failures << "\n";
    std::cout << "cases = " << cases << "\n";
    return 0;
}
