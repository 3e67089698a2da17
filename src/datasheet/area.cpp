#include "area.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "table.hpp"

namespace datasheet {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool startsWith(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

// A value with an optional scale suffix, as on a plain R or C line
double spiceValue(const std::string& text, const std::string& where) {
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3}, {"k", 1e3}, {"g", 1e9}, {"t", 1e12}};
    for (const auto& [suffix, scale] : suffixes)
        if (text.size() > suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0)
            return dll::parseNumber(text.substr(0, text.size() - suffix.size()), where) * scale;
    return dll::parseNumber(text, where);
}

// Inline comments start at ';' or at '$' after a blank
std::string stripComment(const std::string& line) {
    std::string text = line.substr(0, line.find(';'));
    for (std::size_t i = 1; i < text.size(); ++i)
        if (text[i] == '$' && std::isspace(static_cast<unsigned char>(text[i - 1])))
            return text.substr(0, i);
    return text;
}

struct Statement {
    std::string text;
    std::string where;
};

std::vector<Statement> statements(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    std::vector<Statement> result;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string text = stripComment(line);
        std::string trimmed = dll::splitWhitespace(text).empty() ? "" : text.substr(text.find_first_not_of(" \t"));
        if (trimmed.empty() || trimmed[0] == '*')
            continue;
        if (trimmed[0] == '+') {
            if (result.empty())
                throw std::runtime_error(path + ":" + std::to_string(number) + ": continuation with nothing before it");
            result.back().text += " " + trimmed.substr(1);
            continue;
        }
        result.push_back({lower(trimmed), path + ":" + std::to_string(number)});
    }
    return result;
}

void splitParameter(const std::string& token, const std::string& where,
                    std::map<std::string, std::string>& params) {
    auto equals = token.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == token.size())
        throw std::runtime_error(where + ": garbled parameter '" + token + "'");
    params[token.substr(0, equals)] = token.substr(equals + 1);
}

Element readInstance(const std::vector<std::string>& fields, const std::string& where) {
    std::size_t first = fields.size();
    for (std::size_t i = 1; i < fields.size(); ++i)
        if (fields[i].find('=') != std::string::npos) {
            first = i;
            break;
        }
    if (first < 3)
        throw std::runtime_error(where + ": instance " + fields[0] + " has no model");
    Element element{fields[0], fields[first - 1], {}, where};
    for (std::size_t i = first; i < fields.size(); ++i)
        splitParameter(fields[i], where, element.params);
    return element;
}

double value(const Element& element, const std::string& key,
             const std::map<std::string, std::string>& scope) {
    auto found = element.params.find(key);
    if (found == element.params.end())
        throw std::runtime_error(element.where + ": " + element.name + " has no " + key);
    std::string text = found->second;
    if (text.size() > 2 && text.front() == '{' && text.back() == '}') {
        std::string name = text.substr(1, text.size() - 2);
        auto parameter = scope.find(name);
        if (parameter == scope.end())
            throw std::runtime_error(element.where + ": " + element.name + " uses " + name +
                                     ", which the subcircuit does not define");
        text = parameter->second;
    }
    return dll::parseNumber(text, element.where + ": " + element.name + " " + key);
}

// W*L of a kit resistor. The fixed-width high_po parts give their width in the name (_0p35 is 0.35 um).
double resistorArea(const Element& element, const std::map<std::string, std::string>& scope) {
    static const std::regex fixedWidth(R"(_([0-9]+)p([0-9]+)$)");
    std::smatch match;
    if (!element.params.count("w") && std::regex_search(element.model, match, fixedWidth))
        return dll::parseNumber(std::string(match[1]) + "." + std::string(match[2]), element.where) *
               value(element, "l", scope);
    return value(element, "w", scope) * value(element, "l", scope);
}

// Parallel count: m in ngspice, mult for the kit's mismatch; where both are given they must agree
int count(const Element& element) {
    auto read = [&](const std::string& key) {
        auto found = element.params.find(key);
        if (found == element.params.end())
            return 0;
        double given = dll::parseNumber(found->second, element.where + ": " + element.name + " " + key);
        if (given < 1 || given != std::floor(given))
            throw std::runtime_error(element.where + ": " + element.name + " " + key + " is not a whole count");
        return static_cast<int>(given);
    };
    int m = read("m");
    int mult = read("mult");
    if (m && mult && m != mult)
        throw std::runtime_error(element.where + ": " + element.name + " has m=" + std::to_string(m) +
                                 " but mult=" + std::to_string(mult));
    return m ? m : (mult ? mult : 1);
}

