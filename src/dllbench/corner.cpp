#include "corner.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "table.hpp"

namespace dll {

const std::vector<std::string> coreBlocks = {"rx",  "buf",     "dlyref",  "vcdl",   "pfd",
                                             "cp",  "lf",      "bias",    "vcmon",  "lockwin",
                                             "refmon", "div4", "phgen",   "drv"};

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string requireEnv(const char* name, bool allowEmpty) {
    const char* value = std::getenv(name);
    if (!value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    if (!allowEmpty && !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is empty");
    return value;
}

std::string absolute(const std::string& path, const std::string& root) {
    return (!path.empty() && path[0] == '/') ? path : root + "/" + path;
}

bool isKit(const std::string& name) {
    return name.rfind("sky130_fd_pr__", 0) == 0 || name.rfind("sky130_fd_sc_hd__", 0) == 0;
}

// Logical lines: continuations joined, comments dropped
std::vector<std::string> logicalLines(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        auto semicolon = line.find(';');
        if (semicolon != std::string::npos)
            line.erase(semicolon);
        auto dollar = line.find(" $ ");
        if (dollar != std::string::npos)
            line.erase(dollar);
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos)
            continue;
        line = lower(line.substr(first));
        if (line[0] == '*')
            continue;
        if (line[0] == '+') {
            if (!lines.empty())
                lines.back() += " " + line.substr(1);
            continue;
        }
        lines.push_back(line);
    }
    return lines;
}

std::string behaviour(const std::string& element) {
    static const std::regex sourceFunction(R"((^|[^a-z0-9_])(pwl|pulse|sin)\s*\()");
    char kind = element[0];
    if (std::string("efghab").find(kind) != std::string::npos)
        return std::string("behavioural element '") + element.substr(0, 40) + "'";
    if (kind == 'v' || kind == 'i')
        return std::string("ideal source '") + element.substr(0, 40) + "'";
    if (std::regex_search(element, sourceFunction))
        return std::string("source function in '") + element.substr(0, 40) + "'";
    return "";
}

}  // namespace

Corner readCorner(const std::string& root) {
    Corner corner;
    corner.root = root;
    corner.header = absolute(requireEnv("SIGNOFF_HEADER", false), root);
    corner.netlist = absolute(requireEnv("SIGNOFF_NETLIST", false), root);
    corner.dir = absolute(requireEnv("SIGNOFF_DIR", false), root);
    corner.name = requireEnv("SIGNOFF_CORNER", false);
    corner.process = requireEnv("SIGNOFF_PROCESS", false);
    corner.vdd = parseNumber(requireEnv("SIGNOFF_VDD", false), "SIGNOFF_VDD");
    corner.temp = parseNumber(requireEnv("SIGNOFF_TEMP", false), "SIGNOFF_TEMP");

    // signoff leaves the seed empty outside mismatch runs. The header carries .option seed.
    corner.seed = requireEnv("SIGNOFF_SEED", true);

    if (!(corner.vdd > 1.0 && corner.vdd < 2.5))
        throw std::runtime_error("SIGNOFF_VDD " + std::to_string(corner.vdd) + " V is not a 1.8 V supply");
    if (corner.name.find('/') != std::string::npos || corner.name.find("..") != std::string::npos)
        throw std::runtime_error("SIGNOFF_CORNER '" + corner.name + "' is not a plain name");
    return corner;
}

std::map<std::string, Subcircuit> readSubcircuits(const std::string& path) {
    std::map<std::string, Subcircuit> found;
    Subcircuit* open = nullptr;
    for (const std::string& line : logicalLines(path)) {
        std::vector<std::string> fields = splitWhitespace(line);
        if (fields[0] == ".subckt") {
            if (open)
                throw std::runtime_error(path + ": .subckt " + open->name + " has no .ends");
            if (fields.size() < 2)
                throw std::runtime_error(path + ": .subckt without a name");

            // The kit repeats its cells once for every block, so a repeated name is allowed
            Subcircuit& entry = found[fields[1]];
            entry.name = fields[1];
            entry.elements.clear();
            open = &entry;
        } else if (fields[0] == ".ends") {
            if (!open)
                throw std::runtime_error(path + ": .ends outside a subcircuit");
            open = nullptr;
        } else if (open && line[0] != '.') {
            open->elements.push_back(line);
        }
    }
    if (open)
        throw std::runtime_error(path + ": .subckt " + open->name + " has no .ends");
    return found;
}

std::vector<std::string> instanceTargets(const Subcircuit& subcircuit) {
    std::vector<std::string> targets;
    for (const std::string& element : subcircuit.elements) {
        if (element[0] != 'x')
            continue;
        std::string target;
        for (const std::string& field : splitWhitespace(element)) {
            if (field == "params:" || field.find('=') != std::string::npos)
                break;
            target = field;
        }
        if (!target.empty())
            targets.push_back(target);
    }
    return targets;
}

// HEADER

