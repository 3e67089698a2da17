#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "table.hpp"

namespace dll {

namespace {

constexpr double loopEdge = 100e-12;
constexpr double loopDelay = 2e-9;

// LOCKWIN's flip-flops are clocked by ref and fb, a few hundred ps after the CKIN edge
constexpr double harmDelay = 1.5e-9;

// Edge timing in the loop deck comes from a fixed 10 ps step at the default tolerances. At
// period/200 the default tolerances crossed edges in one or two steps and the path delay
// followed the step grid by up to 6 ps. With vc stepped by 0.2 mV the 10 ps step keeps the
// delay smooth (0.2 ps rms, jumps under 0.5 ps) at tt, ss and ff, within 1 ps of a tight
// reference at tt and ss and 1.2 to 1.75 ps early at ff, at 6 to 7 CPU-s a cycle against
// 8.5 to 11 for trtol = 1 and reltol = 1e-4 (loop deck profile, schematic).
constexpr const char* loopTolerance = "klu";
constexpr double loopStep = 10e-12;

// vc at the operating point against the core's VSS, which sits a fraction of a mV above ground
constexpr double startTolerance = 5e-3;

constexpr const char* ckinEdgeVariable = "SIGNOFF_CKIN_EDGE_1090_PS";
constexpr const char* supplyStepVariable = "SIGNOFF_SUPPLY_STEP_MV";
constexpr const char* ckinRateVariable = "SIGNOFF_CKIN_MHZ";

constexpr double loopPeriod = 5e-9;
constexpr double lowestRateMhz = 100, highestRateMhz = 200;

}  // namespace

// CKIN ramp of the run. make loop-slow-edge passes a 10-90% edge through signoff's --at, which CI
// never sets, so CI keeps loopEdge. The ramp is rounded up to whole steps, because a 625 ps ramp put
// the source's corners between steps and the tt run stopped at 67.6 ns with too small a time step.
bool ckinEdgeChosen() { return std::getenv(ckinEdgeVariable) != nullptr; }

double ckinRamp() {
    const char* name = ckinEdgeVariable;
    const char* value = std::getenv(name);
    if (!value)
        return loopEdge;
    double ramp = std::ceil(parseNumber(value, name) * 1e-12 / 0.8 / loopStep - 1e-6) * loopStep;
    if (!(ramp >= loopEdge / 2 && ramp <= 1e-9))
        throw std::runtime_error(std::string(name) + " asks for a " + number(ramp * 1e12) +
                                 " ps CKIN ramp, outside 50 to 1000 ps");
    return ramp;
}

// Reference rate of make loop-rates, through signoff's --at as for the CKIN edge, or of the loop
// bench's rate argument (CI's loop_100). The loop bench proper keeps 200 MHz.
bool ckinRateChosen() { return std::getenv(ckinRateVariable) != nullptr; }

bool setCkinRate(const std::string& mhz) {
    if (ckinRateChosen()) {
        std::cerr << "dllbench: the rate is given both as an argument and through " << ckinRateVariable << "\n";
        return false;
    }
    return setenv(ckinRateVariable, mhz.c_str(), 1) == 0;
}

double ckinPeriod() {
    const char* value = std::getenv(ckinRateVariable);
    if (!value)
        return loopPeriod;
    double rate = parseNumber(value, ckinRateVariable);
    if (!(rate >= lowestRateMhz && rate <= highestRateMhz))
        throw std::runtime_error(std::string(ckinRateVariable) + " asks for " + number(rate) +
                                 " MHz, outside 100 to 200 MHz");
    return 1e-6 / rate;
}

// Board supply step of make loop-supply-step, through signoff's --at as for the CKIN edge
bool supplyStepChosen() { return std::getenv(supplyStepVariable) != nullptr; }

double supplyStepChange() {
    const char* value = std::getenv(supplyStepVariable);
    if (!value)
        return 0;
    double change = parseNumber(value, supplyStepVariable) * 1e-3;
    if (!(std::fabs(change) >= 1e-3 && std::fabs(change) <= 0.2))
        throw std::runtime_error(std::string(supplyStepVariable) + " asks for a " + number(change * 1e3) +
                                 " mV step, outside 1 to 200 mV either way");
    return change;
}

// REFERENCE

std::vector<double> referenceEdges(double period, double delay, double edge, int edges, int stepEdge,
                                   double shift) {
    if (!(period > 0 && edge > 0 && edge < period / 4 && edges > 0))
        throw std::runtime_error("reference needs a positive period, edges and edge count");
    if (std::fabs(shift) >= period / 4)
        throw std::runtime_error("reference phase step must stay under a quarter period");
    std::vector<double> times;
    for (int k = 0; k < edges; ++k)
        times.push_back(delay + edge / 2 + k * period + (k >= stepEdge ? shift : 0));
    return times;
}

std::string clockSource(const std::string& name, const std::string& node, double supply, double period,
                        double delay, double edge, int edges, int stepEdge, double shift) {
    std::ostringstream out;
    out << name << " " << node << "_drive 0 pwl(0 " << number(supply);
    for (double middle : referenceEdges(period, delay, edge, edges, stepEdge, shift)) {
        double fall = middle - edge / 2, rise = fall + period / 2;
        out << " " << number(fall) << " " << number(supply) << " " << number(fall + edge) << " 0 " << number(rise)
            << " 0 " << number(rise + edge) << " " << number(supply);
    }
    out << ")\nr" << name << " " << node << "_drive " << node << " 50\n";
    return out.str();
}

std::vector<bool> sampleFlag(const Waveform& flag, const std::vector<double>& times, double after, double half) {
    std::vector<bool> samples;
    for (double time : times)
        samples.push_back(valueAt(flag, time + after) > half);
    return samples;
}

std::vector<double> detectorSkews(const Waveform& ref, const Waveform& fb, const std::vector<double>& references,
                                  double period) {
    if (!(period > 0))
        throw std::runtime_error("detector skews need a positive period");
    if (ref.time.size() < 2 || fb.time.size() < 2)
        throw std::runtime_error("detector skews need ref and fb waveforms");
    std::vector<double> skews;
    for (double reference : references) {
        double skew = std::nan("");
        std::vector<double> refRises = crossings(ref, 0, Edge::Rising, reference, reference + period / 2);
        if (!refRises.empty()) {
            const double rise = refRises.front();
            for (double fbRise : crossings(fb, 0, Edge::Rising, rise - period / 2, rise + period / 2))
                if (std::isnan(skew) || std::fabs(fbRise - rise) < std::fabs(skew))
                    skew = fbRise - rise;
        }
        skews.push_back(skew);
    }
    return skews;
}

double supplyPower(const Waveform& current, double from, double to, double supply) {
    if (!(to > from))
        throw std::runtime_error("power window is empty");
    // The source current is negative while it delivers power
    double power = -supply * meanOver(current, from, to);
    if (!(power > 0))
        throw std::runtime_error("supply power is not positive");
    return power;
}

void writeTrajectory(const std::vector<CyclePair>& pairs, const Waveform& vc, double period,
                     const std::string& errorPath, const std::string& vcPath) {
    std::vector<double> cycle, time, error, level;
    for (const CyclePair& pair : pairs) {
        cycle.push_back(static_cast<double>(pair.launch));
        time.push_back(pair.referenceTime * 1e9);
        error.push_back(pair.error * 1e12);
        level.push_back(valueAt(vc, pair.referenceTime));
    }
    writeCsv(errorPath, {"launch", "time_ns", "e_ps", "vc_v"}, {cycle, time, error, level});

    std::vector<double> sampleTime, sampleValue;
    double end = vc.time.back();
    std::size_t count = static_cast<std::size_t>(std::floor(end / (period / 10)));
    for (std::size_t i = 0; i <= count; ++i) {
        double t = std::min(end, i * period / 10);
        sampleTime.push_back(t * 1e9);
        sampleValue.push_back(valueAt(vc, t));
    }
    writeCsv(vcPath, {"time_ns", "vc_v"}, {sampleTime, sampleValue});
}

// SUPPLY RIPPLE

double rangeOver(const Waveform& wave, double from, double to) {
    if (!(to > from))
        throw std::runtime_error("ripple window is empty");
    if (wave.time.empty() || from < wave.time.front() || to > wave.time.back())
        throw std::runtime_error("ripple window is not inside the waveform");
    double low = std::min(valueAt(wave, from), valueAt(wave, to));
    double high = std::max(valueAt(wave, from), valueAt(wave, to));
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (!std::isfinite(wave.value[i]))
            throw std::runtime_error("ripple waveform holds a value that is not finite");
        if (wave.time[i] > from && wave.time[i] < to) {
            low = std::min(low, wave.value[i]);
            high = std::max(high, wave.value[i]);
        }
    }
    return high - low;
}

