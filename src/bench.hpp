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
};

struct LineFigures {
    double shortest = 0;
    double longest = 0;
    double overlap = 0;
    std::vector<BandSpan> spans;
};

constexpr int bandCount = 4;
constexpr double commonMode = 0.9;  // switch channel level Vcm

// Where Vcm + Vth lies within this of the supply, the switch never leaves weak inversion and
// opens as soon as its gate leaves the rail, so the level is taken this far below the supply.
constexpr double switchHeadroom = 0.05;

// Deck pieces: bench logic sources through kit buffers (enable_in left to the caller),
// and the core with its switch loads and ck_fb on the ck_data node
std::string bandSources(double supply, int band);
std::string logicSources(double supply, int band);
std::string pathInstance();
std::string coreInstance();

// Sampling-edge threshold: Vcm + Vth, held at least switchHeadroom below the supply
double switchLevel(double threshold, double supply);

Shared measureShared(const Workspace& workspace);
LineTable measureLine(const Workspace& workspace, const Shared& shared);
LineFigures lineFigures(const LineTable& table);
void writeLineTable(const LineTable& table, const std::string& path);

// Delay of the second of two CKIN falling edges, the first near nominal, to its sampling edge
double stepDelay(const Waveform& ckin, const Waveform& ckData, double halfSupply, double switchLevel,
                 double nominal, double period, double window);

// VCMON thresholds on the rising ramp between from and to
double rampThreshold(const Waveform& control, const Waveform& output, double halfSupply, Edge edge,
                     double from, double to, const std::string& what);

}  // namespace dll
