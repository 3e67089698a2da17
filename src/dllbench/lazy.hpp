#pragma once

#include <functional>

#include "bench.hpp"
#include "loop_model.hpp"

namespace dll {

struct LazySearch {
    dllmodel::Params model;
    dllmodel::LockResult lock;
    LineTable table;
    int measurements = 0;  // bands measured, in the order the search asked for them
};

// Runs the model's search from reset with the line table measured so far, starting with
// band 0. A band the search reaches without a table is measured, and the search starts
// again from reset, so the result is the one the full table gives.
LazySearch lazySearch(double frequency, const std::function<LineTable(int band)>& measureBand,
                      const std::function<dllmodel::Params(const LineTable& table)>& parameters);

// A band whose longest path falls short of the period by more than this share cannot lock
// at one period, whatever its delays inside the window
constexpr double shortBandMargin = 0.05;

// True when every delay of the band in the table is more than shortBandMargin short of the period
bool bandTooShort(const LineTable& table, int band, double period);

}  // namespace dll