std::vector<std::string> headerProblems(const std::string& path, const std::string& process,
                                        double vdd, double temp) {
    std::vector<std::string> problems;
    std::vector<std::string> lines = logicalLines(path);
    std::string wanted = lower(process);

    bool processFound = false;
    std::vector<double> temps;
    std::vector<double> supplies;
    static const std::regex supply(R"((^|\s)vdd\s*=\s*([^\s]+))");
    for (const std::string& line : lines) {
        std::vector<std::string> fields = splitWhitespace(line);
        if ((fields[0] == ".include" || fields[0] == ".lib" || fields[0] == ".inc") && fields.size() > 1) {
            std::string file = fields[1];
            for (const std::string& stem : {"parameters_fet_" + wanted, "corners/" + wanted}) {
                auto at = file.find(stem);
                if (at == std::string::npos)
                    continue;
                char next = at + stem.size() < file.size() ? file[at + stem.size()] : '\0';
                if (next == '.' || next == '/' || next == '\0' || next == '"' || next == '\'')
                    processFound = true;
            }
        }
        if (fields[0] == ".temp" && fields.size() > 1)
            temps.push_back(parseNumber(fields[1], path + " .temp"));
        std::smatch match;
        if (fields[0] == ".param" && std::regex_search(line, match, supply))
            supplies.push_back(parseNumber(match[2].str(), path + " vdd="));
    }

    if (!processFound)
        problems.push_back("header " + path + " includes no models of process " + process);
    if (temps.empty())
        problems.push_back("header " + path + " sets no .temp");
    for (double value : temps)
        if (std::fabs(value - temp) > 1e-6)
            problems.push_back("header .temp " + std::to_string(value) + " differs from SIGNOFF_TEMP " +
                               std::to_string(temp));
    if (supplies.empty())
        problems.push_back("header " + path + " sets no vdd parameter");
    for (double value : supplies)
        if (std::fabs(value - vdd) > 1e-6)
            problems.push_back("header vdd=" + std::to_string(value) + " differs from SIGNOFF_VDD " +
                               std::to_string(vdd));
    return problems;
}

void checkHeader(const Corner& corner) {
    std::vector<std::string> problems = headerProblems(corner.header, corner.process, corner.vdd, corner.temp);
    if (problems.empty())
        return;
    std::string message = "corner " + corner.name + " is not set up:";
    for (const std::string& problem : problems)
        message += "\n  " + problem;
    throw std::runtime_error(message);
}

// NETLIST

std::vector<std::string> netlistProblems(const std::map<std::string, Subcircuit>& netlist,
                                         const std::map<std::string, Subcircuit>& core,
                                         const std::vector<std::string>& blocks) {
    std::vector<std::string> problems;

    // Blocks named by the interface and every other one the core instantiates
    std::set<std::string> required(blocks.begin(), blocks.end());
    auto top = core.find("dll_core");
    if (top == core.end()) {
        problems.push_back("core netlist defines no dll_core");
    } else {
        for (const std::string& target : instanceTargets(top->second))
            if (!isKit(target) && !core.count(target))
                required.insert(target);
    }

    // Kit devices and behaviour through the whole hierarchy below a block
    std::function<void(const Subcircuit&, std::set<std::string>&, bool&, std::vector<std::string>&)> walk;
    walk = [&](const Subcircuit& subcircuit, std::set<std::string>& seen, bool& kitFound,
               std::vector<std::string>& found) {
        if (!seen.insert(subcircuit.name).second)
            return;
        for (const std::string& element : subcircuit.elements) {
            std::string problem = behaviour(element);
            if (!problem.empty())
                found.push_back(problem + " in " + subcircuit.name);
        }
        for (const std::string& target : instanceTargets(subcircuit)) {
            if (isKit(target))
                kitFound = true;
            auto child = netlist.find(target);
            if (child != netlist.end())
                walk(child->second, seen, kitFound, found);
        }
    };

    for (const std::string& block : required) {
        auto entry = netlist.find(block);
        if (entry == netlist.end()) {
            problems.push_back("netlist has no subcircuit " + block);
            continue;
        }
        std::set<std::string> seen;
        bool kitFound = false;
        std::vector<std::string> found;
        walk(entry->second, seen, kitFound, found);
        if (!kitFound)
            problems.push_back("block " + block + " holds no kit device");
        for (const std::string& problem : found)
            problems.push_back("block " + block + ": " + problem);
    }

    for (const auto& [name, subcircuit] : core)
        for (const std::string& element : subcircuit.elements) {
            std::string problem = behaviour(element);
            if (!problem.empty())
                problems.push_back("core: " + problem + " in " + name);
        }
    return problems;
}

void checkNetlist(const Corner& corner, const std::string& corePath) {
    std::vector<std::string> problems =
        netlistProblems(readSubcircuits(corner.netlist), readSubcircuits(corePath), coreBlocks);
    if (problems.empty())
        return;
    std::string message = "the netlists are not the transistor blocks of the core:";
    for (const std::string& problem : problems)
        message += "\n  " + problem;
    throw std::runtime_error(message);
}

}  // namespace dll
