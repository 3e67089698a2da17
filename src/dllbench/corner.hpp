#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace dll {

// Run settings handed over by signoff
struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    std::string seed;
    std::string header;
    std::string netlist;
    std::string dir;
    std::string root;
};

Corner readCorner(const std::string& root);

// Subcircuit bodies of a SPICE file, names in lower case
struct Subcircuit {
    std::string name;
    std::vector<std::string> elements;  // joined, comment-free, lower case
};

std::map<std::string, Subcircuit> readSubcircuits(const std::string& path);
std::vector<std::string> instanceTargets(const Subcircuit& subcircuit);

void checkHeader(const Corner& corner);
std::vector<std::string> headerProblems(const std::string& path, const std::string& process,
                                        double vdd, double temp);
std::vector<std::string> netlistProblems(const std::map<std::string, Subcircuit>& netlist,
                                         const std::map<std::string, Subcircuit>& core,
                                         const std::vector<std::string>& blocks);
void checkNetlist(const Corner& corner, const std::string& corePath);

extern const std::vector<std::string> coreBlocks;

}  // namespace dll
