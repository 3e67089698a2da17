#include "response.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "table.hpp"

namespace dll {

namespace {

constexpr std::size_t minimumWindow = 2 * figureCycles;
constexpr double gainSpan = 4;
constexpr double highestGain = 0.6;
constexpr int gridPoints = 241;
constexpr int goldenSteps = 80;
constexpr int windowPasses = 12;

std::string picoseconds(double seconds) {
    std::ostringstream text;
    text.precision(3);
    text << seconds * 1e12 << " ps";
    return text.str();
}

void checkResponse(const std::vector<double>& errors, const char* name) {
    if (errors.empty())
        throw std::runtime_error(std::string(name) + " response is empty");
    for (double error : errors)
        if (!std::isfinite(error))
            throw std::runtime_error(std::string(name) + " response holds a value that is not finite");
}

void checkGain(double gain, const char* name) {
    if (!(gain > 0 && gain < 1))
        throw std::runtime_error(std::string(name) + " gain must lie between 0 and 1");
}

// Decay at a fixed gain by linear least squares. The fit carries a level for each clk_logic
// phase, so that a pattern locked to the divider is read as jitter and not as misfit.
struct WindowFit {
    double sumSquares = 0;
    double slope = 0;           // amplitude at the window start
    std::vector<double> levels; // one for each phase
};

WindowFit fitAtGain(const std::vector<double>& errors, std::size_t start, double gain) {
    std::size_t count = errors.size() - start;
    std::vector<double> basis(count);
    for (std::size_t i = 0; i < count; ++i)
        basis[i] = std::pow(1 - gain, static_cast<double>(i));

    // Phase means, then the slope about them
    std::vector<double> meanError(patternCycles, 0), meanBasis(patternCycles, 0);
    std::vector<std::size_t> members(patternCycles, 0);
    for (std::size_t i = 0; i < count; ++i) {
        std::size_t phase = (start + i) % patternCycles;
        meanError[phase] += errors[start + i];
        meanBasis[phase] += basis[i];
        ++members[phase];
    }
    for (std::size_t phase = 0; phase < patternCycles; ++phase) {
        meanError[phase] /= members[phase];
        meanBasis[phase] /= members[phase];
    }
    double cross = 0, spread = 0;
    for (std::size_t i = 0; i < count; ++i) {
        std::size_t phase = (start + i) % patternCycles;
        double x = basis[i] - meanBasis[phase];
        cross += (errors[start + i] - meanError[phase]) * x;
        spread += x * x;
    }

    WindowFit fit;
    fit.slope = spread > 0 ? cross / spread : 0;
    for (std::size_t phase = 0; phase < patternCycles; ++phase)
        fit.levels.push_back(meanError[phase] - fit.slope * meanBasis[phase]);
    for (std::size_t i = 0; i < count; ++i) {
        double residual = errors[start + i] - fit.levels[(start + i) % patternCycles] - fit.slope * basis[i];
        fit.sumSquares += residual * residual;
    }
    return fit;
}

// Log grid over the gain, then golden section between the neighbours of the best point. The
// search stays within four times the expected gain either way, because a tail lost in noise
// otherwise fits a gain near zero with a large amplitude and reads as unsettled.
double bestGain(const std::vector<double>& errors, std::size_t start, double expectedGain) {
    auto cost = [&](double logGain) { return fitAtGain(errors, start, std::exp(logGain)).sumSquares; };
    double low = std::log(expectedGain / gainSpan);
    double high = std::log(std::min(expectedGain * gainSpan, highestGain));
    double spacing = (high - low) / (gridPoints - 1);

    int best = 0;
    double bestCost = cost(low);
    for (int i = 1; i < gridPoints; ++i) {
        double value = cost(low + i * spacing);
        if (value < bestCost) {
            best = i;
            bestCost = value;
        }
    }

    double left = low + std::max(best - 1, 0) * spacing;
    double right = low + std::min(best + 1, gridPoints - 1) * spacing;
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double inner = right - ratio * (right - left), outer = left + ratio * (right - left);
    double innerCost = cost(inner), outerCost = cost(outer);
    for (int step = 0; step < goldenSteps; ++step) {
        if (innerCost <= outerCost) {
            right = outer;
            outer = inner;
            outerCost = innerCost;
            inner = right - ratio * (right - left);
            innerCost = cost(inner);
        } else {
            left = inner;
            inner = outer;
            innerCost = outerCost;
            outer = left + ratio * (right - left);
            outerCost = cost(outer);
        }
    }
    return std::exp(0.5 * (left + right));
}

std::size_t windowStart(std::size_t cycles, double gain) {
    double wanted = std::round(3 / gain);
    std::size_t length = wanted >= cycles ? cycles : std::max(minimumWindow, static_cast<std::size_t>(wanted));
    return cycles - std::min(length, cycles);
}

std::vector<double> lastCycles(const std::vector<double>& values) {
    return std::vector<double>(values.end() - figureCycles, values.end());
}

}  // namespace

// TAIL FIT

double TailFit::decay(std::size_t cycle) const {
    return settledError + amplitude * std::pow(1 - gain, static_cast<double>(cycle));
}

bool TailFit::settled() const {
    return endResidual <= settledResidual && rms <= settledRms;
}

double timeConstant(double gain) {
    checkGain(gain, "time constant of a");
    return -1 / std::log(1 - gain);
}

TailFit fitTail(const std::vector<double>& errors, double expectedGain) {
    checkResponse(errors, "fitted");
    checkGain(expectedGain, "expected");
    if (errors.size() < minimumWindow)
        throw std::runtime_error("response has " + std::to_string(errors.size()) + " cycles, the fit needs " +
                                 std::to_string(minimumWindow));

    // Window of about 3/a cycles, moved with each fitted gain until it stays put
    std::vector<TailFit> passes;
    std::size_t start = windowStart(errors.size(), expectedGain);
    for (int pass = 0; pass < windowPasses; ++pass) {
        double gain = bestGain(errors, start, expectedGain);
        WindowFit fit = fitAtGain(errors, start, gain);

        TailFit result;
        std::size_t last = errors.size() - 1;
        result.gain = gain;
        result.amplitude = fit.slope * std::pow(1 - gain, -static_cast<double>(start));
        result.endResidual = std::fabs(fit.slope) * std::pow(1 - gain, static_cast<double>(last - start));
        result.rms = std::sqrt(fit.sumSquares / (errors.size() - start));
        for (double level : fit.levels)
            result.settledError += level / patternCycles;
        for (double level : fit.levels)
            result.pattern.push_back(level - result.settledError);
        result.cycles = errors.size();
        result.windowStart = start;
        passes.push_back(result);

        std::size_t next = windowStart(errors.size(), gain);
        if (next == start)
            return result;

        // A tail lost in noise can swing the window between two lengths. The longer one
        // holds more of the decay and is kept.
        auto seen = std::find_if(passes.begin(), passes.end(), [&](const TailFit& f) { return f.windowStart == next; });
        if (seen != passes.end())
            return *std::min_element(seen, passes.end(), [](const TailFit& a, const TailFit& b) {
                return a.windowStart < b.windowStart;
            });
        start = next;
    }
    return passes.back();
}

// LOOP FIGURES

TailFit fitResponse(const std::vector<double>& errors, double expectedGain) {
    checkResponse(errors, "fitted");
    checkGain(expectedGain, "expected");
    if (errors.size() < minimumWindow)
        throw std::runtime_error("response has " + std::to_string(errors.size()) + " cycles, the fit needs " +
                                 std::to_string(minimumWindow));

    double gain = bestGain(errors, 0, expectedGain);
    WindowFit fit = fitAtGain(errors, 0, gain);
    TailFit result;
    result.gain = gain;
    result.amplitude = fit.slope;
    result.endResidual = std::fabs(fit.slope) * std::pow(1 - gain, static_cast<double>(errors.size() - 1));
    result.rms = std::sqrt(fit.sumSquares / errors.size());
    for (double level : fit.levels)
        result.settledError += level / patternCycles;
    for (double level : fit.levels)
        result.pattern.push_back(level - result.settledError);
    result.cycles = errors.size();
    result.windowStart = 0;
    return result;
}

LockVerdict lockVerdict(const TailFit& fit, const EdgePairing& pairing, const WindowFlags& flags, double period) {
    if (!(period > 0) || !std::isfinite(period))
        throw std::runtime_error("lock verdict needs a positive period");
    const std::pair<const char*, const std::vector<bool>*> named[] = {
        {"harm", &flags.harm}, {"early", &flags.early}, {"late", &flags.late}};
    for (const auto& [name, flag] : named)
        if (flag->size() < figureCycles)
            throw std::runtime_error(std::string(name) + " is sampled on " + std::to_string(flag->size()) +
                                     " cycles, " + std::to_string(figureCycles) + " are needed");
    auto clear = [](const std::vector<bool>& flag) {
        return std::none_of(flag.end() - figureCycles, flag.end(), [](bool set) { return set; });
    };

    LockVerdict verdict;
    verdict.settled = fit.settled();
    verdict.slipped = pairing.slip.has_value();
    verdict.harmClear = clear(flags.harm);
    verdict.windowClear = clear(flags.early) && clear(flags.late);
    verdict.centred = std::fabs(fit.settledError) <= centredShare * period;
    verdict.locked =
        verdict.settled && !verdict.slipped && verdict.harmClear && verdict.windowClear && verdict.centred;
    return verdict;
}

double windowMargin(const std::vector<double>& skews, double earlyEdge, double lateEdge) {
    if (!(std::isfinite(earlyEdge) && std::isfinite(lateEdge) && lateEdge > earlyEdge))
        throw std::runtime_error("window margin needs a late edge after the early edge");
    if (skews.empty())
        throw std::runtime_error("window margin needs at least one skew");
    double margin = std::numeric_limits<double>::infinity();
    for (double skew : skews) {
        if (!std::isfinite(skew))
            throw std::runtime_error("a detector skew is not a number");
        margin = std::min({margin, skew - earlyEdge, lateEdge - skew});
    }
    return margin;
}

SettledFigures settledFigures(const std::vector<double>& errors, const TailFit& fit) {
    checkResponse(errors, "measured");
    if (errors.size() != fit.cycles)
        throw std::runtime_error("response has " + std::to_string(errors.size()) + " cycles but its fit has " +
                                 std::to_string(fit.cycles));
    if (errors.size() < figureCycles)
        throw std::runtime_error("response is shorter than the figure window");
    if (!fit.settled())
        throw std::runtime_error("run has not settled: fitted residual at the end " + picoseconds(fit.endResidual) +
                                 " (at most " + picoseconds(settledResidual) + "), rms residual " +
                                 picoseconds(fit.rms) + " (at most " + picoseconds(settledRms) + ")");

    std::vector<double> withoutDecay;
    for (std::size_t n = errors.size() - figureCycles; n < errors.size(); ++n)
        withoutDecay.push_back(errors[n] - fit.decay(n));

    SettledFigures figures;
    figures.phaseError = mean(lastCycles(errors));
    figures.jitter = peakToPeak(withoutDecay);
    return figures;
}

// RUN LENGTH

RunLength runLength(double expectedGain, double startError, std::size_t cap) {
    checkGain(expectedGain, "expected");
    if (!std::isfinite(startError))
        throw std::runtime_error("start error is not finite");
    if (cap == 0)
        throw std::runtime_error("run length cap is zero");

    // Gain taken 20% low for margin
    double gain = 0.8 * expectedGain;
    double decay = 0;
    if (std::fabs(startError) > runFloor)
        decay = std::ceil(std::log(runFloor / std::fabs(startError)) / std::log(1 - gain));

    // The fit window of about 3/a cycles and the figure cycles lie inside the decay, so the run is
    // the longer of the decay and the window. Where the fit's least window is longer than 3/a, as
    // at 100 MHz (a = 0.17 at tt), the run grows by the difference, so that the window still
    // starts on the steady tail and not on the first cycles after release.
    const double window = std::ceil(3 / gain);
    const double extra = std::max(0.0, static_cast<double>(minimumWindow) - window);
    RunLength length;
    length.needed = static_cast<std::size_t>(std::max(decay, window) + extra);
    length.capped = length.needed > cap;
    length.cycles = std::min(length.needed, cap);
    return length;
}

// MODEL AGREEMENT

double modelErrorPercent(const std::vector<double>& transistor, const TailFit& transistorFit,
                         const std::vector<double>& model, const TailFit& modelFit) {
    checkResponse(transistor, "transistor");
    checkResponse(model, "model");
    if (transistor.size() != transistorFit.cycles || model.size() != modelFit.cycles)
        throw std::runtime_error("a response does not match its fit");

    double transistorTau = timeConstant(transistorFit.gain);
    double modelTau = timeConstant(modelFit.gain);
    double tauPercent = std::fabs(transistorTau - modelTau) / std::min(transistorTau, modelTau) * 100;

    // Each response about its own settled value, scaled to its own first cycle
    double transistorStep = transistor.front() - transistorFit.settledError;
    double modelStep = model.front() - modelFit.settledError;
    if (!(std::fabs(transistorStep) > settledResidual) || !(std::fabs(modelStep) > settledResidual))
        throw std::runtime_error("a response starts within " + picoseconds(settledResidual) +
                                 " of its settled value, so it cannot be normalised");
    double shapePercent = 0;
    std::size_t common = std::min(transistor.size(), model.size());
    for (std::size_t n = 0; n < common; ++n) {
        double gap = (transistor[n] - transistorFit.settledError) / transistorStep -
                     (model[n] - modelFit.settledError) / modelStep;
        shapePercent = std::max(shapePercent, std::fabs(gap) * 100);
    }
    return std::max(tauPercent, shapePercent);
}

LateStep lateStep(const EdgePairing& pairing, const Waveform& vc, std::size_t stepLaunch, std::size_t cycles,
                  double period) {
    if (!(period > 0))
        throw std::runtime_error("late step needs a positive period");
    if (cycles < lateCheckCycles + 1)
        throw std::runtime_error("late step needs more cycles after the step");
    if (pairing.slip && pairing.slip->launch < stepLaunch + lateCheckCycles + 1)
        throw std::runtime_error("sampling edges slip before the late step has been followed");
    if (stepLaunch < patternCycles)
        throw std::runtime_error("late step needs settled cycles before it");

    std::vector<double> earlier, after;
    double stepped = 0, stepTime = 0;
    bool found = false;
    for (const CyclePair& pair : pairing.pairs) {
        if (pair.launch + patternCycles >= stepLaunch && pair.launch < stepLaunch)
            earlier.push_back(pair.error);
        if (pair.launch == stepLaunch) {
            stepped = pair.error;
            stepTime = pair.referenceTime;
            found = true;
        }
        if (pair.launch > stepLaunch && pair.launch <= stepLaunch + lateCheckCycles)
            after.push_back(pair.error);
    }
    if (!found || earlier.size() != patternCycles || after.size() != lateCheckCycles)
        throw std::runtime_error("the cycles around the late step are not all paired");

    LateStep step;
    step.before = mean(earlier);
    step.first = stepped - step.before;
    step.correction = step.before - (after[0] + after[1]) / 2;
    step.vcRise = valueAt(vc, stepTime + 2 * period) - valueAt(vc, stepTime - period / 2);
    bool bounded = true;
    for (double error : after)
        bounded = bounded && std::fabs(error - step.before) < std::fabs(step.first) / 2;
    step.corrects = step.first > 0 && step.correction > 0 && step.vcRise > 0 && bounded;
    return step;
}

SupplyRecovery supplyRecovery(const EdgePairing& pairing, std::size_t stepLaunch, std::size_t cycles,
                              double earlyEdge, double lateEdge, double fine) {
    if (!(earlyEdge < 0 && lateEdge > 0 && fine > 0 && fine <= std::min(-earlyEdge, lateEdge)))
        throw std::runtime_error("supply recovery needs a window about zero and a finer band inside it");
    if (cycles < 2 * supplyFinalCycles)
        throw std::runtime_error("supply recovery needs at least " + std::to_string(2 * supplyFinalCycles) +
                                 " cycles after the step");
    if (pairing.slip && pairing.slip->launch < stepLaunch + cycles)
        throw std::runtime_error("sampling edges slip after the supply step");

    std::vector<double> errors;
    for (const CyclePair& pair : pairing.pairs)
        if (pair.launch >= stepLaunch && pair.launch < stepLaunch + cycles) {
            if (pair.launch != stepLaunch + errors.size())
                throw std::runtime_error("the cycles after the supply step are not all paired");
            errors.push_back(pair.error);
        }
    if (errors.size() != cycles)
        throw std::runtime_error("the run gives " + std::to_string(errors.size()) + " of " + std::to_string(cycles) +
                                 " paired cycles after the supply step");

    SupplyRecovery recovery;
    for (std::size_t cycle = 0; cycle < errors.size(); ++cycle) {
        double error = errors[cycle];
        if (!std::isfinite(error))
            throw std::runtime_error("a sampling-edge error after the supply step is not finite");
        if (std::fabs(error) > std::fabs(recovery.excursion))
            recovery.excursion = error;
        if (error < earlyEdge || error > lateEdge) {
            ++recovery.outside;
            recovery.lastOutside = static_cast<int>(cycle) + 1;
        }
        if (std::fabs(error) > fine)
            recovery.lastOutsideFine = static_cast<int>(cycle) + 1;
    }
    recovery.finalError =
        mean(std::vector<double>(errors.end() - static_cast<long>(supplyFinalCycles), errors.end()));
    return recovery;
}

SupplyComparison compareSupplySteps(const EdgePairing& pairing, const std::vector<double>& model,
                                    std::size_t stepLaunch, std::size_t dropCycles, std::size_t backCycles,
                                    const std::string& path) {
    if (stepLaunch < supplyBaseCycles || dropCycles == 0 || backCycles == 0)
        throw std::runtime_error("the supply comparison needs base cycles before the step and a watch after each step");
    const std::size_t first = stepLaunch - supplyBaseCycles;
    const std::size_t end = stepLaunch + dropCycles + backCycles;
    if (model.size() < end)
        throw std::runtime_error("the model's run ends before the step back's watch");

    std::vector<double> transistor(end - first, std::nan(""));
    for (const CyclePair& pair : pairing.pairs)
        if (pair.launch >= first && pair.launch < end)
            transistor[pair.launch - first] = pair.error;
    double transistorBase = 0, modelBase = 0;
    for (std::size_t launch = first; launch < end; ++launch) {
        if (!std::isfinite(transistor[launch - first]) || !std::isfinite(model[launch]))
            throw std::runtime_error("no transistor or model error at launch " + std::to_string(launch) +
                                     " around the supply steps");
        if (launch < stepLaunch) {
            transistorBase += transistor[launch - first] / supplyBaseCycles;
            modelBase += model[launch] / supplyBaseCycles;
        }
    }

    SupplyComparison comparison;
    std::vector<double> launches, cycles, transistorPs, modelPs;
    for (std::size_t launch = first; launch < end; ++launch) {
        const double t = transistor[launch - first] - transistorBase;
        const double m = model[launch] - modelBase;
        launches.push_back(static_cast<double>(launch));
        cycles.push_back(static_cast<double>(launch) - static_cast<double>(stepLaunch));
        transistorPs.push_back(t * 1e12);
        modelPs.push_back(m * 1e12);
        if (launch < stepLaunch)
            continue;
        const bool drop = launch < stepLaunch + dropCycles;
        double& transistorPeak = drop ? comparison.transistorDrop : comparison.transistorBack;
        double& modelPeak = drop ? comparison.modelDrop : comparison.modelBack;
        if (std::fabs(t) > std::fabs(transistorPeak))
            transistorPeak = t;
        if (std::fabs(m) > std::fabs(modelPeak))
            modelPeak = m;
        if (std::fabs(m - t) > std::fabs(comparison.largestGap))
            comparison.largestGap = m - t;
    }
    if (comparison.transistorDrop == 0 || comparison.transistorBack == 0)
        throw std::runtime_error("the transistors show no disturbance after a supply step");
    comparison.dropPeakPercent = 100 * comparison.modelDrop / comparison.transistorDrop;
    comparison.backPeakPercent = 100 * comparison.modelBack / comparison.transistorBack;
    writeCsv(path, {"launch", "cycle", "transistor_ps", "model_ps"}, {launches, cycles, transistorPs, modelPs});
    return comparison;
}

}  // namespace dll
