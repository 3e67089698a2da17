#include "simulator.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace dllmodel {

namespace {

std::string atTime(double time) {
    std::ostringstream text;
    text.precision(6);
    text << time * 1e6 << " us";
    return text.str();
}

}  // namespace

Simulator::Simulator(const Params& params, double period, double firstEdge)
    : params_(params), line_(params), logic_(std::make_unique<Logic>()), period_(period), nextEdge_(firstEdge) {
    checkPeriod(period);
    logic_->inputs.rstN = false;
    logic_->inputs.present = false;
    logic_->eval();
    applyOutputs();
}

Simulator::Simulator(const Params& params, double period, double firstEdge, const OpenSetup& setup)
    : params_(params), line_(params), period_(period), nextEdge_(firstEdge) {
    checkPeriod(period);
    if (setup.band < 0 || setup.band >= bandCount)
        throw std::runtime_error("band " + std::to_string(setup.band) + " does not exist");
    band_ = setup.band;
    vc_ = vcLine_ = setup.vcStart;
    biasOn_ = biasReady_ = true;
    present_ = true;
    openEnableEdge_ = setup.enableEdge;
}

void Simulator::setParams(const Params& params) {
    params_ = params;
    line_ = Line(params);
    checkPeriod(period_);
}

// Each edge must read the line before the next reference edge, which pairs with its sample
void Simulator::checkPeriod(double period) const {
    if (!(period > 0))
        throw std::runtime_error("reference period must be positive");
    if (!(params_.lineSense < period / 2))
        throw std::runtime_error("line_sense must be under half the reference period");
}

// EVENT LOOP

void Simulator::schedule(double time, Kind kind, long index, std::uint64_t generation) {
    queue_.push({time, order_++, kind, index, generation});
}

bool Simulator::step(double limit) {
    double queued = queue_.empty() ? std::numeric_limits<double>::infinity() : queue_.top().time;
    if (std::min(queued, nextEdge_) > limit)
        return false;
    if (nextEdge_ <= queued) {
        referenceEdge();
        return true;
    }

    Event event = queue_.top();
    queue_.pop();
    advance(event.time);
    switch (event.kind) {
    case Kind::Feedback:
        feedbackEdge(event.index);
        break;
    case Kind::PfdReset:
        pfdReset(event.generation);
        break;
    case Kind::Launch:
        launchPending(event.index);
        break;
    case Kind::RefmonCheck:
        if (present_ && nextIndex_ - 1 == event.index) {
            present_ = false;
            logic_->inputs.present = false;
            logic_->eval();
            applyOutputs();
        }
        break;
    case Kind::BiasReady:
        if (biasOn_ && event.generation == biasGeneration_)
            biasReady_ = true;
        break;
    }
    return true;
}

void Simulator::runUntil(double time) {
    while (step(time)) {
    }
    advance(time);
}

void Simulator::runEdges(long count) {
    long target = nextIndex_ + count;
    while (nextIndex_ < target)
        step(std::numeric_limits<double>::infinity());
}

void Simulator::runClocks(int count) {
    for (int i = 0; i < count; ++i) {
        long last = lastClockEdge_;
        while (lastClockEdge_ == last)
            step(std::numeric_limits<double>::infinity());
    }
}

// vc moves with the pump current of the interval's start, or exponentially to preset_v
void Simulator::advance(double to) {
    double dt = to - time_;
    if (dt <= 0)
        return;
    const double from = vc_;
    if (preset_) {
        vc_ = params_.presetV + (vc_ - params_.presetV) * std::exp(-3 * dt / params_.presetTime);
    } else if (biasReady_ && (up_ || dn_)) {
        double current = (up_ ? line_.currentUp(vc_) : 0) - (dn_ ? line_.currentDown(vc_) : 0);
        vc_ = std::clamp(vc_ + current * dt / params_.cLoop, 0.0, params_.vdd);
    }

    // Line's vc through its lag, with vc taken as a ramp over the interval
    if (params_.lineLag > 0) {
        double slope = (vc_ - from) / dt, lag = params_.lineLag;
        vcLine_ = vc_ - slope * lag + (vcLine_ - from + slope * lag) * std::exp(-dt / lag);
    } else {
        vcLine_ = vc_;
    }
    time_ = to;
}

// REFERENCE EDGE