AreaSum areaOf(const Netlists& netlists, const std::string& name,
               const std::map<std::string, std::string>& overrides, int depth) {
    if (depth > 32)
        throw std::runtime_error("subcircuit " + name + " instantiates itself");
    auto found = netlists.subcircuits.find(name);
    if (found == netlists.subcircuits.end())
        throw std::runtime_error("no subcircuit " + name);
    const Subcircuit& subcircuit = found->second;

    std::map<std::string, std::string> scope = subcircuit.defaults;
    for (const auto& [key, text] : overrides)
        scope[key] = text;

    AreaSum sum;
    sum.wireLoads = subcircuit.wireLoads;
    for (const Element& element : subcircuit.elements) {
        const std::string& model = element.model;
        int parallel = count(element);
        AreaSum part;

        if (startsWith(model, "sky130_fd_pr__nfet") || startsWith(model, "sky130_fd_pr__pfet")) {
            part.mosfet = value(element, "w", scope) * value(element, "l", scope) + mosfetAllowanceUm2;
            part.devices = 1;
        } else if (startsWith(model, "sky130_fd_pr__cap_mim")) {
            part.mim = value(element, "w", scope) * value(element, "l", scope);
            part.devices = 1;
        } else if (startsWith(model, "sky130_fd_pr__res_")) {
            part.resistor = resistorArea(element, scope);
            part.devices = 1;
        } else if (startsWith(model, "sky130_fd_pr__")) {
            throw std::runtime_error(element.where + ": no area rule for kit device " + model);
        } else if (startsWith(model, "sky130_fd_sc_")) {
            auto size = netlists.cellSizes.find(model);
            if (size == netlists.cellSizes.end())
                throw std::runtime_error(element.where + ": no LEF size for " + model);
            part.cells = size->second;
            part.devices = 1;
        } else {
            std::map<std::string, std::string> passed;
            for (const auto& [key, text] : element.params)
                if (key != "m")
                    passed[key] = text;
            part = areaOf(netlists, model, passed, depth + 1);
        }
        sum.add(part, parallel);
    }
    return sum;
}

}  // namespace

AreaSum& AreaSum::add(const AreaSum& other, int count) {
    mosfet += count * other.mosfet;
    mim += count * other.mim;
    resistor += count * other.resistor;
    cells += count * other.cells;
    devices += count * other.devices;
    wireLoads += count * other.wireLoads;
    return *this;
}

std::map<std::string, Subcircuit> readSubcircuits(const std::string& path) {
    std::map<std::string, Subcircuit> result;
    Subcircuit* open = nullptr;
    Subcircuit current;

    for (const Statement& statement : statements(path)) {
        std::vector<std::string> fields = dll::splitWhitespace(statement.text);
        const std::string& head = fields[0];

        if (head == ".subckt") {
            if (open)
                throw std::runtime_error(statement.where + ": .subckt inside " + current.name);
            if (fields.size() < 2)
                throw std::runtime_error(statement.where + ": .subckt with no name");
            current = Subcircuit{fields[1], {}, {}, 0, statement.where};
            for (std::size_t i = 2; i < fields.size(); ++i)
                if (fields[i] != "params:" && fields[i].find('=') != std::string::npos)
                    splitParameter(fields[i], statement.where, current.defaults);
            open = &current;
        } else if (head == ".ends") {
            if (!open)
                throw std::runtime_error(statement.where + ": .ends with no .subckt");
            if (result.count(current.name))
                throw std::runtime_error(statement.where + ": subcircuit " + current.name + " given twice");
            result[current.name] = current;
            open = nullptr;
        } else if (!open) {
            throw std::runtime_error(statement.where + ": '" + head + "' outside a subcircuit");
        } else if (head[0] == 'x') {
            current.elements.push_back(readInstance(fields, statement.where));
        } else if (head[0] == 'r' || head[0] == 'c') {
            if (fields.size() != 4)
                throw std::runtime_error(statement.where + ": garbled wire load " + head);
            spiceValue(fields[3], statement.where + ": " + head);
            ++current.wireLoads;
        } else {
            throw std::runtime_error(statement.where + ": no area rule for '" + head + "'");
        }
    }
    if (open)
        throw std::runtime_error(path + ": subcircuit " + current.name + " has no .ends");
    if (result.empty())
        throw std::runtime_error(path + " holds no subcircuit");
    return result;
}

void addSubcircuits(Netlists& netlists, const std::string& path) {
    for (auto& [name, subcircuit] : readSubcircuits(path)) {
        if (netlists.subcircuits.count(name))
            throw std::runtime_error(subcircuit.where + ": subcircuit " + name + " given twice");
        netlists.subcircuits[name] = subcircuit;
    }
}

