#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace dll {

namespace {

std::string formatTime(double seconds) {
    std::ostringstream text;
    text << seconds * 1e9 << " ns";
    return text.str();
}

void checkWave(const Waveform& wave) {
    if (wave.time.size() != wave.value.size())
        throw std::runtime_error("waveform has unequal time and value lengths");
    if (wave.time.size() < 2)
        throw std::runtime_error("waveform has fewer than two points");
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (!std::isfinite(wave.time[i]) || !std::isfinite(wave.value[i]))
            throw std::runtime_error("waveform holds a value that is not finite");
        if (i > 0 && wave.time[i] < wave.time[i - 1])
            throw std::runtime_error("waveform time runs backwards at " + formatTime(wave.time[i]));
    }
}

}  // namespace

// CROSSINGS

std::vector<double> crossings(const Waveform& wave, double level, Edge edge) {
    checkWave(wave);
    return crossings(wave, level, edge, wave.time.front(), wave.time.back());
}

std::vector<double> crossings(const Waveform& wave, double level, Edge edge, double from, double to) {
    checkWave(wave);
    std::vector<double> found;

    // Points exactly on the level are skipped, so a waveform that only touches it gives no edge
    int lastSide = 0;
    std::size_t lastIndex = 0;
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        double offset = wave.value[i] - level;
        int side = offset > 0 ? 1 : (offset < 0 ? -1 : 0);
        if (side == 0)
            continue;
        if (lastSide != 0 && side != lastSide) {
            bool wanted = (edge == Edge::Rising) ? side > 0 : side < 0;
            if (wanted) {
                double t0 = wave.time[lastIndex], t1 = wave.time[i];
                double v0 = wave.value[lastIndex], v1 = wave.value[i];
                double t = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
                if (t >= from && t <= to)
                    found.push_back(t);
            }
        }
        lastSide = side;
        lastIndex = i;
    }
    return found;
}

double valueAt(const Waveform& wave, double time) {
    checkWave(wave);
    if (time < wave.time.front() || time > wave.time.back())
        throw std::runtime_error("time " + formatTime(time) + " lies outside the waveform");
    auto upper = std::upper_bound(wave.time.begin(), wave.time.end(), time);
    if (upper == wave.time.end())
        return wave.value.back();
    std::size_t i = upper - wave.time.begin();
    if (i == 0)
        return wave.value.front();
    double t0 = wave.time[i - 1], t1 = wave.time[i];
    if (t1 == t0)
        return wave.value[i];
    return wave.value[i - 1] + (wave.value[i] - wave.value[i - 1]) * (time - t0) / (t1 - t0);
}

// PAIRING

EdgePairing pairByIndex(const std::vector<double>& references, const std::vector<double>& samples,
                        double period, std::size_t firstLaunch, double pathShare) {
    if (!(period > 0) || !std::isfinite(period))
        throw std::runtime_error("pairing needs a positive period");
    if (!(pathShare >= 0.97 && pathShare <= 1.03))
        throw std::runtime_error("start path must lie within 3% of the period");
    if (references.size() < firstLaunch + 2)
        throw std::runtime_error("reference edge " + std::to_string(firstLaunch) + " has no reference edge after it");
    for (std::size_t i = 0; i < references.size(); ++i) {
        if (!std::isfinite(references[i]))
            throw std::runtime_error("reference edge time is not finite");
        if (i > 0 && references[i] - references[i - 1] <= period / 2)
            throw std::runtime_error("reference edges at " + formatTime(references[i - 1]) + " and " +
                                     formatTime(references[i]) + " are closer than half a period");
    }
    for (std::size_t i = 0; i < samples.size(); ++i) {
        if (!std::isfinite(samples[i]))
            throw std::runtime_error("sampling edge time is not finite");
        if (i > 0 && samples[i] <= samples[i - 1])
            throw std::runtime_error("sampling edges are not in time order at " + formatTime(samples[i]));
    }

    // Search from half a period before the first edge is due, so that a late edge from the
    // launch before is not taken for it
    double opening = references[firstLaunch] + (pathShare - 0.5) * period;
    std::size_t first = std::lower_bound(samples.begin(), samples.end(), opening) - samples.begin();
    if (first == samples.size())
        throw std::runtime_error("no sampling edge after reference edge " + std::to_string(firstLaunch));

    EdgePairing pairing;
    for (std::size_t j = 0; first + j < samples.size() && firstLaunch + j + 1 < references.size(); ++j) {
        double target = references[firstLaunch + j + 1];
        pairing.pairs.push_back({firstLaunch + j, target, samples[first + j], samples[first + j] - target});
    }

    // A lost or extra edge shifts every later error by a period
    for (std::size_t j = 0; j < pairing.pairs.size(); ++j) {
        double error = pairing.pairs[j].error;
        double step = j > 0 ? error - pairing.pairs[j - 1].error : 0;
        if (std::fabs(error) > period / 2 || std::fabs(step) > period / 2) {
            pairing.slip = Slip{j, pairing.pairs[j].launch, error, step};
            break;
        }
    }
    return pairing;
}

