#pragma once

#include <map>
#include <string>

namespace dll {

// Worst slacks of one corner, in ns
struct CornerSlack {
    double setup;
    double hold;
};

// Worst derate from nominal, early and late over cells and nets
struct Derate {
    double early;           // factor below 1
    double late;            // factor above 1
    double percent;         // smallest distance from 1 of the four, in percent
};

// Violation counts after detailed routing
struct Violations {
    long routeDrc;
    long antennaNets;
    long klayoutDrc;
    long total() const { return routeDrc + antennaNets + klayoutDrc; }
};

// Every reader throws std::runtime_error on a missing section or a line it cannot read.

// METRICS JSON
double metricValue(const std::string& json, const std::string& key);
long metricCount(const std::string& json, const std::string& key);

// DETAILED ROUTING DRC REPORT
long countRouteDrc(const std::string& report);

// KLAYOUT DRC DATABASE
long countKlayoutItems(const std::string& lyrdb);

// CORNER CHECKS (report_checks for each corner and path delay)
std::map<std::string, CornerSlack> readCornerChecks(const std::string& report);

// SDC WRITTEN BY THE TIMER
Derate readDerate(const std::string& sdc);

}  // namespace dll