std::map<std::string, double> readLefSizes(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    std::map<std::string, double> sizes;
    std::string macro;
    bool sized = false;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::vector<std::string> fields = dll::splitWhitespace(line);
        if (fields.empty())
            continue;
        std::string where = path + ":" + std::to_string(number);
        if (fields[0] == "MACRO" && fields.size() == 2) {
            macro = fields[1];
            sized = false;
        } else if (fields[0] == "SIZE" && !macro.empty()) {
            if (fields.size() != 5 || fields[2] != "BY" || fields[4] != ";")
                throw std::runtime_error(where + ": garbled SIZE of " + macro);
            sizes[lower(macro)] = dll::parseNumber(fields[1], where) * dll::parseNumber(fields[3], where);
            sized = true;
        } else if (fields[0] == "END" && fields.size() == 2 && fields[1] == macro) {
            if (!sized)
                throw std::runtime_error(where + ": macro " + macro + " has no SIZE");
            macro.clear();
        }
    }
    if (!macro.empty())
        throw std::runtime_error(path + ": macro " + macro + " has no END");
    if (sizes.empty())
        throw std::runtime_error(path + " holds no sized macro");
    return sizes;
}

AreaSum subcircuitArea(const Netlists& netlists, const std::string& name,
                       const std::map<std::string, std::string>& overrides) {
    return areaOf(netlists, lower(name), overrides, 0);
}

ArrayArea arrayArea(const Netlists& netlists, const std::string& name) {
    auto found = netlists.subcircuits.find(lower(name));
    if (found == netlists.subcircuits.end())
        throw std::runtime_error("no subcircuit " + name);
    const Subcircuit& subcircuit = found->second;

    // fingers and the kit resistors beside them
    ArrayArea array;
    double width = 0;
    double length = 0;
    for (const Element& element : subcircuit.elements) {
        if (startsWith(element.model, "sky130_fd_pr__nfet_01v8")) {
            double w = value(element, "w", subcircuit.defaults);
            double l = value(element, "l", subcircuit.defaults);
            if (array.fingers > 0 && (w != width || l != length))
                throw std::runtime_error(element.where + ": " + element.name + " is not the size of the other fingers of " +
                                         subcircuit.name);
            width = w;
            length = l;
            array.fingers += count(element);
        } else if (startsWith(element.model, "sky130_fd_pr__res_")) {
            array.rest += count(element) * resistorArea(element, subcircuit.defaults);
        } else {
            throw std::runtime_error(element.where + ": " + element.name + " (" + element.model +
                                     ") does not belong in the array of " + subcircuit.name);
        }
    }
    if (array.fingers == 0)
        throw std::runtime_error("subcircuit " + subcircuit.name + " holds no nfet array");

    // near-square grid of fingers
    array.columns = static_cast<int>(std::ceil(std::sqrt(static_cast<double>(array.fingers))));
    array.rows = (array.fingers + array.columns - 1) / array.columns;
    int contactStrips = (array.rows + 1) / 2;
    int tapStrips = array.rows / 2 + 1 + array.rows % 2;

    // gate pitch along a row, diffusion rows with their strips across, ring on both sides
    array.width = array.columns * (length + contactedDiffusionUm) + contactedDiffusionUm +
                  2 * (tapSpacingUm + tapStripUm);
    array.height = array.rows * (width + tapSpacingUm) + contactStrips * gateContactStripUm + tapStrips * tapStripUm;
    return array;
}

std::map<std::string, int> blockInstances(const Netlists& netlists, const std::string& top,
                                          const std::vector<std::string>& blocks) {
    std::map<std::string, int> counts;
    std::function<void(const std::string&, int, int)> walk = [&](const std::string& name, int multiplier,
                                                                 int depth) {
        if (depth > 32)
            throw std::runtime_error("subcircuit " + name + " instantiates itself");
        auto found = netlists.subcircuits.find(name);
        if (found == netlists.subcircuits.end())
            throw std::runtime_error("no subcircuit " + name);
        for (const Element& element : found->second.elements) {
            int instances = multiplier * count(element);
            if (std::find(blocks.begin(), blocks.end(), element.model) != blocks.end()) {
                for (const auto& [key, text] : element.params)
                    if (key != "m" && key != "mult")
                        throw std::runtime_error(element.where + ": block " + element.model +
                                                 " is placed with parameter " + key);
                counts[element.model] += instances;
            }
            else if (startsWith(element.model, "sky130_"))
                throw std::runtime_error(element.where + ": " + element.name + " sits outside every block");
            else
                walk(element.model, instances, depth + 1);
        }
    };
    walk(lower(top), 1, 0);
    return counts;
}

}  // namespace datasheet
