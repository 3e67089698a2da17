#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "flow_report.hpp"
#include "checks.hpp"

using namespace dll;

using namespace checks;

namespace {

std::string readCase(const std::string& name) {
    std::ifstream file("cases/" + name);
    if (!file)
        throw std::runtime_error("missing case " + name);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// The case must be read, and the reader must then refuse it
void refuses(const std::string& name, const std::string& caseName,
             const std::function<void(const std::string&)>& reader) {
    std::string text;
    try {
        text = readCase(caseName);
    } catch (const std::exception& error) {
        ++failed;
        std::cout << "FAIL " << name << ": " << error.what() << "\n";
        return;
    }
    throws(name, [&] { reader(text); });
}

// Sections of a corner report in reverse order
std::string reverseSections(const std::string& report) {
    std::vector<std::string> sections;
    std::size_t at = report.find("====");
    std::string head = report.substr(0, at);
    while (at != std::string::npos) {
        std::size_t next = report.find("====", at + 4);
        sections.push_back(report.substr(at, next == std::string::npos ? std::string::npos : next - at));
        at = next;
    }
    std::string result = head;
    for (auto section = sections.rbegin(); section != sections.rend(); ++section)
        result += *section + "\n";
    return result;
}

// Paths inside each section in reverse order
std::string reversePaths(const std::string& report) {
    std::istringstream stream(report);
    std::string line, result, header;
    std::vector<std::string> paths;
    auto flush = [&]() {
        result += header;
        for (auto path = paths.rbegin(); path != paths.rend(); ++path)
            result += *path;
        paths.clear();
        header.clear();
    };
    while (std::getline(stream, line)) {
        if (line.rfind("====", 0) == 0) {
            flush();
            header = line + "\n";
        } else if (line.rfind("Startpoint:", 0) == 0) {
            paths.push_back(line + "\n");
        } else if (!paths.empty()) {
            paths.back() += line + "\n";
        } else {
            header += line + "\n";
        }
    }
    flush();
    return result;
}

// METRICS
void testMetrics() {
    runs("route metrics", [] {
        std::string json = readCase("flow_route_metrics.json");
        near("route drc errors", metricValue(json, "detailedroute__route__drc_errors"), 0);
        near("route drc errors, iteration 1", metricValue(json, "detailedroute__route__drc_errors__iter:1"), 85);
        near("route wirelength", metricValue(json, "detailedroute__route__wirelength"), 10205);
        check("antenna nets", metricCount(json, "detailedroute__antenna__violating__nets") == 0);
    });
    runs("finish metrics", [] {
        std::string json = readCase("flow_finish_metrics.json");
        near("cell area", metricValue(json, "finish__design__instance__area__stdcell"), 5433.96);
        check("cell count", metricCount(json, "finish__design__instance__count__stdcell") == 652);
        check("last of a repeated key", metricCount(json, "finish__design__instance__count") == 652);
        near("setup ws", metricValue(json, "finish__timing__setup__ws"), 1.38612);
    });
    refuses("missing metric", "flow_route_metrics.json",
            [](const std::string& json) { metricValue(json, "detailedroute__route__drc"); });
    refuses("garbled metric", "flow_metrics_garbled.json",
            [](const std::string& json) { metricValue(json, "detailedroute__route__drc_errors"); });
    refuses("negative count", "flow_metrics_garbled.json",
            [](const std::string& json) { metricCount(json, "detailedroute__antenna__violating__nets"); });
}

// ROUTE DRC
void testRouteDrc() {
    runs("route drc", [] {
        check("three violations", countRouteDrc(readCase("flow_route_drc.rpt")) == 3);
        check("empty report", countRouteDrc("") == 0);
    });
    refuses("route drc cut short", "flow_route_drc_cut.rpt", [](const std::string& text) { countRouteDrc(text); });
    throws("route drc unread line", [] { countRouteDrc("violation type: Short\n\tsources: net:a net:b\n"); });
}

// KLAYOUT DRC
void testKlayout() {
    runs("klayout items", [] {
        check("two items", countKlayoutItems(readCase("flow_drc.lyrdb")) == 2);
        check("clean database", countKlayoutItems(readCase("flow_drc_clean.lyrdb")) == 0);
    });
    refuses("klayout cut short", "flow_drc_cut.lyrdb", [](const std::string& text) { countKlayoutItems(text); });
    refuses("klayout not a database", "flow_route_drc.rpt", [](const std::string& text) { countKlayoutItems(text); });
}

// CORNER CHECKS
void testCornerChecks() {
    runs("corner checks", [] {
        std::string report = readCase("flow_corner_checks.rpt");
        for (const auto& [order, text] : std::vector<std::pair<std::string, std::string>>{
                 {"as written", report},
                 {"sections reversed", reverseSections(report)},
                 {"paths reversed", reversePaths(report)}}) {
            auto corners = readCornerChecks(text);
            check("two corners, " + order, corners.size() == 2);
            near("setup slow, " + order, corners.at("slow").setup, 1.3723);
            near("hold slow, " + order, corners.at("slow").hold, 0.3409);
            near("setup fast, " + order, corners.at("fast").setup, 1.8045);
            near("hold fast, " + order, corners.at("fast").hold, 0.0965);
        }
    });
    runs("negative slack", [] {
        auto corners = readCornerChecks(readCase("flow_corner_checks_violated.rpt"));
        near("hold fast negative", corners.at("fast").hold, -0.0421);
        near("hold slow kept", corners.at("slow").hold, 0.3409);
        near("fast setup kept", corners.at("fast").setup, 1.8045);
    });
    refuses("missing hold section", "flow_corner_checks_no_hold.rpt",
            [](const std::string& text) { readCornerChecks(text); });
    refuses("garbled slack", "flow_corner_checks_garbled.rpt", [](const std::string& text) { readCornerChecks(text); });
    refuses("path of the wrong corner", "flow_corner_checks_wrong_corner.rpt",
            [](const std::string& text) { readCornerChecks(text); });
    throws("empty report", [] { readCornerChecks(""); });
}

// DERATE
void testDerate() {
    runs("derate", [] {
        Derate derate = readDerate(readCase("flow_final.sdc"));
        near("early", derate.early, 0.95);
        near("late", derate.late, 1.05);
        near("percent", derate.percent, 5, 1e-6);

        Derate split = readDerate(readCase("flow_derate_split.sdc"));
        near("split early", split.early, 0.98);
        near("split late", split.late, 1.04);
        near("split percent", split.percent, 2, 1e-6);
    });
    refuses("cells only", "flow_derate_cells_only.sdc", [](const std::string& text) { readDerate(text); });
    throws("no derate", [] { readDerate("create_clock -name clk_logic -period 16.0000 [get_ports {clk}]\n"); });
    throws("garbled factor", [] { readDerate("set_timing_derate -early 0.9S00\nset_timing_derate -late 1.0500\n"); });
    throws("wrong way", [] { readDerate("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"); });
}

}  // namespace

int main() {
    testMetrics();
    testRouteDrc();
    testKlayout();
    testCornerChecks();
    testDerate();
    std::cout << "flow report tests: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
