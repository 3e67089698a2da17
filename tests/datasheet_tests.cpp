#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "area.hpp"
#include "datasheet.hpp"
#include "checks.hpp"

using namespace datasheet;

using namespace checks;

namespace {

const FigureLine* find(const std::vector<FigureLine>& lines, const std::string& row) {
    for (const FigureLine& line : lines)
        if (line.row == row)
            return &line;
    return nullptr;
}

// CONFIGURATION AND TABLE
void testFigureTable() {
    Configuration configuration = readConfiguration("cases/datasheet_config.toml", ".");
    same("configuration name from the file", configuration.name, "datasheet_config");
    same("kind from the included limits", configuration.kind, "models");
    check("rows of both files", configuration.rows.size() == 5, std::to_string(configuration.rows.size()));
    check("stretch flag read", configuration.rows[2].stretch && !configuration.rows[0].stretch);
    same("string with a trailing comment", configuration.rows[4].about, "largest up/down current mismatch");

    std::map<std::string, std::string> pending = readPending("cases/datasheet_pending.txt");
    std::vector<FigureLine> lines = figureLines(configuration, readSpecTable("cases/datasheet_table_good.md"),
                                                pending, LineNetlist::extracted);
    check("every row printed once", lines.size() == 5, std::to_string(lines.size()));

    const FigureLine* range = find(lines, "range_short");
    check("range_short printed", range != nullptr);
    if (range) {
        same("worst with its unit", range->worst, "4.177 ns");
        same("limit with its unit", range->limit, "at most 5 ns");
        same("slow corner at its supply, hot", range->corner, "ss 1.71 V, 85 C");
        same("line bench source", range->source, "line bench, transistors: extracted line, schematic blocks");
        same("met row as signoff prints it", range->status, "met on the schematic");
    }

    const FigureLine* jitter = find(lines, "random_jitter");
    check("a row the run has no figure for is kept", jitter != nullptr);
    if (jitter) {
        same("unprinted figure", jitter->worst, "not measured");
        same("unprinted figure has no corner", jitter->corner, "");
        same("pending reason beside the status", jitter->status,
             "not measured, pending: the rj bench is not built yet");
        check("rj source is an estimate", jitter->source.find("estimate") != std::string::npos, jitter->source);
    }

    const FigureLine* stretch = find(lines, "phase_error_slow");
    if (stretch) {
        same("missed stretch row printed as it stands", stretch->status, "missed (stretch)");
        same("negative figure keeps its sign", stretch->worst, "-61.5 ps");
        same("corner with no temperature field", stretch->corner, "ss 1.71 V, 85 C");
    } else {
        check("stretch row printed", false);
    }

    const FigureLine* logic = find(lines, "logic_bench");
    if (logic) {
        same("command bench with no corners", logic->corner, "no corner");
        same("unitless limit", logic->limit, "at most 0");
    } else {
        check("logic row printed", false);
    }

    const FigureLine* pump = find(lines, "pump_match");
    if (pump) {
        same("fast corner at its supply, with the temperature of the run", pump->corner, "ff 1.89 V, 85 C");
        same("unmet row keeps signoff's word and a pending pattern", pump->status,
             "missed, pending: the pump is being resized");
        same("block bench is schematic", pump->source, "cp bench, schematic");
    } else {
        check("pump row printed", false);
    }

    std::vector<FigureLine> schematic = figureLines(configuration, readSpecTable("cases/datasheet_table_good.md"),
                                                    {}, LineNetlist::schematic);
    same("schematic line named as such", find(schematic, "range_short")->source,
         "line bench, transistors: schematic line, schematic blocks");
    same("no pending list leaves the status alone", find(schematic, "random_jitter")->status, "not measured");

    std::string table = renderFigures(lines);
    check("rendered table has a header and five rows",
          std::count(table.begin(), table.end(), '\n') == 7, table);
    std::string barred = renderFigures({{"row", "a | b", "at most 1", "0", "", "", "met"}});
    check("a bar inside a cell is escaped", barred.find("| a \\| b |") != std::string::npos, barred);

    throws("a row of the configuration missing from the table", [&] {
        figureLines(configuration, readSpecTable("cases/datasheet_table_missing_row.md"), pending,
                    LineNetlist::extracted);
    });
    throws("a table row that the configuration lacks", [&] {
        figureLines(configuration, readSpecTable("cases/datasheet_table_extra_row.md"), pending,
                    LineNetlist::extracted);
    });
    throws("a garbled table line", [] { readSpecTable("cases/datasheet_table_garbled.md"); });
    throws("a garbled worst figure", [] { readSpecTable("cases/datasheet_table_garbled_figure.md"); });
    throws("a missing table", [] { readSpecTable("cases/no_such_table.md"); });
    throws("a garbled configuration line", [] { readConfiguration("cases/datasheet_config_garbled.toml", "."); });
    throws("a pending row with no reason", [] { readPending("cases/datasheet_pending_garbled.txt"); });
    throws("a bench with no known source", [&] { sourceText(configuration, "noise", LineNetlist::extracted); });
    throws("a corner that the configuration lacks",
           [&] { cornerText(configuration, configuration.rows[0], "sf temp=85"); });
}

// RUN FOLDER
void testRunFolder() {
    Report report = readReport("cases/datasheet_run/report.json");
    same("verdict", report.verdict, "OPEN");
    near("drawn area from the figures", report.figures.at("vcdl.area_um2"), 3239.71, 1e-9);
    check("figures of the checks are not read as the run's", report.figures.size() == 2);

    std::optional<double> flow = flowArea("cases/datasheet_run", report);
    check("flow area from the bench's printed figure", flow && std::fabs(*flow - 4321.5) < 1e-9);
    same("extracted line found", lineNetlist("cases/datasheet_run") == LineNetlist::extracted ? "x" : "s", "x");

    Report noFlow = readReport("cases/datasheet_run_noflow/report.json");
    std::optional<double> fromReport = flowArea("cases/datasheet_run_noflow", noFlow);
    check("flow area from the report's figure", fromReport && std::fabs(*fromReport - 987.6) < 1e-9);
    check("no flow figure gives none", !flowArea("cases/datasheet_run_noflow", report));
    same("schematic line found", lineNetlist("cases/datasheet_run_noflow") == LineNetlist::schematic ? "s" : "x",
         "s");

    throws("a run with no verdict", [] { readReport("cases/datasheet_run_badflow/report.json"); });
    throws("a garbled report figure", [] { readReport("cases/datasheet_report_garbled.json"); });
    throws("a garbled flow area", [&] { flowArea("cases/datasheet_run_badflow", report); });
    throws("a run with no line netlist", [] { lineNetlist("cases/datasheet_run_badflow"); });
    throws("a missing report", [] { readReport("cases/no_such_run/report.json"); });
}

// AREA
Netlists testNetlists(const std::string& deck) {
    Netlists netlists;
    netlists.cellSizes = readLefSizes("cases/datasheet_cells.lef");
    addSubcircuits(netlists, deck);
    return netlists;
}

void testArea() {
    Netlists netlists = testNetlists("cases/datasheet_area.spice");
    near("LEF size", netlists.cellSizes.at("sky130_fd_sc_hd__inv_1"), 1.38 * 2.72, 1e-9);

    AreaSum inverter = subcircuitArea(netlists, "inv");
    near("MOSFET W*L with the allowance, m and mult counted once", inverter.mosfet,
         2 * 0.5 + 2 + 3 * (1 * 0.15 + 2), 1e-9);
    check("parallel devices counted", inverter.devices == 4, std::to_string(inverter.devices));

    AreaSum tank = subcircuitArea(netlists, "tank");
    near("MIM W*L times m", tank.mim, 40, 1e-9);
    near("resistor at the default length", tank.resistor, 5, 1e-9);
    near("standard cell from the LEF", tank.cells, 3.7536, 1e-9);
    check("wire loads counted, not drawn", tank.wireLoads == 2 && tank.devices == 4);

    AreaSum top = subcircuitArea(netlists, "top");
    near("instances with m", top.mosfet, 3 * 9.45, 1e-9);
    near("parameter passed to an instance", top.resistor, 10, 1e-9);
    near("whole top", top.total(), 28.35 + 40 + 10 + 3.7536, 1e-9);

    std::map<std::string, int> blocks = blockInstances(netlists, "chip", {"inv", "tank"});
    check("instances counted through a level that is not a block", blocks["inv"] == 3 && blocks["tank"] == 1,
          std::to_string(blocks["inv"]) + " and " + std::to_string(blocks["tank"]));
    throws("a block placed with parameters", [&] { blockInstances(netlists, "top", {"inv", "tank"}); });

    std::vector<AreaLine> lines = areaLines(netlists, "chip", {"inv", "tank"}, {}, "tank", 100, "drawn",
                                            std::nullopt, "from the flow, not yet run");
    check("a line a block and one for the logic", lines.size() == 3);
    near("estimate is the device area times the routing factor", *lines[0].area, routingFactor * 9.45 * 3, 1e-9);
    near("drawn block takes the drawn figure", *lines[1].area, 100, 1e-9);
    check("logic without a figure", !lines[2].area && lines[2].source == "from the flow, not yet run");
    std::string table = renderArea(lines);
    check("total without the logic says so", table.find("| total | | | | 247 | estimate, without logic |") !=
                                                  std::string::npos,
          table);
    same("thousands", formatArea(31874.4), "31,874");

    throws("a garbled parameter", [] { testNetlists("cases/datasheet_area_garbled.spice"); });
    throws("a MOSFET with no length", [] {
        subcircuitArea(testNetlists("cases/datasheet_area_no_length.spice"), "inv");
    });
    throws("m and mult that disagree", [] {
        subcircuitArea(testNetlists("cases/datasheet_area_mult_mismatch.spice"), "inv");
    });
    throws("a subcircuit with no .ends", [] { testNetlists("cases/datasheet_area_no_ends.spice"); });
    throws("an instance of a missing subcircuit", [] {
        subcircuitArea(testNetlists("cases/datasheet_area_unknown.spice"), "top");
    });
    throws("a garbled LEF size", [] { readLefSizes("cases/datasheet_cells_garbled.lef"); });
    throws("a missing netlist", [] { testNetlists("cases/no_such_netlist.spice"); });
}

// MOSFET ARRAY
void testArray() {
    Netlists netlists = testNetlists("cases/datasheet_area_array.spice");

    // 256 fingers of 6 x 5 um: 16 columns of 5 + 0.29 um with one more contacted diffusion and the
    // ring (0.27 + 0.41 each side), 16 rows of 6 + 0.27 um with 8 contact strips and 9 tap strips
    ArrayArea caps = arrayArea(netlists, "caps");
    check("fingers, columns and rows", caps.fingers == 256 && caps.columns == 16 && caps.rows == 16,
          std::to_string(caps.fingers) + " in " + std::to_string(caps.columns) + " x " + std::to_string(caps.rows));
    near("array width", caps.width, 16 * 5.29 + 0.29 + 2 * 0.68, 1e-9);
    near("array height", caps.height, 16 * 6.27 + 8 * 0.55 + 9 * 0.41, 1e-9);
    near("array area", caps.area(), 86.29 * 108.41, 1e-6);
    near("a plain resistor is a wire load, not drawn", caps.rest, 0, 1e-12);

    // Ten fingers of 2 x 1 um in two lines: 4 columns, 3 rows with 2 contact strips and 3 tap
    // strips. The kit resistors beside them take 20 x 0.5 and 0.35 x 4 um2 at the routing factor.
    ArrayArea kit = arrayArea(netlists, "caps_kit");
    check("fingers of two equal lines", kit.fingers == 10 && kit.columns == 4 && kit.rows == 3,
          std::to_string(kit.fingers) + " in " + std::to_string(kit.columns) + " x " + std::to_string(kit.rows));
    near("odd rows", kit.height, 3 * 2.27 + 2 * 0.55 + 3 * 0.41, 1e-9);
    near("kit resistors beside the array", kit.rest, 11.4, 1e-9);
    near("array with its resistors", kit.area(), 6.81 * 9.14 + routingFactor * 11.4, 1e-9);
    near("fixed-width high_po takes its width from its name", subcircuitArea(netlists, "caps_kit").resistor, 11.4,
         1e-9);

    std::vector<AreaLine> lines = areaLines(netlists, "chip", {"caps", "caps_kit"}, {"caps", "caps_kit"}, "", 0, "",
                                            4321.5, "routed logic");
    check("a line for each array and one for the logic", lines.size() == 3);
    if (lines.size() == 3) {
        near("two arrays with no routing factor", *lines[0].area, 2 * 86.29 * 108.41, 1e-6);
        same("array named in the source", lines[0].source, "estimate from its 16 x 16 array of fingers");
        check("device sum kept beside it", lines[0].devices == 256 && std::fabs(lines[0].deviceArea - 8192) < 1e-9,
              std::to_string(lines[0].deviceArea));
        near("resistors of the other array", *lines[1].area, 6.81 * 9.14 + routingFactor * 11.4, 1e-9);
    }
    std::vector<AreaLine> plain = areaLines(netlists, "chip", {"caps", "caps_kit"}, {}, "", 0, "", 4321.5, "logic");
    near("a block not listed as an array keeps the factor", *plain[0].area, 2 * routingFactor * 8192, 1e-6);

    throws("fingers of two sizes", [&] { arrayArea(netlists, "caps_mixed"); });
    throws("a pfet array", [&] { arrayArea(netlists, "caps_pfet"); });
    throws("a MIM capacitor inside an array", [&] { arrayArea(netlists, "caps_mim"); });
    throws("a finger with no length", [&] { arrayArea(netlists, "caps_no_length"); });
    throws("no fingers", [&] { arrayArea(netlists, "caps_empty"); });
    throws("a missing array", [&] { arrayArea(netlists, "no_such_array"); });
}

// SWITCH CLOCKS
void testSwitchClocks() {
    Configuration configuration = readConfiguration("cases/datasheet_config.toml", ".");
    same("run at its corner's temperature", runCorner(configuration, "tt"), "tt 1.8 V, 27 C");
    same("run at another temperature", runCorner(configuration, "ss_temp_85"), "ss 1.71 V, 85 C");
    same("negative temperature", runCorner(configuration, "ff_temp_-20"), "ff 1.89 V, -20 C");
    throws("a run at no corner of the configuration", [&] { runCorner(configuration, "sf"); });
    throws("a run with another suffix", [&] { runCorner(configuration, "tt_vdd_1.71"); });
    same("drv bench source", sourceText(configuration, "drv", LineNetlist::extracted), "drv bench, schematic");

    // ss_temp_85 is read first. The least high times and the greatest edges fall there, the least
    // gaps and the greatest data fall at tt.
    std::vector<SwitchLine> lines = switchLines(configuration, "cases/datasheet_run");
    check("eight figures", lines.size() == 8, std::to_string(lines.size()));
    std::map<std::string, const SwitchLine*> byFigure;
    for (const SwitchLine& line : lines)
        byFigure[line.figure] = &line;
    auto expect = [&](const std::string& figure, double worst, const std::string& corner) {
        auto found = byFigure.find(figure);
        if (found == byFigure.end()) {
            check(figure + " printed", false);
            return;
        }
        near(figure + " worst", found->second->worst, worst, 1e-9);
        same(figure + " corner", found->second->corner, corner);
    };
    expect("ref_high_ps", 2236.5, "ss 1.71 V, 85 C");
    expect("data_high_ps", 2009.5, "ss 1.71 V, 85 C");
    expect("gap_ref_rise_ps", 277.5, "tt 1.8 V, 27 C");
    expect("gap_data_rise_ps", 295.0, "tt 1.8 V, 27 C");
    expect("ref_rise_ps", 216.5, "ss 1.71 V, 85 C");
    expect("ref_fall_ps", 98.5, "ss 1.71 V, 85 C");
    expect("data_rise_ps", 241.0, "ss 1.71 V, 85 C");
    expect("data_fall_ps", 120.5, "tt 1.8 V, 27 C");

    std::string table = renderSwitch(lines);
    check("rendered table has a header and eight lines", std::count(table.begin(), table.end(), '\n') == 10, table);
    check("worst in ps with its corner", table.find("| 277.5 ps | tt 1.8 V, 27 C |") != std::string::npos, table);

    throws("a run whose measure check failed", [&] { switchLines(configuration, "cases/datasheet_run_drv_failed"); });
    throws("a run missing a figure", [&] { switchLines(configuration, "cases/datasheet_run_drv_missing"); });
    throws("a garbled figure", [&] { switchLines(configuration, "cases/datasheet_run_drv_garbled"); });
    throws("a figure printed twice", [&] { switchLines(configuration, "cases/datasheet_run_drv_twice"); });
    throws("a run at an unknown corner", [&] { switchLines(configuration, "cases/datasheet_run_drv_corner"); });
    throws("a run folder with no drv runs", [&] { switchLines(configuration, "cases/datasheet_run_noflow"); });
}

// DOCUMENT
void testDocument() {
    std::string text = "# Title\n\nbefore\n<!-- a begin -->\nold line\nold line\n<!-- a end -->\nafter\n";
    same("region replaced", replaceBetween(text, "<!-- a begin -->", "<!-- a end -->", "new\n"),
         "# Title\n\nbefore\n<!-- a begin -->\nnew\n<!-- a end -->\nafter\n");
    std::string empty = "<!-- a begin -->\n<!-- a end -->\n";
    same("empty region filled", replaceBetween(empty, "<!-- a begin -->", "<!-- a end -->", "x\n"),
         "<!-- a begin -->\nx\n<!-- a end -->\n");
    throws("a missing end marker", [&] { replaceBetween("<!-- a begin -->\nx\n", "<!-- a begin -->", "<!-- a end -->", ""); });
    throws("markers in the wrong order", [&] {
        replaceBetween("<!-- a end -->\n<!-- a begin -->\n", "<!-- a begin -->", "<!-- a end -->", "");
    });
    throws("a marker given twice", [&] {
        replaceBetween(empty + empty, "<!-- a begin -->", "<!-- a end -->", "");
    });
}

void testMismatch() {
    // Three samples with unequal terms, so a swapped term or a population sigma shows
    std::vector<MismatchLine> lines = mismatchLines("cases/datasheet_run");
    check("five terms", lines.size() == 5, std::to_string(lines.size()));
    if (lines.size() == 5) {
        same("terms in the bench's order", lines[0].term + " " + lines[4].term, "rx_ps spe_ps");
        check("three samples", lines[4].samples == 3);
        near("rx mean", lines[0].mean, 14.0, 1e-9);
        near("rx sample sigma", lines[0].sigma, std::sqrt(28.0), 1e-9);
        near("detector mean below zero", lines[2].mean, -6.0, 1e-9);
        near("detector least", lines[2].least, -9.0, 1e-9);
        near("detector greatest", lines[2].greatest, -4.0, 1e-9);
        near("sum mean", lines[4].mean, 3.0, 1e-9);
        near("sum sigma", lines[4].sigma, std::sqrt(7.0), 1e-9);
    }
    std::string table = renderMismatch(lines);
    check("both ends of the sum", table.find("| spe_ps | 3 | 3.00 ps | 2.65 ps | -4.94 ps | 10.94 ps | 1.00 ps | 6.00 ps |") !=
                                      std::string::npos,
          table);

    throws("a sample whose measure check failed", [] { mismatchLines("cases/datasheet_run_mm_failed"); });
    throws("a garbled term", [] { mismatchLines("cases/datasheet_run_mm_garbled"); });
    throws("a sample missing a term", [] { mismatchLines("cases/datasheet_run_mm_missing"); });
    throws("one sample alone", [] { mismatchLines("cases/datasheet_run_mm_one"); });
    throws("a run with no mismatch bench", [] { mismatchLines("cases/datasheet_run_noflow"); });
}

void testProjectPath() {
    same("an absolute run folder inside a clone", projectPath("/work/clone/build/signoff/dll", "/work/clone"),
         "build/signoff/dll");
    same("a relative run folder from the root", projectPath("build/signoff/dll", "."), "build/signoff/dll");
    same("a folder named through the parent", projectPath("build/signoff/dll/../vcdl", "."), "build/signoff/vcdl");
    same("a trailing slash", projectPath("/p/build/signoff/dll/", "/p/"), "build/signoff/dll");
    same("a root given as the run's parents", projectPath("build/signoff/dll", "build/signoff/dll/../../.."),
         "build/signoff/dll");
    throws("a folder outside the project", [] { projectPath("/work/other/build/signoff/dll", "/work/clone"); });
    throws("a sibling whose name starts like the root", [] { projectPath("/work/clone2/build", "/work/clone"); });
    throws("the root itself", [] { projectPath("/work/clone", "/work/clone"); });
    throws("an empty path", [] { projectPath("", "."); });
}

}  // namespace

void datasheetTests() {
    testFigureTable();
    testRunFolder();
    testArea();
    testArray();
    testSwitchClocks();
    testDocument();
    testProjectPath();
    testMismatch();
}
