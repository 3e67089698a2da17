#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>

#include "corner.hpp"
#include "table.hpp"

namespace dll {

namespace {

constexpr int pumpPoints = 9;
constexpr double pfdPeriod = 5e-9;
// Steps of the CK_FB pin against CKIN. The skew at the detector inputs is each step plus the
// receiver side's own skew (-25 to -41 ps over tt, ss and ff, lockwin bench, schematic), and the four steps
// bracket the zero at every VCMON level.
constexpr double pfdSteps[] = {-30e-12, 0, 30e-12, 60e-12};
constexpr int pfdSettleCycles = 1;
constexpr double pfdEdge = 100e-12;
// The pfd bench's settings. The default chgtol of 10 fC lies above every node charge of the
// detector, so at the default tolerances only the maximum step held its edges, and a 20 ps step
// read the charge at zero phase as 0.499 fC against 0.135 fC with a 2 ps step at ff, -20 C with
// vc at VCMON's inner top, so the zero of the net charge read -17.9 ps against -6.0 ps. With
// chgtol at 0.01 fC and trtol 2 every charge lies within 0.008 fC of the 2 ps step (the detector
// deck at ff and at tt, both at -20 C, run by hand).
const std::string detectorTolerance = "chgtol=1e-17 trtol=2";
constexpr int refmonEdges = 10;
constexpr double refmonPeriod = 5e-9;

// LOCKWIN's window. Each edge is searched over 200 ps of fb-to-ref skew at LOCKWIN's inputs in seven
// halvings (1.6 ps), a little past zero, so that a window that misses zero is still read. The searches
// run at a 2.5 ns period in two thirds of the time, and read the edges within 4 ps of the lockwin
// bench's 5 ns at tt, ss and ff (clean-clone CI run at fef810f, schematic).
constexpr double windowPeriod = 2.5e-9;
constexpr double windowEarlyFrom = -180e-12, windowLateFrom = -20e-12, windowSpan = 200e-12;
constexpr int windowSteps = 7;

std::string pumpInstance(const std::string& name, const std::string& pins) {
    return "x" + name + " " + pins + " vpre ib" + name + " vdd 0 cp\n" + "xb" + name + " vdd ib" + name +
           " vdd 0 bias\n";
}

std::string echo(const std::string& name, const std::string& expression) {
    return "let " + name + " = " + expression + "\necho \"" + name + " = $&" + name + "\"\n";
}

}  // namespace

std::vector<double> pumpControls(const Shared& shared) {
    std::vector<double> controls;
    double from = shared.floor - 0.05, to = std::max(shared.top, shared.presetLevel) + 0.03;
    for (int i = 0; i < pumpPoints; ++i)
        controls.push_back(from + (to - from) * i / (pumpPoints - 1));
    return controls;
}

double zeroChargeOffset(const std::vector<double>& offsets, const std::vector<double>& charges) {
    if (offsets.size() != charges.size() || offsets.size() < 3)
        throw std::runtime_error("the detector offset needs three or more matching points");
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        if (!std::isfinite(offsets[i]) || !std::isfinite(charges[i]))
            throw std::runtime_error("the detector charge is not a number");
        if (i > 0 && !(offsets[i] > offsets[i - 1]))
            throw std::runtime_error("detector phase errors are not ascending");
        if (i > 0 && !(charges[i] > charges[i - 1]))
            throw std::runtime_error("the net pump charge does not rise with the phase error");
    }
    for (std::size_t i = 0; i + 1 < offsets.size(); ++i)
        if (charges[i] <= 0 && charges[i + 1] >= 0)
            return offsets[i] - charges[i] * (offsets[i + 1] - offsets[i]) / (charges[i + 1] - charges[i]);
    throw std::runtime_error("the net pump charge does not pass through zero between the phase errors tried");
}

