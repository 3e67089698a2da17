#include <cmath>
#include <cstdio>
#include <filesystem>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "bench.hpp"
#include "corner.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "params.hpp"
#include "response.hpp"
#include "table.hpp"
#include "checks.hpp"

using namespace dll;

void lazyTableTests();
void jitterTests();
void datasheetTests();
void supplyTests();

using namespace checks;

namespace {

bool mentions(const std::vector<std::string>& problems, const std::string& text) {
    for (const std::string& problem : problems)
        if (problem.find(text) != std::string::npos)
            return true;
    return false;
}

Waveform sine(double frequency, double step, double stop) {
    Waveform wave;
    for (double t = 0; t <= stop; t += step) {
        wave.time.push_back(t);
        wave.value.push_back(std::sin(2 * M_PI * frequency * t));
    }
    return wave;
}

// Square clock with 100 ps linear edges, falling first at firstFall
Waveform clock(double period, double firstFall, int cycles, double high, double delay) {
    Waveform wave;
    double edge = 100e-12;
    wave.time.push_back(0);
    wave.value.push_back(high);
    for (int k = 0; k < cycles; ++k) {
        double fall = firstFall + k * period + delay;
        double rise = fall + period / 2;
        wave.time.insert(wave.time.end(), {fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2});
        wave.value.insert(wave.value.end(), {high, 0, 0, high});
    }
    wave.time.push_back(firstFall + cycles * period + delay);
    wave.value.push_back(high);
    return wave;
}

std::vector<double> grid(double start, double period, int count, double offset) {
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(start + k * period + offset);
    return times;
}

// CROSSINGS

void testCrossings() {
    const double frequency = 100e6, period = 1 / frequency;
    Waveform wave = sine(frequency, 5e-12, 3 * period);
    std::vector<double> rising = crossings(wave, 0.5, Edge::Rising);
    std::vector<double> falling = crossings(wave, 0.5, Edge::Falling);
    check("sine rising count", rising.size() == 3, std::to_string(rising.size()));
    check("sine falling count", falling.size() == 3, std::to_string(falling.size()));
    if (rising.size() == 3 && falling.size() == 3) {
        near("sine first rising at T/12", rising[0], period / 12, 0.2e-12);
        near("sine first falling at 5T/12", falling[0], 5 * period / 12, 0.2e-12);
        near("sine third rising", rising[2], 2 * period + period / 12, 0.2e-12);
    }

    Waveform ramp{{0, 1e-9, 2e-9, 3e-9}, {0, 1.8, 1.8, 0}};
    std::vector<double> up = crossings(ramp, 0.9, Edge::Rising);
    std::vector<double> down = crossings(ramp, 1.5, Edge::Falling);
    check("ramp one rising", up.size() == 1);
    check("ramp one falling", down.size() == 1);
    if (up.size() == 1)
        near("ramp rising at 0.5 ns", up[0], 0.5e-9, 1e-18);
    if (down.size() == 1)
        near("ramp falling through 1.5 V", down[0], 2e-9 + 1e-9 * (0.3 / 1.8), 1e-18);

    std::vector<double> windowed = crossings(wave, 0.5, Edge::Rising, period, 3 * period);
    check("window drops the first rising", windowed.size() == 2);

    Waveform touch{{0, 1e-9, 2e-9}, {0, 0.9, 0}};
    check("touching the level is no edge", crossings(touch, 0.9, Edge::Rising).empty() &&
                                               crossings(touch, 0.9, Edge::Falling).empty());

    near("value between points", valueAt(ramp, 0.25e-9), 0.45, 1e-12);
    throws("value outside the waveform", [&] { valueAt(ramp, 4e-9); });
    Waveform broken{{0, 1e-9, 2e-9}, {0, NAN, 1}};
    throws("crossings of a NaN waveform", [&] { crossings(broken, 0.5, Edge::Rising); });
    Waveform backwards{{0, 2e-9, 1e-9}, {0, 1, 0}};
    throws("crossings of time running backwards", [&] { crossings(backwards, 0.5, Edge::Rising); });
}

// PAIRING AND STATISTICS

// One sampling edge for each launch, landing error(k) after the reference edge that follows it
std::vector<double> launched(const std::vector<double>& references, const std::function<double(std::size_t)>& error) {
    std::vector<double> samples;
    for (std::size_t k = 0; k + 1 < references.size(); ++k)
        samples.push_back(references[k + 1] + error(k));
    return samples;
}

void testPairing() {
    const double period = 5e-9;
    std::vector<double> references = grid(2e-9, period, 40, 0);

    // Launch k lands k ps late, so each error names the edge that was taken
    std::vector<double> samples = launched(references, [](std::size_t k) { return k * 1e-12; });
    EdgePairing fromFirst = pairByIndex(references, samples, period, 0, 1.0);
    EdgePairing fromFifth = pairByIndex(references, samples, period, 5, 1.0);
    check("pairs from edge 0", fromFirst.pairs.size() == 39, std::to_string(fromFirst.pairs.size()));
    check("pairs from edge 5", fromFifth.pairs.size() == 34, std::to_string(fromFifth.pairs.size()));
    check("first pair launched by edge 0", fromFirst.pairs.front().launch == 0);
    check("first pair launched by edge 5", fromFifth.pairs.front().launch == 5);
    near("edge 5 compared with edge 6", fromFifth.pairs.front().referenceTime, references[6], 1e-18);
    near("edge 5 lands 5 ps late", fromFifth.pairs.front().error, 5e-12, 1e-18);
    near("edge 12 lands 12 ps late", fromFifth.pairs[7].error, 12e-12, 1e-18);
    check("steady runs have no slip", !fromFirst.slip && !fromFifth.slip);

    // Path 3% long: launch 4 lands after reference edge 5 and must be passed over
    std::vector<double> late = launched(references, [&](std::size_t) { return 0.03 * period; });
    EdgePairing lateStart = pairByIndex(references, late, period, 5, 1.03);
    near("late start skips the edge before", lateStart.pairs.front().sampleTime, references[6] + 0.03 * period,
         1e-18);
    near("late edge gives a positive error", lateStart.pairs.front().error, 150e-12, 1e-18);
    std::vector<double> early = launched(references, [&](std::size_t) { return -0.03 * period; });
    EdgePairing earlyStart = pairByIndex(references, early, period, 5, 0.97);
    check("early start pairs launch 5 first", earlyStart.pairs.front().launch == 5);
    near("early edge gives a negative error", earlyStart.pairs.front().error, -150e-12, 1e-18);

    // Sampling edge of launch 12 lost
    std::vector<double> missing = launched(references, [](std::size_t) { return 20e-12; });
    missing.erase(missing.begin() + 12);
    EdgePairing lost = pairByIndex(references, missing, period, 5, 1.0);
    check("lost edge is a slip", lost.slip.has_value());
    if (lost.slip) {
        check("slip at cycle 7", lost.slip->cycle == 7, std::to_string(lost.slip->cycle));
        check("slip at launch 12", lost.slip->launch == 12, std::to_string(lost.slip->launch));
        near("slip error is a period late", lost.slip->error, period + 20e-12, 1e-18);
    }
    near("no pairing again after the slip", lost.pairs[10].error, period + 20e-12, 1e-18);

    // Extra edge 0.4 T after reference edge 13
    std::vector<double> extra = launched(references, [](std::size_t) { return 20e-12; });
    extra.insert(extra.begin() + 13, references[13] + 0.4 * period);
    EdgePairing doubled = pairByIndex(references, extra, period, 5, 1.0);
    check("extra edge is a slip at cycle 8", doubled.slip && doubled.slip->cycle == 8 && doubled.slip->error < 0);

    // Steady drift toward two periods, 0.11 T a cycle from launch 5
    std::vector<double> drift = launched(references, [&](std::size_t k) { return k < 5 ? 0.0 : 0.11 * period * (k - 5); });
    EdgePairing runaway = pairByIndex(references, drift, period, 5, 1.0);
    check("drift past half a period is a slip at cycle 5", runaway.slip && runaway.slip->cycle == 5);

    throws("no reference edges", [&] { pairByIndex({}, samples, period, 0, 1.0); });
    throws("no sampling edges", [&] { pairByIndex(references, {}, period, 0, 1.0); });
    throws("first launch is the last reference edge", [&] { pairByIndex(references, samples, period, 39, 1.0); });
    throws("start path 10% short", [&] { pairByIndex(references, samples, period, 0, 0.9); });
    throws("zero period", [&] { pairByIndex(references, samples, 0, 0, 1.0); });
    std::vector<double> garbled = samples;
    garbled[10] = NAN;
    throws("NaN sampling edge", [&] { pairByIndex(references, garbled, period, 0, 1.0); });
    std::vector<double> unsorted = samples;
    std::swap(unsorted[10], unsorted[11]);
    throws("unsorted sampling edges", [&] { pairByIndex(references, unsorted, period, 0, 1.0); });
    std::vector<double> unsortedReferences = references;
    std::swap(unsortedReferences[3], unsortedReferences[4]);
    throws("unsorted reference edges", [&] { pairByIndex(unsortedReferences, samples, period, 0, 1.0); });
    std::vector<double> garbledReferences = references;
    garbledReferences[2] = NAN;
    throws("NaN reference edge", [&] { pairByIndex(garbledReferences, samples, period, 0, 1.0); });

    near("mean", mean({1, 2, 6}), 3, 1e-12);
    near("peak-to-peak", peakToPeak({-2, 5, 1}), 7, 1e-12);
    throws("mean of nothing", [] { mean({}); });
    throws("peak-to-peak with NaN", [] { peakToPeak({1, NAN}); });
}

// SUPPLY AVERAGE

void testPower() {
    Waveform current{{0, 1e-9, 2e-9, 4e-9}, {-1e-3, -3e-3, -1e-3, -1e-3}};
    near("trapezoid mean over a triangle", meanOver(current, 0, 2e-9), -2e-3, 1e-12);
    near("mean over a clipped window", meanOver(current, 0.5e-9, 1.5e-9), -2.5e-3, 1e-12);
    throws("window beyond the data", [&] { meanOver(current, 1e-9, 5e-9); });

    Waveform steady{{0, 200e-9}, {-2e-3, -2e-3}};
    near("1.8 V at 2 mA is 3.6 mW", supplyPower(steady, 50e-9, 150e-9, 1.8), 3.6e-3, 1e-12);
    Waveform sinking{{0, 200e-9}, {2e-3, 2e-3}};
    throws("supply sinking current", [&] { supplyPower(sinking, 50e-9, 150e-9, 1.8); });
    throws("empty power window", [&] { supplyPower(steady, 150e-9, 50e-9, 1.8); });
}

// CKIN EDGE OF THE LOOP RUN

void testCkinRamp() {
    const char* name = "SIGNOFF_CKIN_EDGE_1090_PS";
    unsetenv(name);
    check("no edge chosen without the variable", !ckinEdgeChosen());
    near("bench's own 100 ps ramp", ckinRamp(), 100e-12, 1e-15);

    setenv(name, "400", 1);
    check("edge chosen with the variable", ckinEdgeChosen());
    near("400 ps from 10 to 90% is a 500 ps ramp", ckinRamp(), 500e-12, 1e-15);
    setenv(name, "500", 1);
    near("500 ps from 10 to 90% rounds up to a 630 ps ramp", ckinRamp(), 630e-12, 1e-15);

    setenv(name, "fast", 1);
    throws("garbled edge", [] { ckinRamp(); });
    setenv(name, "", 1);
    throws("empty edge", [] { ckinRamp(); });
    setenv(name, "2000", 1);
    throws("ramp over 1 ns", [] { ckinRamp(); });
    setenv(name, "-500", 1);
    throws("negative edge", [] { ckinRamp(); });
    unsetenv(name);
}

void testSupplyStepChoice() {
    const char* name = "SIGNOFF_SUPPLY_STEP_MV";
    unsetenv(name);
    check("no supply step without the variable", !supplyStepChosen() && supplyStepChange() == 0);
    setenv(name, "-50", 1);
    check("supply step chosen with the variable", supplyStepChosen());
    near("a 50 mV drop", supplyStepChange(), -0.05, 1e-12);
    setenv(name, "30", 1);
    near("a 30 mV rise", supplyStepChange(), 0.03, 1e-12);
    setenv(name, "-50mV", 1);
    throws("garbled step", [] { supplyStepChange(); });
    setenv(name, "500", 1);
    throws("step over 200 mV", [] { supplyStepChange(); });
    setenv(name, "0", 1);
    throws("no step", [] { supplyStepChange(); });
    unsetenv(name);
}

void testCkinRate() {
    const char* name = "SIGNOFF_CKIN_MHZ";
    unsetenv(name);
    check("no rate chosen without the variable", !ckinRateChosen());
    near("bench's own 200 MHz", ckinPeriod(), 5e-9, 1e-18);

    setenv(name, "100", 1);
    check("rate chosen with the variable", ckinRateChosen());
    near("100 MHz is a 10 ns period", ckinPeriod(), 10e-9, 1e-18);
    setenv(name, "150", 1);
    near("150 MHz", ckinPeriod(), 1e-6 / 150, 1e-18);
    setenv(name, "200", 1);
    near("200 MHz chosen", ckinPeriod(), 5e-9, 1e-18);

    setenv(name, "150MHz", 1);
    throws("garbled rate", [] { ckinPeriod(); });
    setenv(name, "", 1);
    throws("empty rate", [] { ckinPeriod(); });
    setenv(name, "99.9", 1);
    throws("rate under 100 MHz", [] { ckinPeriod(); });
    setenv(name, "250", 1);
    throws("rate over 200 MHz", [] { ckinPeriod(); });
    setenv(name, "nan", 1);
    throws("rate not a number", [] { ckinPeriod(); });
    unsetenv(name);

    // The loop bench's rate argument
    check("rate argument taken", setCkinRate("100"));
    near("rate argument gives a 10 ns period", ckinPeriod(), 10e-9, 1e-18);
    check("rate argument refused beside the variable", !setCkinRate("150"));
    near("the first rate stays", ckinPeriod(), 10e-9, 1e-18);
    unsetenv(name);
    check("garbled rate argument taken as text", setCkinRate("1e2x"));
    throws("garbled rate argument refused when read", [] { ckinPeriod(); });
    unsetenv(name);
}

// LINE TABLE

void testOverlap() {
    // Unequal spans: 2, 4.5 and 7.5 ns
    std::vector<BandSpan> bands = {{0, 2.0e-9, 4.0e-9}, {1, 3.5e-9, 8.0e-9}, {2, 7.5e-9, 15.0e-9}};
    double forward = overlapPercent(bands);
    near("overlap of unequal bands", forward, 0.5 / 4.5 * 100, 1e-9);
    std::vector<BandSpan> reversed(bands.rbegin(), bands.rend());
    near("reversed band list gives the same", overlapPercent(reversed), forward, 1e-12);

    std::vector<BandSpan> gap = {{0, 2e-9, 4e-9}, {1, 5e-9, 9e-9}};
    near("gap gives a negative overlap", overlapPercent(gap), -50, 1e-9);
    throws("one band only", [] { overlapPercent({{0, 1e-9, 2e-9}}); });
    throws("band delay falling toward the floor", [] { overlapPercent({{0, 4e-9, 2e-9}, {1, 3e-9, 6e-9}}); });
    throws("band missing between two", [] { overlapPercent({{0, 2e-9, 4e-9}, {2, 3e-9, 6e-9}}); });

    LineTable table;
    for (int band = 0; band < bandCount; ++band)
        for (int i = 0; i < 3; ++i)
            table.rows.push_back({band, 0.9 + 0.25 * i, std::pow(1.8, band) * 2e-9 * (2.0 - 0.5 * i)});
    LineFigures figures = lineFigures(table);
    near("shortest is band 0 at the top", figures.shortest, 2e-9, 1e-18);
    near("longest is band 3 at the floor", figures.longest, 4e-9 * 1.8 * 1.8 * 1.8, 1e-18);
    near("line overlap", figures.overlap, (4.0 - 3.6) / 2.0 * 100, 1e-9);

    near("vc for a delay inside", interpolateControl({0.9, 1.1, 1.3}, {6e-9, 5e-9, 3e-9}, 4e-9, false), 1.2, 1e-12);
    near("vc extrapolated past the top", interpolateControl({0.9, 1.1, 1.3}, {6e-9, 5e-9, 3e-9}, 2e-9, true), 1.4,
         1e-12);
    throws("vc outside the table", [] { interpolateControl({0.9, 1.1}, {6e-9, 5e-9}, 4e-9, false); });

}

// EDGE DELAY AND MONITOR LEVELS

void testDelays() {
    const double period = 40e-9;
    Waveform ckin = clock(period, 20e-9, 4, 1.8, 0);
    Waveform ckData = clock(period, 20e-9, 4, 1.8, 6.25e-9);
    near("step delay to the 1.5 V crossing", stepDelay(ckin, ckData, 0.9, 1.5, 20e-9, period, 37e-9),
         6.25e-9 - 50e-12 + 100e-12 * 0.3 / 1.8, 1e-15);

    Waveform slow = clock(period, 20e-9, 4, 1.8, 38e-9);
    throws("delay longer than the window", [&] { stepDelay(ckin, slow, 0.9, 1.5, 20e-9, period, 37e-9); });
    Waveform never{{0, 200e-9}, {1.8, 1.8}};
    throws("no sampling edge", [&] { stepDelay(ckin, never, 0.9, 1.5, 20e-9, period, 37e-9); });

    Waveform control{{0, 1e-6}, {0, 1.8}};
    Waveform low{{0, 0.5e-6, 0.501e-6, 1e-6}, {1.8, 1.8, 0, 0}};
    near("floor where low falls", rampThreshold(control, low, 0.9, Edge::Falling, 0, 1e-6, "low"), 0.9009, 1e-9);
    throws("monitor output that never switches", [&] { rampThreshold(control, low, 0.9, Edge::Rising, 0.6e-6, 1e-6, "low"); });
}

// FILES

void testFiles() {
    runs("wrdata read", [] {
        DataTable data = readWrdata("cases/wrdata_good.txt");
        check("wrdata rows", data.rows() == 4);
        Waveform ckData = data.wave("time", "v(ck_data)");
        near("wrdata value", ckData.value[3], 0, 1e-15);
        near("wrdata time", ckData.time[1], 1e-9, 1e-21);
    });
    throws("missing wrdata file", [] { readWrdata("cases/no_such_file.txt"); });
    throws("missing column", [] { readWrdata("cases/wrdata_good.txt").column("v(vc)"); });
    throws("truncated wrdata line", [] { readWrdata("cases/wrdata_truncated.txt"); });
    throws("NaN in wrdata", [] { readWrdata("cases/wrdata_nan.txt"); });
    throws("garbled number in wrdata", [] { readWrdata("cases/wrdata_garbled.txt"); });
    throws("wrdata without rows", [] { readWrdata("cases/wrdata_empty.txt"); });

    runs("csv read", [] {
        DataTable table = readCsv("cases/table_good.csv");
        near("csv delay", table.column("delay_ns")[1], 2.2, 1e-12);
    });
    throws("csv short row", [] { readCsv("cases/table_short_row.csv"); });

    runs("echo values", [] {
        auto values = readEchoValues("cases/echo_good.log");
        near("echo value", requireValue(values, "switch.vth", "echo_good.log"), 0.61234, 1e-12);
        throws("echo value missing", [&] { requireValue(values, "switch.vtx", "echo_good.log"); });
    });
    throws("garbled echo value", [] { readEchoValues("cases/echo_garbled.log"); });
    check("end of 19 periods at 150 MHz as echoed", reachedEnd(1.28386e-7, 1.28386376213e-7));
    check("end as echoed at 200 MHz", reachedEnd(8.1455e-7, 8.1455e-7));
    check("a run stopped one 10 ps step short", !reachedEnd(1.28376e-7, 1.28386376213e-7));
    check("a run stopped early", !reachedEnd(6.76e-8, 1.28386376213e-7));
    throws("number with trailing text", [] { parseNumber("1.5V", "test"); });
    throws("empty number", [] { parseNumber("", "test"); });
}

// CORNER AND NETLIST

void testCorner() {
    check("tt header matches", headerProblems("cases/header_tt.spice", "tt", 1.8, 27).empty());
    check("ss header matches with vddio", headerProblems("cases/header_ss_hot.spice", "ss", 1.71, 85).empty());
    check("wrong temperature", mentions(headerProblems("cases/header_tt.spice", "tt", 1.8, 85), ".temp"));
    check("wrong process", mentions(headerProblems("cases/header_tt.spice", "ss", 1.8, 27), "process ss"));
    check("process named by prefix only", !headerProblems("cases/header_tt.spice", "t", 1.8, 27).empty());
    check("wrong supply", mentions(headerProblems("cases/header_ss_hot.spice", "ss", 1.8, 85), "vdd="));
    check("vddio is not the supply", mentions(headerProblems("cases/header_no_supply.spice", "tt", 1.8, 27),
                                              "no vdd parameter"));
    throws("missing header", [] { headerProblems("cases/no_header.spice", "tt", 1.8, 27); });

    auto good = readSubcircuits("cases/netlist_good.spice");
    auto bad = readSubcircuits("cases/netlist_bad.spice");
    auto plain = readSubcircuits("cases/core_plain.spice");
    check("good netlist passes", netlistProblems(good, plain, coreBlocks).empty());
    std::vector<std::string> problems = netlistProblems(bad, plain, coreBlocks);
    check("missing block", mentions(problems, "no subcircuit refmon"));
    check("B element", mentions(problems, "block pfd: behavioural"));
    check("PWL source", mentions(problems, "block cp: ideal source"));
    check("no kit device", mentions(problems, "block bias holds no kit device"));
    check("E element", mentions(problems, "block drv: behavioural"));
    check("G element below a block", mentions(problems, "block vcdl: behavioural element 'gleak"));
    check("extra core block required",
          mentions(netlistProblems(good, readSubcircuits("cases/core_extra_block.spice"), coreBlocks),
                   "no subcircuit spare"));
    check("ideal source in the core",
          mentions(netlistProblems(good, readSubcircuits("cases/core_behavioural.spice"), coreBlocks),
                   "core: ideal source"));
}

// SWITCH LEVEL

void testSwitchLevel() {
    near("turn-off level is Vcm plus Vth", switchLevel(0.62, 1.8), 1.12, 1e-12);
    near("level follows the threshold", switchLevel(0.70, 1.71), 1.20, 1e-12);
    throws("level at the supply cannot be crossed", [] { switchLevel(1.3, 1.8); });
    throws("missing threshold", [] { switchLevel(std::nan(""), 1.8); });
    throws("negative threshold", [] { switchLevel(-0.1, 1.8); });
    throws("missing supply", [] { switchLevel(0.6, 0); });
}

// TAIL FIT AND LOOP FIGURES

std::vector<double> decayFrom(double start, double settled, double gain, int cycles) {
    std::vector<double> errors;
    for (int n = 0; n < cycles; ++n)
        errors.push_back(settled + (start - settled) * std::pow(1 - gain, n));
    return errors;
}

std::vector<double> lastTwenty(const std::vector<double>& values) {
    return std::vector<double>(values.end() - 20, values.end());
}

void throwsWith(const std::string& name, const std::function<void()>& action, const std::string& text) {
    try {
        action();
    } catch (const std::exception& error) {
        check(name, std::string(error.what()).find(text) != std::string::npos, error.what());
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << ": no exception\n";
}

void testTailFit() {
    std::vector<double> known = decayFrom(150e-12, -12e-12, 0.05, 200);
    TailFit fit = fitTail(known, 0.04);
    near("known decay gain", fit.gain, 0.05, 0.0005);
    near("known decay settled error", fit.settledError, -12e-12, 0.1e-12);
    near("known decay amplitude", fit.amplitude, 162e-12, 0.5e-12);
    near("known decay residual at the end", fit.endResidual, 162e-12 * std::pow(0.95, 199), 1e-15);
    check("known decay is settled", fit.settled());
    check("window is the last 3/a cycles", fit.windowStart == 140, std::to_string(fit.windowStart));
    near("fitted decay at cycle 0", fit.decay(0), 150e-12, 0.5e-12);

    // Gain rising from 0.03 to 0.05 over the first 120 cycles, steady after
    std::vector<double> rising;
    double error = 150e-12;
    for (int n = 0; n < 200; ++n) {
        rising.push_back(error);
        double gain = n < 120 ? 0.03 + 0.02 * n / 120.0 : 0.05;
        error = -12e-12 + (1 - gain) * (error + 12e-12);
    }
    TailFit tail = fitTail(rising, 0.03);
    near("tail gain after a rising gain", tail.gain, 0.05, 0.0025);
    near("tail settled error after a rising gain", tail.settledError, -12e-12, 0.1e-12);
    check("tail window past the change", tail.windowStart >= 120, std::to_string(tail.windowStart));

    // Uniform noise of 0.1 ps rms from a fixed seed, larger than the tail itself
    std::vector<double> noisy = known;
    unsigned seed = 12345;
    for (double& value : noisy) {
        seed = seed * 1103515245u + 12345u;
        value += ((seed >> 16) % 1000 / 1000.0 - 0.5) * 0.35e-12;
    }
    TailFit noise = fitTail(noisy, 0.05);
    check("noisy decay is settled", noise.settled(), std::to_string(noise.rms * 1e12) + " ps rms");
    near("noisy decay gain", noise.gain, 0.05, 0.0025);
    near("noisy decay settled error", noise.settledError, -12e-12, 0.1e-12);

    near("time constant of 0.05", timeConstant(0.05), 19.4957, 1e-3);
    throws("time constant of no gain", [] { timeConstant(0); });
    throws("fit of nothing", [] { fitTail({}, 0.05); });
    std::vector<double> garbled = known;
    garbled[150] = NAN;
    throws("fit with NaN", [&] { fitTail(garbled, 0.05); });
    throws("fit shorter than its window", [&] { fitTail(lastTwenty(known), 0.05); });
    throws("expected gain of 0", [&] { fitTail(known, 0); });
    throws("expected gain of 1", [&] { fitTail(known, 1); });
}

void testLoopFigures() {
    const double period = 5e-9;

    // 103 cycles leave 0.86 ps of decay at the end, 1.4 ps of it inside the last 20 cycles
    std::vector<double> jittered = decayFrom(150e-12, -12e-12, 0.05, 103);
    for (std::size_t n = 0; n < jittered.size(); ++n)
        jittered[n] += n % 4 < 2 ? 2e-12 : -2e-12;
    TailFit fit = fitTail(jittered, 0.05);
    check("square-wave jitter on a decay is settled", fit.settled(),
          "end " + std::to_string(fit.endResidual * 1e12) + " ps, rms " + std::to_string(fit.rms * 1e12) + " ps");
    check("raw spread carries the decay", peakToPeak(lastTwenty(jittered)) > 5e-12);
    runs("square-wave figures", [&] {
        SettledFigures figures = settledFigures(jittered, fit);
        near("jitter 4 ps with the decay removed", figures.jitter, 4e-12, 0.2e-12);
        near("phase error is the mean of the last 20", figures.phaseError, mean(lastTwenty(jittered)), 1e-18);
        check("phase error keeps its sign", figures.phaseError < -10e-12);
    });

    // Period-3 pattern is not the logic clock and stays in the residual
    std::vector<double> misfit = decayFrom(150e-12, -12e-12, 0.05, 200);
    for (std::size_t n = 0; n < misfit.size(); ++n)
        misfit[n] += n % 3 < 2 ? 0.6e-12 : -1.2e-12;
    TailFit rough = fitTail(misfit, 0.05);
    check("0.85 ps rms misfit is not settled", !rough.settled(), std::to_string(rough.rms * 1e12) + " ps");
    throwsWith("misfit gives no figures", [&] { settledFigures(misfit, rough); }, "rms residual");

    // 69 cycles leave 4.9 ps at the end
    std::vector<double> short69 = decayFrom(150e-12, -12e-12, 0.05, 69);
    TailFit open = fitTail(short69, 0.05);
    near("residual at the end of a short run", open.endResidual, 162e-12 * std::pow(0.95, 68), 0.1e-12);
    check("short run is not settled", !open.settled());
    throwsWith("short run gives no phase error", [&] { settledFigures(short69, open); },
               "fitted residual at the end 4.9");

    std::vector<double> known = decayFrom(150e-12, -12e-12, 0.05, 200);
    TailFit settled = fitTail(known, 0.05);
    throws("figures of another response", [&] { settledFigures(lastTwenty(known), settled); });

    // Lock verdict
    EdgePairing clean;
    EdgePairing slipped;
    slipped.slip = Slip{40, 45, period, period};
    WindowFlags flags{std::vector<bool>(200, false), std::vector<bool>(200, false), std::vector<bool>(200, false)};
    check("settled, centred and clear is locked", lockVerdict(settled, clean, flags, period).locked);
    check("slip is not locked", !lockVerdict(settled, slipped, flags, period).locked &&
                                    lockVerdict(settled, slipped, flags, period).slipped);
    WindowFlags shortFlags{std::vector<bool>(69, false), std::vector<bool>(69, false), std::vector<bool>(69, false)};
    check("short run is not locked", !lockVerdict(open, clean, shortFlags, period).locked);
    WindowFlags harmEarly = flags, harmLate = flags;
    harmEarly.harm[170] = true;
    harmLate.harm[195] = true;
    check("harm before the last 20 cycles is allowed", lockVerdict(settled, clean, harmEarly, period).locked);
    check("harm in the last 20 cycles is not locked", !lockVerdict(settled, clean, harmLate, period).locked);
    // A loop that settled with fb just past LOCKWIN's late edge is flagged on every cycle
    WindowFlags lateSet = flags, earlyOnce = flags, earlyBefore = flags;
    std::fill(lateSet.late.begin() + 6, lateSet.late.end(), true);
    earlyOnce.early[199] = true;
    earlyBefore.early[179] = true;
    check("late in every last cycle is not locked", !lockVerdict(settled, clean, lateSet, period).locked &&
                                                        !lockVerdict(settled, clean, lateSet, period).windowClear);
    check("early on the last cycle alone is not locked", !lockVerdict(settled, clean, earlyOnce, period).locked);
    check("early before the last 20 cycles is allowed", lockVerdict(settled, clean, earlyBefore, period).locked);
    check("late flags leave harm clear", lockVerdict(settled, clean, lateSet, period).harmClear);
    TailFit inside = fitTail(decayFrom(0, 240e-12, 0.05, 200), 0.05);
    TailFit outside = fitTail(decayFrom(0, 300e-12, 0.05, 200), 0.05);
    check("4.8% of the period is locked", lockVerdict(inside, clean, flags, period).locked);
    check("6% of the period is not locked", !lockVerdict(outside, clean, flags, period).centred);
    TailFit below = fitTail(decayFrom(0, -300e-12, 0.05, 200), 0.05);
    check("-6% of the period is not locked", !lockVerdict(below, clean, flags, period).locked);
    WindowFlags shortHarm = flags, shortLate = flags;
    shortHarm.harm.resize(19);
    shortLate.late.resize(19);
    throws("harm on fewer than 20 cycles", [&] { lockVerdict(settled, clean, shortHarm, period); });
    throws("late on fewer than 20 cycles", [&] { lockVerdict(settled, clean, shortLate, period); });
    throws("lock verdict without a period", [&] { lockVerdict(settled, clean, flags, 0); });
}

// LOCK WINDOW

void testWindowMargin() {
    // Window from -60 to +45 ps: -8 ps sits 52 from the early edge and 53 from the late one
    near("margin to the nearer edge", windowMargin({-8e-12}, -60e-12, 45e-12), 52e-12, 1e-18);
    near("late side nearer", windowMargin({10e-12}, -60e-12, 45e-12), 35e-12, 1e-18);
    near("worst of two skews", windowMargin({-8e-12, 20e-12}, -60e-12, 45e-12), 25e-12, 1e-18);
    near("worst of two skews, other order", windowMargin({20e-12, -8e-12}, -60e-12, 45e-12), 25e-12, 1e-18);
    near("worst of two skews on the early side", windowMargin({-40e-12, -8e-12}, -60e-12, 45e-12), 20e-12, 1e-18);
    near("and the other order", windowMargin({-8e-12, -40e-12}, -60e-12, 45e-12), 20e-12, 1e-18);
    // A window that misses zero: fb 8 ps ahead against a late edge at -14.5 ps
    near("a skew past the late edge reads negative", windowMargin({-8e-12}, -118e-12, -14.5e-12), -6.5e-12, 1e-18);
    near("a skew past the early edge reads negative", windowMargin({-70e-12}, -60e-12, 45e-12), -10e-12, 1e-18);
    throws("no skew", [&] { windowMargin({}, -60e-12, 45e-12); });
    throws("a skew that is not a number", [&] { windowMargin({-8e-12, std::nan("")}, -60e-12, 45e-12); });
    throws("edges swapped", [&] { windowMargin({-8e-12}, 45e-12, -60e-12); });
    throws("an edge that is not a number", [&] { windowMargin({-8e-12}, std::nan(""), 45e-12); });
}

// Square waves about zero from 0 to end: ref rises 300 ps after each reference edge and fb by
// skew after ref, each with a 40 ps ramp
Waveform squareWave(const std::vector<double>& rises, double high, double end) {
    Waveform wave{{0}, {-0.9}};
    for (double rise : rises) {
        wave.time.insert(wave.time.end(), {rise - 20e-12, rise + 20e-12, rise + high - 20e-12, rise + high + 20e-12});
        wave.value.insert(wave.value.end(), {-0.9, 0.9, 0.9, -0.9});
    }
    wave.time.push_back(end);
    wave.value.push_back(-0.9);
    return wave;
}

void testDetectorSkews() {
    const double period = 5e-9;
    std::vector<double> references, refRises, fbRises;
    const double skews[] = {-12e-12, 30e-12, -12e-12, 8e-12};
    for (int k = 0; k < 4; ++k) {
        references.push_back(2e-9 + k * period);
        refRises.push_back(references.back() + 300e-12);
        fbRises.push_back(refRises.back() + skews[k]);
    }
    Waveform ref = squareWave(refRises, 2.4e-9, 25e-9), fb = squareWave(fbRises, 2.4e-9, 25e-9);
    std::vector<double> found = detectorSkews(ref, fb, references, period);
    check("a skew for each reference edge", found.size() == 4);
    for (int k = 0; k < 4 && found.size() == 4; ++k)
        near("skew " + std::to_string(k) + " with its sign", found[k], skews[k], 0.01e-12);

    // A missing fb edge gives NaN, and ref and fb swapped give the skews' opposites
    Waveform gap = squareWave({fbRises[0], fbRises[1], fbRises[3]}, 2.4e-9, 25e-9);
    std::vector<double> withGap = detectorSkews(ref, gap, references, period);
    check("a missing fb edge reads NaN", withGap.size() == 4 && std::isnan(withGap[2]) && !std::isnan(withGap[3]));
    std::vector<double> swapped = detectorSkews(fb, ref, references, period);
    near("ref and fb swapped", swapped.at(1), -30e-12, 0.1e-12);
    throws("no period", [&] { detectorSkews(ref, fb, references, 0); });
    throws("an empty waveform", [&] { detectorSkews(Waveform{}, fb, references, period); });
    Waveform garbled = fb;
    garbled.value[3] = std::nan("");
    throws("a garbled waveform", [&] { detectorSkews(ref, garbled, references, period); });
}

// RUN LENGTH

void testRunLength() {
    // 0.04 after margin: 140 cycles of decay to 0.5 ps, longer than the 75-cycle fit window
    RunLength free = runLength(0.05, 150e-12, 1000);
    check("run length 140", free.cycles == 140 && free.needed == 140 && !free.capped, std::to_string(free.cycles));
    check("early start needs the same", runLength(0.05, -150e-12, 1000).cycles == 140);
    RunLength capped = runLength(0.05, 150e-12, 120);
    check("cap of 120 is reported", capped.cycles == 120 && capped.needed == 140 && capped.capped);
    check("start inside the floor needs the fit window", runLength(0.05, 0.1e-12, 1000).cycles == 75);
    check("half the gain runs 283", runLength(0.025, 150e-12, 1000).cycles == 283);
    check("a fast loop runs the fit's least window past its decay", runLength(0.17, 100e-12, 1000).cycles == 54);
    throws("run length without a gain", [] { runLength(0, 150e-12, 1000); });
    throws("run length from a NaN start", [] { runLength(0.05, NAN, 1000); });
    throws("run length with no cap", [] { runLength(0.05, 150e-12, 0); });
}

// MODEL AGREEMENT

void testModelAgreement() {
    std::vector<double> transistor = decayFrom(150e-12, 10e-12, 0.04, 200);
    std::vector<double> fast = decayFrom(-90e-12, -20e-12, 0.05, 200);
    std::vector<double> fastShort = decayFrom(-90e-12, -20e-12, 0.05, 150);
    TailFit transistorFit = fitTail(transistor, 0.04);
    TailFit fastFit = fitTail(fast, 0.05);
    TailFit fastShortFit = fitTail(fastShort, 0.05);

    double expected = (timeConstant(0.04) - timeConstant(0.05)) / timeConstant(0.05) * 100;
    double forward = modelErrorPercent(transistor, transistorFit, fast, fastFit);
    near("gain 25% high", forward, expected, 0.3);
    check("gain 25% high fails 20%", forward > 20, std::to_string(forward));
    near("gain 25% high, swapped", modelErrorPercent(fast, fastFit, transistor, transistorFit), forward, 1e-9);
    near("unequal lengths", modelErrorPercent(transistor, transistorFit, fastShort, fastShortFit), expected, 0.3);
    near("unequal lengths, swapped", modelErrorPercent(fastShort, fastShortFit, transistor, transistorFit), expected,
         0.3);

    // Same gain about other offsets and steps
    std::vector<double> same = decayFrom(-60e-12, -25e-12, 0.04, 150);
    TailFit sameFit = fitTail(same, 0.04);
    check("same gain agrees within 1%", modelErrorPercent(transistor, transistorFit, same, sameFit) < 1);
    check("same gain agrees within 1%, swapped", modelErrorPercent(same, sameFit, transistor, transistorFit) < 1);

    // One cycle of dead time: equal time constants, 4% apart at cycle 1
    std::vector<double> delayed = {150e-12};
    std::vector<double> rest = decayFrom(150e-12, 10e-12, 0.04, 199);
    delayed.insert(delayed.end(), rest.begin(), rest.end());
    TailFit delayedFit = fitTail(delayed, 0.04);
    near("dead time shows in the shape", modelErrorPercent(transistor, transistorFit, delayed, delayedFit), 4, 0.1);
    near("dead time, swapped", modelErrorPercent(delayed, delayedFit, transistor, transistorFit), 4, 0.1);

    std::vector<double> flat(100, 10e-12);
    TailFit flatFit = fitTail(flat, 0.04);
    throws("response with no step", [&] { modelErrorPercent(transistor, transistorFit, flat, flatFit); });
    throws("response that does not match its fit", [&] { modelErrorPercent(transistor, fastShortFit, fast, fastFit); });
    throws("empty model response", [&] { modelErrorPercent(transistor, transistorFit, {}, fastFit); });
    std::vector<double> garbled = fast;
    garbled[3] = NAN;
    throws("model response with NaN", [&] { modelErrorPercent(transistor, transistorFit, garbled, fastFit); });
}

}  // namespace

// LATE STEP

// Settled at -10 ps, a late cycle of size step at stepLaunch, then the path shortened by gain*step
// and recovering at that gain; vc steps by rise at the late cycle's reference edge
struct SteppedRun {
    EdgePairing pairing;
    Waveform vc;
};

SteppedRun steppedRun(double step, double gain, double rise, std::size_t stepLaunch, std::size_t after) {
    SteppedRun run;
    const double period = 5e-9, settled = -10e-12;
    for (std::size_t launch = 3; launch < stepLaunch + after; ++launch) {
        double error = settled;
        if (launch == stepLaunch)
            error += step;
        if (launch > stepLaunch)
            error -= gain * step * std::pow(1 - gain, static_cast<double>(launch - stepLaunch - 1));
        double reference = (launch + 1) * period;
        run.pairing.pairs.push_back({launch, reference, reference + error, error});
    }
    double stepTime = (stepLaunch + 1) * period;
    run.vc = {{0, stepTime, stepTime + period / 4, stepTime + after * period},
              {1.05, 1.05, 1.05 + rise, 1.05 + rise}};
    return run;
}

void testLateStep() {
    SteppedRun good = steppedRun(150e-12, 0.05, 1e-3, 60, 8);
    LateStep late = lateStep(good.pairing, good.vc, 60, 8, 5e-9);
    near("step size", late.first, 150e-12, 1e-15);
    near("error before the step", late.before, -10e-12, 1e-15);
    near("path shortened by the late cycle", late.correction, 0.05 * 150e-12 * (1 + 0.95) / 2, 1e-15);
    near("vc rise", late.vcRise, 1e-3, 1e-12);
    check("a trailing fb that pumps up corrects", late.corrects);

    SteppedRun early = steppedRun(-150e-12, 0.05, -1e-3, 60, 8);
    check("an early step is not the late sign", !lateStep(early.pairing, early.vc, 60, 8, 5e-9).corrects);
    SteppedRun wrong = steppedRun(150e-12, -0.05, -1e-3, 60, 8);
    check("a late cycle that pumps down does not correct", !lateStep(wrong.pairing, wrong.vc, 60, 8, 5e-9).corrects);
    SteppedRun stillVc = steppedRun(150e-12, 0.05, 0, 60, 8);
    check("a path change without a vc rise does not correct", !lateStep(stillVc.pairing, stillVc.vc, 60, 8, 5e-9).corrects);

    SteppedRun runaway = steppedRun(150e-12, 0.05, 1e-3, 60, 8);
    runaway.pairing.pairs[60 - 3 + 3].error = 200e-12;
    check("a runaway after the step does not correct", !lateStep(runaway.pairing, runaway.vc, 60, 8, 5e-9).corrects);

    SteppedRun slipped = steppedRun(150e-12, 0.05, 1e-3, 60, 8);
    slipped.pairing.slip = Slip{60 - 3 + 1, 61, 5e-9, 5e-9};
    throws("slip after the step", [&] { lateStep(slipped.pairing, slipped.vc, 60, 8, 5e-9); });
    SteppedRun shortRun = steppedRun(150e-12, 0.05, 1e-3, 60, 3);
    throws("cycles missing after the step", [&] { lateStep(shortRun.pairing, shortRun.vc, 60, 8, 5e-9); });
    throws("no cycles before the step", [&] { lateStep(good.pairing, good.vc, 3, 8, 5e-9); });
    throws("too few cycles asked", [&] { lateStep(good.pairing, good.vc, 60, 3, 5e-9); });
}

// SUPPLY STEP

// Errors of -1 ps before launch 40, then a jump decaying by the factor each cycle
EdgePairing decayingRun(double jump, double factor, std::size_t total) {
    EdgePairing pairing;
    for (std::size_t launch = 3; launch < total; ++launch) {
        double error = launch < 40 ? -1e-12 : -1e-12 + jump * std::pow(factor, launch - 40.0);
        double reference = (launch + 1) * 5e-9;
        pairing.pairs.push_back({launch, reference, reference + error, error});
    }
    return pairing;
}

void testSupplyRecovery() {
    // 160 ps decaying by 0.96 a cycle: past 50 ps for cycles 1 to 29, past 15 ps up to 57
    EdgePairing late = decayingRun(161e-12, 0.96, 140);
    SupplyRecovery recovery = supplyRecovery(late, 40, 80, -50e-12, 50e-12, 15e-12);
    near("largest error after the step", recovery.excursion, 160e-12, 1e-15);
    check("cycles outside the window", recovery.outside == 29);
    check("last cycle outside the window", recovery.lastOutside == 29);
    check("last cycle outside the finer band", recovery.lastOutsideFine == 57);
    near("error at the end", recovery.finalError,
         -1e-12 + 161e-12 * (std::pow(0.96, 70) - std::pow(0.96, 80)) / (1 - 0.96) / 10, 1e-15);

    EdgePairing early = decayingRun(-159e-12, 0.96, 140);
    check("an early excursion keeps its sign", supplyRecovery(early, 40, 80, -50e-12, 50e-12, 15e-12).excursion < -150e-12);

    // One edge out late after a quiet stretch, in both orders against a larger earlier one
    EdgePairing spike = decayingRun(0, 0.96, 140);
    spike.pairs[70 - 3].error = 60e-12;
    spike.pairs[50 - 3].error = -80e-12;
    SupplyRecovery spiked = supplyRecovery(spike, 40, 80, -50e-12, 50e-12, 15e-12);
    check("two edges outside", spiked.outside == 2 && spiked.lastOutside == 31);
    near("the larger of two unequal errors", spiked.excursion, -80e-12, 1e-15);
    spike.pairs[70 - 3].error = -90e-12;
    near("the larger of two unequal errors, other order", supplyRecovery(spike, 40, 80, -50e-12, 50e-12, 15e-12).excursion,
         -90e-12, 1e-15);

    EdgePairing quiet = decayingRun(0, 0.96, 140);
    SupplyRecovery still = supplyRecovery(quiet, 40, 80, -50e-12, 50e-12, 15e-12);
    check("no edge outside", still.outside == 0 && still.lastOutside == 0 && still.lastOutsideFine == 0);

    throws("too few cycles after the step", [&] { supplyRecovery(late, 40, 15, -50e-12, 50e-12, 15e-12); });
    throws("run ends before the cycles asked", [&] { supplyRecovery(late, 40, 120, -50e-12, 50e-12, 15e-12); });
    EdgePairing gap = decayingRun(161e-12, 0.96, 140);
    gap.pairs.erase(gap.pairs.begin() + 60);
    throws("a cycle missing after the step", [&] { supplyRecovery(gap, 40, 80, -50e-12, 50e-12, 15e-12); });
    EdgePairing slipped = decayingRun(161e-12, 0.96, 140);
    slipped.slip = Slip{50, 53, 5e-9, 5e-9};
    throws("slip after the step", [&] { supplyRecovery(slipped, 40, 80, -50e-12, 50e-12, 15e-12); });
    EdgePairing garbled = decayingRun(161e-12, 0.96, 140);
    garbled.pairs[45].error = std::nan("");
    throws("an error that is not a number", [&] { supplyRecovery(garbled, 40, 80, -50e-12, 50e-12, 15e-12); });
    throws("a finer band wider than the window", [&] { supplyRecovery(late, 40, 80, -15e-12, 15e-12, 50e-12); });
}

// Disturbances of drop ps and back ps decaying by 0.9 a cycle from launches 40 and 70, on a
// level of -1 ps for the transistors and +2 ps for the model
double stepDisturbance(std::size_t launch, double drop, double back) {
    if (launch < 40)
        return 0;
    if (launch < 70)
        return drop * std::pow(0.9, launch - 40.0);
    return back * std::pow(0.9, launch - 70.0);
}

EdgePairing steppedRun(double drop, double back) {
    EdgePairing pairing;
    for (std::size_t launch = 3; launch < 105; ++launch) {
        double error = -1e-12 + stepDisturbance(launch, drop, back);
        double reference = (launch + 1) * 5e-9;
        pairing.pairs.push_back({launch, reference, reference + error, error});
    }
    return pairing;
}

std::vector<double> steppedModel(double drop, double back) {
    std::vector<double> model(105, std::nan(""));
    for (std::size_t launch = 5; launch < model.size(); ++launch)
        model[launch] = 2e-12 + stepDisturbance(launch, drop, back);
    return model;
}

void testSupplyComparison() {
    const std::string path = (std::filesystem::temp_directory_path() / "gotsample_supply_step_test.csv").string();
    EdgePairing transistors = steppedRun(100e-12, -80e-12);
    SupplyComparison half = compareSupplySteps(transistors, steppedModel(50e-12, -120e-12), 40, 30, 30, path);
    near("transistors' peak after the step", half.transistorDrop, 100e-12, 1e-15);
    near("transistors' peak after the step back", half.transistorBack, -80e-12, 1e-15);
    near("model's peak after the step", half.modelDrop, 50e-12, 1e-15);
    near("model's peak after the step back", half.modelBack, -120e-12, 1e-15);
    near("model's peak as a share, step", half.dropPeakPercent, 50, 1e-9);
    near("model's peak as a share, step back", half.backPeakPercent, 150, 1e-9);
    near("largest gap, in the step's watch", half.largestGap, -50e-12, 1e-15);
    near("largest gap, in the step back's watch",
         compareSupplySteps(transistors, steppedModel(50e-12, -150e-12), 40, 30, 30, path).largestGap, -70e-12,
         1e-15);
    near("a model peak of the wrong sign reads negative",
         compareSupplySteps(transistors, steppedModel(-50e-12, -80e-12), 40, 30, 30, path).dropPeakPercent, -50,
         1e-9);
    DataTable table = readCsv(path);
    check("one row a launch from ten before the step", table.rows() == 70);

    std::vector<double> holed = steppedModel(50e-12, -120e-12);
    holed[45] = std::nan("");
    throws("a launch the model does not pair", [&] { compareSupplySteps(transistors, holed, 40, 30, 30, path); });
    EdgePairing gap = steppedRun(100e-12, -80e-12);
    gap.pairs.erase(gap.pairs.begin() + 80);
    throws("a launch the transistors do not pair",
           [&] { compareSupplySteps(gap, steppedModel(50e-12, -120e-12), 40, 30, 30, path); });
    throws("a model run that ends early",
           [&] { compareSupplySteps(transistors, std::vector<double>(90, 0.0), 40, 30, 30, path); });
    throws("no base cycles before the step",
           [&] { compareSupplySteps(transistors, steppedModel(50e-12, -120e-12), 5, 30, 30, path); });
    throws("transistors that do not move",
           [&] { compareSupplySteps(steppedRun(0, 0), steppedModel(50e-12, -120e-12), 40, 30, 30, path); });
    std::remove(path.c_str());
}

// PATH DELAY AT THE LOOP'S RATE

void testPairedDelays() {
    // A 5.05 ns path at a 5 ns period: each sampling edge lands just after the next CKIN edge
    std::vector<double> references = {10e-9, 15e-9, 20e-9};
    std::vector<double> samples = {5.05e-9, 10.05e-9, 15.05e-9, 20.05e-9, 25.06e-9};
    std::vector<double> delays = pairedDelays(references, samples, 4.95e-9, 5e-9);
    check("one delay a reference", delays.size() == 3);
    near("first delay", delays[0], 5.05e-9, 1e-16);
    near("last delay, 10 ps longer", delays[2], 5.06e-9, 1e-16);
    // The edge one period early is never taken for the path
    near("a 4.95 ns guess still takes the 5.05 ns edge", pairedDelays({10e-9}, samples, 4.95e-9, 5e-9)[0], 5.05e-9,
         1e-16);
    near("a 9.9 ns guess takes the edge two periods on", pairedDelays({10e-9}, samples, 9.9e-9, 5e-9)[0],
         10.05e-9, 1e-16);

    throws("no sampling edge near a reference", [&] { pairedDelays({10e-9}, {5.05e-9, 25.06e-9}, 4.95e-9, 5e-9); });
    throws("two sampling edges near a reference",
           [&] { pairedDelays({10e-9}, {14.0e-9, 15.05e-9}, 4.95e-9, 5e-9); });
    throws("no reference edge", [&] { pairedDelays({}, samples, 4.95e-9, 5e-9); });
    throws("a period that is not positive", [&] { pairedDelays(references, samples, 4.95e-9, 0); });
    throws("an expected delay that is not a number", [&] { pairedDelays(references, samples, NAN, 5e-9); });
}

void testLineLag() {
    near("share before the read", lagShare(10e-9, -1e-9, 0.5e-9), 0, 1e-15);
    near("share a lag after the step", lagShare(10e-9, 1e-9, 9e-9), 1 - std::exp(-1.0), 1e-12);

    // 42 ps in the end through a 9.6 ns lag, read 1.5 ns after the step, at 200 MHz
    const double period = 5e-9;
    auto response = [](double lag, double lead, double change, int edges, double spacing = 5e-9) {
        std::vector<double> changes;
        for (int j = 0; j < edges; ++j)
            changes.push_back(change * lagShare(lag, lead, j * spacing));
        return changes;
    };
    LineLag known = fitLineLag(response(9.6e-9, 1.5e-9, 42e-12, 10), period);
    near("lag", known.lag, 9.6e-9, 0.1e-9);
    near("lead", known.lead, 1.5e-9, 0.05e-9);
    near("final change", known.change, 42e-12, 0.3e-12);
    check("exact response fits", known.rms < 0.005, std::to_string(known.rms));
    LineLag half = fitLineLag(response(4.8e-9, 1.5e-9, 42e-12, 10), period);
    near("half the lag", half.lag, 4.8e-9, 0.1e-9);

    // An edge launched after the read instant sees nothing, at 100 MHz
    LineLag slow = fitLineLag(response(9.6e-9, -2e-9, 80e-12, 6, 10e-9), 10e-9);
    near("lag at 100 MHz", slow.lag, 9.6e-9, 0.2e-9);
    near("negative lead", slow.lead, -2e-9, 0.1e-9);

    std::vector<double> shorter = response(9.6e-9, 1.5e-9, -42e-12, 10);
    throws("a path that shortens when vc steps down", [&] { fitLineLag(shorter, period); });
    std::vector<double> ringing = response(9.6e-9, 1.5e-9, 42e-12, 10);
    for (std::size_t j = 0; j < ringing.size(); j += 2)
        ringing[j] += 10e-12;
    throws("a path that rings is no single lag", [&] { fitLineLag(ringing, period); });
    std::vector<double> garbled = response(9.6e-9, 1.5e-9, 42e-12, 10);
    garbled[4] = NAN;
    throws("a change that is not a number", [&] { fitLineLag(garbled, period); });
    throws("too few edges", [&] { fitLineLag(response(9.6e-9, 1.5e-9, 42e-12, 3), period); });
    throws("no period", [&] { fitLineLag(response(9.6e-9, 1.5e-9, 42e-12, 10), 0); });

    // The path 100 ps longer and ref 22 ps later after RX: the detector sees 78 ps of the 100
    DetectorTimes held{10.000e-9, 170e-12, 166e-12, 60e-12};
    DetectorTimes laterRef{10.100e-9, 192e-12, 166e-12, 60e-12};
    near("detector gain with a later ref", detectorGain(held, laterRef), 0.78, 1e-9);
    near("the same, stepped the other way", detectorGain(laterRef, held), 0.78, 1e-9);
    // The same 22 ps in RX moves the path too, and the detector sees all of the line's 100 ps
    DetectorTimes laterReceiver{10.122e-9, 192e-12, 166e-12, 82e-12};
    near("a shift in RX cancels", detectorGain(held, laterReceiver), 1, 1e-9);
    DetectorTimes earlierFeedback{9.900e-9, 170e-12, 156e-12, 60e-12};
    near("fb 10 ps earlier adds to the error seen", detectorGain(held, earlierFeedback), 1.1, 1e-9);
    throws("a path that did not move after RX", [&] { detectorGain(held, {10.02e-9, 190e-12, 166e-12, 80e-12}); });
    throws("a ref that moves against the error by more than it", [&] {
        detectorGain(held, {9.9e-9, 290e-12, 166e-12, 60e-12});
    });
    throws("a receiver time that is not a number", [&] { detectorGain(held, {9.9e-9, 170e-12, 166e-12, NAN}); });
}

// BAND STEP

void testBandStep() {
    // Eight edges a band: 2 ns settled, a step up whose first two edges are off the settled
    // 3.5 ns, and a step back whose first edge is off and which returns 4 ps high
    std::vector<double> delays(8, 2e-9);
    for (double delay : {4.2e-9, 3.6e-9, 3.5e-9, 3.5e-9, 3.5e-9, 3.5e-9, 3.5e-9, 3.5e-9})
        delays.push_back(delay);
    for (double delay : {1.7e-9, 2.004e-9, 2.004e-9, 2.004e-9, 2.004e-9, 2.004e-9, 2.004e-9})
        delays.push_back(delay);
    BandStep step = bandStepFigures(delays, 8);
    near("settled before the step", step.lowSettled, 2e-9, 1e-15);
    near("settled in the next band", step.highSettled, 3.5e-9, 1e-15);
    near("first edge after the step up", step.upFirst, 4.2e-9, 1e-15);
    near("first edge after the step down", step.downFirst, 1.7e-9, 1e-15);
    check("two edges off after the step up", step.upEdges == 2, std::to_string(step.upEdges));
    check("one edge off after the step down", step.downEdges == 1, std::to_string(step.downEdges));
    near("return error", step.returnError, 4e-12, 1e-15);

    std::vector<double> neverSettles = delays;
    for (std::size_t i = 8; i < 16; ++i)
        neverSettles[i] = 3.5e-9 + (i % 2) * 50e-12;
    check("an alternating band never settles", bandStepFigures(neverSettles, 8).upEdges >= 7);
    throws("band step with an edge missing", [&] { bandStepFigures(std::vector<double>(delays.begin() + 1, delays.end()), 8); });
    std::vector<double> garbled = delays;
    garbled[5] = std::nan("");
    throws("band step with a NaN delay", [&] { bandStepFigures(garbled, 8); });
}

// BAND PLATES

void testBandPlates() {
    // Two plates: one that climbs 12 mV and one that falls 30 mV, given in both orders
    PlateLevels climbs{0.90, 0.912, 0.05};
    PlateLevels falls{0.95, 0.92, 0.02};
    PlateFigures one = plateFigures({climbs, falls}, 0.4e-12);
    near("largest drift in size, falling plate last", one.drift, -0.030, 1e-12);
    near("lowest level", one.low, 0.02, 1e-12);
    near("delay drift passed through", one.delayDrift, 0.4e-12, 1e-18);
    PlateFigures two = plateFigures({falls, climbs}, -0.4e-12);
    near("largest drift in size, falling plate first", two.drift, -0.030, 1e-12);
    near("lowest level, other order", two.low, 0.02, 1e-12);
    PlateFigures dips = plateFigures({PlateLevels{0.5, 0.52, -0.3}, climbs}, 0);
    near("a plate below ground is the low", dips.low, -0.3, 1e-12);
    near("a rise of 20 mV", dips.drift, 0.020, 1e-12);

    throws("no plates", [] { plateFigures({}, 0); });
    throws("a plate level that is not a number", [&] { plateFigures({climbs, PlateLevels{NAN, 0.9, 0.0}}, 0); });
    throws("a low above the mean", [&] { plateFigures({PlateLevels{0.5, 0.5, 0.7}}, 0); });
    throws("a delay drift that is not a number", [&] { plateFigures({climbs}, NAN); });

    const std::string flat = ".subckt vcdl in out\nX1 s1 xs1_c sky130_fd_pr__cap_mim_m3_1\nX2 s5 xs5_c cap\n";
    check("extracted plate name", plateNode(flat, 5, 'c') == "xs5_c", plateNode(flat, 5, 'c'));
    const std::string schematic = ".subckt vcdl_stage in s tapo\nxcc s c cap\n.ends\n";
    check("schematic plate name", plateNode(schematic, 1, 'a') == "xs1.a", plateNode(schematic, 1, 'a'));
    throws("stage 1 is not stage 10", [&] { plateNode(".subckt vcdl\nX1 s10 xs10_c cap\n", 1, 'c'); });
    throws("no plate net and no stage subcircuit", [] { plateNode(".subckt vcdl in out\n", 1, 'c'); });

    // A 1 V sine dips to -1 V once a period
    Waveform wave = sine(1e6, 1e-9, 3e-6);
    near("minimum of a sine over two periods", minOver(wave, 0.5e-6, 2.5e-6), -1.0, 1e-4);
    near("minimum of a sine over its rising quarter", minOver(wave, 0, 0.25e-6), 0.0, 1e-9);
    throws("minimum window outside the waveform", [&] { minOver(wave, 2e-6, 4e-6); });
    throws("empty minimum window", [&] { minOver(wave, 1e-6, 1e-6); });

    // Edges at 5 ns whose phase moves from 0.6 ns to 0.6 ns + 1.5 ps, and across the period's end
    std::vector<double> edges;
    for (int k = 0; k < 20; ++k)
        edges.push_back(20e-9 + k * 5e-9 + 0.6e-9 + (k >= 10 ? 1.5e-12 : 0));
    near("phase drift of 1.5 ps", phaseDrift(edges, 5e-9, 0, 5), 1.5e-12, 1e-16);
    std::vector<double> later;
    for (int k = 0; k < 20; ++k)
        later.push_back(20e-9 + k * 5e-9 + 0.6e-9 + (k >= 10 ? -1.5e-12 : 0));
    near("phase drift of -1.5 ps", phaseDrift(later, 5e-9, 0, 5), -1.5e-12, 1e-16);
    std::vector<double> wrapping;
    for (int k = 0; k < 20; ++k)
        wrapping.push_back(k * 5e-9 + 4.9995e-9 + (k >= 10 ? 1e-12 : 0) + (k % 2 ? 1e-12 : 0));
    near("phase drift across the period's end", phaseDrift(wrapping, 5e-9, 0, 4), 1e-12, 1e-16);
    check("a whole period is no drift", std::fabs(phaseDrift({1e-9, 6e-9, 11e-9, 16e-9}, 5e-9, 0, 2)) < 1e-18);
    throws("phase drift with too few edges", [&] { phaseDrift({1e-9, 6e-9}, 5e-9, 0, 3); });
    throws("phase drift with a NaN edge", [&] { phaseDrift({1e-9, NAN, 11e-9, 16e-9}, 5e-9, 0, 2); });
    throws("phase drift with no period", [&] { phaseDrift(edges, 0, 0, 5); });
}

// SUPPLY SENSITIVITY

// Plateaus of a path whose delay moves linearly with the supply, each reached from the one
// before with its first edge half settled and its second 1% off
std::vector<SupplyPlateau> supplyRun(double path, double slope, const std::vector<double>& offsets) {
    std::vector<SupplyPlateau> plateaus;
    double before = path + slope * offsets.front();
    for (double offset : offsets) {
        double settled = path + slope * offset;
        double jump = before - settled;
        plateaus.push_back({offset, {settled + 0.5 * jump, settled + 0.01 * jump, settled}});
        before = settled;
    }
    return plateaus;
}

void testSupplySensitivity() {
    const double mv = 1e-3, psPerMv = 1e-9;
    SupplySensitivity known = supplySensitivity(supplyRun(5e-9, 0.5 * psPerMv, {0, 4 * mv, -4 * mv}));
    near("sensitivity of a linear path", known.value, 0.5 * psPerMv, 1e-15);
    near("rising steps", known.rising, 0.5 * psPerMv, 1e-15);
    near("falling steps", known.falling, 0.5 * psPerMv, 1e-15);
    near("path on the first plateau", known.path, 5e-9, 1e-18);
    near("last change on the plateaus, 1% of the largest step", known.settle, 0.04e-12, 1e-18);

    near("a path that shortens as the supply rises",
         supplySensitivity(supplyRun(10e-9, -0.3 * psPerMv, {0, 4 * mv, -4 * mv})).value, -0.3 * psPerMv, 1e-15);

    // The bench's order, a single edge before the first step
    std::vector<SupplyPlateau> benchOrder = supplyRun(5e-9, -2 * psPerMv, {5 * mv, -5 * mv, 5 * mv});
    benchOrder[0].delays.erase(benchOrder[0].delays.begin(), benchOrder[0].delays.end() - 1);
    SupplySensitivity bench = supplySensitivity(benchOrder);
    near("down and back up", bench.value, -2 * psPerMv, 1e-15);
    near("path on the upper plateau", bench.path, 5e-9 - 10e-12, 1e-18);

    // A steady drift of -0.3 ps an edge on a -0.75 ps/mV path, as at tt, 85 C
    std::vector<SupplyPlateau> drift;
    int count = 0;
    for (auto [offset, edges] : std::vector<std::pair<double, int>>{{5 * mv, 1}, {-5 * mv, 4}, {5 * mv, 4}}) {
        drift.push_back({offset, {}});
        for (int edge = 0; edge < edges; ++edge, ++count)
            drift.back().delays.push_back(5e-9 - 0.75 * psPerMv * offset - 0.3e-12 * count);
    }
    SupplySensitivity drifted = supplySensitivity(drift);
    near("a steady drift cancels in the mean", drifted.value, -0.75 * psPerMv, 1e-15);
    near("and shows in the step down", drifted.falling, -0.63 * psPerMv, 1e-15);

    // Unequal steps, up first and down first
    SupplySensitivity upFirst = supplySensitivity(supplyRun(5e-9, 0.8 * psPerMv, {0, 3 * mv, -5 * mv}));
    SupplySensitivity downFirst = supplySensitivity(supplyRun(5e-9, 0.8 * psPerMv, {0, -5 * mv, 3 * mv}));
    near("unequal steps, up first", upFirst.value, 0.8 * psPerMv, 1e-15);
    near("unequal steps, down first", downFirst.value, 0.8 * psPerMv, 1e-15);
    near("down first, falling step", downFirst.falling, 0.8 * psPerMv, 1e-15);

    // A path that bends, with 2 ps/mV at nominal: 2% more for each mV passes, 15% fails
    auto bending = [](double bend) {
        std::vector<SupplyPlateau> plateaus;
        for (double offset : {0.0, 4e-3, -4e-3}) {
            double delay = 5e-9 + 2e-9 * offset * (1 + bend * offset / 1e-3);
            plateaus.push_back({offset, {delay, delay}});
        }
        return plateaus;
    };
    SupplySensitivity bent = supplySensitivity(bending(0.02));
    near("bent path, chord of the step up", bent.rising, 2.16 * psPerMv, 1e-15);
    near("bent path, chord of the step down", bent.falling, 2 * psPerMv, 1e-15);
    near("bent path, mean of the chords", bent.value, 2.08 * psPerMv, 1e-15);
    throws("up and down steps that disagree", [&] { supplySensitivity(bending(0.15)); });
    std::vector<SupplyPlateau> opposite = {{0, {5e-9, 5e-9}}, {4 * mv, {5.002e-9, 5.002e-9}}, {-4 * mv, {5.004e-9, 5.004e-9}}};
    throws("up and down steps of opposite sign", [&] { supplySensitivity(opposite); });
    std::vector<SupplyPlateau> flat = {{0, {5e-9, 5e-9}}, {4 * mv, {5.00004e-9, 5.00004e-9}}, {-4 * mv, {5.00002e-9, 5.00002e-9}}};
    runs("no sensitivity within the time-step grid", [&] { supplySensitivity(flat); });

    std::vector<SupplyPlateau> drifting = supplyRun(5e-9, 0.5 * psPerMv, {0, 4 * mv, -4 * mv});
    drifting[1].delays[1] = drifting[1].delays[2] - 1e-12;
    throws("a plateau whose last edges still move", [&] { supplySensitivity(drifting); });
    check("the worst plateau's last change", [&] {
        std::vector<SupplyPlateau> small = supplyRun(5e-9, 0.5 * psPerMv, {0, 4 * mv, -4 * mv});
        small[1].delays[1] = small[1].delays[2] + 0.045e-12;
        return std::fabs(supplySensitivity(small).settle - 0.045e-12) < 1e-18;
    }());

    std::vector<double> threeLevels = {0, 4 * mv, -4 * mv};
    throws("two plateaus only", [&] { supplySensitivity(supplyRun(5e-9, 0.5 * psPerMv, {0, 4 * mv})); });
    throws("no step down", [&] { supplySensitivity(supplyRun(5e-9, 0.5 * psPerMv, {0, 2 * mv, 4 * mv})); });
    throws("two plateaus at one level", [&] { supplySensitivity(supplyRun(5e-9, 0.5 * psPerMv, {0, 0, -4 * mv})); });
    std::vector<SupplyPlateau> oneEdge = supplyRun(5e-9, 0.5 * psPerMv, threeLevels);
    oneEdge[1].delays.erase(oneEdge[1].delays.begin(), oneEdge[1].delays.end() - 1);
    throws("a plateau with one edge", [&] { supplySensitivity(oneEdge); });
    std::vector<SupplyPlateau> garbled = supplyRun(5e-9, 0.5 * psPerMv, threeLevels);
    garbled[2].delays[2] = std::nan("");
    throws("a NaN delay", [&] { supplySensitivity(garbled); });
    garbled = supplyRun(5e-9, 0.5 * psPerMv, threeLevels);
    garbled[1].offset = std::nan("");
    throws("a NaN supply level", [&] { supplySensitivity(garbled); });
}

void testSupplyPoint() {
    // Band 0 from 2 to 6 ns and band 1 from 4 to 12 ns over vc from 0.9 to 1.3 V
    LineTable table;
    table.rows = {{0, 0.9, 6e-9}, {0, 1.3, 2e-9}, {1, 0.9, 12e-9}, {1, 1.3, 4e-9}};
    SupplyPoint point = supplyPoint(table, 5e-9);
    check("lowest band that holds 5 ns", point.band == 0, std::to_string(point.band));
    // 1/D runs from 1/6 to 1/2 per ns, so 1/5 lies a tenth of the way: 0.94 V (ln D would give 0.966 V)
    near("vc from 1/D", point.vc, 0.94, 1e-12);
    SupplyPoint longer = supplyPoint(table, 10e-9);
    check("10 ns only in band 1", longer.band == 1, std::to_string(longer.band));
    near("vc from 1/D in band 1", longer.vc, 0.94, 1e-12);
    near("the top of a band gives its top vc", supplyPoint(table, 2e-9).vc, 1.3, 1e-12);

    LineTable reversed;
    reversed.rows = {{1, 1.3, 4e-9}, {1, 0.9, 12e-9}, {0, 1.3, 2e-9}, {0, 0.9, 6e-9}};
    check("band order in the table does not matter", supplyPoint(reversed, 5e-9).band == 0);

    throws("a path no band holds", [&] { supplyPoint(table, 20e-9); });
    throws("a path of zero", [&] { supplyPoint(table, 0); });
    LineTable garbled = table;
    garbled.rows[1].delay = -2e-9;
    throws("a negative delay in the table", [&] { supplyPoint(garbled, 3e-9); });
    throws("an empty table", [] { supplyPoint(LineTable{}, 5e-9); });
}

// WHOLE-RESPONSE FIT

void testResponseFit() {
    std::vector<double> clean, drifting;
    for (int n = 0; n < 100; ++n) {
        double decay = 24e-12 - 60e-12 * std::pow(1 - 0.06, n);
        clean.push_back(decay);
        drifting.push_back(decay + 0.7e-12 * (1 - std::pow(1 - 0.02, n)));
    }
    TailFit exact = fitResponse(clean, 0.05);
    near("whole-response gain", exact.gain, 0.06, 0.0006);
    near("whole-response settled error", exact.settledError, 24e-12, 0.05e-12);
    near("whole-response amplitude", exact.amplitude, -60e-12, 0.3e-12);
    near("a slow 0.7 ps drift moves the whole-response gain little", fitResponse(drifting, 0.05).gain, 0.06, 0.003);
    check("a doubled gain is seen", fitResponse(std::vector<double>(clean.begin(), clean.end()), 0.03).gain > 0.05);
    throws("whole-response fit of a short run", [] { fitResponse(std::vector<double>(10, 1e-12), 0.05); });
    throws("whole-response fit with no gain", [&] { fitResponse(clean, 0); });
}

void testZeroCharge() {
    // q = 0.02 fC/ps * (dt + 8 ps): the zero is at -8 ps, whichever pair brackets it
    auto charge = [](double dt) { return 0.02e-15 * (dt + 8e-12) / 1e-12; };
    std::vector<double> steps = {-30e-12, 0, 30e-12};
    std::vector<double> charges;
    for (double dt : steps)
        charges.push_back(charge(dt));
    near("zero between -30 and 0 ps", zeroChargeOffset(steps, charges), -8e-12, 1e-16);
    std::vector<double> late = {charge(-30e-12) - 0.4e-15, charge(0) - 0.4e-15, charge(30e-12) - 0.4e-15};
    near("zero between 0 and 30 ps", zeroChargeOffset(steps, late), 12e-12, 1e-16);

    throws("charge that falls with the phase error", [&] { zeroChargeOffset(steps, {charges[2], charges[1], charges[0]}); });
    throws("no zero between the points", [&] { zeroChargeOffset(steps, {1e-16, 2e-16, 3e-16}); });
    throws("a charge that is not a number", [&] { zeroChargeOffset(steps, {charges[0], NAN, charges[2]}); });
    throws("a missing charge", [&] { zeroChargeOffset(steps, {charges[0], charges[1]}); });
}

int main() {
    runs("crossings", testCrossings);
    runs("zero charge", testZeroCharge);
    runs("pairing", testPairing);
    runs("power", testPower);
    runs("ckin ramp", testCkinRamp);
    runs("supply step choice", testSupplyStepChoice);
    runs("reference rate choice", testCkinRate);
    runs("overlap", testOverlap);
    runs("delays", testDelays);
    runs("files", testFiles);
    runs("corner", testCorner);
    runs("switch level", testSwitchLevel);
    runs("tail fit", testTailFit);
    runs("loop figures", testLoopFigures);
    runs("window margin", testWindowMargin);
    runs("detector skews", testDetectorSkews);
    runs("run length", testRunLength);
    runs("model agreement", testModelAgreement);
    runs("late step", testLateStep);
    runs("supply recovery", testSupplyRecovery);
    runs("supply comparison", testSupplyComparison);
    runs("whole-response fit", testResponseFit);
    runs("band step", testBandStep);
    runs("band plates", testBandPlates);
    runs("paired delays", testPairedDelays);
    runs("line lag", testLineLag);
    runs("supply sensitivity", testSupplySensitivity);
    runs("supply point", testSupplyPoint);
    runs("lazy line table", lazyTableTests);
    runs("jitter integration", jitterTests);
    runs("datasheet generators", datasheetTests);
    runs("supply ripple", supplyTests);
    std::cout << "unit: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
