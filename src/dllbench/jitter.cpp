#include "jitter.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace dll {

namespace {

const double pi = std::acos(-1.0);

void checkLoop(const LoopShape& loop) {
    if (!(loop.period > 0 && std::isfinite(loop.period)))
        throw std::runtime_error("the loop transfer needs a positive reference period");
    if (!(loop.gain > 0 && loop.gain < 2))
        throw std::runtime_error("the loop transfer needs a per-cycle gain between 0 and 2, got " +
                                 std::to_string(loop.gain));
}

std::complex<double> inverseZ(double frequency, double period) {
    return std::polar(1.0, -2 * pi * frequency * period);
}

// 1 - (1 - a)/z, the loop's own pole
std::complex<double> loopPole(double frequency, double period, double gain) {
    return 1.0 - (1.0 - gain) * inverseZ(frequency, period);
}

}  // namespace

SensitivityIntegrals integrateSensitivity(const Sensitivity& sensitivity, double period) {
    const std::vector<double>& tau = sensitivity.tau;
    const std::vector<double>& gamma = sensitivity.gamma;
    if (!(period > 0))
        throw std::runtime_error("a sensitivity needs a positive period");
    if (tau.size() < 3 || gamma.size() != tau.size())
        throw std::runtime_error("a sensitivity needs three or more kick times with one value each");
    for (const std::vector<double>& edge : sensitivity.next) {
        if (edge.size() != tau.size())
            throw std::runtime_error("a sensitivity's following-edge values do not match its kick times");
        for (double value : edge)
            if (!std::isfinite(value))
                throw std::runtime_error("a sensitivity holds a value that is not a number");
    }
    for (std::size_t i = 0; i < tau.size(); ++i) {
        if (!std::isfinite(tau[i]) || !std::isfinite(gamma[i]))
            throw std::runtime_error("a sensitivity holds a value that is not a number");
        if (i > 0 && !(tau[i] > tau[i - 1]))
            throw std::runtime_error("the kick times of a sensitivity are not rising");
    }
    if (!(tau.back() - tau.front() < period))
        throw std::runtime_error("the kick times of a sensitivity span more than one period");

    // Each point carries half of the gaps to its neighbours, the last gap wrapping to the first
    SensitivityIntegrals integrals;
    const std::size_t count = tau.size();
    for (std::size_t i = 0; i < count; ++i) {
        double before = i == 0 ? tau[0] - (tau[count - 1] - period) : tau[i] - tau[i - 1];
        double after = i + 1 == count ? tau[0] + period - tau[i] : tau[i + 1] - tau[i];
        double width = (before + after) / 2;
        integrals.dc += width * gamma[i];
        integrals.squares += width * gamma[i] * gamma[i];
        for (const std::vector<double>& edge : sensitivity.next) {
            integrals.dc += width * edge[i];
            integrals.squares += width * edge[i] * edge[i];
        }
    }
    return integrals;
}

SensitivityIntegrals windowSensitivity(double window) {
    if (!(window > 0 && std::isfinite(window)))
        throw std::runtime_error("the pump's both-on time must be positive");
    return {window, window};
}

void checkSpectrum(const NoiseSpectrum& spectrum, const std::string& what) {
    if (spectrum.frequency.size() < 2 || spectrum.density.size() != spectrum.frequency.size())
        throw std::runtime_error(what + ": the noise spectrum needs two or more points with one density each");
    for (std::size_t i = 0; i < spectrum.frequency.size(); ++i) {
        if (!(spectrum.frequency[i] > 0 && std::isfinite(spectrum.frequency[i])))
            throw std::runtime_error(what + ": a noise frequency is not a positive number");
        if (!(spectrum.density[i] > 0 && std::isfinite(spectrum.density[i])))
            throw std::runtime_error(what + ": a noise density is not a positive number");
        if (i > 0 && !(spectrum.frequency[i] > spectrum.frequency[i - 1]))
            throw std::runtime_error(what + ": the noise frequencies are not rising");
    }
}

double whiteLevel(const NoiseSpectrum& spectrum) {
    checkSpectrum(spectrum, "white level");
    return *std::min_element(spectrum.density.begin(), spectrum.density.end());
}

double densityAt(const NoiseSpectrum& spectrum, double frequency) {
    const std::vector<double>& f = spectrum.frequency;
    const std::vector<double>& s = spectrum.density;
    if (!(frequency >= f.front() && frequency <= f.back()))
        throw std::runtime_error("noise density asked at " + std::to_string(frequency) +
                                 " Hz, outside the sweep");
    std::size_t i = std::upper_bound(f.begin(), f.end(), frequency) - f.begin();
    i = std::min(std::max<std::size_t>(i, 1), f.size() - 1);
    double share = std::log(frequency / f[i - 1]) / std::log(f[i] / f[i - 1]);
    return std::exp(std::log(s[i - 1]) + share * std::log(s[i] / s[i - 1]));
}

NoiseSpectrum everyOther(const NoiseSpectrum& spectrum) {
    NoiseSpectrum half;
    for (std::size_t i = 0; i < spectrum.frequency.size(); i += 2) {
        half.frequency.push_back(spectrum.frequency[i]);
        half.density.push_back(spectrum.density[i]);
    }
    if (spectrum.frequency.size() % 2 == 0) {
        half.frequency.push_back(spectrum.frequency.back());
        half.density.push_back(spectrum.density.back());
    }
    return half;
}

