#include "bench.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "corner.hpp"
#include "table.hpp"

namespace dll {

namespace {

// LINE TIMING
// Each band gets a CKIN period above its longest delay at the slowest corner and temperature
// with the drawn line (band 0 reaches 9.5 ns and band 3 33.4 ns at ss, -20 C, line bench on
// the extracted line), so that short bands do not idle through long periods. A delay past its
// window fails the run.
constexpr double linePeriods[] = {16e-9, 25e-9, 35e-9, 60e-9};
constexpr double lineEdge = 100e-12;

// Band step: a period above band 2's mid-window delay at every corner, and edges a step
constexpr double bandStepPeriod = 25e-9;

// The line decks take large steps while the path is idle. At the default trtol the starved
// stages then ran 150 to 260 ps fast, so the truncation error is held tighter instead.
// reltol = 3e-4 costs a quarter less CPU time than 1e-4 and moves a delay by at most 5 ps in
// band 0 and 8 ps in band 3 (30 ns), under 0.1%.
constexpr double lineStep = 200e-12;
constexpr const char* lineTolerance = "klu trtol=1 reltol=3e-4";

// VCMON levels from a vc ramp up and back down, 0.3 of the supply a microsecond (about 11 mV a
// 50 MHz clock) through each level, from 0.458 to 0.822 of the supply. No level lies between 0.60
// and 0.68, so the up ramp crosses that stretch ten times as fast. The down ramp stays slow,
// because a fast stretch there made the floor and inner floor answer one clock late at ff, 85 C.
// Each level is crossed seven clocks or more inside a slow stretch, and every cut from one ramp
// of 0.44 to 0.84 with a 200 ns turn is a whole number of clock periods, so each comparator sees
// vc at the same clock phase as on that ramp. At another phase the floor and top read 1.8 mV
// higher.
struct RampStretch {
    double to;     // share of the supply
    double speed;  // times the slow slope
};
constexpr double rampLow = 0.458, rampHigh = 0.822;
constexpr RampStretch rampUp[] = {{0.60, 1}, {0.68, 10}, {rampHigh, 1}};
constexpr double rampSlope = 0.3e6;  // share of the supply a second
constexpr double rampStart = 0.2e-6, rampHold = 0.1e-6;

// vc steps 2 ns ahead of the first CKIN edge of its pair, and each sampling edge must
// arrive a nanosecond before the next step
constexpr double stepLead = 2e-9;
constexpr double stepMargin = 1e-9;

// The path swallows or stretches its first CKIN edges while the band plates and the line's bias
// find their levels, so the first vc step is measured only after two warm-up periods. In band 0
// at tt with vc at the floor and the plates still floating, the first edge ran 2.85 ns longer
// than the fifth, the second 21 ps, the third 2.6 ps and the fourth, now the first one measured,
// 0.7 ps.
constexpr int warmupPeriods = 2;

double firstFall(double period, double edge) { return period / 2 + edge / 2 + warmupPeriods * period; }

// A line sweep ends just before CKIN rises after its last measured edge, since the sampling
// edge of that point, the top of the window and the band's shortest path, is out by then and
// the rising edge would cross the whole path for nothing. That point's window is half a period.
double lastWindow(double period) { return period / 2 - lineEdge; }

// ngspice takes its first step from the stop time when that is under a hundred print steps, so
// a sweep runs at least 101 ns and every sweep keeps the grid of the longer runs. Band 0 of
// the line bench otherwise moved its floor delay by 0.9 ps at ss, -20 C.
constexpr double leastStop = 101e-9;

double lineStop(double period, int points) {
    return std::max(firstFall(period, lineEdge) + (2 * points - 1) * period + lastWindow(period), leastStop);
}

std::string formatNs(double seconds) {
    std::ostringstream text;
    text << seconds * 1e9 << " ns";
    return text.str();
}

// CKIN at the line decks' edge rate, falling first half a period in
std::string clockSource(double period) {
    return "xclock ckin 0 clksrc period=" + number(period) + " duty=0.5 delay=" + number(period / 2) +
           " edge=" + number(lineEdge) + "\n";
}

// Transient to stop that writes CKIN, the sampling node and any extra vectors to name.txt
std::string edgeControl(const std::string& name, double stop, const std::string& extra = "") {
    const std::string vectors = "v(ckin) v(ck_data)" + (extra.empty() ? "" : " " + extra);
    return "save " + vectors + "\n" + "tran 1n " + number(stop) + " 0 " + number(lineStep) + "\n" + "wrdata " +
           name + ".txt " + vectors + "\n" + "let tlast = time[length(time)-1]\n" +
           "echo \"dllbench.tlast = $&tlast\"\n";
}

void requireEnd(const DeckResult& result, double stop) {
    if (!reachedEnd(requireValue(result.values, "dllbench.tlast", result.log), stop))
        throw std::runtime_error(result.log + ": the run did not reach its end");
}

}  // namespace

std::string bandSources(double supply, int band, const std::string& rail, const std::string& rails) {
    std::ostringstream out;
    out << "* BAND CODE\n";
    out << "vbench vbench 0 " << rail << "\n";
    int code = bandCode(band);
    out << "vband0 band0_in 0 " << number((code & 1) ? supply : 0) << "\n";
    out << "vband1 band1_in 0 " << number((code & 2) ? supply : 0) << "\n";
    out << "xband0 band0_in " << rails << " band0 sky130_fd_sc_hd__buf_2\n";
    out << "xband1 band1_in " << rails << " band1 sky130_fd_sc_hd__buf_2\n";
    return out.str();
}

// The logic sits on its own pad pair, so its output buffers do too
std::string logicSources(double supply, int band) {
    const std::string rails = "core_vssl core_vssl core_vddl core_vddl";
    std::ostringstream out;
    out << bandSources(supply, band, "{vdd}", rails);
    out << "* OTHER LOGIC OUTPUTS\n";
    out << "vpreset preset_in 0 0\n";
    out << "vbias bias_in 0 " << number(supply) << "\n";
    out << "xpreset preset_in " << rails << " preset sky130_fd_sc_hd__buf_2\n";
    out << "xbias bias_in " << rails << " bias_en sky130_fd_sc_hd__buf_2\n";
    out << "xenable enable_in " << rails << " pfd_en sky130_fd_sc_hd__buf_2\n";
    return out.str();
}

int bandCode(int band) {
    if (band < 0 || band >= bandCount)
        throw std::runtime_error("band " + std::to_string(band) + " does not exist");
    static const int gray[bandCount] = {0b00, 0b01, 0b11, 0b10};
    return grayBandCode ? gray[band] : band;
}

double switchLevel(double threshold, double supply) {
    if (!(std::isfinite(threshold) && std::isfinite(supply) && supply > 0 && threshold > 0))
        throw std::runtime_error("switch level needs a finite threshold and supply");
    double level = commonMode + threshold;
    if (!(level < supply))
        throw std::runtime_error("switch turn-off level " + number(level) + " V is not below the supply");
    return level;
}

std::string pathInstance(const std::string& rail) {
    return "* CLOCK PATH AND SWITCH LOADS\n"
           "vvdd vdd 0 " + rail + "\n"
           "xpath ckin ck_ref ck_data ck_data vc band0 band1 ref fb tap div_in mon_in vdd 0 vdd 0 dll_path\n"
           "vcmref vcm_ref 0 " + number(commonMode) + "\n"
           "vcmdata vcm_data 0 " + number(commonMode) + "\n"
           "xload_ref ck_ref vcm_ref 0 swload\n"
           "xload_data ck_data vcm_data 0 swload\n";
}

// The core draws from the board supply through the package and grid, the switch drivers and the
// logic each through a pad pair of their own, while the switch loads and CKIN stay on the board's ground
std::string coreInstance(const std::string& rail) {
    return std::string("* SUPPLY NETWORK AND LOGIC LOAD\n") +
           "vvdd vdd 0 " + rail + "\n"
           "xsupply vdd 0 core_vdd core_vss supply_network\n"
           "xsupply_o vdd 0 core_vddo core_vsso supply_network\n"
           "xsupply_l vdd 0 core_vddl core_vssl supply_network\n"
           "xlogic clk_logic core_vddl core_vssl logic_load\n"
           "* CORE AND SWITCH LOADS\n"
           "xcore ckin ck_ref ck_data ck_data vc band0 band1 preset pfd_en bias_en clk_logic low high\n"
           "+ inlow inhigh early late harm present core_vdd core_vss core_vddo core_vsso core_vddl core_vssl dll_core\n"
           "vcmref vcm_ref 0 " + number(commonMode) + "\n"
           "vcmdata vcm_data 0 " + number(commonMode) + "\n"
           "xload_ref ck_ref vcm_ref 0 swload\n"
           "xload_data ck_data vcm_data 0 swload\n";
}

// LINE TABLE

std::vector<double> LineTable::controls(int band) const {
    std::vector<double> values;
    for (const LineRow& row : rows)
        if (row.band == band)
            values.push_back(row.vc);
    return values;
}

std::vector<double> LineTable::delays(int band) const {
    std::vector<double> values;
    for (const LineRow& row : rows)
        if (row.band == band)
            values.push_back(row.delay);
    return values;
}

std::vector<int> LineTable::bands() const {
    std::vector<int> found;
    for (const LineRow& row : rows)
        if (std::find(found.begin(), found.end(), row.band) == found.end())
            found.push_back(row.band);
    std::sort(found.begin(), found.end());
    return found;
}

BandSpan LineTable::span(int band) const {
    const LineRow* low = nullptr;
    const LineRow* high = nullptr;
    for (const LineRow& row : rows) {
        if (row.band != band)
            continue;
        if (!low || row.vc < low->vc)
            low = &row;
        if (!high || row.vc > high->vc)
            high = &row;
    }
    if (!low || low == high)
        throw std::runtime_error("line table has fewer than two points in band " + std::to_string(band));
    return {band, high->delay, low->delay};
}

LineFigures lineFigures(const LineTable& table) {
    LineFigures figures;
    for (int band = 0; band < bandCount; ++band)
        figures.spans.push_back(table.span(band));
    figures.shortest = figures.spans.front().topDelay;
    figures.longest = figures.spans.back().floorDelay;
    figures.overlap = overlapPercent(figures.spans);
    return figures;
}

void writeLineTable(const LineTable& table, const std::string& path) {
    std::vector<double> band, vc, delay;
    for (const LineRow& row : table.rows) {
        band.push_back(row.band);
        vc.push_back(row.vc);
        delay.push_back(row.delay * 1e9);
    }
    writeCsv(path, {"band", "vc_v", "delay_ns"}, {band, vc, delay});
}

// MEASUREMENTS

double stepDelay(const Waveform& ckin, const Waveform& ckData, double halfSupply, double switchLevel,
                 double nominal, double period, double window) {
    std::vector<double> falls = crossings(ckin, halfSupply, Edge::Falling, nominal - period / 4,
                                          nominal + period + period / 4);
    if (falls.size() != 2)
        throw std::runtime_error("expected two CKIN falling edges from " + formatNs(nominal) + ", found " +
                                 std::to_string(falls.size()));

    // Each CKIN edge of the step must give exactly one sampling edge inside its window.
    // A late edge left over from the step before shows up as a third one.
    double settle = falls[0], reference = falls[1];
    std::vector<double> samples = crossings(ckData, switchLevel, Edge::Falling, settle, reference + window);
    bool ordered = samples.size() == 2 && samples[0] < reference && samples[1] > reference;
    if (!ordered)
        throw std::runtime_error("expected one sampling edge within " + formatNs(window) + " of each CKIN edge at " +
                                 formatNs(settle) + " and " + formatNs(reference) + ", found " +
                                 std::to_string(samples.size()) + " (delay longer than the period allows?)");
    return samples[1] - reference;
}

double rampThreshold(const Waveform& control, const Waveform& output, double halfSupply, Edge edge,
                     double from, double to, const std::string& what) {
    double before = valueAt(output, from);
    bool startsRight = (edge == Edge::Falling) ? before > halfSupply : before < halfSupply;
    if (!startsRight)
        throw std::runtime_error(what + " is already switched at the start of the ramp");
    std::vector<double> found = crossings(output, halfSupply, edge, from, to);
    if (found.empty())
        throw std::runtime_error(what + " never switches on the ramp");

    // The last crossing is taken, since the output may chatter near the threshold
    return valueAt(control, found.back());
}

Shared measureShared(const Workspace& workspace) {
    const double supply = workspace.corner().vdd;

    // Ramp corners, up in stretches and back down slowly
    std::vector<std::pair<double, double>> corners = {{0, rampLow}, {rampStart, rampLow}};
    double level = rampLow;
    for (const RampStretch& stretch : rampUp) {
        corners.push_back({corners.back().first + (stretch.to - level) / (rampSlope * stretch.speed), stretch.to});
        level = stretch.to;
    }
    const double rampTurn = corners.back().first + rampHold;
    corners.push_back({rampTurn, rampHigh});
    corners.push_back({rampTurn + (rampHigh - rampLow) / rampSlope, rampLow});
    const double rampEnd = corners.back().first + rampHold;
    corners.push_back({rampEnd, rampLow});
    std::ostringstream ramp;
    ramp << "vvc vc 0 pwl(";
    for (const auto& [time, share] : corners)
        ramp << (time > 0 ? " " : "") << number(time) << " " << number(share * supply);
    ramp << ")\n";

    Deck switchDeck{"switch_level",
               std::string("* SWITCH AT ITS TURN-OFF LEVEL\n") +
               "vvcm vcm 0 " + number(commonMode) + "\n"
               "vgate g 0 1.4\n"
               "xload g vcm 0 swload\n",
               "op\n"
               "let vth = @m.xload.xsw.msky130_fd_pr__nfet_01v8[vth]\n"
               "echo \"switch.vth = $&vth\"\n"};

    std::ostringstream monitor;
    monitor << "* VCMON ON A SLOW vc RAMP\n"
            << "vvdd vdd 0 {vdd}\n"
            << "xclock clk 0 clksrc period=20n duty=0.5 delay=5n edge=100p\n"
            << ramp.str()
            << "xmon vc clk low high inlow inhigh vpre vdd 0 vcmon\n";
    std::string flags = "v(vc) v(low) v(high) v(inlow) v(inhigh) v(vpre)";
    Deck window{"vcmon_window", monitor.str(),
                "save " + flags + "\n"
                "tran 1n " + number(rampEnd) + " 0 1n\n"
                "wrdata vcmon_window.txt " + flags + "\n"
                "let tlast = time[length(time)-1]\n"
                "echo \"dllbench.tlast = $&tlast\"\n"};

    std::vector<DeckResult> results = workspace.run({switchDeck, window}, false);

    Shared shared;
    shared.switchVth = requireValue(results[0].values, "switch.vth", results[0].log);
    if (!(shared.switchVth > 0.1 && shared.switchVth < 1.2))
        throw std::runtime_error("switch threshold " + std::to_string(shared.switchVth) + " V is not plausible");
    shared.switchLevel = switchLevel(shared.switchVth, supply);

    if (std::fabs(requireValue(results[1].values, "dllbench.tlast", results[1].log) - rampEnd) > 1e-11)
        throw std::runtime_error(results[1].log + ": the ramp did not run to its end");
    DataTable data = readWrdata(workspace.path("vcmon_window.txt"));
    Waveform vc = data.wave("time", "v(vc)");
    // The comparators answer a clock or two after vc crosses, so the up and down ramps read
    // either side of the threshold and their mean is taken
    Waveform lowFlag = data.wave("time", "v(low)"), highFlag = data.wave("time", "v(high)");
    double floorUp = rampThreshold(vc, lowFlag, supply / 2, Edge::Falling, rampStart, rampTurn, "VCMON low");
    double floorDown = rampThreshold(vc, lowFlag, supply / 2, Edge::Rising, rampTurn, rampEnd, "VCMON low");
    double topUp = rampThreshold(vc, highFlag, supply / 2, Edge::Rising, rampStart, rampTurn, "VCMON high");
    double topDown = rampThreshold(vc, highFlag, supply / 2, Edge::Falling, rampTurn, rampEnd, "VCMON high");
    shared.floor = (floorUp + floorDown) / 2;
    shared.top = (topUp + topDown) / 2;
    Waveform innerLow = data.wave("time", "v(inlow)"), innerHigh = data.wave("time", "v(inhigh)");
    shared.innerFloor =
        (rampThreshold(vc, innerLow, supply / 2, Edge::Falling, rampStart, rampTurn, "VCMON inlow") +
         rampThreshold(vc, innerLow, supply / 2, Edge::Rising, rampTurn, rampEnd, "VCMON inlow")) / 2;
    shared.innerTop =
        (rampThreshold(vc, innerHigh, supply / 2, Edge::Rising, rampStart, rampTurn, "VCMON inhigh") +
         rampThreshold(vc, innerHigh, supply / 2, Edge::Falling, rampTurn, rampEnd, "VCMON inhigh")) / 2;
    shared.presetLevel = meanOver(data.wave("time", "v(vpre)"), rampStart, rampEnd - rampHold);
    if (!(shared.floor < shared.innerFloor && shared.innerFloor < shared.innerTop &&
          shared.innerTop < shared.top && shared.top < shared.presetLevel))
        throw std::runtime_error("VCMON levels are out of order: floor " + number(shared.floor) + ", inner " +
                                 number(shared.innerFloor) + " and " + number(shared.innerTop) + ", top " +
                                 number(shared.top) + ", preset tap " + number(shared.presetLevel) + " V");
    return shared;
}

std::vector<double> rangeControls(const Shared& shared) { return {shared.floor, shared.top}; }

// Quadratic spacing puts most of the points in the lower quarter of the window, where the
// delay bends most, so the interpolated gain never rests on a long chord there
std::vector<double> denseControls(const Shared& shared, int points) {
    if (points < 3)
        throw std::runtime_error("a dense line table needs three or more points");
    std::vector<double> controls;
    for (int i = 0; i < points; ++i) {
        double share = static_cast<double>(i) / (points - 1);
        controls.push_back(shared.floor + (shared.top - shared.floor) * share * share);
    }
    return controls;
}

LineTable measureLine(const Workspace& workspace, const std::vector<double>& controls, double switchThreshold,
                      const std::string& stem, const std::vector<int>& bands) {
    const double supply = workspace.corner().vdd;
    const int points = static_cast<int>(controls.size());
    if (points < 2)
        throw std::runtime_error("a line sweep needs two or more vc points");
    if (bands.empty())
        throw std::runtime_error("a line sweep needs at least one band");
    for (int band : bands)
        bandCode(band);

    std::vector<Deck> decks;
    for (int band : bands) {
        const double period = linePeriods[band];
        const double first = firstFall(period, lineEdge);
        const double stop = lineStop(period, points);

        // Each vc step holds for two CKIN periods and the second edge is measured
        std::ostringstream ramp;
        ramp << "vvc vc 0 pwl(0 " << number(controls[0]);
        for (int i = 1; i < points; ++i) {
            double change = first + 2 * i * period - stepLead;
            ramp << " " << number(change - 0.5e-9) << " " << number(controls[i - 1]) << " "
                 << number(change + 0.5e-9) << " " << number(controls[i]);
        }
        ramp << ")\n";

        std::string name = stem + "_band" + std::to_string(band);
        std::ostringstream body;
        body << bandSources(supply, band) << pathInstance() << "* REFERENCE AND CONTROL\n"
             << clockSource(period) << ramp.str();
        decks.push_back({name, body.str(), edgeControl(name, stop), lineTolerance});
    }
    std::vector<DeckResult> results = workspace.run(decks, true);

    LineTable table;
    for (std::size_t which = 0; which < bands.size(); ++which) {
        const int band = bands[which];
        const double period = linePeriods[band];
        const double first = firstFall(period, lineEdge);
        const double window = period - stepLead - stepMargin;
        const double stop = lineStop(period, points);
        const DeckResult& result = results[which];
        requireEnd(result, stop);
        DataTable data = readWrdata(workspace.path(result.name + ".txt"));
        Waveform ckin = data.wave("time", "v(ckin)");
        Waveform ckData = data.wave("time", "v(ck_data)");
        for (int i = 0; i < points; ++i) {
            double nominal = first + 2 * i * period;
            try {
                table.rows.push_back({band, controls[i],
                                      stepDelay(ckin, ckData, supply / 2, switchThreshold, nominal, period,
                                                i + 1 < points ? window : lastWindow(period))});
            } catch (const std::exception& error) {
                throw std::runtime_error("band " + std::to_string(band) + " at vc = " + number(controls[i]) +
                                         " V: " + error.what());
            }
        }
    }
    return table;
}

// SUPPLY SENSITIVITY

namespace {

// VDD plateaus, each held for its count of CKIN edges, of which the last is read. They span
// the 10 mV peak-to-peak ripple allowed on the core rails. The run starts on the upper plateau,
// so the steps down and back up are equal and centred on nominal, and a slow drift left from
// the start shifts both readings the same way, which cancels in the mean of the two.
// VDD and the bench logic's rail move together, and vc stays put against the IP's VSS as the
// loop capacitor holds it far below the loop bandwidth. CKIN and the switch channels come from
// outside the IP, so they stay.
struct SupplyStep {
    double offset;  // above nominal
    int edges;
};
constexpr SupplyStep supplySteps[] = {{5e-3, 1}, {-5e-3, 4}, {5e-3, 4}};
constexpr double supplyLevelTolerance = 0.1e-3;

// reltol 3e-4 took a third fewer time points than 1e-4 and moved the 5 ns sensitivity by 0.5%.
// trtol 1 alone or reltol 1e-4 alone scattered the delays by up to 8 ps.
constexpr const char* supplyTolerance = "klu trtol=1 reltol=1e-4";

std::string supplyLevel(double offset) {
    if (offset == 0)
        return "{vdd}";
    return std::string("{vdd") + (offset > 0 ? "+" : "-") + number(std::fabs(offset)) + "}";
}

// Each supply step is centred on a CKIN edge and ramps over a nanosecond, so the window ends
// half a nanosecond before the next edge. The period leaves room for a path 30 to 40% longer
// than the one sought, more than the two-point table misses by.
constexpr double supplyRamp = 1e-9;

// The line's bias settles from its operating point over about five edges at the loop's rate
// (17 ps of path at ff, -20 C, from the second edge to the sixth, scratch run with the bypassed
// plates), so the first plateau is read after six periods.
constexpr int supplyWarmupPeriods = 6;
double supplyFirstFall(double period) { return period / 2 + lineEdge / 2 + supplyWarmupPeriods * period; }
double supplyPeriod(double path) { return 1.2 * path + 1.5e-9; }
double supplyWindow(double period) { return period - supplyRamp / 2; }

}  // namespace

SupplyPoint supplyPoint(const LineTable& table, double path) {
    if (!(std::isfinite(path) && path > 0))
        throw std::runtime_error("supply sensitivity needs a positive path delay");
    for (int band : table.bands()) {
        BandSpan span = table.span(band);
        if (!(span.topDelay <= path && path <= span.floorDelay))
            continue;

        // The stage current, and so 1/D, follows vc almost linearly, so 1/D is interpolated. The
        // line bench has only the floor and top of a band, and ln D between them put the vc of a
        // 5 ns path at 4.43 to 4.68 ns and of a 10 ns path at 8.8 to 9.3 ns (clean-clone CI run
        // on the tree of 70a0c75). Checked by hand on the seven-point table of make params (tt,
        // -20 C, extracted line), 1/D between its floor and top rows lands within 1% of both
        std::vector<double> rates;
        for (double delay : table.delays(band)) {
            if (!(std::isfinite(delay) && delay > 0))
                throw std::runtime_error("line table holds a delay that is not a positive number");
            rates.push_back(1 / delay);
        }
        return {path, band, interpolateControl(table.controls(band), rates, 1 / path, false)};
    }
    throw std::runtime_error("no band of the line table holds a path of " + formatNs(path));
}

SupplySensitivity supplySensitivity(const std::vector<SupplyPlateau>& plateaus) {
    if (plateaus.size() < 3)
        throw std::runtime_error("supply sensitivity needs three or more plateaus");
    for (std::size_t i = 0; i < plateaus.size(); ++i) {
        const SupplyPlateau& plateau = plateaus[i];
        if (!std::isfinite(plateau.offset) || plateau.delays.size() < (i == 0 ? 1u : 2u))
            throw std::runtime_error("a supply plateau needs a finite level, and two or more edges after a step");
        for (double delay : plateau.delays)
            if (!(std::isfinite(delay) && delay > 0))
                throw std::runtime_error("supply plateau delay is not a positive number");
    }

    SupplySensitivity result;
    double rising = 0, falling = 0;
    int risingSteps = 0, fallingSteps = 0;
    for (std::size_t i = 1; i < plateaus.size(); ++i) {
        double step = plateaus[i].offset - plateaus[i - 1].offset;
        if (step == 0)
            throw std::runtime_error("two supply plateaus in a row at the same level");
        const std::vector<double>& delays = plateaus[i].delays;
        double change = delays.back() - plateaus[i - 1].delays.back();
        double last = std::fabs(delays.back() - delays[delays.size() - 2]);
        if (last > supplySettleShare * std::fabs(change) + supplySettleFloor)
            throw std::runtime_error("path not settled after a supply step: its last two edges are " +
                                     number(last * 1e12) + " ps apart after a change of " +
                                     number(change * 1e12) + " ps");
        result.settle = std::max(result.settle, last);
        if (step > 0) {
            rising += change / step;
            ++risingSteps;
        } else {
            falling += change / step;
            ++fallingSteps;
        }
    }
    if (risingSteps == 0 || fallingSteps == 0)
        throw std::runtime_error("supply sensitivity needs a step up and a step down");

    result.rising = rising / risingSteps;
    result.falling = falling / fallingSteps;
    result.value = (result.rising + result.falling) / 2;
    result.path = plateaus.front().delays.back();
    if (std::fabs(result.rising - result.falling) > supplyAgreement * std::fabs(result.value) + supplyResolution)
        throw std::runtime_error("supply steps up and down disagree: " + number(result.rising * 1e9) +
                                 " ps/mV up, " + number(result.falling * 1e9) + " ps/mV down");
    return result;
}

std::vector<SupplySensitivity> measureSupply(const Workspace& workspace, double switchThreshold,
                                             const std::vector<SupplyPoint>& points) {
    const double supply = workspace.corner().vdd;
    int edges = 0;
    for (const SupplyStep& step : supplySteps)
        edges += step.edges;

    std::vector<Deck> decks;
    for (std::size_t which = 0; which < points.size(); ++which) {
        const SupplyPoint& point = points[which];
        const double period = supplyPeriod(point.path);
        const double first = supplyFirstFall(period);
        const double stop = first + edges * period + supplyWindow(period);

        std::ostringstream rail;
        rail << "pwl(0 " << supplyLevel(supplySteps[0].offset);
        int edge = supplySteps[0].edges;
        for (std::size_t plateau = 1; plateau < std::size(supplySteps); ++plateau) {
            double change = first + (edge + 1) * period;
            rail << " " << number(change - supplyRamp / 2) << " " << supplyLevel(supplySteps[plateau - 1].offset)
                 << " " << number(change + supplyRamp / 2) << " " << supplyLevel(supplySteps[plateau].offset);
            edge += supplySteps[plateau].edges;
        }
        rail << ")";

        std::string name = "line_supply" + std::to_string(which);
        std::ostringstream body;
        body << bandSources(supply, point.band, rail.str()) << pathInstance(rail.str())
             << "* REFERENCE AND HELD vc\n"
             << clockSource(period) << "vvc vc 0 " << number(point.vc) << "\n";
        decks.push_back({name, body.str(), edgeControl(name, stop, "v(vdd)"), supplyTolerance});
    }
    std::vector<DeckResult> results = workspace.run(decks, true);

    std::vector<SupplySensitivity> found;
    std::vector<double> pathColumn, levelColumn, edgeColumn, delayColumn;
    for (std::size_t which = 0; which < points.size(); ++which) {
        const SupplyPoint& point = points[which];
        const double period = supplyPeriod(point.path);
        const double first = supplyFirstFall(period);
        const double stop = first + edges * period + supplyWindow(period);
        const DeckResult& result = results[which];
        requireEnd(result, stop);
        DataTable data = readWrdata(workspace.path(result.name + ".txt"));
        Waveform ckin = data.wave("time", "v(ckin)");
        Waveform ckData = data.wave("time", "v(ck_data)");
        Waveform rail = data.wave("time", "v(vdd)");

        std::vector<SupplyPlateau> plateaus;
        int index = 0;
        for (const SupplyStep& step : supplySteps) {
            plateaus.push_back({step.offset, {}});
            for (int edge = 0; edge < step.edges; ++edge, ++index) {
                double nominal = first + index * period;
                double level = valueAt(rail, nominal + 1.5 * period) - supply;
                if (std::fabs(level - step.offset) > supplyLevelTolerance)
                    throw std::runtime_error(result.log + ": VDD is " + number(level * 1e3) +
                                             " mV off nominal where the plateau holds " +
                                             number(step.offset * 1e3) + " mV");
                double delay =
                    stepDelay(ckin, ckData, supply / 2, switchThreshold, nominal, period, supplyWindow(period));
                plateaus.back().delays.push_back(delay);
                pathColumn.push_back(point.path * 1e9);
                levelColumn.push_back(step.offset * 1e3);
                edgeColumn.push_back(edge);
                delayColumn.push_back(delay * 1e9);
            }
        }
        writeCsv(workspace.path("line_supply.csv"), {"path_ns", "supply_mv", "edge", "delay_ns"},
                 {pathColumn, levelColumn, edgeColumn, delayColumn});
        try {
            found.push_back(supplySensitivity(plateaus));
        } catch (const std::exception& error) {
            throw std::runtime_error("supply steps at a " + formatNs(point.path) + " path in band " +
                                     std::to_string(point.band) + ": " + error.what());
        }
    }
    return found;
}

// PATH DELAY AT THE LOOP'S RATE

std::vector<double> pairedDelays(const std::vector<double>& references, const std::vector<double>& samples,
                                 double expected, double period) {
    if (!(period > 0 && expected > 0))
        throw std::runtime_error("paired delays need a positive period and expected delay");
    if (references.empty())
        throw std::runtime_error("paired delays need at least one reference edge");
    std::vector<double> delays;
    for (double reference : references) {
        double low = reference + expected - period / 2, high = reference + expected + period / 2;
        std::vector<double> inside;
        for (double sample : samples)
            if (sample >= low && sample < high)
                inside.push_back(sample);
        if (inside.size() != 1)
            throw std::runtime_error("expected one sampling edge within half a period of " + formatNs(expected) +
                                     " after the CKIN edge at " + formatNs(reference) + ", found " +
                                     std::to_string(inside.size()));
        delays.push_back(inside.front() - reference);
    }
    return delays;
}

// LINE LAG

double lagShare(double lag, double lead, double time) {
    double since = time + lead;
    return since > 0 ? 1 - std::exp(-since / lag) : 0;
}

LineLag fitLineLag(const std::vector<double>& changes, double period) {
    if (!(period > 0))
        throw std::runtime_error("the line lag fit needs a positive period");
    if (changes.size() < 4)
        throw std::runtime_error("the line lag fit needs four or more edges after the vc step");
    for (double change : changes)
        if (!std::isfinite(change))
            throw std::runtime_error("a path change after the vc step is not a number");

    // Least squares over lag and lead on a grid, the final change in closed form at each point,
    // then the same on a grid ten times finer around the best point
    LineLag best;
    double bestCost = -1;
    auto trial = [&](double lag, double lead) {
        double cross = 0, spread = 0;
        for (std::size_t j = 0; j < changes.size(); ++j) {
            double share = lagShare(lag, lead, j * period);
            cross += share * changes[j];
            spread += share * share;
        }
        if (!(spread > 0))
            return;
        double change = cross / spread, cost = 0;
        for (std::size_t j = 0; j < changes.size(); ++j) {
            double misfit = changes[j] - change * lagShare(lag, lead, j * period);
            cost += misfit * misfit;
        }
        if (bestCost < 0 || cost < bestCost) {
            bestCost = cost;
            best = {lag, lead, change, 0};
        }
    };
    const double lowLag = 0.05 * period, highLag = 10 * period;
    const int points = 200;
    for (int i = 0; i < points; ++i)
        for (int k = 0; k < points; ++k)
            trial(lowLag * std::pow(highLag / lowLag, i / (points - 1.0)), -period + 2 * period * k / (points - 1.0));
    const double lagRatio = std::pow(highLag / lowLag, 1.0 / (points - 1)), leadStep = 2 * period / (points - 1);
    const LineLag coarse = best;
    for (int i = -10; i <= 10; ++i)
        for (int k = -10; k <= 10; ++k)
            trial(coarse.lag * std::pow(lagRatio, i / 10.0), coarse.lead + leadStep * k / 10.0);

    if (!(best.change > 0))
        throw std::runtime_error("the path does not lengthen after vc steps down");
    best.rms = std::sqrt(bestCost / changes.size()) / best.change;
    if (best.rms > lagFitRms)
        throw std::runtime_error("the path's answer to a vc step is not a single lag: rms misfit " +
                                 number(best.rms * 100) + "% of the change");
    if (best.lag <= lowLag * lagRatio || best.lag >= highLag / lagRatio)
        throw std::runtime_error("the line lag " + number(best.lag * 1e9) + " ns lies at the end of the fit's range");
    return best;
}

double detectorGain(const DetectorTimes& before, const DetectorTimes& after) {
    for (const DetectorTimes* times : {&before, &after})
        if (!(std::isfinite(times->path) && std::isfinite(times->reference) && std::isfinite(times->feedback) &&
              std::isfinite(times->receiver)))
            throw std::runtime_error("a detector edge time is not a number");
    const double line = (after.path - after.receiver) - (before.path - before.receiver);
    if (!(std::fabs(line) > 1e-12))
        throw std::runtime_error("the path after RX moved by under 1 ps, so the detector gain cannot be read");
    const double seen = (after.path - before.path) + (after.feedback - before.feedback) -
                        (after.reference - before.reference);
    const double gain = seen / line;
    if (!(gain > 0.3 && gain < 2))
        throw std::runtime_error("the detector sees " + number(gain) + " of the path's change, outside 0.3 to 2");
    return gain;
}

RatePath measureRatePath(const Workspace& workspace, double switchThreshold, int band, double vc, double period,
                         double ramp, double expected, double gain) {
    const double supply = workspace.corner().vdd;
    const double first = period / 2 + ramp / 2;
    const int edges = rateWarmupEdges + rateReadEdges;
    const int lagEdges = static_cast<int>(std::ceil(rateLagSpan / period)) + 1;
    const int total = edges + lagEdges;
    const double at = first + edges * period + rateLagOffset;
    if (!(gain > 0))
        throw std::runtime_error("the line's gain at the lock point is not positive");
    RatePath path;
    path.step = std::clamp(rateLagShare * period / gain, rateLagLeast, rateLagMost);

    // The path's rails, the drivers' pad pair and the decoupling as in the loop deck, and vc against
    // the core's VSS as the loop capacitor holds it. The last edge's sampling edge lands about
    // expected after it, and a quarter period more leaves room for a path that much slower.
    struct Run {
        DataTable data;
        std::string log;
        double stop;
    };
    auto run = [&](const std::string& name, double held, double step, int count) {
        const double stop = std::max(first + (count - 1) * period + expected + period / 2 + period / 4, leastStop);
        std::ostringstream body;
        body << ".include " << workspace.corner().root << "/benches/lib/supply.spice\n"
             << bandSources(supply, band, "{vdd}", "core_vss core_vss core_vdd core_vdd") << "* SUPPLY NETWORK\n"
             << "vvdd vdd 0 {vdd}\n"
             << "xsupply vdd 0 core_vdd core_vss supply_network\n"
             << "xsupply_o vdd 0 core_vddo core_vsso supply_network\n"
             << "xdecap core_vdd core_vss decap\nxdecap_o core_vddo core_vsso decap\n"
             << "* CLOCK PATH AND SWITCH LOADS\n"
             << "xpath ckin ck_ref ck_data ck_data vc band0 band1 ref fb tap div_in mon_in core_vdd core_vss "
                "core_vddo core_vsso dll_path\n"
             << "vcmref vcm_ref 0 " << number(commonMode) << "\nvcmdata vcm_data 0 " << number(commonMode) << "\n"
             << "xload_ref ck_ref vcm_ref 0 swload\nxload_data ck_data vcm_data 0 swload\n"
             << "* REFERENCE AT THE LOOP'S RATE AND EDGE, vc HELD AND STEPPED UP\n"
             << "xclock ckin 0 clksrc period=" << number(period) << " duty=0.5 delay=" << number(period / 2)
             << " edge=" << number(ramp) << "\n"
             << "vvc vc core_vss pwl(0 " << number(held) << " " << number(at - lineEdge / 2) << " " << number(held)
             << " " << number(at + lineEdge / 2) << " " << number(held + step) << ")\n"
             << ".nodeset v(core_vdd)=" << number(supply) << " v(core_vss)=0 v(core_vddo)=" << number(supply)
             << " v(core_vsso)=0\n";
        std::vector<DeckResult> results = workspace.run(
            {{name, body.str(), edgeControl(name, stop, "v(ref) v(fb) v(xpath.ck_rx)"), lineTolerance}}, true);
        requireEnd(results.front(), stop);
        return Run{readWrdata(workspace.path(name + ".txt")), results.front().log, stop};
    };
    auto edgeTimes = [&](const Run& deck, int count) {
        std::vector<double> falls = crossings(deck.data.wave("time", "v(ckin)"), supply / 2, Edge::Falling, 0, deck.stop);
        if (falls.size() < static_cast<std::size_t>(count))
            throw std::runtime_error(deck.log + ": " + std::to_string(falls.size()) + " CKIN falling edges, " +
                                     std::to_string(count) + " expected");
        return falls;
    };
    auto times = [&](const Run& deck, const std::vector<double>& falls, std::size_t from, std::size_t to, double guess) {
        std::vector<double> samples = crossings(deck.data.wave("time", "v(ck_data)"), switchThreshold, Edge::Falling, 0,
                                                deck.stop);
        std::vector<double> refRises =
            crossings(deck.data.wave("time", "v(ref)"), supply / 2, Edge::Rising, 0, deck.stop);
        std::vector<double> fbRises = crossings(deck.data.wave("time", "v(fb)"), supply / 2, Edge::Rising, 0, deck.stop);
        std::vector<double> receiverRises =
            crossings(deck.data.wave("time", "v(xpath.ck_rx)"), supply / 2, Edge::Rising, 0, deck.stop);
        std::vector<double> references(falls.begin() + from, falls.begin() + to);
        std::vector<double> delays = pairedDelays(references, samples, guess, period);
        std::vector<double> sampled;
        for (std::size_t i = 0; i < delays.size(); ++i)
            sampled.push_back(references[i] + delays[i]);
        return std::make_tuple(delays, pairedDelays(references, refRises, rateLagOffset, period),
                               pairedDelays(sampled, fbRises, rateLagOffset, period),
                               pairedDelays(references, receiverRises, rateLagOffset, period));
    };
    auto settled = [&](const Run& deck, const std::vector<double>& delays) {
        auto [least, most] = std::minmax_element(delays.begin(), delays.end());
        if (*most - *least > rateSpread)
            throw std::runtime_error(deck.log + ": the path at the loop's rate has not settled, its read delays span " +
                                     number((*most - *least) * 1e12) + " ps");
        return mean(delays);
    };

    // The sampling edge moves the reference side by an amount that depends on where it lands
    // against the CKIN edge, so the step must cover the errors of the loop's own start, from 1% of
    // the period short to lock. A first deck finds the path at the table's lock point, and the
    // second holds vc where the path at the loop's rate is one period.
    const std::string stem = "line_rate_band" + std::to_string(band);
    Run hold = run(stem + "_hold", vc, 0, edges);
    std::vector<double> holdFalls = edgeTimes(hold, edges);
    const double holdPath = settled(hold, std::get<0>(times(hold, holdFalls, rateWarmupEdges, edges, expected)));
    path.shift = holdPath - expected;
    path.held = vc + std::clamp((holdPath - period) / gain, -rateHoldMost, rateHoldMost);

    Run stepped = run(stem, path.held, path.step, total);
    std::vector<double> falls = edgeTimes(stepped, total);
    auto [held, heldReference, heldFeedback, heldReceiver] =
        times(stepped, falls, rateWarmupEdges, edges, holdPath + (vc - path.held) * gain);
    path.before = {settled(stepped, held), mean(heldReference), mean(heldFeedback), mean(heldReceiver)};

    auto [after, afterReference, afterFeedback, afterReceiver] = times(stepped, falls, edges, total, path.before.path);
    std::vector<double> changes;
    for (double delay : after)
        changes.push_back(path.before.path - delay);
    auto last = [](const std::vector<double>& values) {
        return mean(std::vector<double>(values.end() - rateSettledEdges, values.end()));
    };
    path.after = {last(after), last(afterReference), last(afterFeedback), last(afterReceiver)};
    try {
        path.lag = fitLineLag(changes, period);
        path.gain = detectorGain(path.before, path.after);
    } catch (const std::exception& error) {
        throw std::runtime_error(stepped.log + ": " + error.what());
    }

    // The model's pump acts at the reference edge, the transistors' when ref reaches the PFD
    path.sense = path.lag.lead + rateLagOffset - path.before.reference;
    return path;
}

// BAND PLATES

PlateFigures plateFigures(const std::vector<PlateLevels>& plates, double delayDrift) {
    if (plates.empty())
        throw std::runtime_error("band plate figures need at least one plate");
    if (!std::isfinite(delayDrift))
        throw std::runtime_error("band plate delay drift is not a number");
    PlateFigures figures;
    figures.delayDrift = delayDrift;
    bool first = true;
    for (const PlateLevels& plate : plates) {
        if (!(std::isfinite(plate.startMean) && std::isfinite(plate.endMean) && std::isfinite(plate.low)))
            throw std::runtime_error("band plate level is not a number");
        if (plate.low > std::min(plate.startMean, plate.endMean))
            throw std::runtime_error("band plate low level lies above its mean");
        double drift = plate.endMean - plate.startMean;
        if (first || std::fabs(drift) > std::fabs(figures.drift))
            figures.drift = drift;
        if (first || plate.low < figures.low)
            figures.low = plate.low;
        first = false;
    }
    return figures;
}

double phaseDrift(const std::vector<double>& edges, double period, std::size_t first, std::size_t count) {
    if (!(period > 0) || count == 0)
        throw std::runtime_error("phase drift needs a positive period and at least one edge");
    if (first + count > edges.size() || edges.size() < count)
        throw std::runtime_error("phase drift needs " + std::to_string(first + count) + " edges, " +
                                 std::to_string(edges.size()) + " found");
    for (double edge : edges)
        if (!std::isfinite(edge))
            throw std::runtime_error("phase drift edge is not a number");
    auto wrap = [&](double phase) { return phase - period * std::round(phase / period); };
    // Phases relative to the first edge, wrapped, so a mean never straddles the period's end
    const double origin = edges[first];
    auto meanPhase = [&](std::size_t begin) {
        double sum = 0;
        for (std::size_t k = begin; k < begin + count; ++k)
            sum += wrap(edges[k] - origin);
        return sum / count;
    };
    return wrap(meanPhase(edges.size() - count) - meanPhase(first));
}

std::string plateNode(const std::string& netlist, int stage, char plate) {
    const std::string flat = "xs" + std::to_string(stage) + "_" + plate;
    auto holds = [&](const std::string& name) {
        for (std::size_t at = netlist.find(name); at != std::string::npos; at = netlist.find(name, at + 1)) {
            bool before = at == 0 || std::isspace(static_cast<unsigned char>(netlist[at - 1]));
            std::size_t end = at + name.size();
            bool after = end == netlist.size() || std::isspace(static_cast<unsigned char>(netlist[end]));
            if (before && after)
                return true;
        }
        return false;
    };
    if (holds(flat))
        return flat;
    if (netlist.find(".subckt vcdl_stage ") != std::string::npos)
        return "xs" + std::to_string(stage) + "." + plate;
    throw std::runtime_error("the line's netlist has no net " + flat + " and no stage subcircuit");
}

PlateFigures measurePlates(const Workspace& workspace, const Shared& shared, const SupplyPoint& point) {
    const double supply = workspace.corner().vdd;
    const double period = platePeriod;
    const double first = period / 2 + lineEdge / 2;
    // The code steps half a period after the last edge of the upper band, between CKIN edges
    const double step = first + (plateLeadEdges - 0.5) * period;
    const double stop = first + (plateLeadEdges + plateEdges) * period;
    const double start = step + plateSettleEdges * period;
    const int band = point.band;
    if (band < 0 || band + 1 >= bandCount)
        throw std::runtime_error("the 200 MHz lock point lies in band " + std::to_string(band) +
                                 ", which has no band above it to step down from");
    const char plate = static_cast<char>('a' + band);  // group that band + 1 adds

    std::string netlist;
    {
        std::ifstream in(workspace.corner().netlist);
        if (!in)
            throw std::runtime_error("cannot read the netlist " + workspace.corner().netlist);
        std::ostringstream text;
        text << in.rdbuf();
        netlist = text.str();
    }
    std::vector<std::string> nodes;
    for (int stage : plateStages)
        nodes.push_back("v(xline." + plateNode(netlist, stage, plate) + ")");

    const int from = bandCode(band + 1), to = bandCode(band);
    auto bit = [&](int code, int which) { return (code >> which) & 1 ? supply : 0.0; };
    std::ostringstream body;
    body << "* BAND CODE STEP\n"
         << "vbench vbench 0 {vdd}\n";
    for (int which = 0; which < 2; ++which)
        body << "vband" << which << " band" << which << "_in 0 pwl(0 " << number(bit(from, which)) << " "
             << number(step) << " " << number(bit(from, which)) << " " << number(step + lineEdge) << " "
             << number(bit(to, which)) << ")\n"
             << "xband" << which << " band" << which << "_in 0 0 vbench vbench band" << which
             << " sky130_fd_sc_hd__buf_2\n";
    body << "* LINE BETWEEN ITS DRIVER AND THE PHASE GENERATOR\n"
         << "vvdd vdd 0 {vdd}\n"
         << "xdrive ckin line_in vdd 0 buf\n"
         << "xline line_in ck_dl tap vc band0 band1 vdd 0 vcdl\n"
         << "xphgen ck_dl ph_ref ph_data vdd 0 phgen\n"
         << "* REFERENCE AT THE LOOP'S RATE AND vc AT THE LOCK POINT\n"
         << clockSource(period) << "vvc vc 0 " << number(point.vc) << "\n";
    std::string vectors = "v(ckin) v(ck_dl)";
    for (const std::string& node : nodes)
        vectors += " " + node;
    std::string control = "save " + vectors + "\ntran 1n " + number(stop) + " 0 " + number(lineStep) +
                          "\nwrdata band_plates.txt " + vectors +
                          "\nlet tlast = time[length(time)-1]\necho \"dllbench.tlast = $&tlast\"\n";
    std::vector<DeckResult> results = workspace.run({{"band_plates", body.str(), control, lineTolerance}}, true);
    const DeckResult& result = results.front();
    requireEnd(result, stop);

    DataTable data = readWrdata(workspace.path("band_plates.txt"));
    std::vector<PlateLevels> plates;
    for (const std::string& node : nodes) {
        Waveform wave = data.wave("time", node);
        PlateLevels levels;
        levels.startMean = meanOver(wave, start, start + period);
        levels.endMean = meanOver(wave, stop - period, stop);
        levels.low = minOver(wave, start, stop);
        plates.push_back(levels);
    }

    // Output edges from the start period on, the line being longer than a period in places
    std::vector<double> edges = crossings(data.wave("time", "v(ck_dl)"), supply / 2, Edge::Falling, start, stop);
    const double window = (stop - start) / period;
    if (edges.size() < std::floor(window) || edges.size() > std::ceil(window))
        throw std::runtime_error(result.log + ": " + std::to_string(edges.size()) + " line output edges in the " +
                                 number(window) + " periods after the settling");
    return plateFigures(plates, phaseDrift(edges, period, 0, plateReadEdges));
}

// BAND STEP
// The band code steps up one band and back with vc held in mid-window, between CKIN edges.
// A closed switch finds its plate at the stage node's level, and an opened one leaves the plate
// to its bypass, so the first edges after a step run off the settled delay.

BandStep measureBandStep(const Workspace& workspace, const Shared& shared, int fromBand, int edgesPerStep) {
    const double supply = workspace.corner().vdd;
    const double period = bandStepPeriod;
    const double first = firstFall(period, lineEdge);
    const double window = period - stepLead - stepMargin;
    // The code steps 0.8 of a period after the last edge of a band, once its sampling edge
    // (at most about 11 ns at ss) is out and before the next edge enters the line
    const double stepUp = first + edgesPerStep * period + 0.8 * period;
    const double stepDown = stepUp + edgesPerStep * period;
    const double stop = first + (3 * edgesPerStep - 1) * period + window + stepMargin;
    const double control = (shared.floor + shared.top) / 2;

    int low = bandCode(fromBand), high = bandCode(fromBand + 1);
    auto bit = [&](int code, int which) { return (code >> which) & 1 ? supply : 0.0; };
    std::ostringstream sources;
    sources << "* BAND CODE STEPS\n"
            << "vbench vbench 0 {vdd}\n";
    for (int which = 0; which < 2; ++which) {
        sources << "vband" << which << " band" << which << "_in 0 pwl(0 " << number(bit(low, which)) << " "
                << number(stepUp) << " " << number(bit(low, which)) << " " << number(stepUp + lineEdge) << " "
                << number(bit(high, which)) << " " << number(stepDown) << " " << number(bit(high, which)) << " "
                << number(stepDown + lineEdge) << " " << number(bit(low, which)) << ")\n"
                << "xband" << which << " band" << which << "_in 0 0 vbench vbench band" << which
                << " sky130_fd_sc_hd__buf_2\n";
    }

    std::ostringstream body;
    body << sources.str() << pathInstance() << "* REFERENCE AND CONTROL\n"
         << clockSource(period) << "vvc vc 0 " << number(control) << "\n";
    std::vector<DeckResult> results =
        workspace.run({{"band_step", body.str(), edgeControl("band_step", stop), lineTolerance}}, true);
    requireEnd(results[0], stop);

    DataTable data = readWrdata(workspace.path("band_step.txt"));
    Waveform ckin = data.wave("time", "v(ckin)");
    Waveform ckData = data.wave("time", "v(ck_data)");
    std::vector<double> delays;
    for (int edge = 0; edge < 3 * edgesPerStep - 1; ++edge)
        delays.push_back(stepDelay(ckin, ckData, supply / 2, shared.switchLevel, first + edge * period, period,
                                   window));
    return bandStepFigures(delays, edgesPerStep);
}

// delays[k] is the edge one period after nominal edge k. The step up comes before
// delays[edgesPerStep] and the step down before delays[2*edgesPerStep].
BandStep bandStepFigures(const std::vector<double>& delays, int edgesPerStep) {
    if (edgesPerStep < 3 || delays.size() != static_cast<std::size_t>(3 * edgesPerStep - 1))
        throw std::runtime_error("band step needs " + std::to_string(3 * edgesPerStep - 1) + " delays");
    for (double delay : delays)
        if (!(std::isfinite(delay) && delay > 0))
            throw std::runtime_error("band step delay is not a positive number");

    auto edgesToSettle = [&](std::size_t begin, double settled) {
        std::size_t end = begin + edgesPerStep - 1;
        for (std::size_t edge = begin; edge < end; ++edge) {
            bool within = true;
            for (std::size_t later = edge; later < end; ++later)
                within = within && std::fabs(delays[later] - settled) <= bandStepTolerance;
            if (within)
                return static_cast<int>(edge - begin);
        }
        return edgesPerStep;
    };

    BandStep step;
    std::size_t up = edgesPerStep, down = 2 * edgesPerStep;
    step.lowSettled = delays[up - 1];
    step.highSettled = delays[down - 1];
    step.upFirst = delays[up];
    step.downFirst = delays[down];
    step.upEdges = edgesToSettle(up, step.highSettled);
    step.downEdges = edgesToSettle(down, delays.back());
    step.returnError = delays.back() - step.lowSettled;
    return step;
}

}  // namespace dll
