#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace dll {

enum class Edge { Rising, Falling };

// Sampled waveform, time ascending
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Sampling edge paired by index with the reference edge that launched it
struct CyclePair {
    std::size_t launch;     // index of the launching reference edge
    double referenceTime;   // reference edge one period after the launch
    double sampleTime;
    double error;           // sample minus referenceTime
};

// First cycle whose edge is a period off, from a missing or extra sampling edge
struct Slip {
    std::size_t cycle;      // index into the pairs
    std::size_t launch;
    double error;
    double step;            // change from the cycle before, zero at the first
};

struct EdgePairing {
    std::vector<CyclePair> pairs;
    std::optional<Slip> slip;
};

// Delay span of one band over the vc window
struct BandSpan {
    int band;
    double topDelay;        // vc at the top, fastest
    double floorDelay;      // vc at the floor, slowest
};

// CROSSINGS
std::vector<double> crossings(const Waveform& wave, double level, Edge edge);
std::vector<double> crossings(const Waveform& wave, double level, Edge edge, double from, double to);
double valueAt(const Waveform& wave, double time);

// PAIRING
EdgePairing pairByIndex(const std::vector<double>& references, const std::vector<double>& samples,
                        double period, std::size_t firstLaunch, double pathShare);

// STATISTICS
double mean(const std::vector<double>& values);
double peakToPeak(const std::vector<double>& values);
double meanOver(const Waveform& wave, double from, double to);
double minOver(const Waveform& wave, double from, double to);

// LINE TABLE
double overlapPercent(std::vector<BandSpan> spans);
double interpolateControl(const std::vector<double>& control, const std::vector<double>& delay,
                          double target, bool extrapolate);


}  // namespace dll
