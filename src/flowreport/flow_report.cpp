#include "flow_report.hpp"
#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace dll {

namespace {

std::string trim(const std::string& text) {
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool startsWith(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

std::vector<std::string> lines(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        result.push_back(line);
    return result;
}

std::vector<std::string> words(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

// Whole token as a finite number, or an error naming the place
double number(const std::string& token, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(token, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + token + "' is not a number");
    }
    if (used != token.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + token + "' is not a number");
    return value;
}

}  // namespace

// METRICS JSON

double metricValue(const std::string& json, const std::string& key) {
    // A stage that checks twice writes the key twice, and the last entry holds
    std::string quoted = "\"" + key + "\"";
    std::size_t at = json.rfind(quoted);
    if (at == std::string::npos)
        throw std::runtime_error("metric " + key + " is missing");

    std::size_t colon = json.find_first_not_of(" \t\r\n", at + quoted.size());
    if (colon == std::string::npos || json[colon] != ':')
        throw std::runtime_error("metric " + key + " has no value");
    std::size_t start = json.find_first_not_of(" \t\r\n", colon + 1);
    std::size_t end = json.find_first_of(",}\n", start == std::string::npos ? colon : start);
    if (start == std::string::npos || end == std::string::npos)
        throw std::runtime_error("metric " + key + " has no value");
    return number(trim(json.substr(start, end - start)), "metric " + key);
}

long metricCount(const std::string& json, const std::string& key) {
    double value = metricValue(json, key);
    if (value < 0 || value != std::floor(value))
        throw std::runtime_error("metric " + key + " is not a count");
    return static_cast<long>(value);
}

// DETAILED ROUTING DRC REPORT

long countRouteDrc(const std::string& report) {
    long violations = 0;
    int expect = 0;     // 0 a new violation, 1 its sources, 2 its box
    for (const std::string& raw : lines(report)) {
        std::string line = trim(raw);
        if (expect == 0 && (line.empty() || line[0] == '#'))
            continue;
        if (expect == 0 && startsWith(line, "violation type:") && line.size() > 15) {
            ++violations;
            expect = 1;
        } else if (expect == 1 && startsWith(line, "srcs:")) {
            expect = 2;
        } else if (expect == 2 && startsWith(line, "bbox =") && line.find(" on Layer ") != std::string::npos) {
            expect = 0;
        } else {
            throw std::runtime_error("route DRC report: unread line '" + line + "'");
        }
    }
    if (expect != 0)
        throw std::runtime_error("route DRC report: last violation is cut short");
    return violations;
}

// KLAYOUT DRC DATABASE

long countKlayoutItems(const std::string& lyrdb) {
    if (lyrdb.find("<report-database>") == std::string::npos || lyrdb.find("</report-database>") == std::string::npos)
        throw std::runtime_error("KLayout DRC database is not a whole report database");

    std::size_t open = lyrdb.find("<items>");
    if (open == std::string::npos) {
        if (lyrdb.find("<items/>") != std::string::npos)
            return 0;
        throw std::runtime_error("KLayout DRC database has no items section");
    }
    std::size_t close = lyrdb.find("</items>", open);
    if (close == std::string::npos)
        throw std::runtime_error("KLayout DRC database: items section is not closed");

    long items = 0;
    std::size_t at = open;
    while ((at = lyrdb.find("<item>", at + 1)) != std::string::npos && at < close)
        ++items;
    return items;
}

// CORNER CHECKS

std::map<std::string, CornerSlack> readCornerChecks(const std::string& report) {
    constexpr double none = std::numeric_limits<double>::infinity();
    struct Worst {
        double setup = none;
        double hold = none;
    };
    std::map<std::string, Worst> worst;

    std::string section, sectionCorner, sectionDelay;
    std::string pathType, pathCorner;
    for (const std::string& raw : lines(report)) {
        std::string line = trim(raw);

        if (startsWith(line, "====")) {
            std::vector<std::string> parts = words(line);
            if (parts.size() != 5 || parts[1] != "corner" || parts[3] != "path_delay" ||
                (parts[4] != "max" && parts[4] != "min"))
                throw std::runtime_error("corner checks: unread section header '" + line + "'");
            section = line;
            sectionCorner = parts[2];
            sectionDelay = parts[4];
            worst[sectionCorner];
            pathType.clear();
            pathCorner.clear();
            continue;
        }
        if (line == "No paths found.")
            throw std::runtime_error("corner checks: no paths under '" + section + "'");
        if (startsWith(line, "Path Type:")) {
            pathType = trim(line.substr(10));
            continue;
        }
        if (startsWith(line, "Corner:")) {
            pathCorner = trim(line.substr(7));
            continue;
        }
        if (line.find("slack (") == std::string::npos)
            continue;

        std::vector<std::string> parts = words(line);
        if (section.empty())
            throw std::runtime_error("corner checks: slack before any section");
        if (parts.size() != 3 || parts[1] != "slack" || (parts[2] != "(MET)" && parts[2] != "(VIOLATED)"))
            throw std::runtime_error("corner checks: unread slack line '" + line + "'");
        double slack = number(parts[0], "corner checks slack");
        if ((parts[2] == "(MET)") != (slack >= 0))
            throw std::runtime_error("corner checks: slack " + parts[0] + " marked " + parts[2]);
        if (pathCorner != sectionCorner || pathType != sectionDelay)
            throw std::runtime_error("corner checks: path of corner '" + pathCorner + "', type '" + pathType +
                                     "' under '" + section + "'");

        Worst& entry = worst[sectionCorner];
        double& target = sectionDelay == "max" ? entry.setup : entry.hold;
        target = std::min(target, slack);
        pathType.clear();
        pathCorner.clear();
    }

    if (worst.empty())
        throw std::runtime_error("corner checks: no sections");
    std::map<std::string, CornerSlack> result;
    for (const auto& [corner, entry] : worst) {
        if (entry.setup == none)
            throw std::runtime_error("corner checks: no setup path at corner " + corner);
        if (entry.hold == none)
            throw std::runtime_error("corner checks: no hold path at corner " + corner);
        result[corner] = {entry.setup, entry.hold};
    }
    return result;
}

// SDC WRITTEN BY THE TIMER

Derate readDerate(const std::string& sdc) {
    // Factors by [late][net]; only derates on every cell or every net count
    double factor[2][2] = {{0, 0}, {0, 0}};
    bool found[2][2] = {{false, false}, {false, false}};

    std::string text;
    for (const std::string& raw : lines(sdc)) {
        std::string line = trim(raw);
        if (!line.empty() && line.back() == '\\') {
            text += line.substr(0, line.size() - 1) + " ";
            continue;
        }
        text += line;
        std::vector<std::string> parts = words(text);
        text.clear();
        if (parts.empty() || parts[0] != "set_timing_derate")
            continue;

        int late = -1;
        bool cells = true, nets = true, partial = false;
        std::vector<std::string> values;
        for (std::size_t i = 1; i < parts.size(); ++i) {
            const std::string& word = parts[i];
            if (word == "-early")
                late = 0;
            else if (word == "-late")
                late = 1;
            else if (word == "-cell_delay")
                nets = false;
            else if (word == "-net_delay")
                cells = false;
            else if (word == "-cell_check")
                cells = nets = false;
            else if (word == "-clock" || word == "-data" || word == "-rise" || word == "-fall")
                partial = true;
            else if (word[0] == '-')
                throw std::runtime_error("derate: unknown option in '" + line + "'");
            else
                values.push_back(word);
        }
        if (late < 0)
            throw std::runtime_error("derate: neither early nor late in '" + line + "'");
        if (values.empty())
            throw std::runtime_error("derate: no factor in '" + line + "'");
        double value = number(values[0], "derate");
        if (values.size() > 1 || partial)
            continue;   // on some objects or some edges only
        if (cells) {
            factor[late][0] = value;
            found[late][0] = true;
        }
        if (nets) {
            factor[late][1] = value;
            found[late][1] = true;
        }
    }

    const char* side[2] = {"early", "late"};
    const char* kind[2] = {"cell", "net"};
    double percent = std::numeric_limits<double>::infinity();
    for (int late = 0; late < 2; ++late) {
        for (int net = 0; net < 2; ++net) {
            if (!found[late][net])
                throw std::runtime_error(std::string("derate: no ") + side[late] + " " + kind[net] + " derate");
            double value = factor[late][net];
            double away = late ? value - 1 : 1 - value;
            if (away < 0)
                throw std::runtime_error(std::string("derate: ") + side[late] + " " + kind[net] +
                                         " factor " + std::to_string(value) + " points the wrong way");
            percent = std::min(percent, 100 * away);
        }
    }
    return {std::max(factor[0][0], factor[0][1]), std::min(factor[1][0], factor[1][1]), percent};
}

}  // namespace dll

#ifdef FLOW_REPORT_MAIN

namespace {

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: flowreport LOG_DIR REPORTS_DIR RESULTS_DIR\n";
        return 2;
    }
    std::string logs = argv[1], reports = argv[2], results = argv[3];

