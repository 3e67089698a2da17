#pragma once

#include <map>
#include <string>
#include <vector>

namespace datasheet {

// Allowance for the two contacted diffusions and the gate contact of one MOSFET, in um2.
// It is about 2 x 0.29 um of contacted diffusion on a 2 um device (the ad and as values in
// cells/) plus a poly contact head.
constexpr double mosfetAllowanceUm2 = 2.0;

// Drawn area over device sum. The drawn line gives 3,240 um2 from signoff against 620 um2
// summed here, and it is the only block drawn in this kit so far.
constexpr double routingFactor = 5.2;

// Kit rules for a block drawn as one array of nfet fingers, in um. Rows of fingers pair up on a
// shared gate contact strip, and tap strips run between the pairs and around the array, so every
// finger stays well inside the kit's 15 um latch-up distance to a tap.
constexpr double contactedDiffusionUm = 0.29;  // 0.17 contact and 0.055 to each gate, rounded up as in ad and as
constexpr double gateContactStripUm = 0.55;    // 0.17 poly contact, 0.19 to the diffusion each side (licon.14)
constexpr double tapStripUm = 0.41;            // 0.17 tap contact, 0.12 of tap each side (licon.7)
constexpr double tapSpacingUm = 0.27;          // diffusion to tap (diff/tap.3)

// Blocks drawn as one regular MOSFET array, counted by the array's size
inline const std::vector<std::string> arrayBlocks = {"decap"};

struct Element {
    std::string name;
    std::string model;                          // subcircuit or kit device
    std::map<std::string, std::string> params;  // as written, lower case keys
    std::string where;
};

struct Subcircuit {
    std::string name;
    std::map<std::string, std::string> defaults;  // params: on the .subckt line
    std::vector<Element> elements;
    int wireLoads = 0;                            // plain R and C elements, no drawn area
    std::string where;
};

struct AreaSum {
    double mosfet = 0;    // W*L*count plus the allowance
    double mim = 0;       // W*L*count
    double resistor = 0;  // W*L*count
    double cells = 0;     // kit standard cells from their LEF size
    int devices = 0;
    int wireLoads = 0;

    double total() const { return mosfet + mim + resistor + cells; }
    AreaSum& add(const AreaSum& other, int count);
};

struct ArrayArea {
    int fingers = 0;
    int columns = 0;
    int rows = 0;
    double width = 0;   // um, guard ring included
    double height = 0;  // um, guard ring included
    double rest = 0;    // device area of the kit resistors beside the array

    double area() const { return width * height + routingFactor * rest; }
};

struct Netlists {
    std::map<std::string, Subcircuit> subcircuits;
    std::map<std::string, double> cellSizes;  // LEF SIZE, um2
};

std::map<std::string, Subcircuit> readSubcircuits(const std::string& path);
void addSubcircuits(Netlists& netlists, const std::string& path);
std::map<std::string, double> readLefSizes(const std::string& path);

// Drawn area of one subcircuit, its instances expanded
AreaSum subcircuitArea(const Netlists& netlists, const std::string& name,
                       const std::map<std::string, std::string>& overrides = {});

// Drawn size of a block that is one array of equal nfet fingers, near square, with its guard
// ring. Kit resistors beside the array are counted as in every other block.
ArrayArea arrayArea(const Netlists& netlists, const std::string& name);

// Instances of each block under top, counted through the levels that are not blocks
std::map<std::string, int> blockInstances(const Netlists& netlists, const std::string& top,
                                          const std::vector<std::string>& blocks);

}  // namespace datasheet
