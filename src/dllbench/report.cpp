#include "report.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>

namespace dll {

void figure(const std::string& name, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.substr(name.find('.') + 1).c_str(), value);
}

void note(const std::string& text) { std::cerr << "dllbench: " << text << "\n"; }

double childrenCpuSeconds() {
    rusage usage{};
    if (getrusage(RUSAGE_CHILDREN, &usage) != 0)
        throw std::runtime_error("cannot read the CPU time of the ngspice runs");
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

void copyForPlots(const Corner& corner, const std::vector<std::string>& files) {
    namespace fs = std::filesystem;
    std::ostringstream folder;
    folder << corner.name << "_" << corner.temp;
    fs::path runs = fs::path(corner.root) / "build" / "runs" / folder.str();
    fs::create_directories(runs);
    for (const std::string& file : files)
        fs::copy_file(file, runs / fs::path(file).filename(), fs::copy_options::overwrite_existing);
}

}  // namespace dll