    try {
        std::string route = dll::readFile(logs + "/5_2_route.json");
        std::string finish = dll::readFile(logs + "/6_report.json");

        // VIOLATIONS
        long routeDrc = dll::countRouteDrc(dll::readFile(reports + "/5_route_drc.rpt"));
        long routeMetric = dll::metricCount(route, "detailedroute__route__drc_errors");
        if (routeMetric != routeDrc)
            throw std::runtime_error("route DRC report lists " + std::to_string(routeDrc) +
                                     " violations, the route metrics " + std::to_string(routeMetric));
        dll::Violations violations{
            routeDrc,
            dll::metricCount(route, "detailedroute__antenna__violating__nets"),
            dll::countKlayoutItems(dll::readFile(reports + "/6_drc.lyrdb")),
        };

        // SLACK AND DERATE
        auto corners = dll::readCornerChecks(dll::readFile(reports + "/6_corner_checks.rpt"));
        for (const char* corner : {"slow", "fast"})
            if (!corners.count(corner))
                throw std::runtime_error(std::string("corner checks: corner ") + corner + " is missing");
        dll::Derate derate = dll::readDerate(dll::readFile(results + "/6_final.sdc"));

        // AREA
        double area = dll::metricValue(finish, "finish__design__instance__area__stdcell");
        long cells = dll::metricCount(finish, "finish__design__instance__count__stdcell");

        figure("route_drc_violations", violations.routeDrc);
        figure("antenna_violations", violations.antennaNets);
        figure("klayout_drc_violations", violations.klayoutDrc);
        figure("violations", violations.total());
        figure("setup_slack_slow_ns", corners.at("slow").setup);
        figure("hold_slack_slow_ns", corners.at("slow").hold);
        figure("setup_slack_fast_ns", corners.at("fast").setup);
        figure("hold_slack_fast_ns", corners.at("fast").hold);
        figure("derate_pct", derate.percent);
        figure("area_um2", area);
        figure("cell_count", cells);
    } catch (const std::exception& error) {
        std::cerr << "flowreport: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

#endif
