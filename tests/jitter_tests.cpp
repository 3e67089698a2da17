#include <cmath>
#include <functional>
#include <iostream>
#include <string>

#include "jitter.hpp"
#include "checks.hpp"

using namespace dll;

using namespace checks;

namespace {

const double pi = std::acos(-1.0);

constexpr double period = 10e-9;

NoiseSpectrum flat(double level) {
    NoiseSpectrum spectrum;
    for (double f : logGrid(1e3, 1e10, 10)) {
        spectrum.frequency.push_back(f);
        spectrum.density.push_back(level);
    }
    return spectrum;
}

// White floor plus flicker with its corner at corner Hz
NoiseSpectrum withFlicker(double level, double corner) {
    NoiseSpectrum spectrum = flat(level);
    for (std::size_t i = 0; i < spectrum.frequency.size(); ++i)
        spectrum.density[i] = level * (1 + corner / spectrum.frequency[i]);
    return spectrum;
}

NoiseSource source(const std::string& name, const std::string& block, double dc, double squares,
                   NoiseSpectrum noise, Shaping shaping = Shaping::Path) {
    NoiseSource made;
    made.name = name;
    made.block = block;
    made.sensitivity = {dc, squares};
    made.noise = noise;
    made.shaping = shaping;
    return made;
}

void sensitivityIntegrals() {
    Sensitivity constant;
    for (int i = 0; i < 20; ++i) {
        constant.tau.push_back(i * period / 20);
        constant.gamma.push_back(3e6);
    }
    SensitivityIntegrals level = integrateSensitivity(constant, period);
    relative("constant sensitivity, integral", level.dc, 3e6 * period, 1e-12);
    relative("constant sensitivity, integral of the square", level.squares, 9e12 * period, 1e-12);

    // A triangle 2 ns wide at its base, peak 5e6 s/C, sampled at its corners and between
    Sensitivity triangle;
    triangle.tau = {0, 3e-9, 3.5e-9, 4e-9, 4.5e-9, 5e-9, 9e-9};
    triangle.gamma = {0, 0, 2.5e6, 5e6, 2.5e6, 0, 0};
    relative("triangle sensitivity, integral", integrateSensitivity(triangle, period).dc, 5e6 * 1e-9, 1e-12);

    // The following edge adds its own part
    Sensitivity twoEdges = constant;
    twoEdges.next.assign(1, std::vector<double>(constant.tau.size(), -1e6));
    SensitivityIntegrals both = integrateSensitivity(twoEdges, period);
    relative("two-edge sensitivity, integral", both.dc, 2e6 * period, 1e-12);
    relative("two-edge sensitivity, integral of the squares", both.squares, 10e12 * period, 1e-12);
    Sensitivity threeEdges = twoEdges;
    threeEdges.next.push_back(std::vector<double>(constant.tau.size(), 0.5e6));
    SensitivityIntegrals all = integrateSensitivity(threeEdges, period);
    relative("three-edge sensitivity, integral", all.dc, 2.5e6 * period, 1e-12);
    relative("three-edge sensitivity, integral of the squares", all.squares, 10.25e12 * period, 1e-12);

    Sensitivity shuffled = triangle;
    std::swap(shuffled.tau[2], shuffled.tau[3]);
    throws("kick times out of order", [&] { integrateSensitivity(shuffled, period); });
    Sensitivity garbled = triangle;
    garbled.gamma[3] = std::nan("");
    throws("sensitivity that is not a number", [&] { integrateSensitivity(garbled, period); });
    Sensitivity missing = triangle;
    missing.gamma.pop_back();
    throws("sensitivity missing a value", [&] { integrateSensitivity(missing, period); });
    throws("empty sensitivity", [&] { integrateSensitivity(Sensitivity{}, period); });
    Sensitivity wide = triangle;
    wide.tau.back() = 10.5e-9;
    throws("kick times over more than a period", [&] { integrateSensitivity(wide, period); });
    Sensitivity badNext = constant;
    badNext.next = {{1, 2}};
    throws("following-edge values of the wrong length", [&] { integrateSensitivity(badNext, period); });
}

void densities() {
    std::vector<double> grid = logGrid(10e3, 50e6, 20);
    relative("grid starts at 10 kHz", grid.front(), 10e3, 1e-12);
    relative("grid ends at 50 MHz", grid.back(), 50e6, 1e-12);

    std::vector<double> white(grid.size(), 4e-30);
    relative("white timing PSD integrates to its level times the band", integrateDensity(grid, white),
             4e-30 * (50e6 - 10e3), 1e-12);

    std::vector<double> fine = logGrid(10e3, 50e6, 200), inverse;
    for (double f : fine)
        inverse.push_back(1e-22 / f);
    relative("1/f PSD integrates to K ln(f2/f1)", integrateDensity(fine, inverse), 1e-22 * std::log(50e6 / 10e3),
             1e-4);

    std::vector<double> negative = white;
    negative[4] = -1e-30;
    throws("negative PSD", [&] { integrateDensity(grid, negative); });
    throws("PSD of another length", [&] { integrateDensity(grid, std::vector<double>(3, 1e-30)); });

    relative("phase noise of 1e-26 s^2/Hz at 100 MHz", phaseNoiseDbc(1e-26, 100e6),
             10 * std::log10(std::pow(2 * pi * 100e6, 2) * 1e-26 / 2), 1e-12);
    check("phase noise of 1e-26 s^2/Hz is near -87 dBc/Hz", std::fabs(phaseNoiseDbc(1e-26, 100e6) + 87.05) < 0.01);
}

void transfers() {
    const double a = 0.05;
    double low = 1.0;
    relative("high-pass at f -> 0 is (2 pi f T / a)^2", highPass(low, period, a),
             std::pow(2 * pi * low * period / a, 2), 1e-6);
    relative("high-pass at Nyquist is 4 / (2 - a)^2", highPass(0.5 / period, period, a), 4 / std::pow(2 - a, 2),
             1e-9);
    relative("low-pass at f -> 0 is 1", lowPass(low, period, a), 1, 1e-6);
    relative("low-pass at Nyquist is a^2 / (2 - a)^2", lowPass(0.5 / period, period, a),
             a * a / std::pow(2 - a, 2), 1e-9);
    relative("the two add to one at f -> 0", highPass(low, period, a) + lowPass(low, period, a), 1, 1e-6);
    const double pumpGain = 2e9;
    relative("pump transfer at f -> 0 is (g/a)^2", pumpTransfer(low, period, a, pumpGain),
             std::pow(pumpGain / a, 2), 1e-6);

    throws("zero gain", [&] { highPass(1e6, period, 0); });
    throws("negative gain", [&] { lowPass(1e6, period, -0.05); });
    throws("zero pump gain", [&] { pumpTransfer(1e6, period, a, 0); });
    throws("zero period", [&] { highPass(1e6, 0, a); });
    LoopShape bad{period, 0, 0};
    throws("integration with no loop gain",
          [&] { integrateJitter({source("rx", "rx", 1e-3, 1e-12, flat(1e-24))}, bad, 10e3, 50e6, 20); });
}

void whiteFold() {
    // A white current into a constant sensitivity: over 0 to f_ref/2 the folded white part
    // holds (S_white / 2) times the integral of gamma^2
    Sensitivity constant;
    for (int i = 0; i < 20; ++i) {
        constant.tau.push_back(i * period / 20);
        constant.gamma.push_back(2e6);
    }
    SensitivityIntegrals integrals = integrateSensitivity(constant, period);
    const double level = 1e-24;
    NoiseSource white = source("white", "test", integrals.dc, integrals.squares, flat(level));
    LoopShape loop{period, 0.05, 0};
    std::vector<double> grid = logGrid(1e3, 0.5 / period, 50), unshaped;
    for (double f : grid)
        unshaped.push_back(edgeDensity(white, f, loop).white / shapingAt(Shaping::Path, f, loop));
    relative("white fold-in over 0 to f_ref/2", integrateDensity(grid, unshaped) + unshaped.front() * grid.front(),
             level / 2 * integrals.squares, 1e-9);
    check("flat noise has no flicker part", edgeDensity(white, 1e5, loop).flicker <= 1e-12 * edgeDensity(white, 1e5, loop).white);

    NoiseSource flicker = source("flicker", "test", 1e-3, 0, withFlicker(level, 1e8));
    double shape = shapingAt(Shaping::Path, 1e6, loop);
    relative("flicker part is gamma_dc^2 times the excess over the floor", edgeDensity(flicker, 1e6, loop).flicker,
             shape * 1e-6 * level * 1e8 / 1e6, 1e-3);

    NoiseSource twice = white;
    twice.count = 2;
    relative("five like stages give five times the PSD", edgeDensity(twice, 1e6, loop).total(),
             2 * edgeDensity(white, 1e6, loop).total(), 1e-12);
    throws("PSD above Nyquist", [&] { edgeDensity(white, 0.6 / period, loop); });
}

void shares() {
    LoopShape loop{period, 0.05, 1e3};
    NoiseSource large = source("stage", "line", 2e-3, 4e-12, withFlicker(1e-24, 1e7));
    NoiseSource small = source("pump", "pump", 1e-10, 1e-10, flat(1e-25), Shaping::Pump);
    JitterResult forward = integrateJitter({large, small}, loop, 10e3, 50e6, 20);
    JitterResult backward = integrateJitter({small, large}, loop, 10e3, 50e6, 20);
    relative("total is the same in both orders", forward.variance, backward.variance, 1e-12);
    relative("line share is the same in both orders", blockVariance(forward, "line"), blockVariance(backward, "line"),
             1e-12);
    relative("pump share is the same in both orders", blockVariance(forward, "pump"), blockVariance(backward, "pump"),
             1e-12);
    check("the larger source has the larger share", blockVariance(forward, "line") > blockVariance(forward, "pump"));
    relative("shares add to the total", blockVariance(forward, "line") + blockVariance(forward, "pump"),
             forward.variance, 1e-12);
    check("flicker is a part of the total", forward.flickerVariance > 0 && forward.flickerVariance < forward.variance);
    throws("share of a block with no source", [&] { blockVariance(forward, "detector"); });

    NoiseSource empty = large;
    empty.noise = NoiseSpectrum{};
    throws("missing spectrum", [&] { integrateJitter({large, empty}, loop, 10e3, 50e6, 20); });
    NoiseSource garbled = large;
    garbled.noise.density[5] = std::nan("");
    throws("garbled spectrum", [&] { integrateJitter({garbled}, loop, 10e3, 50e6, 20); });
    NoiseSource reversed = large;
    std::swap(reversed.noise.frequency[3], reversed.noise.frequency[4]);
    throws("spectrum out of order", [&] { integrateJitter({reversed}, loop, 10e3, 50e6, 20); });
    NoiseSource narrow = large;
    narrow.noise.frequency.erase(narrow.noise.frequency.begin(), narrow.noise.frequency.begin() + 20);
    narrow.noise.density.erase(narrow.noise.density.begin(), narrow.noise.density.begin() + 20);
    throws("spectrum that starts above 10 kHz", [&] { integrateJitter({narrow}, loop, 10e3, 50e6, 20); });
    throws("no sources", [&] { integrateJitter({}, loop, 10e3, 50e6, 20); });
    NoiseSource badPump = small;
    LoopShape noPump{period, 0.05, 0};
    throws("pump source with no pump gain", [&] { integrateJitter({badPump}, noPump, 10e3, 50e6, 20); });

    NoiseSpectrum half = everyOther(large.noise);
    check("every other point keeps both ends", half.frequency.front() == large.noise.frequency.front() &&
                                                    half.frequency.back() == large.noise.frequency.back());
}

}  // namespace

void jitterTests() {
    sensitivityIntegrals();
    densities();
    transfers();
    whiteFold();
    shares();
}
