#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "area.hpp"

namespace datasheet {

// SIGNOFF CONFIGURATION
struct SpecRow {
    std::string name;
    std::string figure;
    std::string about;
    bool stretch = false;
};

struct BenchInfo {
    std::string name;
    bool deck = false;
    bool noCorners = false;
};

struct CornerInfo {
    std::string name;
    double vdd = 0;
    double temp = 0;
};

struct Configuration {
    std::string name;
    std::string kind;
    std::vector<SpecRow> rows;
    std::map<std::string, BenchInfo> benches;
    std::vector<CornerInfo> corners;
    std::vector<std::string> cells;
};

Configuration readConfiguration(const std::string& path, const std::string& root);

// RUN FOLDER
struct TableRow {
    std::string about;
    std::string limit;
    std::string worst;
    std::string unit;
    std::string where;
    std::string status;
};

struct Report {
    std::string verdict;
    std::map<std::string, double> figures;
};

enum class LineNetlist { extracted, schematic };

std::vector<TableRow> readSpecTable(const std::string& path);
Report readReport(const std::string& path);
std::map<std::string, std::string> readPending(const std::string& path);
LineNetlist lineNetlist(const std::string& runFolder);

// Area of the routed logic: the report's flow.area_um2, or the flow bench's printed area_um2
std::optional<double> flowArea(const std::string& runFolder, const Report& report);

// FIGURE TABLE
struct FigureLine {
    std::string row;
    std::string about;
    std::string limit;
    std::string worst;
    std::string corner;
    std::string source;
    std::string status;
};

std::string cornerText(const Configuration& configuration, const SpecRow& row, const std::string& where);
std::string sourceText(const Configuration& configuration, const std::string& bench, LineNetlist line);
std::vector<FigureLine> figureLines(const Configuration& configuration, const std::vector<TableRow>& table,
                                    const std::map<std::string, std::string>& pending, LineNetlist line);
std::string renderFigures(const std::vector<FigureLine>& lines);

// AREA TABLE
struct AreaLine {
    std::string block;
    int instances = 0;
    int devices = 0;
    double deviceArea = 0;
    std::optional<double> area;
    std::string source;
};

std::vector<AreaLine> areaLines(const Netlists& netlists, const std::string& top,
                                const std::vector<std::string>& blocks, const std::vector<std::string>& arrays,
                                const std::string& drawnBlock, double drawnArea, const std::string& drawnSource,
                                std::optional<double> logicArea, const std::string& logicSource);
std::string renderArea(const std::vector<AreaLine>& lines);

// SWITCH CLOCK TABLE
struct SwitchLine {
    std::string figure;
    std::string measures;
    double worst = 0;
    std::string corner;
};

// Corner and temperature of one run folder of a bench (ss, ss_temp_85)
std::string runCorner(const Configuration& configuration, const std::string& folder);

// Worst over the drv bench's runs under RUN/spec/drv, each of which must have passed its measure check
std::vector<SwitchLine> switchLines(const Configuration& configuration, const std::string& runFolder);
std::string renderSwitch(const std::vector<SwitchLine>& lines);

// DOCUMENT
std::string replaceBetween(const std::string& text, const std::string& begin, const std::string& end,
                           const std::string& content);

std::string formatArea(double um2);

// MISMATCH TABLE
struct MismatchLine {
    std::string term;
    int samples = 0;
    double mean = 0;
    double sigma = 0;  // sample standard deviation
    double least = 0;
    double greatest = 0;
};

// Each term over the mismatch bench's samples under RUN/spec/mismatch, every sample passed
std::vector<MismatchLine> mismatchLines(const std::string& runFolder);
std::string renderMismatch(const std::vector<MismatchLine>& lines);

// A path as the datasheet names it, relative to the project's root, which must hold it
std::string projectPath(const std::string& path, const std::string& root);

}  // namespace datasheet