double toneAmplitude(const Waveform& wave, double frequency, double from, double to) {
    if (!(frequency > 0 && to > from))
        throw std::runtime_error("tone needs a positive frequency and a window");
    double cycles = (to - from) * frequency;
    if (std::round(cycles) < 1 || std::fabs(cycles - std::round(cycles)) > 1e-2)
        throw std::runtime_error("tone window holds " + number(cycles) + " cycles, not a whole number");

    // Fourier coefficients by trapezoids on the simulator's own steps. The mean comes off first,
    // because a window a picosecond off whole cycles leaks the 1.8 V level into the coefficients.
    const double level = meanOver(wave, from, to);
    Waveform inPhase{wave.time, {}}, quadrature{wave.time, {}};
    for (std::size_t i = 0; i < wave.time.size() && i < wave.value.size(); ++i) {
        double phase = 2 * M_PI * frequency * (wave.time[i] - from);
        inPhase.value.push_back((wave.value[i] - level) * std::cos(phase));
        quadrature.value.push_back((wave.value[i] - level) * std::sin(phase));
    }
    return 2 * std::hypot(meanOver(inPhase, from, to), meanOver(quadrature, from, to));
}

// TRANSISTOR LOOP

Trajectory SpiceLoop::run(const LoopStart& start) {
    const double period = start.period;
    const int supplyEdges = start.supplyCycles + start.supplyBackCycles;
    const int edges = start.cycles + supplyEdges + start.stepCycles + 1;
    const int stepEdge = start.stepCycles > 0 ? start.cycles + supplyEdges + 1 : edges;
    const double shift = start.stepShare * period;
    const double ramp = ckinRamp();
    std::vector<double> expected = referenceEdges(period, loopDelay, ramp, edges, stepEdge, shift);
    const double stop = expected.back() + period / 2;

    // The request rises half a period after the release edge, well after the first fb edge,
    // because the core can swallow its first CKIN edges while it starts up. The retimed
    // enable then follows a reference edge, so the PFD sees fb first.
    const double request = expected[start.releaseEdge] + period / 2;

    std::string rail = "{vdd}";
    if (start.supplyChange != 0) {
        const double from = expected.at(start.cycles);
        const std::string stepped = std::string("{vdd") + (start.supplyChange > 0 ? "+" : "-") +
                                    number(std::fabs(start.supplyChange)) + "}";
        rail = "pwl(0 {vdd} " + number(from) + " {vdd} " + number(from + supplyRise) + " " + stepped;
        if (start.supplyBackCycles > 0) {
            const double back = expected.at(start.cycles + start.supplyCycles);
            rail += " " + number(back) + " " + stepped + " " + number(back + supplyRise) + " {vdd}";
        }
        rail += ")";
    }

    std::ostringstream body;
    body << ".include " << workspace_.corner().root << "/benches/lib/supply.spice\n";
    body << logicSources(start.supply, start.band)
         << "venable enable_in 0 pwl(0 0 " << number(request) << " 0 " << number(request + loopEdge) << " "
         << number(start.supply) << ")\n"
         << coreInstance(rail) << "* REFERENCE\n"
         << clockSource("vckin", "ckin", start.supply, period, loopDelay, ramp, edges, stepEdge, shift)
         << ".ic v(vc)=" << number(start.vcStart) << "\n"
         // Without a guess for the core's rails the operating point at ff, band 1 failed every
         // stepping method, and the transient op settled with vc 0.21 V above the core's VSS
         << ".nodeset v(core_vdd)=" << number(start.supply) << " v(core_vss)=0 v(core_vddo)="
         << number(start.supply) << " v(core_vsso)=0 v(core_vddl)=" << number(start.supply) << " v(core_vssl)=0\n";
    std::ostringstream control;
    // vc and the core supply are read against core_vss, because the package makes that node
    // bounce against the bench's ground
    // The detector inputs are read against the core's mid-rail, where LOCKWIN's input inverters switch
    control << "save v(ckin) v(ck_data) v(vc) v(core_vdd) v(core_vss) v(harm) v(early) v(late) v(xcore.ref) "
               "v(xcore.fb) i(vvdd)\n"
            << "tran 10p " << number(stop) << " 0 " << number(loopStep) << "\n"
            << "let vc_core = v(vc) - v(core_vss)\n"
            << "let supply_core = v(core_vdd) - v(core_vss)\n"
            << "let ref_mid = v(xcore.ref) - (v(core_vdd) + v(core_vss))/2\n"
            << "let fb_mid = v(xcore.fb) - (v(core_vdd) + v(core_vss))/2\n"
            << "wrdata loop.txt v(ckin) v(ck_data) vc_core supply_core v(harm) v(early) v(late) ref_mid fb_mid "
               "i(vvdd)\n"
            << "let tlast = time[length(time)-1]\n"
            << "echo \"dllbench.tlast = $&tlast\"\n";
    std::vector<DeckResult> results = workspace_.run({{"loop", body.str(), control.str(), loopTolerance}}, true);
    if (!reachedEnd(requireValue(results[0].values, "dllbench.tlast", results[0].log), stop))
        throw std::runtime_error(results[0].log + ": the run did not reach its end");

    DataTable data = readWrdata(workspace_.path("loop.txt"));
    Waveform ckin = data.wave("time", "v(ckin)");
    Waveform ckData = data.wave("time", "v(ck_data)");

    Trajectory trajectory;
    trajectory.references = crossings(ckin, start.supply / 2, Edge::Falling);
    if (trajectory.references.size() != expected.size())
        throw std::runtime_error("loop run shows " + std::to_string(trajectory.references.size()) +
                                 " CKIN falling edges, expected " + std::to_string(expected.size()));
    for (std::size_t k = 0; k < expected.size(); ++k)
        if (std::fabs(trajectory.references[k] - expected[k]) > ramp)
            throw std::runtime_error("CKIN edge " + std::to_string(k) + " is not where the source put it");
    trajectory.samples = crossings(ckData, start.switchLevel, Edge::Falling);
    trajectory.harm = sampleFlag(data.wave("time", "v(harm)"), trajectory.references, harmDelay, start.supply / 2);
    trajectory.early = sampleFlag(data.wave("time", "v(early)"), trajectory.references, harmDelay, start.supply / 2);
    trajectory.late = sampleFlag(data.wave("time", "v(late)"), trajectory.references, harmDelay, start.supply / 2);
    trajectory.skews = detectorSkews(data.wave("time", "ref_mid"), data.wave("time", "fb_mid"),
                                     trajectory.references, period);
    trajectory.vc = data.wave("time", "vc_core");
    if (std::fabs(valueAt(trajectory.vc, 0) - start.vcStart) > startTolerance)
        throw std::runtime_error("the operating point put vc at " + number(valueAt(trajectory.vc, 0)) +
                                 " V against the core's VSS instead of " + number(start.vcStart) + " V");
    double powerStart = trajectory.references[start.cycles - powerCycles];
    double powerEnd = trajectory.references[start.cycles];
    trajectory.power = supplyPower(data.wave("time", "i(vvdd)"), powerStart, powerEnd, start.supply);

    // Ripple over the same whole number of logic clock cycles
    Waveform supplyCore = data.wave("time", "supply_core");
    trajectory.supplyRipple = rangeOver(supplyCore, powerStart, powerEnd);
    trajectory.supplyTone = toneAmplitude(supplyCore, 1 / (4 * period), powerStart, powerEnd);
    trajectory.supplyHalfTone = toneAmplitude(supplyCore, 1 / (2 * period), powerStart, powerEnd);
    return trajectory;
}

}  // namespace dll
