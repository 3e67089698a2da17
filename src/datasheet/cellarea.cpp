#include <algorithm>
#include <cstdio>
#include <exception>
#include <iostream>
#include <string>

#include "area.hpp"

using namespace datasheet;

int main(int argc, char** argv) {
    if (argc < 3) {
        std::cerr << "usage: cellarea LEF NETLIST.spice...\n";
        return 2;
    }
    try {
        Netlists netlists;
        netlists.cellSizes = readLefSizes(argv[1]);
        for (int i = 2; i < argc; ++i)
            addSubcircuits(netlists, argv[i]);

        std::printf("subcircuit,devices,mosfet_um2,mim_um2,resistor_um2,cells_um2,devices_um2,estimate_um2\n");
        for (const auto& [name, subcircuit] : netlists.subcircuits) {
            AreaSum sum = subcircuitArea(netlists, name, subcircuit.defaults);
            bool array = std::find(arrayBlocks.begin(), arrayBlocks.end(), name) != arrayBlocks.end();
            double estimate = array ? arrayArea(netlists, name).area() : routingFactor * sum.total();
            std::printf("%s,%d,%.1f,%.1f,%.1f,%.1f,%.1f,%.0f\n", name.c_str(), sum.devices, sum.mosfet, sum.mim,
                        sum.resistor, sum.cells, sum.total(), estimate);
        }
    } catch (const std::exception& error) {
        std::cerr << "cellarea: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