// STATISTICS

double mean(const std::vector<double>& values) {
    if (values.empty())
        throw std::runtime_error("mean of no values");
    double sum = 0;
    for (double value : values) {
        if (!std::isfinite(value))
            throw std::runtime_error("mean of a value that is not finite");
        sum += value;
    }
    return sum / values.size();
}

double peakToPeak(const std::vector<double>& values) {
    if (values.empty())
        throw std::runtime_error("peak-to-peak of no values");
    for (double value : values)
        if (!std::isfinite(value))
            throw std::runtime_error("peak-to-peak of a value that is not finite");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

double meanOver(const Waveform& wave, double from, double to) {
    checkWave(wave);
    if (!(to > from))
        throw std::runtime_error("averaging window is empty");
    if (from < wave.time.front() || to > wave.time.back())
        throw std::runtime_error("averaging window " + formatTime(from) + " to " + formatTime(to) +
                                 " is not inside the waveform");

    // Trapezoids on the simulator's own steps, clipped to the window
    double area = 0;
    double lastTime = from, lastValue = valueAt(wave, from);
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        double t = wave.time[i];
        if (t <= from)
            continue;
        if (t >= to)
            break;
        area += 0.5 * (lastValue + wave.value[i]) * (t - lastTime);
        lastTime = t;
        lastValue = wave.value[i];
    }
    area += 0.5 * (lastValue + valueAt(wave, to)) * (to - lastTime);
    return area / (to - from);
}

double minOver(const Waveform& wave, double from, double to) {
    checkWave(wave);
    if (!(to > from))
        throw std::runtime_error("minimum window is empty");
    if (from < wave.time.front() || to > wave.time.back())
        throw std::runtime_error("minimum window " + formatTime(from) + " to " + formatTime(to) +
                                 " is not inside the waveform");
    double least = std::min(valueAt(wave, from), valueAt(wave, to));
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > from && wave.time[i] < to)
            least = std::min(least, wave.value[i]);
    return least;
}

// LINE TABLE

double overlapPercent(std::vector<BandSpan> spans) {
    if (spans.size() < 2)
        throw std::runtime_error("overlap needs at least two bands");
    std::sort(spans.begin(), spans.end(),
              [](const BandSpan& a, const BandSpan& b) { return a.band < b.band; });

    double least = 0;
    for (std::size_t k = 0; k + 1 < spans.size(); ++k) {
        const BandSpan& fast = spans[k];
        const BandSpan& slow = spans[k + 1];
        if (slow.band != fast.band + 1)
            throw std::runtime_error("band " + std::to_string(fast.band) + " has no band above it");
        double fastSpan = fast.floorDelay - fast.topDelay;
        double slowSpan = slow.floorDelay - slow.topDelay;
        if (!(fastSpan > 0) || !(slowSpan > 0))
            throw std::runtime_error("band " + std::to_string(fastSpan > 0 ? slow.band : fast.band) +
                                     " delay does not rise from the top of vc to the floor");
        double overlap = (fast.floorDelay - slow.topDelay) / std::min(fastSpan, slowSpan) * 100;
        if (k == 0 || overlap < least)
            least = overlap;
    }
    return least;
}

double interpolateControl(const std::vector<double>& control, const std::vector<double>& delay,
                          double target, bool extrapolate) {
    if (control.size() != delay.size() || control.size() < 2)
        throw std::runtime_error("delay table needs two or more matching points");
    for (std::size_t i = 0; i + 1 < control.size(); ++i) {
        double d0 = delay[i], d1 = delay[i + 1];
        if ((target - d0) * (target - d1) <= 0 && d0 != d1)
            return control[i] + (target - d0) * (control[i + 1] - control[i]) / (d1 - d0);
    }
    if (!extrapolate)
        throw std::runtime_error("delay " + formatTime(target) + " lies outside the table");

    // Extend the end segment whose delay is nearer the target
    std::size_t n = control.size();
    bool atFirst = std::fabs(delay[0] - target) < std::fabs(delay[n - 1] - target);
    std::size_t i = atFirst ? 0 : n - 2;
    if (delay[i] == delay[i + 1])
        throw std::runtime_error("delay table is flat at its end");
    return control[i] + (target - delay[i]) * (control[i + 1] - control[i]) / (delay[i + 1] - delay[i]);
}

}  // namespace dll