void Simulator::referenceEdge() {
    double t = nextEdge_;
    advance(t);
    long k = nextIndex_++;
    nextEdge_ = t + period_;
    bool requestBefore = enableRequest_;

    // REFMON and clk_logic
    if (logic_) {
        if (!present_) {
            present_ = true;
            logic_->inputs.present = true;
            logic_->eval();
            applyOutputs();
        }
        schedule(t + params_.refmonTimeout, Kind::RefmonCheck, k);
        if (k % 4 == 0) {
            logic_->clock(true);
            lastClockEdge_ = k;
            applyOutputs();
            sampleMonitors();
        } else if (k % 4 == 2) {
            logic_->clock(false);
            applyOutputs();
        }
    } else if (k % 4 == 0) {
        lastClockEdge_ = k;
    }

    // LOCKWIN
    if (logic_) {
        LogicInputs& in = logic_->inputs;
        in.early = in.late = in.harm = false;
        if (havePrevious_) {
            double e = previousSample_ - t;
            if (nearestWindow_)
                for (double earlier : recentSamples_)
                    if (std::fabs(earlier - t) < std::fabs(e))
                        e = earlier - t;
            in.early = e < -params_.lockwinEarly;
            in.late = e > params_.lockwinLate;
            in.harm = previousDelay_ > 1.5 * period_ || slipped_;
        }
        in.early = in.early || forcedEarly_;
        in.late = in.late || forcedLate_;
        in.harm = in.harm || forcedHarm_;
    }

    // PFD, enable retimed by this edge
    if (enableRequest_ && !enableActive_) {
        if (requestBefore)
            enableActive_ = true;
    } else if (enableActive_ && !resetPending_ && !up_) {
        up_ = true;
        upIndex_ = k;
        if (dn_) {
            resetPending_ = true;
            schedule(t + params_.pfdReset, Kind::PfdReset, 0, pfdGeneration_);
        }
    }

    // Line
    EdgeRecord record{k, t, 0, 0, period_, vc_, band_, outputs_.lock};
    if (params_.lineSense > 0) {
        pendingLaunches_.push_back(record);
        schedule(t + params_.lineSense, Kind::Launch, k);
    } else {
        launch(record);
    }

    if (!logic_ && k == openEnableEdge_)
        enableRequest_ = true;
}

// The path reads the line's lagged vc, at the reference edge or a sense time after it. Every
// stage feels the supply while the edge crosses it, so a supply step counts by its mean over the
// edge's flight.
void Simulator::launch(EdgeRecord record) {
    const double flight = line_.delay(vcLine_, record.band);
    record.delay =
        flight + supplySensitivity_ * supplyChangeOver(record.time, record.time + std::max(flight, 0.0));
    record.sample = record.time + record.delay + edgeOffset_;
    edges_.push_back(record);
    // The detector sees pfd_gain of the error against the next reference edge
    double seen = (params_.pfdGain - 1) * (record.sample - nextEdge_);
    schedule(record.sample + seen + params_.pfdOffsetAt(vc_), Kind::Feedback, record.index);
    havePrevious_ = true;
    previousSample_ = record.sample;
    previousDelay_ = record.delay;
    if (recentSamples_.size() == 4)
        recentSamples_.erase(recentSamples_.begin());
    recentSamples_.push_back(record.sample);
}

void Simulator::launchPending(long index) {
    if (pendingLaunches_.empty() || pendingLaunches_.front().index != index)
        throw std::runtime_error("a launch at " + atTime(time_) + " has no reference edge waiting for it");
    EdgeRecord record = pendingLaunches_.front();
    pendingLaunches_.pop_front();
    launch(record);
}

void Simulator::feedbackEdge(long index) {
    if (!enableActive_ || resetPending_ || dn_)
        return;
    dn_ = true;
    dnIndex_ = index;
    if (up_) {
        resetPending_ = true;
        schedule(time_ + params_.pfdReset, Kind::PfdReset, 0, pfdGeneration_);
    }
}

void Simulator::pfdReset(std::uint64_t generation) {
    if (generation != pfdGeneration_ || !resetPending_)
        return;
    slipped_ = upIndex_ - dnIndex_ != 1;
    up_ = dn_ = false;
    resetPending_ = false;
}

void Simulator::clearPfd() {
    up_ = dn_ = false;
    enableActive_ = false;
    resetPending_ = false;
    slipped_ = false;
    ++pfdGeneration_;
}

// LOGIC OUTPUTS AND MONITORS

