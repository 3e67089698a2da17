#pragma once

#include <string>
#include <vector>

#include "measure.hpp"
#include "spice.hpp"

namespace dll {

// Levels measured at the corner before the line and loop runs
struct Shared {
    double switchVth = 0;
    double switchLevel = 0;  // Vcm + Vth, the sampling-edge threshold
    double floor = 0;        // VCMON low threshold on vc
    double top = 0;          // VCMON high threshold on vc
    double innerFloor = 0;   // VCMON inner levels
    double innerTop = 0;
    double presetLevel = 0;  // ladder tap that the preset drives vc to
};

struct LineRow {
    int band;
    double vc;
    double delay;
};

struct LineTable {
    std::vector<LineRow> rows;

    std::vector<double> controls(int band) const;
    std::vector<double> delays(int band) const;
    BandSpan span(int band) const;
    std::vector<int> bands() const;  // bands with rows, rising
};

struct LineFigures {
    double shortest = 0;
    double longest = 0;
    double overlap = 0;
    std::vector<BandSpan> spans;
};

constexpr int bandCount = 4;
constexpr double commonMode = 0.5;  // switch channel level Vcm, the CDS amplifier's summing node

// The line decodes the band code as Gray (00, 01, 11, 10), so a step to an adjacent band
// moves one switched group
constexpr bool grayBandCode = true;
int bandCode(int band);

// Delay change after a band step that counts as settled
constexpr double bandStepTolerance = 10e-12;

struct BandStep {
    double lowSettled = 0;   // delay in the first band before the step up
    double highSettled = 0;  // delay in the next band before the step down
    double upFirst = 0;      // first delay after the step up
    double downFirst = 0;    // first delay after the step down
    int upEdges = 0;         // edges after the step up that were off the settled delay
    int downEdges = 0;
    double returnError = 0;  // settled delay after the step back less the one before the step up
};


// Deck pieces: bench logic sources through kit buffers (enable_in left to the caller),
// and the core with its switch loads and ck_fb on the ck_data node. rail is the source value
// of VDD and of the bench logic's supply, and rails the logic buffers' supply pins. The loop's
// pieces put the core and the logic's buffers on core_vdd and core_vss behind
// benches/lib/supply.spice.
std::string bandSources(double supply, int band, const std::string& rail = "{vdd}",
                        const std::string& rails = "0 0 vbench vbench");
std::string logicSources(double supply, int band);
std::string pathInstance(const std::string& rail = "{vdd}");
std::string coreInstance(const std::string& rail = "{vdd}");

// Sampling-edge threshold: Vcm + Vth of the switch at its operating point
double switchLevel(double threshold, double supply);

Shared measureShared(const Workspace& workspace);
std::vector<double> rangeControls(const Shared& shared);
std::vector<double> denseControls(const Shared& shared, int points);
LineTable measureLine(const Workspace& workspace, const std::vector<double>& controls, double switchThreshold,
                      const std::string& stem, const std::vector<int>& bands = {0, 1, 2, 3});
BandStep measureBandStep(const Workspace& workspace, const Shared& shared, int fromBand, int edgesPerStep);
BandStep bandStepFigures(const std::vector<double>& delays, int edgesPerStep);
LineFigures lineFigures(const LineTable& table);
void writeLineTable(const LineTable& table, const std::string& path);

// BAND PLATES
// A band's plates switched off follow the stage node through their bypasses. The line alone,
// held at the 200 MHz lock point of the line table, steps down one band and then runs at the
// loop's top rate for as many edges as the logic's settling and most of a loop run. The plates
// that the step switched off are read in stages 1 and 5.
constexpr double platePeriod = 5e-9;
constexpr int plateLeadEdges = 4;    // edges in the upper band before the step
constexpr int plateSettleEdges = 16; // the logic holds the detector off for 16 reference cycles after a band move
constexpr int plateEdges = 60;       // edges after the step
constexpr int plateReadEdges = 5;    // edges whose phases are averaged at each end
constexpr int plateStages[] = {1, 5};

struct PlateLevels {
    double startMean = 0;  // mean over the period that starts plateSettleEdges after the step
    double endMean = 0;    // mean over the last period
    double low = 0;        // lowest level from the start period on
};

struct PlateFigures {
    double drift = 0;       // end mean less start mean, the largest in size over the plates
    double low = 0;         // lowest level of any plate
    double delayDrift = 0;  // line delay at the end less that at the start
};

PlateFigures plateFigures(const std::vector<PlateLevels>& plates, double delayDrift);
// Change in the mean phase of periodic edges from the count starting at first to the last count,
// each phase taken modulo the period and the change wrapped into half a period either way
double phaseDrift(const std::vector<double>& edges, double period, std::size_t first, std::size_t count);
// Probe name of a stage's plate net inside the line, as the netlist draws it: flat from the
// layout's extraction (xs1_c) or hierarchical in the schematic (xs1.c)
std::string plateNode(const std::string& netlist, int stage, char plate);

// SUPPLY SENSITIVITY
// Up and down steps must agree within supplyAgreement of their mean plus supplyResolution,
// and the last two edges after each step within supplySettleShare of the step's delay change
// plus supplySettleFloor. Besides the step's own tail, the path drifts by 0.1 to 0.9 ps an edge
// for tens of edges after the start and scatters by about 0.3 ps, which the floors allow for.
// The drift shifts the steps down and up the same way, so it largely cancels in their mean
// but shows in their difference, which reached 0.26 ps/mV at tt, 85 C.
constexpr double supplyAgreement = 0.2;
constexpr double supplyResolution = 0.3e-9;  // s/V, 0.3 ps/mV
constexpr double supplySettleShare = 0.1;
constexpr double supplySettleFloor = 0.5e-12;

struct SupplyPoint {
    double path;  // path delay sought
    int band;
    double vc;
};

struct SupplyPlateau {
    double offset;               // supply above nominal
    std::vector<double> delays;  // path delay of each edge on the plateau, in order
};

struct SupplySensitivity {
    double rising = 0;   // delay change per volt over the steps that raise the supply
    double falling = 0;  // over the steps that lower it
    double value = 0;    // mean of the two
    double settle = 0;   // largest change between the last two edges after a step
    double path = 0;     // delay on the first plateau
};

SupplyPoint supplyPoint(const LineTable& table, double path);
SupplySensitivity supplySensitivity(const std::vector<SupplyPlateau>& plateaus);
std::vector<SupplySensitivity> measureSupply(const Workspace& workspace, double switchThreshold,
                                             const std::vector<SupplyPoint>& points);
PlateFigures measurePlates(const Workspace& workspace, const Shared& shared, const SupplyPoint& point);

// PATH DELAY AT THE LOOP'S RATE
// The line table's CKIN runs slower than the loop (16 to 60 ns a period) so that every delay of
// a band fits inside one period. The line's bias nodes and band plates ride on the stages'
// switching, so at the loop's rate the path differs by about 1%: +48 ps (schematic) and
// +55 ps (extracted line) at 200 MHz in band 1 at tt against the table's 25 ns period (vc held at
// 1.163 V, scratch decks, with floating plates), and at the 200 MHz lock +48, -43 and +61 ps at tt, ss
// and ff (loop bench, clean-clone CI run on the tree of 70a0c75). The loop bench reads the path at its own rate at one vc and
// scales the band's table by the ratio.
constexpr int rateWarmupEdges = 12;   // edges before the first one read, past the plates' start
constexpr int rateReadEdges = 6;      // edges read, whose delays are averaged
constexpr double rateSpread = 2e-12;  // largest spread of the read delays that counts as settled

// Delay of each CKIN falling edge to the one sampling edge within half a period of
// reference + expected, in order; a reference with none or two fails
std::vector<double> pairedDelays(const std::vector<double>& references, const std::vector<double>& samples,
                                 double expected, double period);

// LINE LAG AND DETECTOR GAIN
// The line's bias follows vc through its own capacitors, so the path answers a vc step over
// about two periods at 200 MHz (9.6 ns at sf, 1.71 V, 85 C, scratch deck of the rate deck with a
// 5 mV step). A model whose path follows vc at once locks with one cycle less latency than the
// transistors, which showed as a flat start and a faster tail in the loop bench's comparison.
// The sampling edge's own current pulse also moves the reference side's delay when it lands near
// the CKIN edge that RX is crossing, by up to 0.2 ps per ps of error with 500 ps CKIN edges (loop
// deck at ff, 1.89 V, -20 C, passives high, 100 MHz), so the detector sees less than the whole
// error. Where that shift is in RX it moves the path as well and the detector never sees it, so
// only the part after RX counts. The rate deck therefore runs on the package and grid model with
// the loop's CKIN edge, and after its read edges steps vc up by about 1% of the period in path,
// the loop's own start, at about the instant that the pump moves it in the loop.
constexpr double rateLagSpan = 45e-9;     // edges read after the step cover at least this
constexpr double rateLagShare = 0.01;     // path change of the step as a share of the period
constexpr double rateLagLeast = 2e-3, rateLagMost = 20e-3;  // vc step limits
constexpr double rateLagOffset = 0.4e-9;  // from the CKIN edge to the step, near the PFD's ref edge
constexpr int rateSettledEdges = 3;       // last edges after the step, read as settled
constexpr double rateHoldMost = 20e-3;    // largest move of vc from the table's lock point
constexpr double lagFitRms = 0.05;        // largest rms misfit as a share of the final change

// Path change of each edge from the one launched with the step on: change * (1 - exp(-(j T +
// lead) / lag)) for edge j, zero where the exponent's argument is negative. lead is the time
// from the step to the instant that an edge reads vc, less j T.
struct LineLag {
    double lag = 0;      // s
    double lead = 0;     // s
    double change = 0;   // final change of the path, s
    double rms = 0;      // misfit as a share of the change
};
LineLag fitLineLag(const std::vector<double>& changes, double period);
double lagShare(double lag, double lead, double time);

// Edge times about one sampling edge, each from its own CKIN edge or sampling edge
struct DetectorTimes {
    double path = 0;       // CKIN falling to the sampling edge
    double reference = 0;  // CKIN falling to ref rising at the PFD
    double feedback = 0;   // sampling edge to fb rising at the PFD
    double receiver = 0;   // CKIN falling to RX's output rising
};

// Change of the detector's fb-to-ref time per change of the path after RX, between two settled
// states (1 for a detector that sees the whole change)
double detectorGain(const DetectorTimes& before, const DetectorTimes& after);

struct RatePath {
    double shift = 0;      // path at the table's lock point less the table's delay there
    double held = 0;       // vc where the path at the loop's rate is one period
    DetectorTimes before;  // vc held there
    DetectorTimes after;   // settled after the step
    double step = 0;       // vc step, up
    LineLag lag;
    double sense = 0;      // from the pump to the instant its own edge reads vc, the model's line_sense
    double gain = 1;       // detector gain, the model's pfd_gain
};

// Path on the supply network in band, CKIN at the given period and ramp: first with vc at the
// table's lock point vc, where the table gives expected, then held where the path is one period
// and stepped up by about 1% of the period in path (gain is the table's line gain there)
RatePath measureRatePath(const Workspace& workspace, double switchThreshold, int band, double vc, double period,
                         double ramp, double expected, double gain);

// Delay of the second of two CKIN falling edges, the first near nominal, to its sampling edge
double stepDelay(const Waveform& ckin, const Waveform& ckData, double halfSupply, double switchLevel,
                 double nominal, double period, double window);

// VCMON thresholds on the rising ramp between from and to
double rampThreshold(const Waveform& control, const Waveform& output, double halfSupply, Edge edge,
                     double from, double to, const std::string& what);

}  // namespace dll
