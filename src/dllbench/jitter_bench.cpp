#include "jitter_bench.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "jitter.hpp"
#include "line.hpp"
#include "report.hpp"
#include "table.hpp"

namespace dll {

namespace {

// KICK PLAN
// Twenty kicks a node, the least that the method asks for, because one cycle of the path costs
// about 3.3 CPU-s. Thirteen sit in the node's own transition for the tracked edge and seven over
// the rest of the cycle. The line's bias nodes vn and vp settle over several nanoseconds, so a
// kick there also moves the following edges, which are left unkicked and counted with it, and one
// more edge passes before a baseline. One following edge is counted, but the last edge's share
// (rj.vn_last_edge_pct, rj.vp_last_edge_pct) reads 25 to 46% in CI, so the bias part is read low.
// Five edges with twelve warm-up cycles bring it under 1.1% at about 45% more CPU time.
constexpr int kicksPerNode = 20;
constexpr int biasFollowing = 1;        // unkicked edges counted after a bias kick
constexpr int denseKicks = 13;
constexpr int kicksBetweenBaselines = 10;
constexpr int warmupCycles = 6;     // the line's bias settles from its operating point over about four edges at 100 MHz
constexpr int timingCycles = 8;
constexpr int trackedLaunch = 6;        // launch measured in the timing run
constexpr double kickRamp = 5e-12;      // triangle 10 ps wide
constexpr double denseSpan = 2.5;       // half-width of the dense kicks in 20-80% transition times
constexpr double leastDenseHalf = 30e-12;
constexpr int vcSettleCycles = 4;       // edges 3 and 4 after a vc kick give the settled step

// vc holds its own charge: 1 GOhm into the loop capacitor (2.8 pF at tt) is a 2.8 ms time
// constant against a run of about 2 us
constexpr double vcResistor = 1e9;

// With the default truncation tolerance every kick cut the time steps differently, and unkicked
// edges scattered 1.3 ps rms at tt and 1.9 ps at ss against shifts of 5 to 20 ps, so the kick deck
// holds trtol 1 and reltol 1e-4. The steps near the sampling edge are then a few picoseconds, and
// no time points are forced there.
constexpr const char* kickOptions = "klu trtol=1 reltol=1e-4";
constexpr double kickStep = 200e-12;

// Checks
constexpr double linearityLimit = 0.2;   // doubled kick within 20% of twice the shift
constexpr double vcAgreementLimit = 0.3; // vc sensitivity against the model's Kdl/C
constexpr double visibility = 4;         // largest shift of a node over the scatter of unkicked edges
constexpr double convergenceLimit = 5;   // % change of the rms with every other noise point

// Noise sweep and integration band
constexpr double noiseFrom = 1e3, noiseTo = 10e9;
constexpr int noisePerDecade = 10;
constexpr double bandFrom = 10e3, bandTo = 50e6;
constexpr int gridPerDecade = 100;

enum class Role { Warmup, Baseline, Kick, Spill, Settle, VcKick, VcSettle };

struct KickNode {
    std::string name;    // figure and file name
    std::string node;    // node of the path instance xpath
    std::string input;   // node that drives it, held in its noise case
    std::string input2;  // second input, or empty
    Edge direction;      // direction of the tracked edge at the node (path nodes only)
    double charge;       // C
    bool bias;           // a kick reaches the following edges as well
    std::string block;
    double count;        // like nodes it stands for
};

// Charges give shifts of about 10 ps at tt in band 2 (trial kicks on the extracted line)
const std::vector<KickNode> kickNodes = {
    {"rx", "xpath.ck_rx", "ckin", "", Edge::Rising, 10e-15, false, "rx", 1},
    {"stage_fall", "xpath.xline.s5", "xpath.xline.s4", "", Edge::Falling, 0.35e-15, false, "line_stage", 5},
    {"stage_rise", "xpath.xline.s6", "xpath.xline.s5", "", Edge::Rising, 0.35e-15, false, "line_stage", 5},
    {"drv", "xpath.ph_data", "xpath.ck_dl", "xpath.xphgen.refback", Edge::Falling, 10e-15, false, "drv", 1}, // at 15 fC the doubled kick gave 1.60 times the single shift at ss (rj bench, extracted line)
    {"vn", "xpath.xline.vn", "", "", Edge::Rising, 0.4e-15, true, "line_bias", 1},
    {"vp", "xpath.xline.vp", "", "", Edge::Rising, 0.4e-15, true, "line_bias", 1},
};
constexpr double vcCharge = 1.5e-15;

struct Cycle {
    Role role = Role::Baseline;
    int node = -1;        // index into kickNodes
    double tau = 0;       // after the launching CKIN edge
    double charge = 0;
    bool doubled = false;
};

struct NodeTiming {
    double crossing = 0;  // mid-swing for the tracked edge, after the launch
    double width = 0;     // 20-80% time
    double inputLevel = 0;
    double input2Level = 0;
    double vn = 0, vp = 0;  // bias levels at the crossing
};

struct Timing {
    std::vector<NodeTiming> nodes;
    double vnMean = 0, vpMean = 0;
    double delay = 0;  // CKIN to the sampling edge
};

std::string replaceAll(std::string text, const std::string& from, const std::string& to) {
    for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

constexpr double clockEdge = 100e-12;

double firstFallTime(double period) { return period / 2 + clockEdge / 2; }

std::string pathCircuit(double supply, int band, double period, double vcLock) {
    std::ostringstream body;
    body << bandSources(supply, band) << pathInstance() << "* REFERENCE AND HELD vc\n"
         << "xclock ckin 0 clksrc period=" << number(period) << " duty=0.5 delay=" << number(period / 2)
         << " edge=" << number(clockEdge) << "\n"
         << "vvc vc_hold 0 " << number(vcLock) << "\n"
         << "rvc vc_hold vc " << number(vcResistor) << "\n"
         << "xlf vc 0 lf\n";
    return body.str();
}

// TIMING RUN
Timing measureTiming(const Workspace& workspace, const Shared& shared, int band, double period, double vcLock) {
    const double supply = workspace.corner().vdd;
    const double stop = firstFallTime(period) + timingCycles * period;
    std::vector<std::string> saved = {"v(ckin)", "v(ck_data)", "v(xpath.xline.vn)", "v(xpath.xline.vp)"};
    for (const KickNode& node : kickNodes) {
        if (node.bias)
            continue;
        saved.push_back("v(" + node.node + ")");
        saved.push_back("v(" + node.input + ")");
        if (!node.input2.empty())
            saved.push_back("v(" + node.input2 + ")");
    }
    std::sort(saved.begin(), saved.end());
    saved.erase(std::unique(saved.begin(), saved.end()), saved.end());
    std::string list;
    for (const std::string& name : saved)
        list += " " + name;
    std::ostringstream control;
    control << "save" << list << "\n"
            << "tran 1n " << number(stop) << " 0 " << number(kickStep) << "\n"
            << "wrdata rj_timing.txt" << list << "\n"
            << "let tlast = time[length(time)-1]\n"
            << "echo \"dllbench.tlast = $&tlast\"\n";
    std::vector<DeckResult> results =
        workspace.run({{"rj_timing", pathCircuit(supply, band, period, vcLock), control.str(), kickOptions}}, true);
    if (!reachedEnd(requireValue(results[0].values, "dllbench.tlast", results[0].log), stop))
        throw std::runtime_error(results[0].log + ": the run did not reach its end");

    DataTable data = readWrdata(workspace.path("rj_timing.txt"));
    Waveform ckin = data.wave("time", "v(ckin)");
    Waveform ckData = data.wave("time", "v(ck_data)");
    std::vector<double> launches = crossings(ckin, supply / 2, Edge::Falling);
    if (launches.size() <= static_cast<std::size_t>(trackedLaunch))
        throw std::runtime_error("the timing run has " + std::to_string(launches.size()) + " CKIN edges");
    const double launch = launches[trackedLaunch];

    Timing timing;
    double after = launch;
    for (const KickNode& node : kickNodes) {
        if (node.bias) {
            timing.nodes.push_back({});
            continue;
        }
        Waveform wave = data.wave("time", "v(" + node.node + ")");
        std::vector<double> mid = crossings(wave, supply / 2, node.direction, after, launch + 1.5 * period);
        if (mid.empty())
            throw std::runtime_error("node " + node.node + " does not switch for the tracked edge");
        double at = mid.front();
        bool rising = node.direction == Edge::Rising;
        std::vector<double> low = crossings(wave, 0.2 * supply, node.direction, at - period / 2, at + period / 2);
        std::vector<double> high = crossings(wave, 0.8 * supply, node.direction, at - period / 2, at + period / 2);
        if (low.empty() || high.empty())
            throw std::runtime_error("node " + node.node + " does not swing from 20 to 80% of the supply");
        auto nearest = [&](const std::vector<double>& times) {
            return *std::min_element(times.begin(), times.end(),
                                     [&](double x, double y) { return std::fabs(x - at) < std::fabs(y - at); });
        };
        NodeTiming entry;
        entry.crossing = at - launch;
        entry.width = rising ? nearest(high) - nearest(low) : nearest(low) - nearest(high);
        if (!(entry.width > 0))
            throw std::runtime_error("node " + node.node + " has no transition time at its crossing");
        entry.inputLevel = valueAt(data.wave("time", "v(" + node.input + ")"), at);
        if (!node.input2.empty())
            entry.input2Level = valueAt(data.wave("time", "v(" + node.input2 + ")"), at);
        entry.vn = valueAt(data.wave("time", "v(xpath.xline.vn)"), at);
        entry.vp = valueAt(data.wave("time", "v(xpath.xline.vp)"), at);
        timing.nodes.push_back(entry);
        after = at;
    }
    std::vector<double> samples = crossings(ckData, shared.switchLevel, Edge::Falling, after, launch + 1.5 * period);
    if (samples.empty())
        throw std::runtime_error("no sampling edge follows the tracked edge in the timing run");
    timing.delay = samples.front() - launch;
    timing.vnMean = meanOver(data.wave("time", "v(xpath.xline.vn)"), launch, launch + period);
    timing.vpMean = meanOver(data.wave("time", "v(xpath.xline.vp)"), launch, launch + period);
    return timing;
}

// Kick times of one node, rising, within one period
std::vector<double> kickTimes(const KickNode& node, const NodeTiming& timing, double period) {
    std::vector<double> taus;
    if (node.bias) {
        for (int i = 0; i < kicksPerNode; ++i)
            taus.push_back((i + 0.5) * period / kicksPerNode);
        return taus;
    }
    const double centre = timing.crossing;
    const double half = std::min(std::max(denseSpan * timing.width, leastDenseHalf), period / 4);
    for (int i = 0; i < denseKicks; ++i)
        taus.push_back(centre - half + 2 * half * i / (denseKicks - 1));
    const int sparse = kicksPerNode - denseKicks;
    const double rest = period - 2 * half;
    for (int i = 0; i < sparse; ++i) {
        double tau = centre + half + (i + 0.5) * rest / sparse;
        taus.push_back(tau >= centre + period / 2 ? tau - period : tau);
    }
    std::sort(taus.begin(), taus.end());
    return taus;
}

std::vector<Cycle> kickPlan(const Timing& timing, double period) {
    std::vector<Cycle> plan(warmupCycles, Cycle{Role::Warmup});
    plan.push_back({Role::Baseline});
    for (std::size_t index = 0; index < kickNodes.size(); ++index) {
        const KickNode& node = kickNodes[index];
        std::vector<double> taus = kickTimes(node, timing.nodes[index], period);
        double centre = node.bias ? timing.nodes[1].crossing : timing.nodes[index].crossing;
        auto middle = std::min_element(taus.begin(), taus.end(), [&](double x, double y) {
            return std::fabs(x - centre) < std::fabs(y - centre);
        });
        std::vector<Cycle> kicks;
        for (double tau : taus)
            kicks.push_back({Role::Kick, static_cast<int>(index), tau, node.charge, false});
        kicks.push_back({Role::Kick, static_cast<int>(index), *middle, 2 * node.charge, true});
        int sinceBaseline = 0;
        for (const Cycle& kick : kicks) {
            plan.push_back(kick);
            if (node.bias)
                plan.insert(plan.end(), biasFollowing, Cycle{Role::Spill, static_cast<int>(index)});
            if (++sinceBaseline == kicksBetweenBaselines) {
                if (node.bias)
                    plan.push_back({Role::Settle});
                plan.push_back({Role::Baseline});
                sinceBaseline = 0;
            }
        }
        if (sinceBaseline != 0) {
            if (node.bias)
                plan.push_back({Role::Settle});
            plan.push_back({Role::Baseline});
        }
    }
    plan.push_back({Role::Baseline});
    plan.push_back({Role::Baseline});
    for (int doubled = 0; doubled < 2; ++doubled) {
        plan.push_back({Role::VcKick, -1, period / 2, (doubled ? 2 : 1) * vcCharge, doubled == 1});
        for (int i = 0; i < vcSettleCycles; ++i)
            plan.push_back({Role::VcSettle});
    }
    return plan;
}

std::string kickSource(const std::string& name, const std::string& node, const std::vector<std::pair<double, double>>& kicks) {
    std::ostringstream source;
    source << "ik_" << name << " 0 " << node << " pwl(0 0";
    for (const auto& [time, charge] : kicks) {
        double peak = charge / kickRamp;
        source << "\n+ " << number(time - kickRamp) << " 0 " << number(time) << " " << number(peak) << " "
               << number(time + kickRamp) << " 0";
    }
    source << ")\n";
    return source.str();
}

struct NodeResult {
    Sensitivity sensitivity;
    double largest = 0;     // largest shift, s
    double linearity = 0;   // doubled shift over single shift at the same tau
};

// NOISE DECK
std::string noiseCase(int index, const KickNode& node, const NodeTiming& timing, const Timing& all, double supply,
                      double vcLock) {
    const std::string prefix = "xn" + std::to_string(index);
    const std::string tag = std::to_string(index);
    auto local = [&](const std::string& name) { return replaceAll(name, "xpath.", prefix + "."); };
    std::ostringstream out;
    out << "* CASE " << node.name << "\n"
        << prefix << " ckin_" << tag << " ckr_" << tag << " ckd_" << tag << " ckd_" << tag << " vc_" << tag
        << " band0 band1 ref_" << tag << " fb_" << tag << " tap_" << tag << " div_" << tag << " mon_" << tag
        << " vdd 0 vdd 0 dll_path\n"
        << "vvc_" << tag << " vc_" << tag << " 0 " << number(vcLock) << "\n";
    double ckinLevel = node.input == "ckin" ? timing.inputLevel : 0;
    out << "vck_" << tag << " ckin_" << tag << " 0 " << number(ckinLevel) << "\n";
    if (node.bias) {
        // Both bias nodes held, so that each case carries only its own node's devices
        bool isVn = node.name == "vn";
        out << "vhold_" << tag << " " << local(node.node) << " 0 " << number(isVn ? all.vnMean : all.vpMean) << "\n"
            << "vother_" << tag << " " << local(isVn ? "xpath.xline.vp" : "xpath.xline.vn") << " 0 "
            << number(isVn ? all.vpMean : all.vnMean) << "\n";
    } else {
        out << "vhold_" << tag << " " << local(node.node) << " 0 " << number(supply / 2) << "\n";
        if (node.input != "ckin")
            out << "vin_" << tag << " " << local(node.input) << " 0 " << number(timing.inputLevel) << "\n";
        if (!node.input2.empty())
            out << "vin2_" << tag << " " << local(node.input2) << " 0 " << number(timing.input2Level) << "\n";
        out << "vbn_" << tag << " " << prefix << ".xline.vn 0 " << number(timing.vn) << "\n"
            << "vbp_" << tag << " " << prefix << ".xline.vp 0 " << number(timing.vp) << "\n";
    }
    out << "hn_" << tag << " nout_" << tag << " 0 vhold_" << tag << " 1\n";
    return out.str();
}

NoiseSpectrum readSpectrum(const std::string& path) {
    DataTable data = readWrdata(path);
    NoiseSpectrum spectrum;
    spectrum.frequency = data.column("frequency");
    for (double density : data.column("onoise_spectrum"))
        spectrum.density.push_back(density * density);
    checkSpectrum(spectrum, path);
    if (spectrum.frequency.front() > noiseFrom * 1.001 || spectrum.frequency.back() < noiseTo * 0.999)
        throw std::runtime_error(path + ": the noise sweep does not cover " + number(noiseFrom) + " to " +
                                 number(noiseTo) + " Hz");
    return spectrum;
}

}  // namespace

int jitterBench(const Workspace& workspace, const Shared& shared, const LoopParameters& parameters,
                const dllmodel::Params& model, const dllmodel::LockResult& lock, double frequency) {
    const Corner& corner = workspace.corner();
    const double supply = corner.vdd;
    const double period = 1 / frequency;

    // MODEL LOCK POINT
    if (!lock.locked || !lock.onePeriod)
        throw std::runtime_error("the model does not lock at one period at " + number(frequency * 1e-6) + " MHz");
    const int band = lock.band;
    dllmodel::Line line(model);
    const double vcLock = line.lockVc(band, period, model.vcFloor, model.presetV);
    dllmodel::Bandwidth open = dllmodel::openBandwidth(model, frequency, band);
    if (!open.fit.valid)
        throw std::runtime_error("the model gives no per-cycle gain at the lock point");
    const double gain = open.fit.a;
    const double modelVcGain = line.gain(vcLock, band) / model.cLoop;  // s/C
    figure("rj.band", band);
    figure("rj.vc_lock_v", vcLock);
    figure("rj.loop_gain", gain);
    figure("rj.bw_mhz", open.mhz);

    // TIMING OF THE TRACKED EDGE
    double cpuBefore = childrenCpuSeconds();
    Timing timing = measureTiming(workspace, shared, band, period, vcLock);
    note("path delay " + number(timing.delay * 1e9) + " ns at the lock vc; tracked edge crosses rx, s5, s6, ph_data at " +
         number(timing.nodes[0].crossing * 1e9) + ", " + number(timing.nodes[1].crossing * 1e9) + ", " +
         number(timing.nodes[2].crossing * 1e9) + ", " + number(timing.nodes[3].crossing * 1e9) + " ns");

    // KICK AND NOISE DECKS
    std::vector<Cycle> plan = kickPlan(timing, period);
    const double first = firstFallTime(period);
    std::vector<std::vector<std::pair<double, double>>> nodeKicks(kickNodes.size());
    std::vector<std::pair<double, double>> vcKicks;
    for (std::size_t k = 0; k < plan.size(); ++k) {
        const Cycle& cycle = plan[k];
        double time = first + k * period + cycle.tau;
        if (cycle.role == Role::Kick)
            nodeKicks[cycle.node].push_back({time, cycle.charge});
        if (cycle.role == Role::VcKick)
            vcKicks.push_back({time, cycle.charge});
    }
    std::ostringstream kickBody;
    kickBody << pathCircuit(supply, band, period, vcLock) << "* CHARGE KICKS, ONE A TRACKED EDGE\n";
    for (std::size_t index = 0; index < kickNodes.size(); ++index)
        kickBody << kickSource(kickNodes[index].name, kickNodes[index].node, nodeKicks[index]);
    kickBody << kickSource("vc", "vc", vcKicks);
    const double stop = first + plan.size() * period + period / 2;
    std::ostringstream kickControl;
    kickControl << "save v(ckin) v(ck_data)\n"
                << "tran 1n " << number(stop) << " 0 " << number(kickStep) << "\n"
                << "wrdata rj_kicks.txt v(ckin) v(ck_data)\n"
                << "let tlast = time[length(time)-1]\n"
                << "echo \"dllbench.tlast = $&tlast\"\n";

    // One noise deck a case: each noise analysis solves the operating point of the whole deck
    // again, and with all seven cases in one deck that took 5 CPU-minutes at ff, -20 C
    std::string noiseCommon = "* The noise analysis runs on the default sparse solver: no klu option in this deck.\n" +
                              bandSources(supply, band) + "vvdd vdd 0 {vdd}\nvnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n";
    std::vector<std::pair<std::string, std::string>> noiseCases;
    for (std::size_t index = 0; index < kickNodes.size(); ++index)
        noiseCases.push_back({kickNodes[index].name, noiseCase(static_cast<int>(index), kickNodes[index],
                                                               timing.nodes[index], timing, supply, vcLock)});
    // Pump at its both-on point with vc held at the lock level and the bias live
    const std::string pump = std::to_string(kickNodes.size());
    std::ostringstream pumpCase;
    pumpCase << "* CASE pump\n"
             << "vpre_p vpre_p 0 " << number(shared.presetLevel) << "\n"
             << "vup_p up_p 0 " << number(supply) << "\nvupb_p upb_p 0 0\n"
             << "vdn_p dn_p 0 " << number(supply) << "\nvdnb_p dnb_p 0 0\nvpreset_p preset_p 0 0\n"
             << "xcp_p up_p upb_p dn_p dnb_p vc_p preset_p vpre_p ib_p vdd 0 cp\n"
             << "xbias_p vdd ib_p vdd 0 bias\n"
             << "vhold_" << pump << " vc_p 0 " << number(vcLock) << "\n"
             << "hn_" << pump << " nout_" << pump << " 0 vhold_" << pump << " 1\n";
    noiseCases.push_back({"pump", pumpCase.str()});

    std::vector<Deck> decks = {{"rj_kicks", kickBody.str(), kickControl.str(), kickOptions}};
    for (std::size_t index = 0; index < noiseCases.size(); ++index) {
        std::ostringstream control;
        control << "noise v(nout_" << index << ") vnin dec " << noisePerDecade << " " << number(noiseFrom) << " "
                << number(noiseTo) << "\n"
                << "setplot noise1\n"
                << "wrdata rj_noise_" << noiseCases[index].first << ".txt onoise_spectrum\n";
        decks.push_back({"rj_noise_" + noiseCases[index].first, noiseCommon + noiseCases[index].second, control.str()});
    }
    std::vector<DeckResult> results = workspace.run(decks, true);
    if (!reachedEnd(requireValue(results[0].values, "dllbench.tlast", results[0].log), stop))
        throw std::runtime_error(results[0].log + ": the run did not reach its end");
    double sessionCpu = childrenCpuSeconds() - cpuBefore;

    // EDGES
    DataTable data = readWrdata(workspace.path("rj_kicks.txt"));
    Waveform ckin = data.wave("time", "v(ckin)");
    Waveform ckData = data.wave("time", "v(ck_data)");
    std::vector<double> launches = crossings(ckin, supply / 2, Edge::Falling);
    if (launches.size() < plan.size())
        throw std::runtime_error("the kick run has " + std::to_string(launches.size()) + " CKIN edges for " +
                                 std::to_string(plan.size()) + " cycles");
    std::vector<double> delays;
    for (std::size_t k = 0; k < plan.size(); ++k) {
        std::vector<double> found =
            crossings(ckData, shared.switchLevel, Edge::Falling, launches[k] + period / 2, launches[k] + 1.5 * period);
        if (plan[k].role == Role::Warmup && found.size() != 1) {
            delays.push_back(0);
            continue;
        }
        if (found.size() != 1)
            throw std::runtime_error("launch " + std::to_string(k) + " gives " + std::to_string(found.size()) +
                                     " sampling edges a period later");
        delays.push_back(found.front() - launches[k]);
    }

    // Baseline from the unkicked cycles on either side
    std::vector<std::size_t> clean;
    for (std::size_t k = 0; k < plan.size(); ++k)
        if (plan[k].role == Role::Baseline)
            clean.push_back(k);
    auto baseline = [&](std::size_t k) {
        auto after = std::upper_bound(clean.begin(), clean.end(), k);
        if (after == clean.begin())
            throw std::runtime_error("cycle " + std::to_string(k) + " has no unkicked cycle before it");
        std::size_t before = *(after - 1);
        if (after == clean.end())
            return delays[before];
        double share = static_cast<double>(k - before) / static_cast<double>(*after - before);
        return delays[before] + share * (delays[*after] - delays[before]);
    };
    double squares = 0;
    int scatterCount = 0;
    for (std::size_t i = 1; i + 1 < clean.size(); ++i) {
        double share = static_cast<double>(clean[i] - clean[i - 1]) / static_cast<double>(clean[i + 1] - clean[i - 1]);
        double expected = delays[clean[i - 1]] + share * (delays[clean[i + 1]] - delays[clean[i - 1]]);
        squares += std::pow(delays[clean[i]] - expected, 2);
        ++scatterCount;
    }
    if (scatterCount < 5)
        throw std::runtime_error("too few unkicked cycles to measure the scatter");
    const double scatter = std::sqrt(squares / scatterCount);
    figure("rj.scatter_ps", scatter * 1e12);

    // SENSITIVITIES
    std::vector<NodeResult> nodes(kickNodes.size());
    std::vector<double> doubledTau(kickNodes.size(), 0), doubledShift(kickNodes.size(), 0);
    for (std::size_t k = 0; k < plan.size(); ++k) {
        const Cycle& cycle = plan[k];
        if (cycle.role != Role::Kick)
            continue;
        const KickNode& node = kickNodes[cycle.node];
        double shift = delays[k] - baseline(k);
        std::vector<double> next;
        for (int edge = 1; node.bias && edge <= biasFollowing; ++edge)
            next.push_back(delays[k + edge] - baseline(k + edge));
        double total = shift, spread = std::fabs(shift);
        for (double later : next) {
            total += later;
            spread += std::fabs(later);
        }
        if (cycle.doubled) {
            doubledTau[cycle.node] = cycle.tau;
            doubledShift[cycle.node] = total;
            continue;
        }
        NodeResult& result = nodes[cycle.node];
        result.sensitivity.tau.push_back(cycle.tau);
        result.sensitivity.gamma.push_back(shift / cycle.charge);
        result.sensitivity.next.resize(next.size());
        for (std::size_t edge = 0; edge < next.size(); ++edge)
            result.sensitivity.next[edge].push_back(next[edge] / cycle.charge);
        result.largest = std::max(result.largest, spread);
    }

    // The doubled kick repeats one kick time of the node, and its single partner is found by that time
    for (std::size_t index = 0; index < kickNodes.size(); ++index) {
        const KickNode& node = kickNodes[index];
        NodeResult& result = nodes[index];
        const Sensitivity& sensitivity = result.sensitivity;
        double single = 0;
        for (std::size_t i = 0; i < sensitivity.tau.size(); ++i) {
            if (sensitivity.tau[i] != doubledTau[index])
                continue;
            single = sensitivity.gamma[i];
            for (const std::vector<double>& edge : sensitivity.next)
                single += edge[i];
            single *= node.charge;
        }
        figure("rj." + node.name + "_peak_ps", result.largest * 1e12);
        if (node.bias) {
            // Share of the last counted edge in the whole shift, summed over the kick times
            double whole = 0;
            for (double gamma : sensitivity.gamma)
                whole += gamma;
            for (const std::vector<double>& edge : sensitivity.next)
                for (double value : edge)
                    whole += value;
            double last = 0;
            for (double value : sensitivity.next.back())
                last += value;
            figure("rj." + node.name + "_last_edge_pct", 100 * last / whole);
        }
        if (result.largest < visibility * scatter)
            throw std::runtime_error(node.name + ": the largest shift " + number(result.largest * 1e12) +
                                     " ps is not well above the scatter of unkicked edges, " + number(scatter * 1e12) +
                                     " ps");
        if (std::fabs(single) < visibility * scatter)
            throw std::runtime_error(node.name + ": the single kick at the doubled kick's time shifts the edge " +
                                     number(single * 1e12) + " ps, too little against the scatter of " +
                                     number(scatter * 1e12) + " ps for a linearity check");
        result.linearity = doubledShift[index] / single;
        figure("rj." + node.name + "_linearity", result.linearity);
        if (std::fabs(result.linearity - 2) > linearityLimit * 2)
            throw std::runtime_error(node.name + ": the doubled kick gives " + number(result.linearity) +
                                     " times the shift of the single one, more than 20% off 2");
    }

    // vc: settled delay step per unit charge, from the two edges before each kick to edges 3 and 4 after it
    std::vector<double> vcSteps;
    for (std::size_t k = 2; k + vcSettleCycles < plan.size(); ++k) {
        if (plan[k].role != Role::VcKick)
            continue;
        double before = (delays[k - 1] + delays[k - 2]) / 2;
        double after = (delays[k + vcSettleCycles - 1] + delays[k + vcSettleCycles]) / 2;
        vcSteps.push_back((after - before) / plan[k].charge);
    }
    if (vcSteps.size() != 2)
        throw std::runtime_error("the vc kicks were not both measured");
    const double vcGain = std::fabs(vcSteps[0]);
    const double vcLinearity = 2 * vcSteps[1] / vcSteps[0];
    figure("rj.vc_gain_ps_per_fc", vcGain * 1e12 * 1e-15);
    figure("rj.vc_model_gain_ps_per_fc", modelVcGain * 1e12 * 1e-15);
    figure("rj.vc_gain_ratio", vcGain / modelVcGain);
    figure("rj.vc_linearity", vcLinearity);
    if (!(vcSteps[0] < 0))
        throw std::runtime_error("charge into vc does not shorten the path delay");
    if (std::fabs(vcGain / modelVcGain - 1) > vcAgreementLimit)
        throw std::runtime_error("the vc kick moves the edge " + number(vcGain * 1e-3) + " ps/fC against Kdl/C of " +
                                 number(modelVcGain * 1e-3) + " ps/fC from the model, more than 30% apart");
    if (std::fabs(vcLinearity - 2) > linearityLimit * 2)
        throw std::runtime_error("vc: the doubled kick gives " + number(vcLinearity) + " times the single step");

    // SOURCES
    std::vector<NoiseSource> sources;
    for (std::size_t index = 0; index < kickNodes.size(); ++index) {
        const KickNode& node = kickNodes[index];
        NoiseSource source;
        source.name = node.name;
        source.block = node.block;
        source.sensitivity = integrateSensitivity(nodes[index].sensitivity, period);
        source.noise = readSpectrum(workspace.path("rj_noise_" + node.name + ".txt"));
        source.count = node.count;
        sources.push_back(source);
        // The replica receiver has the receiver's cell and load, so its own noise enters once more as fb timing
        if (node.name == "rx") {
            source.name = "rx_replica";
            source.shaping = Shaping::Replica;
            sources.push_back(source);
        }
    }
    NoiseSource pumpSource;
    pumpSource.name = "pump";
    pumpSource.block = "pump";
    pumpSource.sensitivity = windowSensitivity(parameters.pfdReset);
    pumpSource.noise = readSpectrum(workspace.path("rj_noise_pump.txt"));
    pumpSource.shaping = Shaping::Pump;
    sources.push_back(pumpSource);

    // INTEGRATION
    LoopShape loop{period, gain, vcGain};
    JitterResult result = integrateJitter(sources, loop, bandFrom, bandTo, gridPerDecade);
    std::vector<NoiseSource> coarse = sources;
    for (NoiseSource& source : coarse)
        source.noise = everyOther(source.noise);
    JitterResult check = integrateJitter(coarse, loop, bandFrom, bandTo, gridPerDecade);
    double change = 100 * std::fabs(std::sqrt(check.variance / result.variance) - 1);

    figure("rj.rms_ps", std::sqrt(result.variance) * 1e12);
    for (const char* block : {"rx", "line_stage", "line_bias", "drv", "pump"})
        figure(std::string("rj.") + block + "_ps", std::sqrt(blockVariance(result, block)) * 1e12);
    figure("rj.flicker_share_pct", 100 * result.flickerVariance / result.variance);
    figure("rj.noise_points_change_pct", change);
    figure("rj.session_cpu_s", sessionCpu);
    if (change > convergenceLimit)
        throw std::runtime_error("the rms moves " + number(change) + "% with every other noise point, so " +
                                 std::to_string(noisePerDecade) + " points a decade are not enough");

    // PHASE NOISE BY SOURCE
    std::vector<std::string> names = {"f_hz", "total_ps2_hz", "total_dbc_hz"};
    std::vector<std::vector<double>> columns(3);
    columns[0] = result.frequency;
    for (std::size_t i = 0; i < result.frequency.size(); ++i) {
        double total = 0;
        for (const std::vector<double>& density : result.sourceDensity)
            total += density[i];
        columns[1].push_back(total * 1e24);
        columns[2].push_back(phaseNoiseDbc(total, frequency));
    }
    for (std::size_t s = 0; s < sources.size(); ++s) {
        names.push_back(sources[s].name + "_ps2_hz");
        names.push_back(sources[s].name + "_dbc_hz");
        std::vector<double> ps2, dbc;
        for (double density : result.sourceDensity[s]) {
            ps2.push_back(density * 1e24);
            dbc.push_back(phaseNoiseDbc(density, frequency));
        }
        columns.push_back(ps2);
        columns.push_back(dbc);
    }
    std::string csv = workspace.path("rj_phase_noise.csv");
    writeCsv(csv, names, columns);
    copyForPlots(corner, {csv});
    note("not estimated: the detector, the reference-side buffers and DLYREF, the divider and the monitors");
    return 0;
}

}  // namespace dll
