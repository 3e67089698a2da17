#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "table.hpp"

namespace dll {

namespace {

constexpr double loopEdge = 100e-12;
constexpr double loopDelay = 2e-9;

// At the default trtol and reltol the loop deck crosses most edges in one or two steps of
// period/200, and the path delay then depends on where the step grid falls by up to 10 ps.
// The grid locks into patterns a few cycles long, which showed up at ff as a limit cycle.
constexpr const char* loopTolerance = "klu trtol=1 reltol=1e-4";

}  // namespace

// START POINT

LoopStart chooseStart(const LineTable& table, double period, double pathFraction) {
    for (int band = 0; band < bandCount; ++band) {
        BandSpan span = table.span(band);
        if (period < span.topDelay || period > span.floorDelay)
            continue;
        LoopStart start;
        start.period = period;
        start.band = band;
        start.pathFraction = pathFraction;
        start.vcLock = interpolateControl(table.controls(band), table.delays(band), period, false);
        start.vcStart = interpolateControl(table.controls(band), table.delays(band), pathFraction * period, true);
        return start;
    }
    std::ostringstream message;
    message << "no band has a path of " << period * 1e9 << " ns inside the vc window";
    throw std::runtime_error(message.str());
}

// EDGE ERRORS

std::vector<CycleError> cycleErrors(const std::vector<double>& references,
                                    const std::vector<double>& samples, double period) {
    std::vector<CycleError> errors;
    for (const Pair& pair : pairEdges(references, samples, period))
        errors.push_back({static_cast<int>(pair.reference), pair.referenceTime, pair.error});
    std::sort(errors.begin(), errors.end(),
              [](const CycleError& a, const CycleError& b) { return a.cycle < b.cycle; });
    return errors;
}

LoopFigures loopFigures(const std::vector<CycleError>& errors, double period) {
    if (errors.size() < settleCycles)
        throw std::runtime_error("only " + std::to_string(errors.size()) + " paired cycles, " +
                                 std::to_string(settleCycles) + " are needed");
    std::vector<double> last;
    for (std::size_t i = errors.size() - settleCycles; i < errors.size(); ++i) {
        if (i > errors.size() - settleCycles && errors[i].cycle != errors[i - 1].cycle + 1)
            throw std::runtime_error("no sampling edge for reference edge " + std::to_string(errors[i - 1].cycle + 1) +
                                     " in the last cycles");
        last.push_back(errors[i].error);
    }

    LoopFigures figures;
    figures.spe = mean(last);
    figures.peakToPeak = peakToPeak(last);
    figures.settled = figures.peakToPeak <= settleLimit;
    figures.locked = figures.settled && std::fabs(figures.spe) <= lockShare * period;
    return figures;
}

double supplyPower(const Waveform& current, const std::vector<double>& references, double supply) {
    if (references.size() < settleCycles + 1)
        throw std::runtime_error("too few reference edges for the power window");
    double to = references.back();
    double from = references[references.size() - 1 - settleCycles];

    // The source current is negative while it delivers power
    double power = -supply * meanOver(current, from, to);
    if (!(power > 0))
        throw std::runtime_error("supply power is not positive");
    return power;
}

void writeTrajectory(const Trajectory& trajectory, double period, const std::string& errorPath,
                     const std::string& vcPath) {
    std::vector<double> cycle, time, error, vc;
    for (const CycleError& entry : trajectory.errors) {
        cycle.push_back(entry.cycle);
        time.push_back(entry.referenceTime * 1e9);
        error.push_back(entry.error * 1e12);
        vc.push_back(valueAt(trajectory.vc, entry.referenceTime));
    }
    writeCsv(errorPath, {"cycle", "time_ns", "e_ps", "vc_v"}, {cycle, time, error, vc});

    std::vector<double> sampleTime, sampleValue;
    double end = trajectory.vc.time.back();
    std::size_t count = static_cast<std::size_t>(std::floor(end / (period / 10)));
    for (std::size_t i = 0; i <= count; ++i) {
        double t = std::min(end, i * period / 10);
        sampleTime.push_back(t * 1e9);
        sampleValue.push_back(valueAt(trajectory.vc, t));
    }
    writeCsv(vcPath, {"time_ns", "vc_v"}, {sampleTime, sampleValue});
}

// TRANSISTOR LOOP

Trajectory SpiceLoop::run(const LoopStart& start) {
    const double period = start.period;
    const double first = loopDelay + loopEdge / 2;
    const double stop = first + (start.cycles + 0.5) * period;

    // The request rises half a period after the fifth reference edge, well after the first
    // fb edge, because the core can swallow its first CKIN edges while it starts up. The
    // retimed enable then follows a reference edge, so the PFD sees fb first.
    const double request = first + 4.5 * period;

    std::ostringstream body;
    body << logicSources(start.supply, start.band)
         << "venable enable_in 0 pwl(0 0 " << number(request) << " 0 " << number(request + loopEdge) << " "
         << number(start.supply) << ")\n"
         << coreInstance(workspace_.corePath()) << "* REFERENCE\n"
         << "xclock ckin 0 clksrc period=" << number(period) << " duty=0.5 delay=" << number(loopDelay)
         << " edge=" << number(loopEdge) << "\n"
         << ".ic v(vc)=" << number(start.vcStart) << "\n";
    std::ostringstream control;
    control << "save v(ckin) v(ck_data) v(vc) i(vvdd)\n"
            << "tran 10p " << number(stop) << " 0 " << number(period / 200) << "\n"
            << "wrdata loop.txt v(ckin) v(ck_data) v(vc) i(vvdd)\n"
            << "let tlast = time[length(time)-1]\n"
            << "echo \"dllbench.tlast = $&tlast\"\n";
    std::vector<DeckResult> results = workspace_.run({{"loop", body.str(), control.str(), loopTolerance}}, true);
    if (std::fabs(requireValue(results[0].values, "dllbench.tlast", results[0].log) - stop) > 1e-6 * stop)
        throw std::runtime_error(results[0].log + ": the run did not reach its end");

    DataTable data = readWrdata(workspace_.path("loop.txt"));
    Waveform ckin = data.wave("time", "v(ckin)");
    Waveform ckData = data.wave("time", "v(ck_data)");

    Trajectory trajectory;
    trajectory.references = crossings(ckin, start.supply / 2, Edge::Falling);
    std::size_t expected = static_cast<std::size_t>(start.cycles) + 1;
    if (trajectory.references.size() != expected)
        throw std::runtime_error("loop run shows " + std::to_string(trajectory.references.size()) +
                                 " CKIN falling edges, expected " + std::to_string(expected));
    std::vector<double> samples = crossings(ckData, start.switchLevel, Edge::Falling);
    trajectory.errors = cycleErrors(trajectory.references, samples, period);
    trajectory.vc = data.wave("time", "v(vc)");
    trajectory.power = supplyPower(data.wave("time", "i(vvdd)"), trajectory.references, start.supply);
    return trajectory;
}

}  // namespace dll
