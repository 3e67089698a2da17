#include "table.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace dll {

std::vector<std::string> splitWhitespace(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

namespace {

std::vector<std::string> splitComma(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::ifstream openInput(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    return input;
}

DataTable readColumns(const std::string& path, bool comma) {
    std::ifstream input = openInput(path);
    DataTable table;
    table.source = path;

    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(path + " is empty");
    for (const std::string& name : comma ? splitComma(line) : splitWhitespace(line))
        table.names.push_back(trim(name));
    if (table.names.empty())
        throw std::runtime_error(path + " has no column names");
    for (const std::string& name : table.names)
        if (name.empty())
            throw std::runtime_error(path + " has an empty column name");
    table.columns.resize(table.names.size());

    std::size_t lineNumber = 1;
    while (std::getline(input, line)) {
        ++lineNumber;
        if (trim(line).empty())
            continue;
        std::vector<std::string> fields = comma ? splitComma(line) : splitWhitespace(line);
        std::string where = path + " line " + std::to_string(lineNumber);
        if (fields.size() != table.names.size())
            throw std::runtime_error(where + " has " + std::to_string(fields.size()) + " fields, expected " +
                                     std::to_string(table.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            table.columns[i].push_back(parseNumber(trim(fields[i]), where));
    }
    if (table.rows() == 0)
        throw std::runtime_error(path + " has no data rows");
    return table;
}

}  // namespace

const std::vector<double>& DataTable::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw std::runtime_error(source + " has no column " + name);
}

Waveform DataTable::wave(const std::string& timeName, const std::string& valueName) const {
    return {column(timeName), column(valueName)};
}

std::string readFile(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

double parseNumber(const std::string& text, const std::string& where) {
    if (text.empty())
        throw std::runtime_error(where + ": empty number");
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || errno == ERANGE)
        throw std::runtime_error(where + ": cannot read '" + text + "' as a number");
    if (!std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a finite number");
    return value;
}

DataTable readWrdata(const std::string& path) { return readColumns(path, false); }

DataTable readCsv(const std::string& path) { return readColumns(path, true); }

std::map<std::string, double> readEchoValues(const std::string& path) {
    std::ifstream input = openInput(path);
    std::map<std::string, double> values;
    std::string line;
    std::size_t lineNumber = 0;
    while (std::getline(input, line)) {
        ++lineNumber;
        auto equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        std::string name = trim(line.substr(0, equals));
        static const std::regex figure(R"([A-Za-z_][A-Za-z0-9_]*\.[A-Za-z0-9_]+)");
        if (!std::regex_match(name, figure))
            continue;
        std::string where = path + " line " + std::to_string(lineNumber);
        values[name] = parseNumber(trim(line.substr(equals + 3)), where);
    }
    return values;
}

double requireValue(const std::map<std::string, double>& values, const std::string& name,
                    const std::string& source) {
    auto found = values.find(name);
    if (found == values.end())
        throw std::runtime_error(source + " does not give " + name);
    return found->second;
}

// ngspice's echo prints six significant digits, so a stop time that is not round, such as one
// made of 6.667 ns periods, reads up to 5e-6 of itself away from the deck's own
bool reachedEnd(double last, double stop) { return std::fabs(last - stop) <= 1e-5 * std::fabs(stop); }

void writeCsv(const std::string& path, const std::vector<std::string>& names,
              const std::vector<std::vector<double>>& columns) {
    if (names.size() != columns.size())
        throw std::runtime_error("csv " + path + ": names and columns differ in number");
    std::ofstream output(path);
    if (!output)
        throw std::runtime_error("cannot write " + path);
    for (std::size_t i = 0; i < names.size(); ++i)
        output << (i ? "," : "") << names[i];
    output << "\n" << std::setprecision(10);
    std::size_t rows = columns.empty() ? 0 : columns.front().size();
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t i = 0; i < columns.size(); ++i) {
            if (columns[i].size() != rows)
                throw std::runtime_error("csv " + path + ": columns differ in length");
            output << (i ? "," : "") << columns[i][row];
        }
        output << "\n";
    }
    if (!output)
        throw std::runtime_error("error writing " + path);
}

}  // namespace dll
