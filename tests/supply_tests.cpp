#include <cmath>
#include <vector>
#include <string>

#include "bench.hpp"
#include "loop.hpp"
#include "checks.hpp"

using namespace dll;
using namespace checks;

namespace {

// Uneven steps, as the simulator leaves them
Waveform sampled(double from, double to, double (*signal)(double)) {
    Waveform wave;
    double step = 7e-12;
    for (double t = from; t <= to; t += step) {
        wave.time.push_back(t);
        wave.value.push_back(signal(t));
        step = step == 7e-12 ? 13e-12 : 7e-12;
    }
    return wave;
}

constexpr double logicFrequency = 50e6;

double quarterTone(double t) {
    return 1.8 + 3e-3 * std::sin(2 * M_PI * logicFrequency * t + 0.4) +
           5e-3 * std::sin(2 * M_PI * 4 * logicFrequency * t);
}

double halfTone(double t) { return 1.8 + 4e-3 * std::cos(2 * M_PI * 2 * logicFrequency * t); }

}  // namespace

void supplyTests() {
    // TONE AT THE LOGIC CLOCK
    Waveform tone = sampled(0, 130e-9, quarterTone);
    near("f/4 amplitude beside a larger tone at f", toneAmplitude(tone, logicFrequency, 20e-9, 120e-9), 3e-3, 2e-6);
    near("the tone at f itself", toneAmplitude(tone, 4 * logicFrequency, 20e-9, 120e-9), 5e-3, 2e-6);
    near("nothing at f/4 from a tone at f/2",
         toneAmplitude(sampled(0, 130e-9, halfTone), logicFrequency, 20e-9, 120e-9), 0, 2e-6);
    near("window a thousandth of a cycle long", toneAmplitude(tone, logicFrequency, 20e-9, 120.02e-9), 3e-3, 2e-6);
    throws("window of four and a half cycles", [&] { toneAmplitude(tone, logicFrequency, 20e-9, 110e-9); });
    throws("window beyond the run", [&] { toneAmplitude(tone, logicFrequency, 40e-9, 140e-9); });
    throws("no frequency", [&] { toneAmplitude(tone, 0, 20e-9, 120e-9); });
    Waveform broken = tone;
    broken.value[broken.value.size() / 2] = NAN;
    throws("tone through a NaN", [&] { toneAmplitude(broken, logicFrequency, 20e-9, 120e-9); });

    // PEAK-TO-PEAK IN A WINDOW
    Waveform ripple{{0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9}, {1.80, 1.79, 1.81, 1.83, 1.76, 1.80}};
    near("low end interpolated on the fall", rangeOver(ripple, 1.5e-9, 3.5e-9), 1.83 - 1.795, 1e-12);
    near("window ends interpolated", rangeOver(ripple, 1.5e-9, 2.5e-9), 1.82 - 1.80, 1e-12);
    near("the spike after the window is left out", rangeOver(ripple, 0, 3e-9), 1.83 - 1.79, 1e-12);
    throws("empty ripple window", [&] { rangeOver(ripple, 3e-9, 1e-9); });
    throws("ripple window beyond the run", [&] { rangeOver(ripple, 1e-9, 6e-9); });
    Waveform gap = ripple;
    gap.value[2] = NAN;
    throws("ripple through a NaN", [&] { rangeOver(gap, 0, 4e-9); });

    // DECK PIECES
    std::string core = coreInstance();
    auto holds = [](const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; };
    check("core behind the supply network", holds(core, "xsupply vdd 0 core_vdd core_vss supply_network") &&
                                                holds(core, "present core_vdd core_vss core_vddo core_vsso core_vddl core_vssl dll_core"));
    check("drivers behind a pad pair of their own on the same board supply",
          holds(core, "xsupply_o vdd 0 core_vddo core_vsso supply_network"));
    check("logic behind a pad pair of its own on the same board supply",
          holds(core, "xsupply_l vdd 0 core_vddl core_vssl supply_network"));
    check("logic load on the logic's rails", holds(core, "xlogic clk_logic core_vddl core_vssl logic_load") &&
                                                 !holds(core, "xlogic clk_logic core_vdd core_vss"));
    check("switch loads on the board", holds(core, "xload_data ck_data vcm_data 0 swload"));
    check("loop logic buffers on the logic's rails",
          holds(logicSources(1.8, 0), "xenable enable_in core_vssl core_vssl core_vddl core_vddl pfd_en"));
    check("line decks keep the bench rails", holds(bandSources(1.8, 0), "xband0 band0_in 0 0 vbench vbench band0"));
}
