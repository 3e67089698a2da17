#include <cmath>
#include <ctime>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <algorithm>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/resource.h>
#include <unistd.h>

#include "bench.hpp"
#include "corner.hpp"
#include "jitter_bench.hpp"
#include "lazy.hpp"
#include "loop.hpp"
#include "loop_model.hpp"
#include "simulator.hpp"
#include "report.hpp"
#include "params.hpp"
#include "response.hpp"
#include "table.hpp"
#include "spice.hpp"

namespace {

// The run length grows with the log of the start error. With the threshold-reference bias the
// ss run has the least gain (fitted a = 0.028 at 200 MHz, clean-clone CI run at 47b417b), and
// from 1% early its error falls to 0.5 ps in about 190 cycles. At 120 it ended 1.74 ps out.
constexpr double startFraction = 0.99;  // fb 1% of a period early
constexpr std::size_t cycleCap = 200;
constexpr std::size_t firstLaunch = 3;  // the path swallows its first CKIN edges while it starts
constexpr int stepCycles = 8;
constexpr double stepShare = -0.03;     // reference 3% of a period early: fb trails
constexpr int supplyWatchCycles = 80;   // after a supply step, before the phase step
constexpr double supplyFineBand = 15e-12;
constexpr int modelLinePoints = 7;

// Band step, outside CI: the logic releases the loop 20 reference edges after a step
constexpr int bandStepEdges = 28;

// Model sweep and lock time
constexpr double sweepFrom = 100e6, sweepTo = 200e6, sweepStep = 1e6;
constexpr double lockFrequency = 100e6;
constexpr double rjFrequency = 100e6;
constexpr double rideFrequencies[] = {200e6, 100e6};

void writeSweep(const dllmodel::Sweep& sweep, const std::string& path) {
    std::vector<double> frequency, band, vc, bandwidth, locked;
    for (const dllmodel::SweepPoint& point : sweep.points) {
        frequency.push_back(point.frequency * 1e-6);
        band.push_back(point.lock.band);
        vc.push_back(point.lock.vc);
        bandwidth.push_back(point.bandwidthValid ? point.bandwidthMhz : 0);
        locked.push_back(point.lock.locked && point.lock.onePeriod ? 1 : 0);
    }
    dll::writeCsv(path, {"f_mhz", "band", "vc_v", "bw_mhz", "locked"}, {frequency, band, vc, bandwidth, locked});
}

std::string currentFolder() {
    char buffer[4096];
    if (!getcwd(buffer, sizeof buffer))
        throw std::runtime_error("cannot read the current folder");
    return buffer;
}

int usage() {
    std::cerr << "usage: dllbench line|model|rj|bandstep, or dllbench loop [RATE_MHZ] (run by signoff from the "
                 "project root)\n";
    return 2;
}

// The model from the transistor run's start through the same supply step and step back, driven
// by the path's measured sensitivity. Its reference edge k comes at (k + 1) periods, so each step
// starts on the reference edge that starts it in the transistor deck. Errors by launch, NaN where
// the model pairs no edge.
std::vector<double> supplyStepModel(const dllmodel::Params& params, const dll::LoopStart& start, double period,
                                    double sensitivity, double rise) {
    dllmodel::Simulator sim(params, period, period,
                            dllmodel::OpenSetup{start.band, start.vcStart, start.releaseEdge});
    sim.setSupplySensitivity(sensitivity);
    sim.addSupplyStep({(start.cycles + 1) * period, rise, start.supplyChange});
    sim.addSupplyStep({(start.cycles + start.supplyCycles + 1) * period, rise, -start.supplyChange});
    const long edges = start.cycles + start.supplyCycles + start.supplyBackCycles + 1;
    sim.runEdges(edges + 1 - static_cast<long>(sim.edges().size()));
    std::vector<double> errors(static_cast<std::size_t>(edges), std::nan(""));
    for (const dllmodel::CycleError& cycle : dllmodel::cycleErrors(sim.edges())) {
        const long launch = cycle.cycle - 1;
        if (launch >= 0 && launch < edges)
            errors[static_cast<std::size_t>(launch)] = cycle.error;
    }
    return errors;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2 && argc != 3)
        return usage();
    std::string mode = argv[1];
    if (mode != "line" && mode != "model" && mode != "loop" && mode != "rj" && mode != "bandstep")
        return usage();
    if (argc == 3) {
        // The loop bench at a rate of its own (loop_100 in CI) takes the rate as make loop-rates
        // hands it through signoff's --at, and refuses both at once
        if (mode != "loop")
            return usage();
        if (!dll::setCkinRate(argv[2]))
            return usage();
    }

