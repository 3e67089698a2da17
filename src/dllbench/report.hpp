#pragma once

#include <string>
#include <vector>

#include "corner.hpp"

namespace dll {

// signoff reads bare names and files them under the bench, so loop.spe_ps is printed as spe_ps
void figure(const std::string& name, double value);
void note(const std::string& text);

// CPU time of the finished ngspice runs of this process
double childrenCpuSeconds();

// Copies into build/runs/CORNER_TEMP/ for the plots
void copyForPlots(const Corner& corner, const std::vector<std::string>& files);

}  // namespace dll
