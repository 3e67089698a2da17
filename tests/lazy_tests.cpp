#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>

#include "lazy.hpp"
#include "line.hpp"
#include "loop_model.hpp"
#include "params.hpp"
#include "checks.hpp"

using namespace dll;

using namespace checks;

namespace {

bool throwsWith(const std::function<void()>& action, const std::string& text) {
    try {
        action();
    } catch (const std::exception& error) {
        return std::string(error.what()).find(text) != std::string::npos;
    }
    return false;
}

std::string readText(const std::string& path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// The parameter set with only the listed bands left in its line table
std::string partialText(const std::string& full, const std::string& bands) {
    std::istringstream lines(full);
    std::ostringstream out;
    std::string line;
    while (std::getline(lines, line)) {
        bool bandLine = line.rfind("band", 0) == 0 && line.size() > 4;
        if (bandLine && bands.find(line[4]) == std::string::npos)
            continue;
        out << line << "\n";
    }
    out << "bands";
    for (char band : bands)
        out << " " << band;
    out << "\n";
    return out.str();
}

LineTable bandRows(const dllmodel::Params& full, int band) {
    LineTable table;
    for (std::size_t i = 0; i < full.bandVc[band].size(); ++i)
        table.rows.push_back({band, full.bandVc[band][i], full.bandDelay[band][i]});
    return table;
}

dllmodel::Params withTable(const dllmodel::Params& full, const LineTable& table) {
    dllmodel::Params params = full;
    params.measured.fill(false);
    for (int band = 0; band < dllmodel::bandCount; ++band) {
        params.bandVc[band].clear();
        params.bandDelay[band].clear();
    }
    for (const LineRow& row : table.rows) {
        params.measured[row.band] = true;
        params.bandVc[row.band].push_back(row.vc);
        params.bandDelay[row.band].push_back(row.delay);
    }
    return params;
}

void partialReader() {
    const std::string path = "cases/params_tt_cold.txt";
    std::string full = readText(path);
    check("full parameter set reads", !throwsWith([&] { dllmodel::parseParams(full, path); }, ""));

    std::string bandZero = partialText(full, "0");
    check("partial table refused where the full one is needed",
          throwsWith([&] { dllmodel::parseParams(bandZero, "band 0 only"); }, "needs all four"));
    check("partial table read where the caller allows it",
          !throwsWith([&] { dllmodel::parseParams(bandZero, "band 0 only", true); }, ""));
    check("partial table without band 0 refused",
          throwsWith([&] { dllmodel::parseParams(partialText(full, "12"), "bands 1 2", true); }, "band 0"));
    std::string listedMissing = partialText(full, "0");
    listedMissing.replace(listedMissing.find("bands 0"), 7, "bands 0 1");
    check("band listed without its rows refused",
          throwsWith([&] { dllmodel::parseParams(listedMissing, "listed", true); }, "missing key band1_vc"));
    // make params writes the list of measured bands, which each case below replaces
    std::string unlisted = full;
    std::size_t listAt = unlisted.find("\nbands ");
    if (listAt != std::string::npos)
        unlisted.erase(listAt + 1, unlisted.find('\n', listAt + 1) - listAt);
    check("rows of an unlisted band refused",
          throwsWith([&] { dllmodel::parseParams(unlisted + "bands 0\n", "unlisted", true); }, "does not list"));
    check("garbled band list refused",
          throwsWith([&] { dllmodel::parseParams(unlisted + "bands 0 x\n", "garbled", true); }, "not a number"));
    check("band out of range refused",
          throwsWith([&] { dllmodel::parseParams(unlisted + "bands 0 1 2 3 4\n", "range", true); }, "not a new band"));

    // The model stops with a typed error when its search leaves the table
    dllmodel::Params partial = dllmodel::parseParams(bandZero, "band 0 only", true);
    int missing = -1;
    try {
        dllmodel::runLock(partial, 100e6);
    } catch (const dllmodel::MissingBand& error) {
        missing = error.band();
    }
    check("search at 100 MHz stops at the first band it lacks", missing == 1, "band " + std::to_string(missing));
    check("blending a partial table refused",
          throwsWith([&] { dllmodel::blendParams(partial, partial, 0.5); }, "partial"));
}

void lazyAgainstFull(double frequency, int measurements) {
    const std::string path = "cases/params_tt_cold.txt";
    dllmodel::Params full = dllmodel::readParams(path);
    dllmodel::LockResult reference = dllmodel::runLock(full, frequency);
    std::string at = std::to_string(static_cast<int>(frequency / 1e6)) + " MHz";

    std::vector<int> asked;
    LazySearch search = lazySearch(
        frequency,
        [&](int band) {
            asked.push_back(band);
            return bandRows(full, band);
        },
        [&](const LineTable& table) { return withTable(full, table); });
    check("lazy search locks at " + at, search.lock.locked && search.lock.onePeriod);
    check("lazy search gives the full table's band at " + at, search.lock.band == reference.band,
          std::to_string(search.lock.band) + " against " + std::to_string(reference.band));
    check("lazy search gives the full table's vc at " + at, std::fabs(search.lock.vc - reference.vc) < 1e-9,
          std::to_string(search.lock.vc) + " V against " + std::to_string(reference.vc) + " V");
    check("lazy search measures " + std::to_string(measurements) + " bands at " + at,
          search.measurements == measurements && static_cast<int>(asked.size()) == measurements);
    check("lazy search starts in band 0 at " + at, !asked.empty() && asked.front() == 0);
}

void lazyFailures() {
    dllmodel::Params full = dllmodel::readParams("cases/params_tt_cold.txt");
    check("a sweep that returns another band fails",
          throwsWith(
              [&] {
                  lazySearch(100e6, [&](int band) { return bandRows(full, band == 0 ? 0 : 3); },
                             [&](const LineTable& table) { return withTable(full, table); });
              },
              "returned a row of band"));
    check("a sweep that returns no rows fails",
          throwsWith([&] { lazySearch(100e6, [](int) { return LineTable{}; },
                                      [&](const LineTable& table) { return withTable(full, table); }); },
                     "fewer than two rows"));
}

}  // namespace

void lazyTableTests() {
    partialReader();
    lazyAgainstFull(200e6, 1);
    lazyAgainstFull(100e6, 3);
    lazyFailures();
}