    try {
        using namespace dll;
        const double loopPeriod = ckinPeriod();
        const std::string rateText = number(1e-6 / loopPeriod) + " MHz";

        // CORNER AND NETLIST CHECKS
        Corner corner = readCorner(currentFolder());
        checkHeader(corner);
        Workspace workspace(corner);
        checkNetlist(corner, workspace.corePath());

        // SHARED LEVELS AND LINE TABLE
        Shared shared = measureShared(workspace);
        note("switch turn-off level " + number(shared.switchLevel) + " V, vc window " + number(shared.floor) +
             " to " + number(shared.top) + " V");
        figure(mode + ".switch_vth_v", shared.switchVth);
        figure(mode + ".toff_v", shared.switchLevel);
        figure(mode + ".toff_margin_v", corner.vdd - shared.switchLevel);

        if (mode == "line") {
            LineTable table = measureLine(workspace, rangeControls(shared), shared.switchLevel, "line");
            LineFigures line = lineFigures(table);
            writeLineTable(table, workspace.path("line_table.csv"));
            figure("line.vc_floor_v", shared.floor);
            figure("line.vc_top_v", shared.top);
            figure("line.shortest_ns", line.shortest * 1e9);
            figure("line.longest_ns", line.longest * 1e9);
            figure("line.overlap_pct", line.overlap);
            for (const BandSpan& span : line.spans) {
                std::string band = "line.b" + std::to_string(span.band);
                figure(band + "_top_ns", span.topDelay * 1e9);
                figure(band + "_floor_ns", span.floorDelay * 1e9);
            }

            // Supply sensitivity at the lock paths of 200 and 100 MHz
            std::vector<SupplyPoint> points = {supplyPoint(table, 5e-9), supplyPoint(table, 10e-9)};
            double supplyCpu = childrenCpuSeconds();
            std::vector<SupplySensitivity> supply = measureSupply(workspace, shared.switchLevel, points);
            note("supply steps took " + number(childrenCpuSeconds() - supplyCpu) + " CPU-s");
            for (std::size_t which = 0; which < points.size(); ++which) {
                std::string name = which == 0 ? "line.supply" : "line.supply_long";
                figure(name + "_ps_per_mv", supply[which].value * 1e9);
                figure(name + "_up_ps_per_mv", supply[which].rising * 1e9);
                figure(name + "_down_ps_per_mv", supply[which].falling * 1e9);
                figure(name + "_settle_ps", supply[which].settle * 1e12);
                figure(name + "_path_ns", supply[which].path * 1e9);
                figure(name + "_band", points[which].band);
                figure(name + "_vc_v", points[which].vc);
            }

            // Plates switched off by a step down to the 200 MHz lock band
            double plateCpu = childrenCpuSeconds();
            PlateFigures plates = measurePlates(workspace, shared, points[0]);
            note("band plate run took " + number(childrenCpuSeconds() - plateCpu) + " CPU-s");
            figure("line.plate_drift_mv", plates.drift * 1e3);
            figure("line.plate_low_v", plates.low);
            figure("line.plate_delay_drift_ps", plates.delayDrift * 1e12);
            return 0;
        }

        if (mode == "bandstep") {
            BandStep step = measureBandStep(workspace, shared, 1, bandStepEdges);
            figure("bandstep.edges_followed", bandStepEdges);
            figure("bandstep.low_ns", step.lowSettled * 1e9);
            figure("bandstep.high_ns", step.highSettled * 1e9);
            figure("bandstep.up_first_ns", step.upFirst * 1e9);
            figure("bandstep.down_first_ns", step.downFirst * 1e9);
            figure("bandstep.up_edges", step.upEdges);
            figure("bandstep.down_edges", step.downEdges);
            figure("bandstep.return_ps", step.returnError * 1e12);
            return 0;
        }

        // MODEL PARAMETERS
        std::string tablePath = workspace.path("line_table.csv");
        std::string parametersPath = workspace.path("loop_parameters.txt");
        std::string origin = "Loop model parameters, " + corner.name + " " + number(corner.vdd) + " V, " +
                             number(corner.temp) + " C, from the block decks of dllbench " + mode + " (schematic)";
        std::vector<double> controls = denseControls(shared, modelLinePoints);
        LoopParameters parameters = measureLoopParameters(workspace, shared, LineTable{});
        figure(mode + ".c_loop_pf", parameters.loopCapacitance * 1e12);
        figure(mode + ".icp_up_ua", parameters.pumpUp[parameters.pumpUp.size() / 2] * 1e6);
        figure(mode + ".icp_dn_ua", parameters.pumpDown[parameters.pumpDown.size() / 2] * 1e6);
        figure(mode + ".preset_v", parameters.presetLevel);
        figure(mode + ".preset_ns", parameters.presetTime * 1e9);
        // mid-window offset, read between the inner levels
        figure(mode + ".pfd_offset_ps",
               dllmodel::interpolate(parameters.pfdOffsetVc, parameters.pfdOffset, (shared.floor + shared.top) / 2) *
                   1e12);
        const char* levelNames[] = {"floor", "inner_floor", "inner_top", "top"};
        for (std::size_t level = 0; level < std::size(levelNames); ++level)
            figure(mode + ".pfd_offset_" + levelNames[level] + "_ps", parameters.pfdOffset.at(level) * 1e12);
        figure(mode + ".pfd_reset_ps", parameters.pfdReset * 1e12);
        figure(mode + ".lockwin_early_edge_ps", parameters.window.early * 1e12);
        figure(mode + ".lockwin_late_edge_ps", parameters.window.late * 1e12);
        figure(mode + ".bias_start_ns", parameters.biasStart * 1e9);
        figure(mode + ".refmon_timeout_ns", parameters.refmonTimeout * 1e9);

        // MODEL
        if (mode == "model") {
            // The sweep from 100 to 200 MHz reaches every band, so the whole table is measured at once
            parameters.line = measureLine(workspace, controls, shared.switchLevel, "line");
            writeLineTable(parameters.line, tablePath);
            writeLoopParameters(parameters, parametersPath, origin);
            dllmodel::Params model = dllmodel::readParams(parametersPath);
            dllmodel::Sweep sweep = dllmodel::sweep(model, sweepFrom, sweepTo, sweepStep);
            writeSweep(sweep, workspace.path("model_sweep.csv"));
            double lowest = 0, highest = 0;
            bool any = false;
            for (const dllmodel::SweepPoint& point : sweep.points) {
                if (!point.bandwidthValid)
                    continue;
                lowest = any ? std::min(lowest, point.bandwidthMhz) : point.bandwidthMhz;
                highest = any ? std::max(highest, point.bandwidthMhz) : point.bandwidthMhz;
                any = true;
            }
            if (!any)
                throw std::runtime_error("the model locked at no frequency from 100 to 200 MHz");
            dllmodel::LockResult start = dllmodel::runLock(model, lockFrequency);
            if (!start.locked || !start.onePeriod || start.lockTime < 0)
                throw std::runtime_error("the model did not lock at one period from reset at 100 MHz");
            // The model's settled error at each lock point against LOCKWIN's window, which the model
            // applies to the sampling-edge error
            std::vector<double> settledErrors;
            for (const dllmodel::SweepPoint& point : sweep.points)
                if (point.lock.locked && point.lock.onePeriod)
                    settledErrors.push_back(point.lock.error);
            figure("model.window_margin_ps",
                   windowMargin(settledErrors, parameters.window.early, parameters.window.late) * 1e12);
            figure("model.bw_min_mhz", lowest);
            figure("model.bw_max_mhz", highest);
            figure("model.missed_lock_count", sweep.missed);
            figure("model.lock_us", start.lockTime * 1e6);
            figure("model.lock_band", start.band);

            // Supply step while locked, with the path's sensitivity at each lock point
            double excursion = 0, outside = 0;
            int bandChanges = 0, restarts = 0;
            bool lockBack = true;
            std::vector<SupplyPoint> lockPoints;
            for (double frequency : rideFrequencies) {
                dllmodel::LockResult lock = dllmodel::runLock(model, frequency);
                if (!lock.locked || !lock.onePeriod)
                    throw std::runtime_error("the model did not lock at one period at " + number(frequency * 1e-6) +
                                             " MHz, so the supply step has no start");
                lockPoints.push_back({1 / frequency, lock.band, lock.vc});
            }

            // Each band's longest lock from the sweep, where its replica current is least, beside the
            // ride's two points
            std::map<int, const dllmodel::SweepPoint*> longestInBand;
            for (const dllmodel::SweepPoint& point : sweep.points)
                if (point.lock.locked && point.lock.onePeriod &&
                    (!longestInBand.count(point.lock.band) ||
                     point.frequency < longestInBand[point.lock.band]->frequency))
                    longestInBand[point.lock.band] = &point;
            std::vector<double> lockFrequencies(std::begin(rideFrequencies), std::end(rideFrequencies));
            for (const auto& [band, point] : longestInBand) {
                bool measured = false;
                for (const SupplyPoint& known : lockPoints)
                    measured = measured || (known.band == band && std::fabs(known.path * point->frequency - 1) < 1e-9);
                if (measured)
                    continue;
                lockPoints.push_back({1 / point->frequency, band, point->lock.vc});
                lockFrequencies.push_back(point->frequency);
            }
            std::vector<SupplySensitivity> sensitivities = measureSupply(workspace, shared.switchLevel, lockPoints);
            double worstLock = 0;
            for (std::size_t which = 0; which < lockPoints.size(); ++which) {
                const double value = sensitivities.at(which).value;
                note("path supply sensitivity " + number(value * 1e9) + " ps/mV at the lock at " +
                     number(lockFrequencies.at(which) * 1e-6) + " MHz in band " +
                     std::to_string(lockPoints[which].band));
                if (which >= std::size(rideFrequencies))
                    figure("model.supply_lock_band" + std::to_string(lockPoints[which].band) + "_ps_per_mv",
                           value * 1e9);
                if (std::fabs(value) > std::fabs(worstLock))
                    worstLock = value;
            }
            figure("model.supply_lock_ps_per_mv", worstLock * 1e9);
            for (std::size_t which = 0; which < std::size(rideFrequencies); ++which) {
                const double frequency = rideFrequencies[which];
                const SupplySensitivity& supply = sensitivities.at(which);
                std::string name = "model.supply_step_" + std::to_string(std::lround(frequency * 1e-6));
                dllmodel::SupplyRide ride = dllmodel::supplyRide(model, frequency, supply.value);
                if (!ride.locked || ride.steps.size() != 2)
                    throw std::runtime_error("the model's supply step run did not lock at " +
                                             number(frequency * 1e-6) + " MHz");
                figure(name + "_ps_per_mv", supply.value * 1e9);
                double largest = 0, longest = 0, lockLow = 0;
                for (const dllmodel::SupplyRideStep& step : ride.steps) {
                    if (std::fabs(step.excursion) > std::fabs(largest))
                        largest = step.excursion;
                    longest = std::max(longest, step.outside);
                    lockLow = std::max(lockLow, step.lockLow);
                    lockBack = lockBack && step.lockBack;
                }
                figure(name + "_excursion_ps", largest * 1e12);
                figure(name + "_drop_ps", ride.steps[0].excursion * 1e12);
                figure(name + "_back_ps", ride.steps[1].excursion * 1e12);
                figure(name + "_outside_us", longest * 1e6);
                figure(name + "_lock_low_us", lockLow * 1e6);
                figure(name + "_band_changes", ride.bandChanges);
                figure(name + "_restarts", ride.searchRestarts);
                if (std::fabs(largest) > std::fabs(excursion))
                    excursion = largest;
                outside = std::max(outside, longest);
                bandChanges += ride.bandChanges;
                restarts += ride.searchRestarts;
            }
            figure("model.supply_step_excursion_ps", excursion * 1e12);
            figure("model.supply_step_outside_us", outside * 1e6);
            figure("model.supply_step_band_changes", bandChanges);
            figure("model.supply_step_restarts", restarts);
            figure("model.supply_step_lock_back", lockBack ? 1 : 0);
            copyForPlots(corner, {tablePath, workspace.path("model_sweep.csv")});
            return 0;
        }

        // LAZY LINE TABLE
        // The search from reset starts in band 0 and usually locks there, so a band is measured
        // only when the search reaches it
        const double searchFrequency = mode == "rj" ? rjFrequency : 1 / loopPeriod;

        // The rj bench first measures a band at its floor and top only. A band whose longest path
        // is well short of the period can only be passed through by the search, and no jitter
        // figure reads its table, so it keeps those two rows. The floor row is the first row of
        // the full sweep, run to the same point, so it comes out the same.
        // The floor delay grows 1.38 to 1.74 times from one band to the next (line bench at tt and
        // ss, both temperatures), so a band above one whose floor delay is already within 1.3 times
        // of the limit is swept in full at once. A wrong guess costs time, never a figure.
        constexpr double bandFloorRatio = 1.3;
        std::vector<int> rangeOnly;
        std::map<int, double> floorDelays;
        auto measureBand = [&](int band) {
            const double period = 1 / searchFrequency;
            auto below = floorDelays.find(band - 1);
            bool longBelow = below != floorDelays.end() &&
                             below->second * bandFloorRatio >= (1 - shortBandMargin) * period;
            if (mode == "rj" && !longBelow) {
                LineTable range =
                    measureLine(workspace, rangeControls(shared), shared.switchLevel, "line_range", {band});
                floorDelays[band] = range.span(band).floorDelay;
                if (bandTooShort(range, band, period)) {
                    rangeOnly.push_back(band);
                    return range;
                }
            }
            LineTable full = measureLine(workspace, controls, shared.switchLevel, "line", {band});
            floorDelays[band] = full.span(band).floorDelay;
            return full;
        };
        LazySearch search = lazySearch(
            searchFrequency, measureBand,
            [&](const LineTable& table) {
                parameters.line = table;
                writeLoopParameters(parameters, parametersPath, origin);
                return dllmodel::readParams(parametersPath, true);
            });
        LineTable table = search.table;
        writeLineTable(table, tablePath);
        std::string measuredBands;
        for (int band : table.bands())
            measuredBands += " " + std::to_string(band);
        std::string shortBands;
        for (int band : rangeOnly)
            shortBands += " " + std::to_string(band);
        note("line table measured in band" + measuredBands + " for the search at " +
             number(searchFrequency * 1e-6) + " MHz" +
             (shortBands.empty() ? "" : ", band" + shortBands + " at the floor and top only"));
        dllmodel::Params model = search.model;

        if (mode == "rj")
            return jitterBench(workspace, shared, parameters, model, search.lock, rjFrequency);

        // LOOP START FROM THE MODEL
        dllmodel::LockResult target = search.lock;
        if (!target.locked || !target.onePeriod)
            throw std::runtime_error("the model does not lock at one period at " + rateText +
                                     ", so the run has no start");

        // The band's table is read at its own slow CKIN on an ideal supply. The path at the loop's
        // rate and edge on the supply network scales it, and gives the line's lag and the
        // detector's share of the error.
        {
            const dllmodel::Line line(model);
            const double vcLock = line.lockVc(target.band, loopPeriod, model.vcFloor, model.presetV);
            const double tableDelay = line.delay(vcLock, target.band);
            const RatePath rate = measureRatePath(workspace, shared.switchLevel, target.band, vcLock, loopPeriod,
                                                  ckinRamp(), tableDelay, line.gain(vcLock, target.band));
            const double ratio = (tableDelay + rate.shift) / tableDelay;
            parameters.line = table;
            for (LineRow& row : parameters.line.rows)
                if (row.band == target.band)
                    row.delay *= ratio;
            parameters.lineLag = rate.lag.lag;
            parameters.lineSense = std::max(rate.sense, 0.0);
            parameters.pfdGain = rate.gain;
            writeLoopParameters(parameters, parametersPath, origin);
            model = dllmodel::readParams(parametersPath, true);
            figure("loop.rate_shift_ps", rate.shift * 1e12);
            figure("loop.rate_hold_vc_v", rate.held);
            figure("loop.line_lag_ns", rate.lag.lag * 1e9);
            figure("loop.line_sense_ns", rate.sense * 1e9);
            figure("loop.line_lag_misfit_pct", rate.lag.rms * 100);
            figure("loop.rate_kdl_ps_per_mv", rate.lag.change / rate.step * 1e9);
            figure("loop.ref_delay_ps", rate.before.reference * 1e12);
            figure("loop.ref_shift_ps", (rate.after.reference - rate.before.reference) * 1e12);
            figure("loop.rx_shift_ps", (rate.after.receiver - rate.before.receiver) * 1e12);
            figure("loop.pfd_gain", rate.gain);
            note("path at the loop's rate " + number(rate.before.path * 1e9) + " ns against the table's " +
                 number(tableDelay * 1e9) + " ns at vc " + number(vcLock) + " V in band " +
                 std::to_string(target.band) + "; the band's table is scaled by " + number(ratio));
            if (rate.sense < 0)
                note("the line reads vc " + number(-rate.sense * 1e9) +
                     " ns before the pump acts; the model reads it at the reference edge");
        }
        dllmodel::Bandwidth expected = dllmodel::openBandwidth(model, 1 / loopPeriod, target.band);
        if (!expected.fit.valid)
            throw std::runtime_error("the model gives no per-cycle gain at the " + rateText + " lock point");
        dllmodel::Line line(model);
        LoopStart start;
        start.period = loopPeriod;
        start.band = target.band;
        start.pathFraction = startFraction;
        start.vcLock = line.lockVc(target.band, loopPeriod, model.vcFloor, model.presetV);
        start.vcStart = line.lockVc(target.band, startFraction * loopPeriod, 0, model.vcFloor, model.presetV);
        RunLength length = runLength(expected.fit.a, (1 - startFraction) * loopPeriod, cycleCap);
        start.cycles = start.releaseEdge + 1 + static_cast<int>(length.cycles);
        start.stepCycles = stepCycles;
        start.stepShare = stepShare;
        if (supplyStepChosen()) {
            start.supplyCycles = supplyWatchCycles;
            start.supplyBackCycles = supplyWatchCycles;
            start.supplyChange = supplyStepChange();
        }
        start.supply = corner.vdd;
        start.switchLevel = shared.switchLevel;
        note("reference at " + rateText + ", band " + std::to_string(start.band) + ", vc " + number(start.vcStart) +
             " V at the start, " + std::to_string(start.cycles) + " cycles (model a = " + number(expected.fit.a) +
             (length.capped ? ", capped" : "") + ")");

        // TRANSISTOR RUN
        double childrenBefore = childrenCpuSeconds();
        SpiceLoop transistors(workspace);
        Trajectory trajectory = transistors.run(start);
        double transistorCpu = childrenCpuSeconds() - childrenBefore;
        EdgePairing pairing =
            pairByIndex(trajectory.references, trajectory.samples, loopPeriod, firstLaunch, startFraction);
        std::string errorPath = workspace.path("loop_error.csv");
        std::string vcPath = workspace.path("loop_vc.csv");
        writeTrajectory(pairing.pairs, trajectory.vc, loopPeriod, errorPath, vcPath);
        if (!ckinEdgeChosen() && !supplyStepChosen() && !ckinRateChosen())
            copyForPlots(corner, {tablePath, errorPath, vcPath});

        // Response from the first cycle after release up to the step
        const std::size_t release = static_cast<std::size_t>(start.releaseEdge + 1);
        const std::size_t stepLaunch = static_cast<std::size_t>(start.cycles);
        std::vector<double> response, skews;
        WindowFlags flags;
        for (const CyclePair& pair : pairing.pairs) {
            if (pair.launch >= release && pair.launch < stepLaunch) {
                response.push_back(pair.error);
                flags.harm.push_back(trajectory.harm.at(pair.launch + 1));
                flags.early.push_back(trajectory.early.at(pair.launch + 1));
                flags.late.push_back(trajectory.late.at(pair.launch + 1));
                skews.push_back(trajectory.skews.at(pair.launch + 1));
            }
        }
        if (pairing.slip)
            note("sampling edges slip at launch " + std::to_string(pairing.slip->launch));
        if (response.size() + release < stepLaunch && !pairing.slip)
            throw std::runtime_error("the run gives " + std::to_string(response.size()) + " paired cycles before the step");
        TailFit fit = fitTail(response, expected.fit.a);
        LockVerdict verdict = lockVerdict(fit, pairing, flags, loopPeriod);
        auto countSet = [](const std::vector<bool>& flag) {
            return std::count(flag.end() - static_cast<long>(std::min(flag.size(), figureCycles)), flag.end(), true);
        };
        if (ckinRateChosen())
            figure("loop.ckin_mhz", 1e-6 / loopPeriod);
        figure("loop.band", start.band);
        figure("loop.cycles", static_cast<double>(response.size()));
        figure("loop.fit_gain", fit.gain);
        figure("loop.fit_residual_ps", fit.endResidual * 1e12);
        figure("loop.fit_rms_ps", fit.rms * 1e12);
        figure("loop.locked", verdict.locked ? 1 : 0);
        figure("loop.early_cycles", static_cast<double>(countSet(flags.early)));
        figure("loop.late_cycles", static_cast<double>(countSet(flags.late)));
        figure("loop.harm_cycles", static_cast<double>(countSet(flags.harm)));
        figure("loop.power_mw", trajectory.power.value() * 1e3);
        figure("loop.supply_ripple_mv", trajectory.supplyRipple.value() * 1e3);
        figure("loop.supply_f4_mv", trajectory.supplyTone.value() * 1e3);
        figure("loop.supply_f2_mv", trajectory.supplyHalfTone.value() * 1e3);

        // The supply step and the step back, each read over its own watch, against the model
        // driven by the path's sensitivity at the lock point through the same two steps
        if (start.supplyCycles > 0) {
            const LockWindow& window = parameters.window;
            const SupplyRecovery drop = supplyRecovery(pairing, stepLaunch, start.supplyCycles, window.early,
                                                       window.late, supplyFineBand);
            const SupplyRecovery back = supplyRecovery(pairing, stepLaunch + start.supplyCycles,
                                                       start.supplyBackCycles, window.early, window.late,
                                                       supplyFineBand);
            const SupplySensitivity sensitivity =
                measureSupply(workspace, shared.switchLevel, {{loopPeriod, start.band, start.vcLock}}).at(0);
            const std::vector<double> modelErrors =
                supplyStepModel(model, start, loopPeriod, sensitivity.value, supplyRise);
            const std::string supplyPath =
                workspace.path("supply_step_" + std::to_string(std::lround(1e-6 / loopPeriod)) + "MHz.csv");
            const SupplyComparison comparison = compareSupplySteps(pairing, modelErrors, stepLaunch,
                                                                   start.supplyCycles, start.supplyBackCycles,
                                                                   supplyPath);
            figure("loop.supply_step_mv", start.supplyChange * 1e3);
            figure("loop.supply_step_path_ps_per_mv", sensitivity.value * 1e9);
            const std::pair<const char*, const SupplyRecovery*> steps[] = {{"step", &drop}, {"back", &back}};
            for (const auto& [name, recovery] : steps) {
                const std::string stem = std::string("loop.supply_") + name;
                figure(stem + "_excursion_ps", recovery->excursion * 1e12);
                figure(stem + "_cycles_outside", recovery->outside);
                figure(stem + "_last_outside", recovery->lastOutside);
                figure(stem + "_last_outside_15ps", recovery->lastOutsideFine);
                figure(stem + "_final_ps", recovery->finalError * 1e12);
            }
            figure("loop.supply_step_model_excursion_ps", comparison.modelDrop * 1e12);
            figure("loop.supply_back_model_excursion_ps", comparison.modelBack * 1e12);
            figure("loop.supply_step_model_peak_pct", comparison.dropPeakPercent);
            figure("loop.supply_back_model_peak_pct", comparison.backPeakPercent);
            figure("loop.supply_step_model_gap_ps", comparison.largestGap * 1e12);
            copyForPlots(corner, {supplyPath});
        }

        // Late sign: the reference steps early while locked, so one cycle trails
        LateStep late = lateStep(pairing, trajectory.vc, stepLaunch + start.supplyCycles + start.supplyBackCycles,
                                 start.stepCycles, loopPeriod);
        figure("loop.late_step_ps", late.first * 1e12);
        figure("loop.late_step_correction_ps", late.correction * 1e12);
        figure("loop.late_step_vc_rise_mv", late.vcRise * 1e3);
        figure("loop.late_step_corrects", late.corrects ? 1 : 0);

        // MODEL AGAINST TRANSISTORS
        dllmodel::OpenStep setup;
        setup.frequency = 1 / loopPeriod;
        setup.band = start.band;
        setup.vcStart = start.vcStart;
        setup.enableEdge = start.releaseEdge;
        setup.cycles = start.cycles;
        std::vector<double> modelResponse;
        std::clock_t modelStart = std::clock();
        std::vector<dllmodel::CycleError> modelCycles = dllmodel::stepResponse(model, setup);
        double modelCpu = static_cast<double>(std::clock() - modelStart) / CLOCKS_PER_SEC;
        for (const dllmodel::CycleError& cycle : modelCycles) {
            long launch = cycle.cycle - 1;
            if (launch >= static_cast<long>(release) && launch < static_cast<long>(stepLaunch))
                modelResponse.push_back(cycle.error);
        }
        std::size_t common = std::min(response.size(), modelResponse.size());
        std::vector<double> transistorPart(response.begin(), response.begin() + common);
        modelResponse.resize(common);
        TailFit modelFit = fitResponse(modelResponse, expected.fit.a);
        TailFit transistorFit = fitResponse(transistorPart, expected.fit.a);
        figure("loop.transistor_cpu_s", transistorCpu);
        figure("loop.model_cpu_ms", modelCpu * 1e3);
        figure("loop.model_gain", modelFit.gain);
        figure("loop.response_gain", transistorFit.gain);
        figure("loop.model_error_pct",
               modelErrorPercent(transistorPart, transistorFit, modelResponse, modelFit));

        // Phase error and jitter come only from a settled run
        if (!verdict.settled)
            throw std::runtime_error("the loop has not settled, so it gives no phase error or jitter: fitted residual " +
                                     number(fit.endResidual * 1e12) + " ps at the end (at most 1 ps), rms " +
                                     number(fit.rms * 1e12) + " ps (at most 0.3 ps)");
        SettledFigures settled = settledFigures(response, fit);
        figure("loop.spe_ps", settled.phaseError * 1e12);
        figure("loop.dj_pp_ps", settled.jitter * 1e12);

        // The settled skew at the detector inputs against LOCKWIN's window measured at this corner
        const std::vector<double> lastSkews(skews.end() - static_cast<long>(figureCycles), skews.end());
        figure("loop.detector_skew_ps", mean(lastSkews) * 1e12);
        figure("loop.window_margin_ps",
               windowMargin(lastSkews, parameters.window.early, parameters.window.late) * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::cerr << "dllbench " << mode << ": error: " << error.what() << "\n";
        return 1;
    }
}