// LOCKWIN WINDOW
// ref and fb come from the CKIN and CK_FB pins through the core's own receiver side. A first run
// reads fb less ref at LOCKWIN's inputs with both pins falling together, and every later run places
// the CK_FB edge by it. The flag is read after the second ref edge, and early and late keep separate
// runs, as in the lockwin bench.
std::string windowBody(const Corner& corner) {
    std::ostringstream body;
    body << ".include " << corner.root << "/benches/lib/detector_inputs.spice\n"
         << "vvdd vdd 0 {vdd}\n"
         << "vck sck 0 pulse({vdd} 0 0.95n 100p 100p " << number(windowPeriod / 2 - 100e-12) << " "
         << number(windowPeriod) << ")\nrck sck ckin 50\n"
         << "vfb sfb 0 pwl(0 {vdd} 1 {vdd})\nrfb sfb ck_fb 50\n"
         << "xin ckin ck_fb ref fb vdd 0 detector_inputs\n"
         << "xpfd ref fb vdd up upb dn dnb vdd 0 pfd\n"
         << "xwin ref fb 0 early late harm vdd 0 lockwin\n";
    return body.str();
}

std::string windowControl(double supply) {
    const double fall = 0.95e-9, ramp = 100e-12, low = windowPeriod / 2 - ramp;
    // CK_FB falls with the CKIN edge k moved by the vector shift, as PWL points named in the control section
    auto fbEdges = [&](int edges) {
        std::ostringstream lines, points;
        points << "alter @vfb[pwl] = [ 0 " << number(supply);
        for (int k = 0; k < edges; ++k) {
            const std::string name = "wfall" + std::to_string(k);
            lines << "let " << name << "a = " << number(fall + k * windowPeriod) << " + shift\n"
                  << "let " << name << "b = " << name << "a + " << number(ramp) << "\n"
                  << "let " << name << "c = " << name << "b + " << number(low) << "\n"
                  << "let " << name << "d = " << name << "c + " << number(ramp) << "\n";
            points << " $&" << name << "a " << number(supply) << " $&" << name << "b 0 $&" << name << "c 0 $&"
                   << name << "d " << number(supply);
        }
        return lines.str() + points.str() + " ]\n";
    };
    const double half = supply / 2;
    const double readAt = fall + windowPeriod + 1.3e-9;
    std::ostringstream control;
    control << "option klu\nsave ref fb\n"
            << "let shift = 0\n" << fbEdges(3)
            << "tran 10p " << number(fall + 2 * windowPeriod + 2e-9) << " 0 20p\n"
            << "meas tran wtref when v(ref)=" << number(half) << " rise=3\n"
            << "meas tran wtfb when v(fb)=" << number(half) << " rise=3\n"
            << "let waligned = wtfb - wtref\n"
            << "echo \"window.aligned = $&waligned\"\n"
            << "set aligned = \"$&waligned\"\n"
            << "destroy all\nsave early late\noption trtol=7\n";
    const std::pair<const char*, double> sides[] = {{"early", windowEarlyFrom}, {"late", windowLateFrom}};
    for (const auto& [flag, from] : sides) {
        const bool early = std::string(flag) == "early";
        control << "set wlo = " << number(from) << "\nset whi = " << number(from + windowSpan) << "\n"
                << "repeat " << windowSteps << "\n"
                << "let wmid = ($wlo + $whi)/2\nlet shift = wmid - ($aligned)\n"
                << fbEdges(2)
                << "tran 20p " << number(readAt + 0.1e-9) << " 0 20p\n"
                << "meas tran wflag find v(" << flag << ") at=" << number(readAt) << "\n"
                // inside the window the flag is clear: the early edge lies below mid, the late edge above
                << "let wset = wflag gt " << number(half) << "\n"
                << "if " << (early ? "wset" : "wset eq 0") << "\nset wlo = \"$&wmid\"\nelse\nset whi = \"$&wmid\"\nend\n"
                << "destroy all\nend\n"
                << "let wedge = ($wlo + $whi)/2\necho \"window." << flag << " = $&wedge\"\n";
    }
    return control.str();
}

LockWindow readWindow(const DeckResult& result) {
    LockWindow window;
    window.aligned = requireValue(result.values, "window.aligned", result.log);
    window.early = requireValue(result.values, "window.early", result.log);
    window.late = requireValue(result.values, "window.late", result.log);
    const double step = windowSpan / (1 << windowSteps);
    const std::pair<double, double> searches[] = {{window.early, windowEarlyFrom}, {window.late, windowLateFrom}};
    for (const auto& [edge, from] : searches)
        if (!(edge > from + step && edge < from + windowSpan - step))
            throw std::runtime_error(result.log + ": a LOCKWIN edge reads " + number(edge * 1e12) +
                                     " ps, at an end of its search from " + number(from * 1e12) + " to " +
                                     number((from + windowSpan) * 1e12) + " ps");
    if (!(window.late > window.early))
        throw std::runtime_error(result.log + ": LOCKWIN's late edge does not lie after its early edge");
    return window;
}

