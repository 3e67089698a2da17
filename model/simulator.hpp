#pragma once

#include <cstdint>
#include <deque>
#include <limits>
#include <memory>
#include <queue>
#include <string>
#include <vector>

#include "line.hpp"
#include "logic.hpp"
#include "params.hpp"

namespace dllmodel {

// One reference edge and the sampling edge that it launches
struct EdgeRecord {
    long index;
    double time;
    double sample;   // t_k + D(vc of the line at its sense time, band)
    double delay;
    double period;   // reference period in force at the edge
    double vc;
    int band;
    bool lock;
};

struct Transition {
    double time;
    bool level;
};

struct BandChange {
    double time;
    int from, to;
};

// Supply change ramped linearly over its rise time
struct SupplyStep {
    double time;
    double rise;
    double change;  // V, negative for a drop
};

// Loop without the logic: fixed band, no preset, bias on from the start
struct OpenSetup {
    int band = 0;
    double vcStart = 0;
    long enableEdge = 0;  // pfd_en request rises just after this reference edge
};

class Simulator {
public:
    // Loop closed through the Verilated dll_ctrl, vc starting at zero
    Simulator(const Params& params, double period, double firstEdge);
    // Loop without the logic
    Simulator(const Params& params, double period, double firstEdge, const OpenSetup& setup);

    void runUntil(double time);
    void runEdges(long count);
    void runClocks(int count);

    // Reference source
    void setPeriod(double period);
    void phaseStep(double step);
    void stopReference(double duration);

    // Drift of the tables while running
    void setParams(const Params& params);

    // Supply steps move the path delay by sensitivity times the supply change at launch
    void setSupplySensitivity(double secondsPerVolt) { supplySensitivity_ = secondsPerVolt; }
    void addSupplyStep(const SupplyStep& step);
    double supplyChange(double time) const;
    double supplyChangeOver(double from, double to) const;  // mean over [from, to]

    // LOCKWIN compares each reference edge with the nearest sampling edge, as its flip-flops do
    void setNearestWindow(bool nearest) { nearestWindow_ = nearest; }

    // Logic bench overrides: LOCKWIN flags held high over the comparison, and a fixed shift of
    // the sampling edge that the detector and LOCKWIN see but the line taps do not
    void forceWindowFlags(bool early, bool late, bool harm);
    void setEdgeOffset(double seconds) { edgeOffset_ = seconds; }

    // Logic pins
    void setReset(bool asserted);
    void writeRegister(int addr, int data);
    int readRegister(int addr);

    double time() const { return time_; }
    double vc() const { return vc_; }
    int band() const { return band_; }
    double period() const { return period_; }
    bool lock() const { return outputs_.lock; }
    bool calFail() const { return outputs_.calFail; }
    bool pfdEnable() const { return enableRequest_; }
    bool present() const { return present_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const Params& params() const { return params_; }
    const Line& line() const { return line_; }

    const std::vector<EdgeRecord>& edges() const { return edges_; }
    const std::vector<Transition>& lockTransitions() const { return lockTransitions_; }
    const std::vector<Transition>& calFailTransitions() const { return calFailTransitions_; }
    const std::vector<BandChange>& bandChanges() const { return bandChanges_; }
    const std::vector<Transition>& presetTransitions() const { return presetTransitions_; }
    const std::vector<std::string>& violations() const { return violations_; }

    // Per-cycle loop gain a = Icp*Kdl/C at the present vc and band
    double loopGain() const;

private:
    enum class Kind { Feedback, PfdReset, RefmonCheck, BiasReady, Launch };
    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        long index;
        std::uint64_t generation;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, long index, std::uint64_t generation = 0);
    bool step(double limit);
    void advance(double to);
    void referenceEdge();
    void checkPeriod(double period) const;
    void launch(EdgeRecord record);
    void launchPending(long index);
    void feedbackEdge(long index);
    void pfdReset(std::uint64_t generation);
    void clearPfd();
    void applyOutputs();
    void sampleMonitors();

    Params params_;
    Line line_;
    std::unique_ptr<Logic> logic_;
    LogicOutputs outputs_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::uint64_t order_ = 0;

    // Reference
    double period_;
    double nextEdge_;
    long nextIndex_ = 0;
    long lastClockEdge_ = -1;
    bool present_ = false;

    // Analog state
    double time_ = 0;
    double vc_ = 0;
    double vcLine_ = 0;  // vc as the line's bias sees it
    int band_ = 0;
    bool preset_ = false;
    bool biasOn_ = false;
    bool biasReady_ = false;
    std::uint64_t biasGeneration_ = 0;

    // PFD
    bool enableRequest_ = false;
    bool enableActive_ = false;
    bool up_ = false, dn_ = false;
    bool resetPending_ = false;
    std::uint64_t pfdGeneration_ = 0;
    long upIndex_ = 0, dnIndex_ = 0;
    bool slipped_ = false;
    long openEnableEdge_ = -1;

    // LOCKWIN memory of the previous edges
    bool havePrevious_ = false;
    double previousSample_ = 0;
    double previousDelay_ = 0;
    bool nearestWindow_ = true;
    std::vector<double> recentSamples_;

    std::vector<EdgeRecord> edges_;
    std::deque<EdgeRecord> pendingLaunches_;  // edges waiting for the line's sense time
    std::vector<Transition> lockTransitions_, calFailTransitions_;
    std::vector<BandChange> bandChanges_;
    std::vector<Transition> presetTransitions_;
    std::vector<std::string> violations_;

    // Logic bench overrides
    bool forcedEarly_ = false, forcedLate_ = false, forcedHarm_ = false;
    double edgeOffset_ = 0;

    // Supply
    double supplySensitivity_ = 0;
    std::vector<SupplyStep> supplySteps_;
};

}  // namespace dllmodel
