#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure.hpp"

namespace dll {

// Named numeric columns read from a file
struct DataTable {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    Waveform wave(const std::string& timeName, const std::string& valueName) const;
    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

std::string readFile(const std::string& path);
double parseNumber(const std::string& text, const std::string& where);
std::vector<std::string> splitWhitespace(const std::string& line);

DataTable readWrdata(const std::string& path);
DataTable readCsv(const std::string& path);
std::map<std::string, double> readEchoValues(const std::string& path);
double requireValue(const std::map<std::string, double>& values, const std::string& name,
                    const std::string& source);
// Whether a run's last time point, as echoed, is its stop time
bool reachedEnd(double last, double stop);

void writeCsv(const std::string& path, const std::vector<std::string>& names,
              const std::vector<std::vector<double>>& columns);

}  // namespace dll
