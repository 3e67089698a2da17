#include "lazy.hpp"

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

}  // namespace dll
