#include "datasheet.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fnmatch.h>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "table.hpp"

namespace fs = std::filesystem;

namespace datasheet {

namespace {

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

std::vector<std::string> lines(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        result.push_back(line);
    return result;
}

// Shortest plain form of a configuration number (1.71, 85, -20)
std::string plain(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// TOML SUBSET
// Enough of TOML for signoff's configurations: tables, arrays of tables and one-line
// key = value pairs. Strings are unquoted, other values are kept as written.
struct TomlTable {
    std::string kind;
    std::map<std::string, std::string> values;
    std::string where;
};

std::size_t closingQuote(const std::string& text, std::size_t open) {
    for (std::size_t i = open + 1; i < text.size(); ++i) {
        if (text[i] == '\\')
            ++i;
        else if (text[i] == '"')
            return i;
    }
    return std::string::npos;
}

std::string unquote(const std::string& text) {
    std::string result;
    for (std::size_t i = 1; i + 1 < text.size(); ++i) {
        if (text[i] == '\\' && i + 2 < text.size())
            ++i;
        result += text[i];
    }
    return result;
}

void requireNoTail(const std::string& tail, const std::string& where) {
    std::string rest = trim(tail);
    if (!rest.empty() && rest[0] != '#')
        throw std::runtime_error(where + ": garbled line, '" + rest + "' after the value");
}

std::string tomlValue(const std::string& text, const std::string& where) {
    if (text.empty())
        throw std::runtime_error(where + ": key with no value");
    if (text.rfind("\"\"\"", 0) == 0 || text[0] == '\'')
        throw std::runtime_error(where + ": only one-line double-quoted strings are read");
    if (text[0] == '"') {
        std::size_t close = closingQuote(text, 0);
        if (close == std::string::npos)
            throw std::runtime_error(where + ": string with no closing quote");
        requireNoTail(text.substr(close + 1), where);
        return unquote(text.substr(0, close + 1));
    }
    if (text[0] == '[' || text[0] == '{') {
        int depth = 0;
        for (std::size_t i = 0; i < text.size(); ++i) {
            if (text[i] == '"') {
                i = closingQuote(text, i);
                if (i == std::string::npos)
                    break;
            } else if (text[i] == '[' || text[i] == '{') {
                ++depth;
            } else if ((text[i] == ']' || text[i] == '}') && --depth == 0) {
                requireNoTail(text.substr(i + 1), where);
                return text.substr(0, i + 1);
            }
        }
        throw std::runtime_error(where + ": array or inline table not closed on its line");
    }
    std::string value = trim(text.substr(0, text.find('#')));
    if (value.empty() || value.find(' ') != std::string::npos)
        throw std::runtime_error(where + ": garbled value '" + text + "'");
    return value;
}

std::vector<TomlTable> readToml(const std::string& path) {
    static const std::regex header(R"(^\[\[?([A-Za-z0-9_.-]+)\]\]?$)");
    static const std::regex pair(R"(^([A-Za-z0-9_-]+)\s*=\s*(.*)$)");
    std::vector<TomlTable> tables{{"", {}, path}};
    int number = 0;
    for (const std::string& raw : lines(dll::readFile(path))) {
        ++number;
        std::string line = trim(raw);
        std::string where = path + ":" + std::to_string(number);
        std::smatch match;
        if (line.empty() || line[0] == '#')
            continue;
        if (line[0] == '[') {
            std::string bare = trim(line.substr(0, line.find('#')));
            if (!std::regex_match(bare, match, header))
                throw std::runtime_error(where + ": garbled table header '" + line + "'");
            tables.push_back({match[1], {}, where});
        } else if (std::regex_match(line, match, pair)) {
            std::string key = match[1];
            if (tables.back().values.count(key))
                throw std::runtime_error(where + ": " + key + " given twice");
            tables.back().values[key] = tomlValue(match[2], where);
        } else {
            throw std::runtime_error(where + ": garbled line '" + line + "'");
        }
    }
    return tables;
}

std::string lookup(const TomlTable& table, const std::string& key, const std::string& fallback = "") {
    auto found = table.values.find(key);
    return found == table.values.end() ? fallback : found->second;
}

std::string required(const TomlTable& table, const std::string& key) {
    auto found = table.values.find(key);
    if (found == table.values.end() || found->second.empty())
        throw std::runtime_error(table.where + ": [[" + table.kind + "]] has no " + key);
    return found->second;
}

void addTables(Configuration& configuration, const std::vector<TomlTable>& tables) {
    for (const TomlTable& table : tables) {
        if (table.kind.empty()) {
            if (table.values.count("kind"))
                configuration.kind = lookup(table, "kind");
            if (table.values.count("name"))
                configuration.name = lookup(table, "name");
        } else if (table.kind == "spec") {
            SpecRow row{required(table, "name"), required(table, "figure"), lookup(table, "about"),
                        lookup(table, "stretch") == "true"};
            if (row.about.empty())
                row.about = row.name;
            for (const SpecRow& other : configuration.rows)
                if (other.name == row.name)
                    throw std::runtime_error(table.where + ": row " + row.name + " given twice");
            configuration.rows.push_back(row);
        } else if (table.kind == "bench") {
            BenchInfo bench{required(table, "name"), table.values.count("deck") > 0,
                            table.values.count("no_corners") > 0};
            configuration.benches[bench.name] = bench;
        } else if (table.kind == "corner") {
            configuration.corners.push_back({required(table, "name"),
                                             dll::parseNumber(required(table, "vdd"), table.where + ": vdd"),
                                             dll::parseNumber(required(table, "temp"), table.where + ": temp")});
        } else if (table.kind == "cell") {
            configuration.cells.push_back(required(table, "name"));
        }
    }
}

bool isNumber(const std::string& text) {
    try {
        dll::parseNumber(text, "");
        return true;
    } catch (const std::exception&) {
        return false;
    }
}

std::string withUnit(const std::string& value, const std::string& unit) {
    return unit.empty() ? value : value + " " + unit;
}

std::string escapeCell(const std::string& text) {
    std::string result;
    for (char c : text)
        result += (c == '|') ? std::string("\\|") : std::string(1, c);
    return result;
}

}  // namespace

// CONFIGURATION
Configuration readConfiguration(const std::string& path, const std::string& root) {
    Configuration configuration;
    configuration.name = fs::path(path).stem().string();
    std::vector<TomlTable> tables = readToml(path);
    std::string include = lookup(tables.front(), "include");
    if (!include.empty())
        addTables(configuration, readToml((fs::path(root) / include).string()));
    addTables(configuration, tables);
    if (configuration.rows.empty())
        throw std::runtime_error(path + " holds no [[spec]] row");
    if (configuration.kind.empty())
        throw std::runtime_error(path + " gives no kind");
    return configuration;
}

// RUN FOLDER
std::vector<TableRow> readSpecTable(const std::string& path) {
    static const std::vector<std::string> columns = {"Row",  "Limit",    "Worst", "Unit",
                                                     "Where", "Least", "Greatest", "Status"};
    std::vector<TableRow> rows;
    int number = 0;
    int stage = 0;
    for (const std::string& raw : lines(dll::readFile(path))) {
        ++number;
        std::string line = trim(raw);
        std::string where = path + ":" + std::to_string(number);
        if (line.empty())
            continue;
        if (line.size() < 2 || line.front() != '|' || line.back() != '|')
            throw std::runtime_error(where + ": garbled line, not a table row");

        std::vector<std::string> cells;
        std::string inner = line.substr(1, line.size() - 2);
        std::size_t start = 0;
        while (true) {
            std::size_t bar = inner.find('|', start);
            cells.push_back(trim(inner.substr(start, bar - start)));
            if (bar == std::string::npos)
                break;
            start = bar + 1;
        }
        if (cells.size() != columns.size())
            throw std::runtime_error(where + ": garbled line, " + std::to_string(cells.size()) + " cells where " +
                                     std::to_string(columns.size()) + " were expected");

        if (stage == 0) {
            if (cells != columns)
                throw std::runtime_error(where + ": the table does not start with signoff's header");
            stage = 1;
            continue;
        }
        if (stage == 1) {
            for (const std::string& cell : cells)
                if (cell.empty() || cell.find_first_not_of("-:") != std::string::npos)
                    throw std::runtime_error(where + ": garbled header rule");
            stage = 2;
            continue;
        }

        TableRow row{cells[0], cells[1], cells[2], cells[3], cells[4], cells[7]};
        if (row.about.empty() || row.status.empty() || row.limit.empty())
            throw std::runtime_error(where + ": row with no name, limit or status");
        if (!row.worst.empty() && !isNumber(row.worst))
            throw std::runtime_error(where + ": worst figure '" + row.worst + "' is not a number");
        if (row.worst.empty() != row.where.empty())
            throw std::runtime_error(where + ": a worst figure needs its corner and a corner its figure");
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + " holds no rows");
    return rows;
}

Report readReport(const std::string& path) {
    std::string text = dll::readFile(path);
    Report report;

    static const std::regex verdict(R"re("verdict"\s*:\s*"([A-Z]+)")re");
    std::smatch match;
    if (!std::regex_search(text, match, verdict))
        throw std::runtime_error(path + " has no verdict, so the run did not finish");
    report.verdict = match[1];

    static const std::regex figuresStart(R"re("figures"\s*:\s*\{)re");
    if (!std::regex_search(text, match, figuresStart))
        throw std::runtime_error(path + " has no figures");
    std::size_t open = match.position(0) + match.length(0);
    std::size_t close = text.find('}', open);
    if (close == std::string::npos)
        throw std::runtime_error(path + ": figures not closed");
    std::string body = text.substr(open, close - open);

    static const std::regex entry(R"re(^\s*"([^"]+)"\s*:\s*([^,\s]+)\s*$)re");
    std::stringstream stream(body);
    std::string item;
    while (std::getline(stream, item, ',')) {
        if (trim(item).empty())
            continue;
        if (!std::regex_match(item, match, entry))
            throw std::runtime_error(path + ": garbled figure '" + trim(item) + "'");
        if (match[2] == "null")
            continue;
        report.figures[match[1]] = dll::parseNumber(match[2], path + ": figure " + std::string(match[1]));
    }
    return report;
}

std::map<std::string, std::string> readPending(const std::string& path) {
    std::map<std::string, std::string> pending;
    int number = 0;
    for (const std::string& raw : lines(dll::readFile(path))) {
        ++number;
        std::string line = trim(raw);
        if (line.empty() || line[0] == '#')
            continue;
        auto gap = line.find_first_of(" \t");
        if (gap == std::string::npos || trim(line.substr(gap)).empty())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": pending row with no reason");
        pending[line.substr(0, gap)] = trim(line.substr(gap));
    }
    return pending;
}

LineNetlist lineNetlist(const std::string& runFolder) {
    fs::path netlists = fs::path(runFolder) / "netlists";
    if (fs::exists(netlists / "vcdl.schematic.spice"))
        return LineNetlist::schematic;
    fs::path drawn = netlists / "vcdl.spice";
    if (fs::exists(drawn)) {
        std::string first = lines(dll::readFile(drawn.string())).empty() ? "" : lines(dll::readFile(drawn.string()))[0];
        if (first.find("extracted") != std::string::npos)
            return LineNetlist::extracted;
        throw std::runtime_error(drawn.string() + " does not say that it was extracted");
    }
    throw std::runtime_error(runFolder + " holds no netlist of the line");
}

std::optional<double> flowArea(const std::string& runFolder, const Report& report) {
    auto figure = report.figures.find("flow.area_um2");
    if (figure != report.figures.end())
        return figure->second;

    fs::path flow = fs::path(runFolder) / "spec" / "flow";
    if (!fs::exists(flow))
        return std::nullopt;
    static const std::regex line(R"(^\s*area_um2\s*=(.*)$)");
    std::vector<fs::path> logs;
    for (const auto& entry : fs::directory_iterator(flow))
        if (fs::exists(entry.path() / "command.log"))
            logs.push_back(entry.path() / "command.log");
    std::sort(logs.begin(), logs.end());
    for (const fs::path& log : logs)
        for (const std::string& text : lines(dll::readFile(log.string()))) {
            std::smatch match;
            if (std::regex_match(text, match, line))
                return dll::parseNumber(trim(match[1]), log.string() + ": area_um2");
        }
    return std::nullopt;
}

// FIGURE TABLE
std::string cornerText(const Configuration& configuration, const SpecRow& row, const std::string& where) {
    if (where.empty())
        return "";
    std::string bench = row.figure.substr(0, row.figure.find('.'));
    auto found = configuration.benches.find(bench);
    if (found != configuration.benches.end() && found->second.noCorners)
        return "no corner";

    std::size_t split = where.find_first_of(" ,");
    std::string name = where.substr(0, split);
    std::string rest = split == std::string::npos ? "" : trim(where.substr(split));
    const CornerInfo* corner = nullptr;
    for (const CornerInfo& candidate : configuration.corners)
        if (candidate.name == name)
            corner = &candidate;
    if (!corner)
        throw std::runtime_error("row " + row.name + ": '" + where + "' names no corner of the configuration");

    double temp = corner->temp;
    static const std::regex tempField(R"(temp=(-?[0-9.]+))");
    std::smatch match;
    if (std::regex_search(rest, match, tempField)) {
        temp = dll::parseNumber(match[1], "row " + row.name + " temp");
        rest = trim(std::string(match.prefix()) + std::string(match.suffix()));
    }
    if (!rest.empty() && rest[0] == ',')
        rest = trim(rest.substr(1));
    std::string text = name + " " + plain(corner->vdd) + " V, " + plain(temp) + " C";
    return rest.empty() ? text : text + ", " + rest;
}

std::string sourceText(const Configuration& configuration, const std::string& bench, LineNetlist line) {
    if (configuration.kind == "analog")
        return bench + " bench, extracted layout";

    std::string drawn = line == LineNetlist::extracted ? "extracted line" : "schematic line";
    static const std::map<std::string, std::string> commands = {
        {"line", "line bench, transistors: DRAWN, schematic blocks"},
        {"loop", "loop bench, transistors: DRAWN, schematic blocks"},
        {"loop_100", "loop bench at 100 MHz, transistors: DRAWN, schematic blocks"},
        {"model", "model, fitted to block decks: DRAWN, schematic blocks"},
        {"rj", "rj bench, estimate from simulated sensitivities and device noise: DRAWN, schematic blocks"},
        {"mismatch", "mismatch bench, schematic blocks"},
        {"logic", "logic bench, Verilated RTL around the model"},
        {"reset", "reset test, RTL in Icarus"},
        {"flow", "routed logic (OpenROAD flow)"},
    };
    auto known = commands.find(bench);
    std::string text;
    if (known != commands.end()) {
        text = known->second;
    } else {
        auto found = configuration.benches.find(bench);
        if (found == configuration.benches.end() || !found->second.deck)
            throw std::runtime_error("no source is known for bench " + bench);
        text = bench == "vcdl" ? "vcdl bench, DRAWN" : bench + " bench, schematic";
    }
    auto mark = text.find("DRAWN");
    if (mark != std::string::npos)
        text.replace(mark, 5, drawn);
    return text;
}

std::vector<FigureLine> figureLines(const Configuration& configuration, const std::vector<TableRow>& table,
                                    const std::map<std::string, std::string>& pending, LineNetlist line) {
    std::map<std::string, const SpecRow*> byAbout;
    for (const SpecRow& row : configuration.rows) {
        if (byAbout.count(row.about))
            throw std::runtime_error("rows " + byAbout[row.about]->name + " and " + row.name +
                                     " share their description, so the table cannot tell them apart");
        byAbout[row.about] = &row;
    }

    std::vector<FigureLine> result;
    std::map<std::string, bool> printed;
    for (const TableRow& entry : table) {
        auto found = byAbout.find(entry.about);
        if (found == byAbout.end())
            throw std::runtime_error("the run's table has a row that the configuration does not: '" + entry.about + "'");
        const SpecRow& row = *found->second;
        if (printed[row.name])
            throw std::runtime_error("row " + row.name + " is printed twice");
        printed[row.name] = true;

        std::string bench = row.figure.substr(0, row.figure.find('.'));
        FigureLine figure{row.name, row.about, withUnit(entry.limit, entry.unit),
                          entry.worst.empty() ? "not measured" : withUnit(entry.worst, entry.unit),
                          cornerText(configuration, row, entry.where), sourceText(configuration, bench, line),
                          entry.status};

        std::string key = configuration.name + ":spec:" + row.name;
        for (const auto& [pattern, reason] : pending)
            if (fnmatch(pattern.c_str(), key.c_str(), 0) == 0) {
                figure.status += ", pending: " + reason;
                break;
            }
        result.push_back(figure);
    }

    for (const SpecRow& row : configuration.rows)
        if (!printed[row.name])
            throw std::runtime_error("row " + row.name + " of the configuration is missing from the run's table");
    return result;
}

std::string renderFigures(const std::vector<FigureLine>& lines) {
    std::string text = "| Row | Measures | Limit | Worst | Corner | Source | Status |\n"
                       "|---|---|---|---|---|---|---|\n";
    for (const FigureLine& line : lines)
        text += "| " + line.row + " | " + escapeCell(line.about) + " | " + line.limit + " | " + line.worst + " | " +
                line.corner + " | " + line.source + " | " + escapeCell(line.status) + " |\n";
    return text;
}

// AREA TABLE
std::string formatArea(double um2) {
    long rounded = std::lround(um2);
    std::string digits = std::to_string(std::labs(rounded));
    for (int i = static_cast<int>(digits.size()) - 3; i > 0; i -= 3)
        digits.insert(static_cast<std::size_t>(i), ",");
    return (rounded < 0 ? "-" : "") + digits;
}

std::vector<AreaLine> areaLines(const Netlists& netlists, const std::string& top,
                                const std::vector<std::string>& blocks, const std::vector<std::string>& arrays,
                                const std::string& drawnBlock, double drawnArea, const std::string& drawnSource,
                                std::optional<double> logicArea, const std::string& logicSource) {
    std::map<std::string, int> instances = blockInstances(netlists, top, blocks);
    std::vector<AreaLine> result;
    for (const std::string& block : blocks) {
        auto count = instances.find(block);
        if (count == instances.end())
            throw std::runtime_error("block " + block + " is not placed under " + top);
        AreaSum sum = subcircuitArea(netlists, block);
        AreaLine line{block, count->second, sum.devices, sum.total(), std::nullopt, ""};
        if (block == drawnBlock) {
            line.area = drawnArea;
            line.source = drawnSource;
        } else if (std::find(arrays.begin(), arrays.end(), block) != arrays.end()) {
            ArrayArea array = arrayArea(netlists, block);
            line.area = array.area() * count->second;
            line.source = "estimate from its " + std::to_string(array.columns) + " x " + std::to_string(array.rows) +
                          " array of fingers";
        } else {
            line.area = routingFactor * sum.total() * count->second;
            line.source = "estimate from device areas";
        }
        result.push_back(line);
    }
    for (const auto& [block, count] : instances)
        if (std::find(blocks.begin(), blocks.end(), block) == blocks.end())
            throw std::runtime_error("block " + block + " has no area line");
    result.push_back({"logic", 1, 0, 0, logicArea, logicSource});
    return result;
}

std::string renderArea(const std::vector<AreaLine>& lines) {
    std::string text = "| Block | Instances | Devices each | Device area each (um2) | Area (um2) | Source |\n"
                       "|---|---|---|---|---|---|\n";
    double total = 0;
    std::string missing;
    bool estimated = false;
    for (const AreaLine& line : lines) {
        bool logic = line.block == "logic";
        text += "| " + line.block + " | " + (logic ? "" : std::to_string(line.instances)) + " | " +
                (logic ? "" : std::to_string(line.devices)) + " | " + (logic ? "" : formatArea(line.deviceArea)) +
                " | " + (line.area ? formatArea(*line.area) : "") + " | " + line.source + " |\n";
        if (line.area)
            total += *line.area;
        else
            missing += (missing.empty() ? "" : ", ") + line.block;
        estimated = estimated || line.source.rfind("estimate", 0) == 0;
    }
    std::string note = estimated ? "estimate" : "";
    if (!missing.empty())
        note += std::string(note.empty() ? "" : ", ") + "without " + missing;
    text += "| total | | | | " + formatArea(total) + " | " + note + " |\n";
    return text;
}

// SWITCH CLOCK TABLE
std::string runCorner(const Configuration& configuration, const std::string& folder) {
    static const std::regex tempSuffix(R"(^(.+)_temp_(-?[0-9]+(\.[0-9]+)?)$)");
    std::smatch match;
    std::string name = folder;
    std::optional<double> temp;
    if (std::regex_match(folder, match, tempSuffix)) {
        name = match[1];
        temp = dll::parseNumber(match[2], "run " + folder + " temp");
    }
    for (const CornerInfo& corner : configuration.corners)
        if (corner.name == name)
            return name + " " + plain(corner.vdd) + " V, " + plain(temp ? *temp : corner.temp) + " C";
    throw std::runtime_error("run " + folder + " names no corner of the configuration");
}

// Named figures of one deck's run.log, each printed once, after its measure check passed
std::map<std::string, double> passedFigures(const std::string& log, const std::vector<std::string>& names) {
    static const std::regex line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$)");
    std::map<std::string, double> values;
    int number = 0;
    for (const std::string& text : lines(dll::readFile(log))) {
        ++number;
        std::smatch match;
        if (!std::regex_match(text, match, line))
            continue;
        std::string name = match[1];
        if (name != "meas_ok" && std::find(names.begin(), names.end(), name) == names.end())
            continue;
        std::string where = log + ":" + std::to_string(number);
        if (values.count(name))
            throw std::runtime_error(where + ": " + name + " printed twice");
        values[name] = dll::parseNumber(trim(match[2]), where + ": " + name);
    }
    auto ok = values.find("meas_ok");
    if (ok == values.end() || ok->second != 1)
        throw std::runtime_error(log + ": the measure check did not pass (meas_ok " +
                                 (ok == values.end() ? std::string("missing") : plain(ok->second)) + ")");
    for (const std::string& name : names)
        if (!values.count(name))
            throw std::runtime_error(log + " gives no " + name);
    return values;
}

std::vector<SwitchLine> switchLines(const Configuration& configuration, const std::string& runFolder) {
    struct Wanted {
        std::string figure;
        std::string measures;
        bool least;
    };
    static const std::vector<Wanted> wanted = {
        {"ref_high_ps", "shortest CK_REF high time, rising to falling through the turn-off level", true},
        {"data_high_ps", "shortest CK_DATA high time, rising to falling through the turn-off level", true},
        {"gap_ref_rise_ps", "shortest gap from CK_DATA falling to CK_REF rising through the turn-off level", true},
        {"gap_data_rise_ps", "shortest gap from CK_REF falling to CK_DATA rising through the turn-off level", true},
        {"ref_rise_ps", "slowest CK_REF rise, 10 to 90%", false},
        {"ref_fall_ps", "slowest CK_REF fall, 90 to 10%", false},
        {"data_rise_ps", "slowest CK_DATA rise, 10 to 90%", false},
        {"data_fall_ps", "slowest CK_DATA fall, 90 to 10%", false},
    };

    fs::path bench = fs::path(runFolder) / "spec" / "drv";
    if (!fs::is_directory(bench))
        throw std::runtime_error(runFolder + " holds no run of the drv bench");
    std::vector<std::string> folders;
    for (const auto& entry : fs::directory_iterator(bench))
        if (entry.is_directory())
            folders.push_back(entry.path().filename().string());
    std::sort(folders.begin(), folders.end());
    if (folders.empty())
        throw std::runtime_error(bench.string() + " holds no run");

    std::vector<SwitchLine> result;
    for (const Wanted& figure : wanted)
        result.push_back({figure.figure, figure.measures, 0, ""});

    std::vector<std::string> names;
    for (const Wanted& figure : wanted)
        names.push_back(figure.figure);
    for (const std::string& folder : folders) {
        std::string log = (bench / folder / "run.log").string();
        std::map<std::string, double> values = passedFigures(log, names);
        std::string corner = runCorner(configuration, folder);
        for (std::size_t i = 0; i < wanted.size(); ++i) {
            auto found = values.find(wanted[i].figure);
            if (found == values.end())
                throw std::runtime_error(log + " gives no " + wanted[i].figure);
            SwitchLine& entry = result[i];
            bool worse = wanted[i].least ? found->second < entry.worst : found->second > entry.worst;
            if (entry.corner.empty() || worse) {
                entry.worst = found->second;
                entry.corner = corner;
            }
        }
    }
    return result;
}

std::string renderSwitch(const std::vector<SwitchLine>& lines) {
    std::string text = "| Figure | Measures | Worst | Corner |\n"
                       "|---|---|---|---|\n";
    for (const SwitchLine& line : lines) {
        char worst[32];
        std::snprintf(worst, sizeof worst, "%.1f ps", line.worst);
        text += "| " + line.figure + " | " + escapeCell(line.measures) + " | " + worst + " | " + line.corner + " |\n";
    }
    return text;
}

// MISMATCH TABLE
std::vector<MismatchLine> mismatchLines(const std::string& runFolder) {
    static const std::vector<std::string> terms = {"rx_ps", "drv_ps", "pfd_ps", "pump_ps", "spe_ps"};

    fs::path bench = fs::path(runFolder) / "spec" / "mismatch";
    if (!fs::is_directory(bench))
        throw std::runtime_error(runFolder + " holds no run of the mismatch bench");
    std::vector<std::string> folders;
    for (const auto& entry : fs::directory_iterator(bench))
        if (entry.is_directory() && entry.path().filename().string().find("_sample_") != std::string::npos)
            folders.push_back(entry.path().filename().string());
    std::sort(folders.begin(), folders.end());
    if (folders.size() < 2)
        throw std::runtime_error(bench.string() + " holds " + std::to_string(folders.size()) +
                                 " samples, a spread needs at least two");

    std::map<std::string, std::vector<double>> values;
    for (const std::string& folder : folders) {
        std::map<std::string, double> sample = passedFigures((bench / folder / "run.log").string(), terms);
        for (const std::string& term : terms)
            values[term].push_back(sample.at(term));
    }

    std::vector<MismatchLine> result;
    for (const std::string& term : terms) {
        const std::vector<double>& x = values[term];
        MismatchLine entry;
        entry.term = term;
        entry.samples = static_cast<int>(x.size());
        double sum = 0;
        for (double v : x)
            sum += v;
        entry.mean = sum / x.size();
        double squares = 0;
        for (double v : x)
            squares += (v - entry.mean) * (v - entry.mean);
        entry.sigma = std::sqrt(squares / (x.size() - 1));
        entry.least = *std::min_element(x.begin(), x.end());
        entry.greatest = *std::max_element(x.begin(), x.end());
        result.push_back(entry);
    }
    return result;
}

std::string renderMismatch(const std::vector<MismatchLine>& lines) {
    std::string text = "| Term | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least | Greatest |\n"
                       "|---|---|---|---|---|---|---|---|\n";
    for (const MismatchLine& line : lines) {
        char row[256];
        std::snprintf(row, sizeof row, "| %s | %d | %.2f ps | %.2f ps | %.2f ps | %.2f ps | %.2f ps | %.2f ps |\n",
                      line.term.c_str(), line.samples, line.mean, line.sigma, line.mean - 3 * line.sigma,
                      line.mean + 3 * line.sigma, line.least, line.greatest);
        text += row;
    }
    return text;
}

// DOCUMENT
std::string replaceBetween(const std::string& text, const std::string& begin, const std::string& end,
                           const std::string& content) {
    std::size_t first = text.find(begin);
    std::size_t last = text.find(end);
    if (first == std::string::npos || last == std::string::npos)
        throw std::runtime_error("the document lacks the marker " + (first == std::string::npos ? begin : end));
    if (text.find(begin, first + 1) != std::string::npos || text.find(end, last + 1) != std::string::npos)
        throw std::runtime_error("a marker of " + begin + " appears twice");
    if (last < first)
        throw std::runtime_error(end + " comes before " + begin);
    std::size_t start = text.find('\n', first);
    if (start == std::string::npos || start > last)
        throw std::runtime_error(begin + " must end its line");
    std::size_t stop = text.rfind('\n', last);
    if (stop < start)
        stop = start;
    return text.substr(0, start + 1) + content + text.substr(stop + 1);
}

// PROJECT PATHS

std::string projectPath(const std::string& path, const std::string& root) {
    if (path.empty() || root.empty())
        throw std::runtime_error("a project path needs a path and a root");
    fs::path full = fs::absolute(path).lexically_normal();
    fs::path base = fs::absolute(root).lexically_normal();
    fs::path relative = full.lexically_relative(base);
    if (relative.empty() || relative == "." || *relative.begin() == "..")
        throw std::runtime_error(path + " lies outside the project at " + root);
    std::string text = relative.string();
    while (text.size() > 1 && text.back() == '/')
        text.pop_back();
    return text;
}

}  // namespace datasheet