double highPass(double frequency, double period, double gain) {
    checkLoop({period, gain, 0});
    return std::norm((1.0 - inverseZ(frequency, period)) / loopPole(frequency, period, gain));
}

double lowPass(double frequency, double period, double gain) {
    checkLoop({period, gain, 0});
    return std::norm(gain * inverseZ(frequency, period) / loopPole(frequency, period, gain));
}

double pumpTransfer(double frequency, double period, double gain, double pumpGain) {
    checkLoop({period, gain, 0});
    if (!(pumpGain > 0 && std::isfinite(pumpGain)))
        throw std::runtime_error("the pump transfer needs a positive edge shift per unit charge");
    return std::norm(pumpGain * inverseZ(frequency, period) / loopPole(frequency, period, gain));
}

double shapingAt(Shaping shaping, double frequency, const LoopShape& loop) {
    switch (shaping) {
    case Shaping::Path:
        return highPass(frequency, loop.period, loop.gain);
    case Shaping::Replica:
        return lowPass(frequency, loop.period, loop.gain);
    case Shaping::Pump:
        return pumpTransfer(frequency, loop.period, loop.gain, loop.pumpGain);
    }
    throw std::runtime_error("unknown loop shaping");
}

EdgeDensity edgeDensity(const NoiseSource& source, double frequency, const LoopShape& loop) {
    if (!(frequency > 0 && frequency <= 0.5 / loop.period + 1e-9 / loop.period))
        throw std::runtime_error("the edge-time PSD is asked above the reference Nyquist frequency");
    if (!(source.count > 0) || !std::isfinite(source.sensitivity.dc) || !(source.sensitivity.squares >= 0))
        throw std::runtime_error(source.name + ": the sensitivity or count is not usable");
    double white = whiteLevel(source.noise);
    double flicker = std::max(0.0, densityAt(source.noise, frequency) - white);
    double shape = shapingAt(source.shaping, frequency, loop) * source.count;
    EdgeDensity density;
    density.flicker = shape * source.sensitivity.dc * source.sensitivity.dc * flicker;
    density.white = shape * loop.period * source.sensitivity.squares * white;
    return density;
}

double integrateDensity(const std::vector<double>& frequency, const std::vector<double>& density) {
    if (frequency.size() < 2 || density.size() != frequency.size())
        throw std::runtime_error("a PSD integral needs two or more points with one density each");
    double sum = 0;
    for (std::size_t i = 1; i < frequency.size(); ++i) {
        if (!(frequency[i] > frequency[i - 1]))
            throw std::runtime_error("the frequencies of a PSD integral are not rising");
        if (!std::isfinite(density[i]) || !std::isfinite(density[i - 1]) || density[i] < 0 || density[i - 1] < 0)
            throw std::runtime_error("a PSD value is negative or not a number");
        sum += (frequency[i] - frequency[i - 1]) * (density[i] + density[i - 1]) / 2;
    }
    return sum;
}

std::vector<double> logGrid(double from, double to, int perDecade) {
    if (!(from > 0 && to > from) || perDecade < 1)
        throw std::runtime_error("a frequency grid needs 0 < from < to and one or more points a decade");
    int steps = static_cast<int>(std::ceil(std::log10(to / from) * perDecade));
    std::vector<double> grid;
    for (int i = 0; i <= steps; ++i)
        grid.push_back(from * std::pow(to / from, static_cast<double>(i) / steps));
    return grid;
}

JitterResult integrateJitter(const std::vector<NoiseSource>& sources, const LoopShape& loop, double from, double to,
                             int perDecade) {
    checkLoop(loop);
    if (sources.empty())
        throw std::runtime_error("no noise sources to integrate");
    JitterResult result;
    result.frequency = logGrid(from, to, perDecade);
    for (const NoiseSource& source : sources) {
        checkSpectrum(source.noise, source.name);
        std::vector<double> total, flicker;
        for (double frequency : result.frequency) {
            EdgeDensity density = edgeDensity(source, frequency, loop);
            total.push_back(density.total());
            flicker.push_back(density.flicker);
        }
        double variance = integrateDensity(result.frequency, total);
        result.variance += variance;
        result.flickerVariance += integrateDensity(result.frequency, flicker);
        auto share = std::find_if(result.blocks.begin(), result.blocks.end(),
                                  [&](const BlockShare& block) { return block.block == source.block; });
        if (share == result.blocks.end())
            result.blocks.push_back({source.block, variance});
        else
            share->variance += variance;
        result.sourceDensity.push_back(total);
    }
    return result;
}

double blockVariance(const JitterResult& result, const std::string& block) {
    for (const BlockShare& share : result.blocks)
        if (share.block == block)
            return share.variance;
    throw std::runtime_error("no noise source belongs to block " + block);
}

double phaseNoiseDbc(double edgeDensity, double frequency) {
    if (!(edgeDensity > 0 && frequency > 0))
        throw std::runtime_error("phase noise needs a positive edge-time PSD and frequency");
    double phase = std::pow(2 * pi * frequency, 2) * edgeDensity;  // rad^2/Hz, one-sided
    return 10 * std::log10(phase / 2);
}

}  // namespace dll