LoopParameters measureLoopParameters(const Workspace& workspace, const Shared& shared, const LineTable& line) {
    const Corner& corner = workspace.corner();
    const double supply = corner.vdd;
    const double middle = (shared.floor + shared.top) / 2;
    const double presetTap = shared.presetLevel;
    std::vector<double> controls = pumpControls(shared);

    // PUMP CURRENTS
    // One operating point a level: up alone, then down alone, into a held vc. i() of each
    // holding source is the current that the pump drives into it.
    std::ostringstream pump;
    pump << "vvdd vdd 0 {vdd}\n"
         << "vpre vpre 0 " << number(presetTap) << "\n"
         << "rhi hi vdd 1k\nrlo lo 0 1k\n"
         << pumpInstance("up", "hi lo lo hi vcu lo") << "vvcu vcu 0 " << number(middle) << "\n"
         << pumpInstance("dn", "lo hi hi lo vcd lo") << "vvcd vcd 0 " << number(middle) << "\n";
    std::ostringstream pumpControl;
    for (std::size_t i = 0; i < controls.size(); ++i) {
        pumpControl << "alter vvcu dc = " << number(controls[i]) << "\nalter vvcd dc = " << number(controls[i])
                    << "\nop\n"
                    << echo("pump.up" + std::to_string(i), "i(vvcu)")
                    << echo("pump.dn" + std::to_string(i), "-i(vvcd)");
    }

    // PRESET
    std::ostringstream preset;
    preset << "vvdd vdd 0 {vdd}\n"
           << "vpre vpre 0 " << number(presetTap) << "\n"
           << "rhi hi vdd 1k\nrlo lo 0 1k\n"
           << "vbench vbench 0 {vdd}\n"
           << "vpreset preset_in 0 pwl(0 0 5n 0 5.1n " << number(supply) << ")\n"
           << "xpreset preset_in 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2\n"
           << pumpInstance("pr", "lo hi lo hi vc preset") << "xlf vc 0 lf\n"
           << ".ic v(vc)=" << number(shared.floor) << "\n";
    // The buffer settles a little under its tap, so the time is taken to 10 mV of its own final level
    std::string presetControl = "tran 100p 205n 0 100p\n" + echo("preset.level", "v(vc)[length(time)-1]") +
                                "let presettarget = preset.level - 0.01\n"
                                "meas tran presetreach when v(vc)=$&presettarget rise=1\n"
                                "echo \"preset.reach_at = $&presetreach\"\n";

    // LOOP CAPACITOR
    std::string capacitor = "vtest vc 0 dc " + number(middle) + " ac 1\nxlf vc 0 lf\n";
    std::string capacitorControl = "ac lin 1 1meg 1meg\n" + echo("lf.c", "abs(imag(i(vtest)))/(2*pi*1e6)");

    // DETECTOR AND PUMP NEAR ZERO
    // ref and fb come from the CKIN and CK_FB pins through the core's receiver side, with LOCKWIN on
    // them as in the core, so the zero is the skew at which the loop holds ref and fb. fb starts one
    // period after ref and the request rises before the first ref edge, so ref edge k + 1 pairs
    // with fb edge k for either sign of the phase error. One run at each VCMON level holds one
    // settling pair and then one pair for each step. vfbshift adds a pulse of +-VDD with the ramps
    // of vfbs, which moves the falling edge of the CK_FB drive by the step, and each pair's skew at
    // the detector inputs is read from the run.
    const std::vector<double> pfdLevels = {shared.floor, shared.innerFloor, shared.innerTop, shared.top};
    auto pairTime = [](std::size_t cycle) { return 7e-9 + cycle * pfdPeriod; };
    std::ostringstream shift;
    shift << "pwl(0 0";
    for (std::size_t i = 0; i < std::size(pfdSteps); ++i) {
        double step = pfdSteps[i];
        if (step == 0)
            continue;
        double magnitude = std::fabs(step);
        double start = pairTime(pfdSettleCycles + i) - (step < 0 ? magnitude : 0);
        double low = std::min(magnitude, pfdEdge), high = std::max(magnitude, pfdEdge);
        double height = (step < 0 ? -1 : 1) * supply * low / pfdEdge;
        shift << " " << number(start) << " 0 " << number(start + low) << " " << number(height) << " "
              << number(start + high) << " " << number(height) << " " << number(start + magnitude + pfdEdge) << " 0";
    }
    shift << ")";
    std::ostringstream detector;
    detector << "vvdd vdd 0 {vdd}\n"
             << "vpre vpre 0 " << number(presetTap) << "\n"
             << "vrefs refd 0 pulse(" << number(supply) << " 0 2n 100p 100p " << number(pfdPeriod / 2 - 100e-12)
             << " " << number(pfdPeriod) << ")\nrrefs refd refs 50\n"
             << "vfbs fbd fbshift pulse(" << number(supply) << " 0 7n 100p 100p " << number(pfdPeriod / 2 - 100e-12)
             << " " << number(pfdPeriod) << ")\nvfbshift fbshift 0 " << shift.str() << "\nrfbs fbd fbs 50\n"
             << ".include " << corner.root << "/benches/lib/detector_inputs.spice\n"
             << "xin refs fbs ref fb vdd 0 detector_inputs\n"
             << "xwin ref fb 0 early late harm vdd 0 lockwin\n"
             << "ven enreq 0 pwl(0 0 1n 0 1.1n " << number(supply) << ")\nren enreq en 1k\n"
             << "xpfd ref fb en up upb dn dnb vdd 0 pfd\n"
             << pumpInstance("cp", "up upb dn dnb vc 0") << "vvc vc 0 " << number(middle) << "\n";
    std::ostringstream detectorControl;
    for (std::size_t level = 0; level < pfdLevels.size(); ++level) {
        detectorControl << "alter vvc dc = " << number(pfdLevels[level]) << "\n"
                        << "tran 5p " << number(pairTime(pfdSettleCycles + std::size(pfdSteps)) - pfdPeriod / 2)
                        << " 0 100p\n";
        for (std::size_t i = 0; i < std::size(pfdSteps); ++i) {
            std::string name = "pfdq" + std::to_string(level) + "_" + std::to_string(i);
            double from = pairTime(pfdSettleCycles + i) - pfdPeriod / 2;
            const std::size_t cycle = pfdSettleCycles + i;
            detectorControl << "meas tran " << name << " integ i(vvc) from=" << number(from)
                            << " to=" << number(from + pfdPeriod) << "\necho \"pfd.q" << level << "_" << i
                            << " = $&" << name << "\"\n"
                            << "meas tran pfdtr when v(ref)=" << number(supply / 2) << " rise=" << cycle + 2
                            << "\nmeas tran pfdtf when v(fb)=" << number(supply / 2) << " rise=" << cycle + 1
                            << "\nlet pfdskew = pfdtf - pfdtr\necho \"pfd.skew" << level << "_" << i
                            << " = $&pfdskew\"\n";
            // the reset pulse is read at the floor, where up and dn switch the least current
            if (pfdSteps[i] == 0 && level == 0) {
                int pulse = static_cast<int>(pfdSettleCycles + i + 1);
                detectorControl << "meas tran pfdupon when v(up)=" << number(supply / 2) << " rise=" << pulse
                                << "\nmeas tran pfdupoff when v(up)=" << number(supply / 2) << " fall=" << pulse
                                << "\necho \"pfd.upon = $&pfdupon\"\necho \"pfd.upoff = $&pfdupoff\"\n";
            }
        }
        detectorControl << "destroy all\n";
    }

    // BIAS START
    std::ostringstream bias;
    bias << "vvdd vdd 0 {vdd}\n"
         << "vbench vbench 0 {vdd}\n"
         << "ven en_in 0 pwl(0 0 10n 0 10.1n " << number(supply) << ")\n"
         << "xen en_in 0 0 vbench vbench en sky130_fd_sc_hd__buf_2\n"
         << "xbias en ibias vdd 0 bias\nvsense ibias ibias_load 0\n"
         << "xload ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n";
    std::string biasControl = "tran 1n 3u 0 1n\n" + echo("bias.final", "i(vsense)[length(time)-1]") +
                              "let bias.level = 0.9*bias.final\n"
                              "meas tran biasreach when i(vsense)=$&bias.level rise=1\n"
                              "echo \"bias.reach = $&biasreach\"\n";

    // REFERENCE MONITOR
    std::ostringstream monitor;
    monitor << "vvdd vdd 0 {vdd}\n"
            << "vbench vbench 0 {vdd}\n"
            << "vref ref_in 0 pwl(0 0";
    for (int edge = 0; edge < refmonEdges; ++edge) {
        double rise = 5e-9 + edge * refmonPeriod;
        monitor << " " << number(rise) << " 0 " << number(rise + 100e-12) << " " << number(supply) << " "
                << number(rise + refmonPeriod / 2) << " " << number(supply) << " "
                << number(rise + refmonPeriod / 2 + 100e-12) << " 0";
    }
    monitor << ")\n"
            << "xbuf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2\n"
            << "xmon ref present vdd 0 refmon\n";
    std::string monitorControl = "tran 100p 400n 0 100p\n"
                                 "meas tran refmonlast when v(ref)=" + number(supply / 2) + " rise=" +
                                 std::to_string(refmonEdges) + "\n"
                                 "meas tran refmondrop when v(present)=" + number(supply / 2) + " fall=1\n"
                                 "echo \"refmon.last = $&refmonlast\"\necho \"refmon.drop = $&refmondrop\"\n";

    std::vector<DeckResult> results = workspace.run(
        {{"model_pump", pump.str(), pumpControl.str()},
         {"model_preset", preset.str(), presetControl},
         {"model_capacitor", capacitor, capacitorControl},
         {"model_detector", detector.str(), detectorControl.str(), detectorTolerance},
         {"model_bias", bias.str(), biasControl},
         {"model_refmon", monitor.str(), monitorControl},
         {"model_lockwin", windowBody(corner), windowControl(supply)}},
        false);

    LoopParameters parameters;
    parameters.vdd = supply;
    parameters.temp = corner.temp;
    parameters.levels = shared;
    parameters.line = line;

    const DeckResult& pumpResult = results[0];
    for (std::size_t i = 0; i < controls.size(); ++i) {
        double up = requireValue(pumpResult.values, "pump.up" + std::to_string(i), pumpResult.log);
        double down = requireValue(pumpResult.values, "pump.dn" + std::to_string(i), pumpResult.log);
        if (!(up > 0 && down > 0))
            throw std::runtime_error(pumpResult.log + ": pump current at vc = " + number(controls[i]) +
                                     " V is not positive in both directions");
        parameters.pumpControl.push_back(controls[i]);
        parameters.pumpUp.push_back(up);
        parameters.pumpDown.push_back(down);
    }

    const DeckResult& presetResult = results[1];
    parameters.presetLevel = requireValue(presetResult.values, "preset.level", presetResult.log);
    parameters.presetTime = requireValue(presetResult.values, "preset.reach_at", presetResult.log) - 5e-9;
    if (!(parameters.presetTime > 0 && parameters.presetTime < 200e-9))
        throw std::runtime_error(presetResult.log + ": the preset does not reach its level within 200 ns");

    parameters.loopCapacitance = requireValue(results[2].values, "lf.c", results[2].log);
    if (!(parameters.loopCapacitance > 0.5e-12 && parameters.loopCapacitance < 100e-12))
        throw std::runtime_error(results[2].log + ": loop capacitance " + number(parameters.loopCapacitance) +
                                 " F is not plausible");

    const DeckResult& detectorResult = results[3];
    for (std::size_t level = 0; level < pfdLevels.size(); ++level) {
        std::vector<double> offsets, charges;
        for (std::size_t i = 0; i < std::size(pfdSteps); ++i) {
            const double skew = requireValue(detectorResult.values,
                                             "pfd.skew" + std::to_string(level) + "_" + std::to_string(i),
                                             detectorResult.log);
            if (std::fabs(skew - pfdSteps[i]) > 100e-12)
                throw std::runtime_error(detectorResult.log + ": the detector's pair " + std::to_string(i) +
                                         " reads a skew of " + number(skew * 1e12) + " ps for a step of " +
                                         number(pfdSteps[i] * 1e12) + " ps");
            offsets.push_back(skew);
            // i(vvc) is the current that the pump drives into the held node
            charges.push_back(requireValue(detectorResult.values,
                                           "pfd.q" + std::to_string(level) + "_" + std::to_string(i),
                                           detectorResult.log));
        }
        // fb late (positive phase error) must give up pulses and a positive net charge
        parameters.pfdOffsetVc.push_back(pfdLevels[level]);
        parameters.pfdOffset.push_back(-zeroChargeOffset(offsets, charges));
    }
    parameters.pfdReset = requireValue(detectorResult.values, "pfd.upoff", detectorResult.log) -
                          requireValue(detectorResult.values, "pfd.upon", detectorResult.log);
    if (!(parameters.pfdReset > 20e-12 && parameters.pfdReset < 1e-9))
        throw std::runtime_error(detectorResult.log + ": reset pulse " + number(parameters.pfdReset) +
                                 " s is not plausible");

    parameters.biasStart = requireValue(results[4].values, "bias.reach", results[4].log) - 10e-9;
    if (!(parameters.biasStart > 0))
        throw std::runtime_error(results[4].log + ": the bias current never reaches 90% of its final value");

    parameters.refmonTimeout = requireValue(results[5].values, "refmon.drop", results[5].log) -
                               requireValue(results[5].values, "refmon.last", results[5].log);
    if (!(parameters.refmonTimeout > 0))
        throw std::runtime_error(results[5].log + ": present does not fall after the reference stops");

    parameters.window = readWindow(results[6]);
    return parameters;
}

