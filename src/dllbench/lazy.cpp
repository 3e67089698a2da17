#include "lazy.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "line.hpp"

namespace dll {

namespace {

void addBand(LineTable& table, const LineTable& measured, int band) {
    std::size_t before = table.rows.size();
    for (const LineRow& row : measured.rows) {
        if (row.band != band)
            throw std::runtime_error("the line sweep of band " + std::to_string(band) + " returned a row of band " +
                                     std::to_string(row.band));
        table.rows.push_back(row);
    }
    if (table.rows.size() - before < 2)
        throw std::runtime_error("the line sweep of band " + std::to_string(band) + " returned fewer than two rows");
}

}  // namespace

LazySearch lazySearch(double frequency, const std::function<LineTable(int band)>& measureBand,
                      const std::function<dllmodel::Params(const LineTable& table)>& parameters) {
    LazySearch search;
    bool measured[bandCount] = {};
    int next = 0;

    // Each pass measures one more band, so there are at most bandCount of them
    for (int pass = 0; pass < bandCount; ++pass) {
        addBand(search.table, measureBand(next), next);
        measured[next] = true;
        ++search.measurements;
        search.model = parameters(search.table);
        try {
            search.lock = dllmodel::runLock(search.model, frequency);
            return search;
        } catch (const dllmodel::MissingBand& missing) {
            if (missing.band() < 0 || missing.band() >= bandCount || measured[missing.band()])
                throw std::runtime_error("the model asked again for band " + std::to_string(missing.band()) +
                                         ", which is already measured");
            next = missing.band();
        }
    }
    throw std::runtime_error("the model's search asked for a band after all four were measured");
}

bool bandTooShort(const LineTable& table, int band, double period) {
    if (!(std::isfinite(period) && period > 0))
        throw std::runtime_error("a band is judged against a positive period");
    std::vector<double> delays = table.delays(band);
    if (delays.size() < 2)
        throw std::runtime_error("the line table has fewer than two rows in band " + std::to_string(band));
    double longest = 0;
    for (double delay : delays) {
        if (!(std::isfinite(delay) && delay > 0))
            throw std::runtime_error("the line table has a delay that is not a positive number in band " +
                                     std::to_string(band));
        longest = std::max(longest, delay);
    }
    return longest < (1 - shortBandMargin) * period;
}

}  // namespace dll
