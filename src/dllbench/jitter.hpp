#pragma once

#include <string>
#include <vector>

namespace dll {

// Impulse sensitivity of one node: edge shift per unit charge kicked in at tau after the CKIN
// edge that launches the tracked edge. next holds one row a following edge where a kick reaches
// more than the tracked edge (bias nodes), and is empty otherwise.
struct Sensitivity {
    std::vector<double> tau;                // s, rising, spanning less than one period
    std::vector<double> gamma;              // s/C
    std::vector<std::vector<double>> next;  // s/C, one row a following edge
};

struct SensitivityIntegrals {
    double dc = 0;       // integral of gamma over the cycle, s/A
    double squares = 0;  // integral of gamma^2, s^3/C^2
};

// One-sided current noise, A^2/Hz, frequency rising
struct NoiseSpectrum {
    std::vector<double> frequency;
    std::vector<double> density;
};

enum class Shaping {
    Path,     // high-passed by the loop
    Replica,  // fb timing, low-passed by the loop
    Pump      // charge into vc
};

struct NoiseSource {
    std::string name;
    std::string block;
    SensitivityIntegrals sensitivity;
    NoiseSpectrum noise;
    double count = 1;  // like sources it stands for, each with its own noise
    Shaping shaping = Shaping::Path;
};

struct LoopShape {
    double period = 0;
    double gain = 0;      // per-cycle gain a
    double pumpGain = 0;  // edge shift per unit charge into vc, s/C, for Shaping::Pump
};

// Trapezoid over the sampled tau, wrapped once round the period
SensitivityIntegrals integrateSensitivity(const Sensitivity& sensitivity, double period);

// A kick of the same charge in every cycle for window seconds: the pump's both-on time
SensitivityIntegrals windowSensitivity(double window);

void checkSpectrum(const NoiseSpectrum& spectrum, const std::string& what);
double whiteLevel(const NoiseSpectrum& spectrum);                // least density of the sweep
double densityAt(const NoiseSpectrum& spectrum, double frequency);  // log-log interpolation
NoiseSpectrum everyOther(const NoiseSpectrum& spectrum);        // half the points, for the convergence check

// Loop transfers with z = exp(j 2 pi f T), squared magnitudes
double highPass(double frequency, double period, double gain);
double lowPass(double frequency, double period, double gain);
double pumpTransfer(double frequency, double period, double gain, double pumpGain);
double shapingAt(Shaping shaping, double frequency, const LoopShape& loop);

// One-sided PSD of the edge time from one source, s^2/Hz, split into its flicker and white parts
struct EdgeDensity {
    double flicker = 0;
    double white = 0;
    double total() const { return flicker + white; }
};
EdgeDensity edgeDensity(const NoiseSource& source, double frequency, const LoopShape& loop);

// Trapezoid in frequency over a sampled one-sided PSD
double integrateDensity(const std::vector<double>& frequency, const std::vector<double>& density);
std::vector<double> logGrid(double from, double to, int perDecade);

struct BlockShare {
    std::string block;
    double variance = 0;  // s^2
};

struct JitterResult {
    double variance = 0;         // s^2
    double flickerVariance = 0;  // s^2
    std::vector<BlockShare> blocks;  // in the order the blocks first appear
    std::vector<double> frequency;
    std::vector<std::vector<double>> sourceDensity;  // s^2/Hz, one a source, on frequency
};

// Edge-time variance from from to to, summed over the sources
JitterResult integrateJitter(const std::vector<NoiseSource>& sources, const LoopShape& loop, double from, double to,
                             int perDecade);
double blockVariance(const JitterResult& result, const std::string& block);

// Phase noise of an edge-time PSD at the reference frequency, dBc/Hz
double phaseNoiseDbc(double edgeDensity, double frequency);

}  // namespace dll