void writeLoopParameters(const LoopParameters& parameters, const std::string& path, const std::string& origin) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    out.precision(8);
    auto list = [&](const std::string& key, const std::vector<double>& values) {
        out << key;
        for (double value : values)
            out << " " << value;
        out << "\n";
    };
    const Shared& levels = parameters.levels;
    out << "# " << origin << "\n";
    out << "vdd " << parameters.vdd << "\ntemp " << parameters.temp << "\n";
    out << "c_loop " << parameters.loopCapacitance << "\n";
    list("pump_vc", parameters.pumpControl);
    list("pump_up", parameters.pumpUp);
    list("pump_dn", parameters.pumpDown);
    out << "preset_v " << parameters.presetLevel << "\npreset_time " << parameters.presetTime << "\n";
    out << "pfd_reset " << parameters.pfdReset << "\n";
    list("pfd_offset_vc", parameters.pfdOffsetVc);
    list("pfd_offset", parameters.pfdOffset);
    out << "vc_floor " << levels.floor << "\n";
    if (!(levels.innerFloor > levels.floor && levels.innerTop < levels.top))
        throw std::runtime_error("VCMON gives no inner levels, which the search needs");
    out << "vc_inner_floor " << levels.innerFloor << "\n";
    out << "vc_inner_top " << levels.innerTop << "\n";
    out << "vc_top " << levels.top << "\n";
    // The model compares the sampling-edge error with the window as if it were the skew at LOCKWIN's inputs
    out << "lockwin_early " << -parameters.window.early << "\nlockwin_late " << parameters.window.late << "\n";
    out << "bias_start " << parameters.biasStart << "\nrefmon_timeout " << parameters.refmonTimeout << "\n";
    if (parameters.lineLag > 0)
        out << "line_lag " << parameters.lineLag << "\nline_sense " << parameters.lineSense << "\npfd_gain "
            << parameters.pfdGain << "\n";
    std::vector<int> bands = parameters.line.bands();
    if (bands.empty())
        throw std::runtime_error("the line table holds no band, so " + path + " would have no delays");
    out << "bands";
    for (int band : bands)
        out << " " << band;
    out << "\n";
    for (int band : bands) {
        list("band" + std::to_string(band) + "_vc", parameters.line.controls(band));
        list("band" + std::to_string(band) + "_delay", parameters.line.delays(band));
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace dll
