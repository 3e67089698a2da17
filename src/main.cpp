#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <iostream>
#include <string>
#include <unistd.h>

#include "bench.hpp"
#include "corner.hpp"
#include "loop.hpp"
#include "spice.hpp"

namespace {

constexpr double loopPeriod = 5e-9;
constexpr double startFraction = 0.9;  // fb a tenth of a period early
constexpr int loopCycles = 160;

// signoff reads bare names and files them under the bench, so loop.spe_ps is printed as spe_ps
void figure(const std::string& name, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.substr(name.find('.') + 1).c_str(), value);
}

void note(const std::string& text) { std::cerr << "dllbench: " << text << "\n"; }

std::string currentFolder() {
    char buffer[4096];
    if (!getcwd(buffer, sizeof buffer))
        throw std::runtime_error("cannot read the current folder");
    return buffer;
}

int usage() {
    std::cerr << "usage: dllbench line|loop (run by signoff from the project root)\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2)
        return usage();
    std::string mode = argv[1];
    if (mode != "line" && mode != "loop")
        return usage();

    try {
        using namespace dll;

        // CORNER AND NETLIST CHECKS
        Corner corner = readCorner(currentFolder());
        checkHeader(corner);
        Workspace workspace(corner);
        checkNetlist(corner, workspace.corePath());

        // SHARED LEVELS AND LINE TABLE
        Shared shared = measureShared(workspace);
        note("switch turn-off level " + number(shared.switchLevel) + " V, vc window " + number(shared.floor) +
             " to " + number(shared.top) + " V");
        figure(mode + ".switch_vth_v", shared.switchVth);
        figure(mode + ".toff_v", shared.switchLevel);
        figure(mode + ".toff_margin_v", corner.vdd - shared.switchLevel);

        if (mode == "line") {
            LineTable table = measureLine(workspace, denseControls(shared, 9), shared.switchLevel, "line");
            LineFigures line = lineFigures(table);
            writeLineTable(table, workspace.path("line_table.csv"));
            BandStep step = measureBandStep(workspace, shared, 1);
            figure("line.vc_floor_v", shared.floor);
            figure("line.vc_top_v", shared.top);
            figure("line.shortest_ns", line.shortest * 1e9);
            figure("line.longest_ns", line.longest * 1e9);
            figure("line.overlap_pct", line.overlap);
            for (const BandSpan& span : line.spans) {
                std::string band = "line.b" + std::to_string(span.band);
                figure(band + "_top_ns", span.topDelay * 1e9);
                figure(band + "_floor_ns", span.floorDelay * 1e9);
            }
            figure("line.step_low_ns", step.lowSettled * 1e9);
            figure("line.step_high_ns", step.highSettled * 1e9);
            figure("line.step_up_first_ns", step.upFirst * 1e9);
            figure("line.step_down_first_ns", step.downFirst * 1e9);
            figure("line.step_up_edges", step.upEdges);
            figure("line.step_down_edges", step.downEdges);
            return 0;
        }

        LineTable table = measureLine(workspace, denseControls(shared, 9), shared.switchLevel, "line");
        std::string tablePath = workspace.path("line_table.csv");
        writeLineTable(table, tablePath);

        // LOOP RUN
        LoopStart start = chooseStart(table, loopPeriod, startFraction);
        start.cycles = loopCycles;
        start.supply = corner.vdd;
        start.switchLevel = shared.switchLevel;
        if (start.vcStart >= corner.vdd)
            throw std::runtime_error("start vc " + number(start.vcStart) + " V is beyond the supply");
        note("band " + std::to_string(start.band) + ", vc " + number(start.vcLock) + " V at one period, start at " +
             number(start.vcStart) + " V");

        SpiceLoop transistors(workspace);
        Trajectory trajectory = transistors.run(start);
        LoopFigures loop = loopFigures(trajectory.errors, loopPeriod);

        std::string errorPath = workspace.path("loop_error.csv");
        std::string vcPath = workspace.path("loop_vc.csv");
        writeTrajectory(trajectory, loopPeriod, errorPath, vcPath);

        // Copies for the plots
        namespace fs = std::filesystem;
        fs::path runs = fs::path(corner.root) / "build" / "runs" / corner.name;
        fs::create_directories(runs);
        for (const std::string& file : {tablePath, errorPath, vcPath})
            fs::copy_file(file, runs / fs::path(file).filename(), fs::copy_options::overwrite_existing);

        figure("loop.spe_ps", loop.spe * 1e12);
        figure("loop.dj_pp_ps", loop.peakToPeak * 1e12);
        figure("loop.settle_pp_ps", loop.peakToPeak * 1e12);
        figure("loop.locked", loop.locked ? 1 : 0);
        figure("loop.power_mw", trajectory.power.value() * 1e3);
        figure("loop.vc_start_v", trajectory.vc.value.front());
        figure("loop.vc_end_v", trajectory.vc.value.back());
        figure("loop.band", start.band);
        figure("loop.cycles", static_cast<double>(trajectory.references.size() - 1));
        return 0;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::cerr << "dllbench " << mode << ": error: " << error.what() << "\n";
        return 1;
    }
}