void Simulator::applyOutputs() {
    LogicOutputs out = logic_->outputs();
    if (out.band != band_) {
        bool inReset = !logic_->inputs.rstN || !logic_->inputs.present;
        if (!inReset && (enableRequest_ || out.pfdEn))
            violations_.push_back("band " + std::to_string(band_) + " to " + std::to_string(out.band) +
                                  " with pfd_en high at " + atTime(time_));
        if (!inReset && std::abs(out.band - band_) != 1)
            violations_.push_back("band " + std::to_string(band_) + " to " + std::to_string(out.band) +
                                  " is not a step to an adjacent band, at " + atTime(time_));
        bandChanges_.push_back({time_, band_, out.band});
        band_ = out.band;
    }

    if (out.preset != preset_)
        presetTransitions_.push_back({time_, out.preset});
    preset_ = out.preset;
    if (out.pfdEn != enableRequest_) {
        enableRequest_ = out.pfdEn;
        if (!enableRequest_)
            clearPfd();
    }
    if (out.biasEn != biasOn_) {
        biasOn_ = out.biasEn;
        biasReady_ = false;
        ++biasGeneration_;
        if (biasOn_)
            schedule(time_ + params_.biasStart, Kind::BiasReady, 0, biasGeneration_);
    }
    if (out.lock != outputs_.lock)
        lockTransitions_.push_back({time_, out.lock});
    if (out.calFail != outputs_.calFail)
        calFailTransitions_.push_back({time_, out.calFail});
    outputs_ = out;
}

void Simulator::sampleMonitors() {
    LogicInputs& in = logic_->inputs;
    in.low = vc_ <= params_.vcFloor;
    in.high = vc_ >= params_.vcTop;
    in.inlow = vc_ < params_.vcInnerFloor;
    in.inhigh = vc_ > params_.vcInnerTop;
}

// BENCH CONTROLS

void Simulator::setPeriod(double period) {
    checkPeriod(period);
    period_ = period;
    if (!edges_.empty())
        nextEdge_ = std::max(edges_.back().time + period, time_);
}

void Simulator::phaseStep(double step) { nextEdge_ += step; }

void Simulator::stopReference(double duration) { nextEdge_ = std::max(nextEdge_, time_ + duration); }

void Simulator::forceWindowFlags(bool early, bool late, bool harm) {
    forcedEarly_ = early;
    forcedLate_ = late;
    forcedHarm_ = harm;
}

void Simulator::setReset(bool asserted) {
    if (!logic_)
        throw std::runtime_error("no logic in this run");
    logic_->inputs.rstN = !asserted;
    logic_->eval();
    applyOutputs();
}

void Simulator::writeRegister(int addr, int data) {
    if (!logic_)
        throw std::runtime_error("no logic in this run");
    LogicInputs& in = logic_->inputs;
    in.sel = in.we = true;
    in.addr = static_cast<std::uint8_t>(addr);
    in.wdata = static_cast<std::uint8_t>(data);
    logic_->eval();
    runClocks(1);
    in.sel = in.we = false;
    logic_->eval();
    applyOutputs();
}

int Simulator::readRegister(int addr) {
    if (!logic_)
        throw std::runtime_error("no logic in this run");
    LogicInputs& in = logic_->inputs;
    in.sel = true;
    in.we = false;
    in.addr = static_cast<std::uint8_t>(addr);
    logic_->eval();
    runClocks(1);
    int data = outputs_.rdata;
    in.sel = false;
    logic_->eval();
    applyOutputs();
    return data;
}

void Simulator::addSupplyStep(const SupplyStep& step) {
    if (!(std::isfinite(step.time) && std::isfinite(step.change) && step.rise > 0))
        throw std::runtime_error("a supply step needs a finite time and change and a positive rise time");
    supplySteps_.push_back(step);
}

double Simulator::supplyChange(double time) const {
    double change = 0;
    for (const SupplyStep& step : supplySteps_)
        change += step.change * std::clamp((time - step.time) / step.rise, 0.0, 1.0);
    return change;
}

double Simulator::supplyChangeOver(double from, double to) const {
    if (!(to >= from))
        throw std::runtime_error("supply change over an interval that ends before it starts");
    if (to == from)
        return supplyChange(from);
    // Integral of each clamped ramp from its start
    auto area = [](const SupplyStep& step, double time) {
        const double after = time - step.time;
        if (after <= 0)
            return 0.0;
        if (after <= step.rise)
            return step.change * after * after / (2 * step.rise);
        return step.change * (after - step.rise / 2);
    };
    double total = 0;
    for (const SupplyStep& step : supplySteps_)
        total += area(step, to) - area(step, from);
    return total / (to - from);
}

double Simulator::loopGain() const {
    double current = 0.5 * (line_.currentUp(vc_) + line_.currentDown(vc_));
    return current * line_.gain(vc_, band_) / params_.cLoop;
}

}  // namespace dllmodel
