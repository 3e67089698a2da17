#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "line.hpp"
#include "loop_model.hpp"
#include "params.hpp"

using namespace dllmodel;

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& name, const std::string& detail = "") {
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

bool near(double value, double expected, double share) {
    return std::fabs(value - expected) <= share * std::fabs(expected);
}

std::string show(double value) {
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

bool throws(const std::function<void()>& action, const std::string& fragment) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return std::string(error.what()).find(fragment) != std::string::npos;
    }
    return false;
}

std::string readText(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Delay D = period * exp(-slope * (vc - vcLock)) in every band, constant pump current
std::string exponentialSet(double period, double vcLock, double slope, double capacitance, double current,
                           const std::string& offsetLines = "pfd_offset_vc 0.9 1.4\npfd_offset 0 0\n") {
    std::ostringstream text;
    text.precision(10);
    text << "vdd 1.8\ntemp 27\nc_loop " << capacitance << "\n";
    text << "pump_vc 0.5 1.5\npump_up " << current << " " << current << "\npump_dn " << current << " " << current
         << "\n";
    text << "preset_v 1.44\npreset_time 10e-9\npfd_reset 150e-12\n" << offsetLines;
    text << "vc_floor 0.9\nvc_inner_floor 1.0\nvc_inner_top 1.3\nvc_top 1.4\n";
    text << "lockwin_early 50e-12\nlockwin_late 50e-12\nbias_start 0.3e-6\nrefmon_timeout 52e-9\n";
    for (int band = 0; band < bandCount; ++band) {
        double scale = std::pow(2.0, band - 1);
        text << "band" << band << "_vc";
        for (int i = 0; i < 9; ++i)
            text << " " << 0.9 + 0.063 * i;
        text << "\nband" << band << "_delay";
        for (int i = 0; i < 9; ++i)
            text << " " << scale * period * std::exp(-slope * (0.9 + 0.063 * i - vcLock));
        text << "\n";
    }
    return text.str();
}

// TESTS

void testPchip() {
    // A pure exponential is a straight line in ln(delay)
    Params params = parseParams(exponentialSet(5e-9, 1.1, 4.0, 5.4e-12, 20e-6), "exponential");
    Line line(params);
    for (double vc : {0.93, 1.0, 1.1, 1.27, 1.39}) {
        double delay = 5e-9 * std::exp(-4.0 * (vc - 1.1));
        check(near(line.gain(vc, 1), 4.0 * delay, 0.01), "pchip slope at " + show(vc) + " V",
              show(line.gain(vc, 1)) + " against " + show(4.0 * delay));
        check(near(line.delay(vc, 1), delay, 1e-6), "pchip value at " + show(vc) + " V");
    }

    // An exponential over a floor, as a starved line, needs 33 points across the window for 1%
    std::vector<double> x, y;
    auto shape = [](double vc) { return 1.2e-9 + 2.1e-9 * std::exp(-(vc - 0.9) / 0.07); };
    auto shapeSlope = [](double vc) { return 2.1e-9 / 0.07 * std::exp(-(vc - 0.9) / 0.07); };
    for (int i = 0; i < 33; ++i) {
        x.push_back(0.9 + 0.01575 * i);
        y.push_back(std::log(shape(x.back())));
    }
    Pchip curve(x, y);
    double worst = 0;
    for (double vc = 0.9; vc < 1.404; vc += 0.002) {
        double slope = -std::exp(curve.value(vc)) * curve.slope(vc);
        worst = std::max(worst, std::fabs(slope / shapeSlope(vc) - 1));
    }
    check(worst < 0.01, "pchip slope on an exponential over a floor", "worst " + show(100 * worst) + "%");

    // Monotone on the provisional table, never a chord
    Params cold = readParams("tests/cases/params_tt_cold.txt");
    Line coldLine(cold);
    bool monotone = true;
    for (int band = 0; band < bandCount; ++band)
        for (double vc = 0.85; vc < 1.5; vc += 0.001)
            if (!(coldLine.gain(vc, band) > 0))
                monotone = false;
    check(monotone, "delay falls with vc over the whole table");
}

void testKnownGain() {
    double period = 5e-9, slope = 4.0, capacitance = 5.4e-12, current = 20e-6;
    double a = current * slope * period / capacitance;
    Params params = parseParams(exponentialSet(period, 1.1, slope, capacitance, current), "known gain");
    Bandwidth result = openBandwidth(params, 1 / period, 1);
    check(result.fit.valid, "decay fit at a known gain");
    check(near(result.fit.a, a, 0.02), "decay per cycle equals Icp*Kdl/C",
          show(result.fit.a) + " against " + show(a));
    double expected = -std::log(1 - a) / (period * 2 * std::acos(-1.0)) / 1e6;
    check(near(result.mhz, expected, 0.02), "bandwidth equals -ln(1-a)*Fref/(2*pi)",
          show(result.mhz) + " MHz against " + show(expected));
    check(std::fabs(result.lock.error) < 1e-12, "settles on the period without offset",
          show(result.lock.error * 1e12) + " ps");

    // A detector that sees 0.78 of the error slows the loop as a pump 22% weaker would
    Params partial = parseParams(exponentialSet(period, 1.1, slope, capacitance, current) + "pfd_gain 0.78\n",
                                 "detector gain");
    Bandwidth seen = openBandwidth(partial, 1 / period, 1);
    check(near(seen.fit.a / result.fit.a, 0.78, 0.03), "detector gain scales the per-cycle gain",
          show(seen.fit.a) + " against " + show(result.fit.a));
    check(std::fabs(seen.lock.error) < 1e-12, "detector gain leaves the lock point", show(seen.lock.error * 1e12) + " ps");
    check(throws([&] { parseParams(exponentialSet(period, 1.1, slope, capacitance, current) + "pfd_gain 0\n", "zero"); },
                 "pfd_gain must lie"),
          "reader fails on a detector that sees nothing");

    Params doubled = parseParams(exponentialSet(period, 1.1, slope, 2 * capacitance, current), "doubled C");
    Bandwidth half = openBandwidth(doubled, 1 / period, 1);
    check(near(half.fit.a, a / 2, 0.02), "doubled C halves the gain", show(half.fit.a) + " against " + show(a / 2));
}

// Band 1, the path 1% short of one period, the detector released after edge 4
OpenStep nearLockStep(const Params& params, double period, int cycles) {
    Line line(params);
    OpenStep setup;
    setup.frequency = 1 / period;
    setup.band = 1;
    setup.vcStart = line.lockVc(1, 0.99 * period, 0, 0, 1.8);
    setup.enableEdge = 4;
    setup.cycles = cycles;
    return setup;
}

void testSign() {
    double period = 5e-9;
    Params params = parseParams(exponentialSet(period, 1.1, 4.0, 5.4e-12, 20e-6), "sign");
    OpenStep setup = nearLockStep(params, period, 420);
    setup.phaseStepEdge = 400;
    setup.phaseStep = -20e-12;
    std::vector<CycleError> errors = stepResponse(params, setup);

    // Reference early by 20 ps: the path is too long, up wins and vc rises
    double before = 0, after = 0;
    for (const CycleError& error : errors) {
        if (error.cycle == 400)
            before = error.vc;
        if (error.cycle == 402)
            after = error.vc;
    }
    double expected = 20e-6 * 20e-12 / 5.4e-12;
    check(after > before, "path too long raises vc", show((after - before) * 1e3) + " mV");
    check(near(after - before, expected, 0.1), "vc step from a late error",
          show((after - before) * 1e3) + " mV against " + show(expected * 1e3));

    // Path too short at the start: dn wins and the error shrinks
    check(errors[10].error < 0 && errors[30].error > errors[10].error, "path too short lengthens the path");
}

void testOffset() {
    // Known answers between and beyond the four levels, unequal steps on both sides
    std::string levels = "pfd_offset_vc 0.9 1.0 1.3 1.4\npfd_offset -26e-12 -22e-12 -2e-12 3e-12\n";
    Params params = parseParams(exponentialSet(5e-9, 1.1, 4.0, 5.4e-12, 20e-6, levels), "offset");
    const std::pair<double, double> answers[] = {
        {0.9, -26e-12}, {0.95, -24e-12}, {1.15, -12e-12}, {1.3, -2e-12}, {1.38, 2e-12},
        {1.4, 3e-12},   {0.5, -26e-12},  {1.8, 3e-12},    {1.0, -22e-12}};
    for (const auto& [vc, offset] : answers)
        check(std::fabs(params.pfdOffsetAt(vc) - offset) < 1e-16, "offset at " + show(vc) + " V",
              show(params.pfdOffsetAt(vc) * 1e12) + " ps against " + show(offset * 1e12));

    // The lock point takes the offset at its own vc: D = T - offset there
    double period = 5e-9;
    Line line(params);
    double vc = line.lockVc(1, period, 0, 1.8);
    check(std::fabs(line.delay(vc, 1) + params.pfdOffsetAt(vc) - period) < 1e-15, "lock point with the offset",
          show((line.delay(vc, 1) + params.pfdOffsetAt(vc) - period) * 1e12) + " ps left");
    double expected = 1.1;
    for (int i = 0; i < 20; ++i)
        expected = 1.1 + std::log(period / (period - (-22e-12 + (expected - 1.0) / 0.3 * 20e-12))) / 4.0;
    check(std::fabs(vc - expected) < 2e-5, "lock point between levels", show(vc) + " V against " + show(expected));

    // Reader
    auto withOffset = [&](const std::string& lines) {
        return [lines] { parseParams(exponentialSet(5e-9, 1.1, 4.0, 5.4e-12, 20e-6, lines), "offset"); };
    };
    check(throws(withOffset("pfd_offset -26e-12 -22e-12 -2e-12 3e-12\n"), "missing key pfd_offset_vc"),
          "reader fails without pfd_offset_vc");
    check(throws(withOffset("pfd_offset_vc 0.9 1.0 1.3 1.4\n"), "missing key pfd_offset"),
          "reader fails without pfd_offset");
    check(throws(withOffset("pfd_offset_vc 0.9 1.0 1.3 1.4\npfd_offset -26e-12 -2x2e-12 -2e-12 3e-12\n"),
                 "not a number"),
          "reader fails on a garbled offset");
    check(throws(withOffset("pfd_offset_vc 0.9 1.0 1.3 1.4\npfd_offset -26e-12 -22e-12 -2e-12\n"), "has 4 values"),
          "reader fails on an offset table of the wrong length");
    check(throws(withOffset("pfd_offset_vc 0.9 1.3 1.0 1.4\npfd_offset -26e-12 -22e-12 -2e-12 3e-12\n"),
                 "rising order"),
          "reader fails on offset levels out of order");
    check(throws(withOffset("pfd_offset_vc 0.9 1.0 1.3 1.4\npfd_offset -26e-12 -22e-12 -2e-12 3e-9\n"),
                 "not plausible"),
          "reader fails on an offset in ns");
    check(throws(withOffset("pfd_offset_vc 1.1\npfd_offset 0\n"), "at least two points"),
          "reader fails on a single offset");
}

void testPairing() {
    // A run that slips one period must read as T, not as zero
    double period = 5e-9;
    std::vector<EdgeRecord> edges;
    for (long k = 0; k < 10; ++k) {
        double delay = k < 5 ? period - 2e-12 : 2 * period - 2e-12;
        edges.push_back({k, k * period, k * period + delay, delay, period, 1.0, 1, false});
    }
    std::vector<CycleError> errors = cycleErrors(edges);
    check(errors.size() == 9, "one error for each pair of edges");
    check(std::fabs(errors[2].error + 2e-12) < 1e-15, "error before the slip");
    check(std::fabs(errors[7].error - (period - 2e-12)) < 1e-15, "slipped edge reads one period late");
}

void testFit() {
    std::vector<double> errors;
    for (int n = 0; n < 300; ++n)
        errors.push_back(-3e-12 + 5e-12 * std::pow(1 - 0.04, n));
    DecayFit fit = fitDecay(errors, -3e-12, 3);
    check(fit.valid && near(fit.a, 0.04, 1e-6), "fit of a made-up decay", show(fit.a));
}

void testSupplyRide() {
    // The excursion is the sampling edge's whole error, the lock point's static error included,
    // so each step is read against the same ride with no sensitivity
    Params params = readParams("tests/cases/params_tt_cold.txt");
    SupplyRide still = supplyRide(params, 200e6, 0);
    bool quiet = still.steps.size() == 2;
    for (const SupplyRideStep& step : still.steps)
        quiet = quiet && step.outside == 0 && step.lockLow == 0 && step.lockBack;
    check(quiet && still.bandChanges == 0 && still.searchRestarts == 0, "no sensitivity, no disturbance");
    if (still.steps.size() != 2)
        return;
    const double offset = still.steps[0].excursion;
    check(std::fabs(still.steps[1].excursion - offset) < 0.5e-12 && std::fabs(offset) < 30e-12,
          "no sensitivity leaves only the static error, the same after both steps",
          show(still.steps[0].excursion * 1e12) + " and " + show(still.steps[1].excursion * 1e12) + " ps");

    // 2 ps/mV and a 50 mV drop put the first edges 100 ps late, give or take the loop's pull
    SupplyRide late = supplyRide(params, 200e6, -2e-9);
    check(late.locked && late.steps.size() == 2, "supply ride locks and takes both steps");
    if (late.steps.size() != 2)
        return;
    check(late.steps[0].excursion - offset > 85e-12 && late.steps[0].excursion - offset < 105e-12,
          "supply drop moves the edge late", show((late.steps[0].excursion - offset) * 1e12) + " ps");
    check(late.steps[1].excursion - offset < -85e-12 && late.steps[1].excursion - offset > -105e-12,
          "supply rise moves it early", show((late.steps[1].excursion - offset) * 1e12) + " ps");
    check(late.steps[0].outside > 0 && late.steps[0].outside < 2e-6,
          "edge back in the window", show(late.steps[0].outside * 1e6) + " us");

    SupplyRide early = supplyRide(params, 200e6, 2e-9);
    check(early.steps.size() == 2 && early.steps[0].excursion - offset < -85e-12,
          "opposite sensitivity moves the edge early",
          early.steps.empty() ? "no steps" : show((early.steps[0].excursion - offset) * 1e12) + " ps");

    // The ramp goes in linearly
    Simulator sim(params, 5e-9, 5e-9);
    sim.addSupplyStep({1e-6, 1e-9, -0.05});
    check(near(sim.supplyChange(1e-6 + 0.25e-9), -0.0125, 1e-9) && sim.supplyChange(0.9e-6) == 0 &&
              near(sim.supplyChange(2e-6), -0.05, 1e-12),
          "supply step ramps over its rise time");
    check(throws([&] { sim.addSupplyStep({1e-6, 0, -0.05}); }, "positive rise"), "a step without a rise time fails");

    // Mean over an edge's flight: 5 ns from the step's start is 4.5 ns of the full drop
    check(near(sim.supplyChangeOver(1e-6, 1e-6 + 5e-9), -0.045, 1e-12), "mean over a flight that starts with the step");
    check(near(sim.supplyChangeOver(1e-6 - 2e-9, 1e-6 + 2e-9), -0.01875, 1e-12),
          "mean over a flight across the ramp");
    check(near(sim.supplyChangeOver(1e-6 + 0.25e-9, 1e-6 + 0.75e-9), -0.025, 1e-12), "mean inside the ramp");
    check(sim.supplyChangeOver(0.5e-6, 0.9e-6) == 0 && near(sim.supplyChangeOver(2e-6, 3e-6), -0.05, 1e-12),
          "mean before and after the step");
    check(near(sim.supplyChangeOver(1.5e-6, 1.5e-6), -0.05, 1e-12), "a flight of no length reads the point");
    check(throws([&] { sim.supplyChangeOver(2e-6, 1e-6); }, "ends before"), "a flight that ends before it starts fails");
}

// Two poles: vc through the pump, the line's vc through its lag p = exp(-T/lag) a period, read at
// each reference edge. The slow root of (z - 1)(z - p) + a(1 - p) = 0 sets the tail.
double laggedDecay(double a, double period, double lag) {
    double p = std::exp(-period / lag);
    return 1 - ((1 + p) + std::sqrt((1 - p) * (1 - p) - 4 * a * (1 - p))) / 2;
}

DecayFit laggedTail(const Params& params, double period) {
    OpenStep setup = nearLockStep(params, period, 300);
    std::vector<CycleError> errors = stepResponse(params, setup);
    std::vector<double> values;
    for (const CycleError& error : errors)
        if (error.cycle > setup.enableEdge + 1)
            values.push_back(error.error);
    return fitDecay(values, values.back(), 20);
}

void testLineLag() {
    double period = 5e-9, slope = 4.0, capacitance = 5.4e-12, current = 20e-6;
    double a = current * slope * period / capacitance;
    std::string base = exponentialSet(period, 1.1, slope, capacitance, current);

    Params instant = parseParams(base, "no lag");
    check(instant.lineLag == 0 && instant.lineSense == 0, "a set without line_lag follows vc at once");
    DecayFit plain = laggedTail(instant, period);
    check(plain.valid && near(plain.a, a, 0.03), "no lag keeps Icp*Kdl/C", show(plain.a) + " against " + show(a));

    for (double lag : {2 * period, period}) {
        Params lagged = parseParams(base + "line_lag " + show(lag) + "\n", "lag");
        DecayFit tail = laggedTail(lagged, period);
        double expected = laggedDecay(a, period, lag);
        check(tail.valid && near(tail.a, expected, 0.03),
              "tail with a " + show(lag * 1e9) + " ns lag", show(tail.a) + " against " + show(expected));
        check(!near(tail.a, laggedDecay(a, period, lag == period ? 2 * period : period), 0.05),
              "a lag twice or half as long is told apart", show(tail.a));
    }

    // A later read sees part of the pump's change on the edge launched with it, which
    // shortens the loop's latency
    Params early = parseParams(base + "line_lag 10e-9\n", "sense 0");
    Params late = parseParams(base + "line_lag 10e-9\nline_sense 2e-9\n", "sense 2 ns");
    double earlyGain = laggedTail(early, period).a, lateGain = laggedTail(late, period).a;
    check(lateGain < earlyGain && lateGain > a, "a later read shortens the latency, so the tail slows toward Icp*Kdl/C",
          show(lateGain) + " against " + show(earlyGain));

    check(throws([&] { Simulator(late, 3.9e-9, 3.9e-9, OpenSetup{1, 1.1, 4}); }, "line_sense must be under"),
          "a read after half the period fails");
    check(throws([&] { parseParams(base + "line_lag -1e-9\n", "negative"); }, "line_lag must lie"),
          "reader fails on a negative lag");
    check(throws([&] { parseParams(base + "line_lag 1e-8\nline_sense 2e-9x\n", "garbled"); }, "not a number"),
          "reader fails on a garbled sense time");
}

void testReader() {
    const std::string path = "tests/cases/params_tt_cold.txt";
    std::string text = readText(path);
    check(!throws([&] { parseParams(text, path); }, ""), "cold parameter set reads");
    check(!throws([&] { readParams("tests/cases/params_tt_hot.txt"); }, ""), "hot parameter set reads");

    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string copy = text;
        std::size_t at = copy.find(from);
        if (at == std::string::npos)
            throw std::logic_error("test text lacks " + from);
        return copy.replace(at, from.size(), to);
    };
    check(throws([&] { parseParams(replaced("\nc_loop", "\n# c_loop"), "missing"); }, "missing key c_loop"),
          "reader fails on a missing key");
    // Whole lines by key, so the checks do not depend on the values that make params wrote
    auto line = [&](const std::string& key) {
        std::size_t at = text.find("\n" + key + " ");
        if (at == std::string::npos)
            throw std::logic_error("test text lacks " + key);
        std::size_t end = text.find('\n', at + 1);
        return text.substr(at + 1, end - at - 1);
    };
    std::string presetLine = line("preset_v");
    std::string bandLine = line("band0_vc");
    std::istringstream bandWords(bandLine);
    std::string key, first, second, rest;
    bandWords >> key >> first >> second;
    std::getline(bandWords, rest);
    std::string swapped = key + " " + second + " " + first + rest;

    check(throws([&] { parseParams(replaced(presetLine, "preset_v 1.4x4"), "garbled"); }, "not a number"),
          "reader fails on a garbled number");
    check(throws([&] { parseParams(replaced("pump_dn", "pump_dn 20e-6 nan"), "nan"); }, "not a number"),
          "reader fails on nan");
    check(throws([&] { parseParams(text + "c_lop 5e-12\n", "unknown"); }, "unknown key"),
          "reader fails on an unknown key");
    check(throws([&] { parseParams(replaced(bandLine, swapped), "order"); }, "rising order"),
          "reader fails on a table out of order");
    check(throws([&] { parseParams(text + "vdd 1.8\n", "twice"); }, "given twice"), "reader fails on a key given twice");
    std::string offsetLine = line("pfd_offset");
    check(throws([&] { parseParams(replaced(offsetLine, "pfd_offset 1e-12 nan 2e-12 3e-12"), "nan"); }, "not a number"),
          "reader fails on a garbled offset in the measured set");
    check(throws([&] { parseParams(replaced("\npfd_offset_vc", "\n# pfd_offset_vc"), "missing"); },
                 "missing key pfd_offset_vc"),
          "reader fails on a measured set without the offset levels");
    check(throws([&] { readParams("tests/cases/no_such_params.txt"); }, "cannot open"),
          "reader fails on a missing file");
}

}  // namespace

int main() {
    const std::pair<const char*, void (*)()> groups[] = {
        {"pchip", testPchip},   {"known gain", testKnownGain}, {"sign", testSign},
        {"pairing", testPairing}, {"fit", testFit},           {"reader", testReader},
        {"offset", testOffset}, {"supply ride", testSupplyRide}, {"line lag", testLineLag},
    };
    for (const auto& [name, test] : groups) {
        try {
            test();
        } catch (const std::exception& error) {
            check(false, name, std::string("threw ") + error.what());
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
