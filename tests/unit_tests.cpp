#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "bench.hpp"
#include "corner.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "table.hpp"

using namespace dll;

namespace {

int passed = 0;
int failed = 0;

void check(const std::string& name, bool condition, const std::string& detail = "") {
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(const std::string& name, double value, double expected, double tolerance) {
    check(name, std::fabs(value - expected) <= tolerance,
          "got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void throws(const std::string& name, const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception&) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << ": no exception\n";
}

void runs(const std::string& name, const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        ++failed;
        std::cout << "FAIL " << name << ": " << error.what() << "\n";
    }
}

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

void testPairing() {
    const double period = 5e-9;
    std::vector<double> references = grid(2e-9, period, 40, 0);

    std::vector<CycleError> late = cycleErrors(references, grid(2e-9 + period, period, 30, 37e-12), period);
    std::vector<CycleError> early = cycleErrors(references, grid(2e-9 + period, period, 30, -37e-12), period);
    check("late pairs 30 cycles", late.size() == 30);
    check("late pairs start at cycle 1", !late.empty() && late.front().cycle == 1);
    LoopFigures lateFigures = loopFigures(late, period);
    LoopFigures earlyFigures = loopFigures(early, period);
    near("spe +37 ps", lateFigures.spe, 37e-12, 1e-15);
    near("spe -37 ps", earlyFigures.spe, -37e-12, 1e-15);
    near("steady edge has no spread", lateFigures.peakToPeak, 0, 1e-15);
    check("steady edge 37 ps late is locked", lateFigures.locked && lateFigures.settled);

    // Alternating +-4 ps about 37 ps
    std::vector<double> jittered = grid(2e-9 + period, period, 30, 37e-12);
    for (std::size_t i = 0; i < jittered.size(); ++i)
        jittered[i] += (i % 2 ? 4e-12 : -4e-12);
    LoopFigures jitter = loopFigures(cycleErrors(references, jittered, period), period);
    near("peak-to-peak 8 ps", jitter.peakToPeak, 8e-12, 1e-15);
    near("spe of alternating edges", jitter.spe, 37e-12, 1e-15);
    check("8 ps spread is not settled", !jitter.settled && !jitter.locked);

    LoopFigures far = loopFigures(cycleErrors(references, grid(2e-9, period, 30, 300e-12), period), period);
    check("300 ps off at 5 ns is settled, not locked", far.settled && !far.locked);

    // Pairs straddle half a period: 2.4 ns after pairs back, 2.6 ns pairs forward
    std::vector<Pair> after = pairEdges(references, {references[3] + 2.4e-9}, period);
    std::vector<Pair> before = pairEdges(references, {references[3] + 2.6e-9}, period);
    check("2.4 ns after pairs with its own edge", after.size() == 1 && after[0].reference == 3);
    check("2.6 ns after pairs with the next edge", before.size() == 1 && before[0].reference == 4);
    near("error sign before the next edge", before[0].error, -2.4e-9, 1e-18);

    throws("sampling edge with no reference", [&] { pairEdges(references, {references.back() + 3e-9}, period); });
    throws("sampling edge before every reference", [&] { pairEdges(references, {references.front() - 2.6e-9}, period); });
    throws("two sampling edges on one reference",
           [&] { pairEdges(references, {references[5] - 10e-12, references[5] + 10e-12}, period); });
    throws("no reference edges", [&] { pairEdges({}, {1e-9}, period); });
    throws("fewer than 20 paired cycles",
           [&] { loopFigures(cycleErrors(references, grid(2e-9, period, 19, 0), period), period); });

    std::vector<double> gap = grid(2e-9, period, 30, 0);
    gap.erase(gap.begin() + 25);
    throws("missing edge in the last cycles", [&] { loopFigures(cycleErrors(references, gap, period), period); });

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
    std::vector<double> references = grid(1e-9, 5e-9, 30, 0);
    near("1.8 V at 2 mA is 3.6 mW", supplyPower(steady, references, 1.8), 3.6e-3, 1e-12);
    Waveform sinking{{0, 200e-9}, {2e-3, 2e-3}};
    throws("supply sinking current", [&] { supplyPower(sinking, references, 1.8); });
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

    LoopStart start = chooseStart(table, 5e-9, 0.9);
    check("5 ns picks band 1", start.band == 1, std::to_string(start.band));
    near("vc at one period", start.vcLock, 1.15 + 0.25 * (5.0 - 5.4) / (3.6 - 5.4), 1e-12);
    check("start vc is above the lock vc", start.vcStart > start.vcLock);
    throws("period beyond every band", [&] { chooseStart(table, 40e-9, 0.9); });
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

// RESPONSE COMPARISON

void testComparison() {
    std::vector<double> first, second;
    for (int k = 0; k < 60; ++k) {
        first.push_back(-500e-12 * std::exp(-k / 10.0) + 20e-12);
        second.push_back(-500e-12 * std::exp(-k / 10.0) - 30e-12);
    }
    near("offsets alone give no gap", responseGapPercent(first, second, 500e-12, 20), 0, 0.05);
    second[3] += 50e-12;
    near("one cycle 50 ps apart is 10% of the step", responseGapPercent(first, second, 500e-12, 20), 10, 0.05);
    throws("zero step", [&] { responseGapPercent(first, second, 0, 20); });
}

// SWITCH LEVEL

void testSwitchLevel() {
    near("threshold below the headroom is kept", switchLevel(1.60, 1.8), 1.60, 1e-12);
    near("threshold near the rail is held below it", switchLevel(1.78, 1.8), 1.75, 1e-12);
    near("threshold above a low supply is held below it", switchLevel(1.81, 1.71), 1.66, 1e-12);
    check("the level never reaches the supply", switchLevel(2.5, 1.89) < 1.89);
    throws("missing threshold", [] { switchLevel(std::nan(""), 1.8); });
    throws("missing supply", [] { switchLevel(1.7, 0); });
}

}  // namespace

int main() {
    runs("crossings", testCrossings);
    runs("pairing", testPairing);
    runs("power", testPower);
    runs("overlap", testOverlap);
    runs("delays", testDelays);
    runs("files", testFiles);
    runs("corner", testCorner);
    runs("comparison", testComparison);
    runs("switch level", testSwitchLevel);
    std::cout << "unit: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
