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
          search.measurements == measurements && static_cast<int>(asked.size()) == measurements,
          std::to_string(search.measurements) + " measured, band " + std::to_string(search.lock.band));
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

// Floor and top rows of a band, as the rj bench's first sweep of a band gives them
LineTable rangeRows(const dllmodel::Params& full, int band) {
    LineTable table;
    table.rows.push_back({band, full.bandVc[band].front(), full.bandDelay[band].front()});
    table.rows.push_back({band, full.bandVc[band].back(), full.bandDelay[band].back()});
    return table;
}

void shortBands() {
    LineTable table;
    table.rows = {{1, 0.9, 9.4e-9}, {1, 1.4, 4.3e-9}, {2, 1.4, 6.0e-9}, {2, 0.9, 9.6e-9}};
    check("band with its longest path 6% short of the period is too short", bandTooShort(table, 1, 10e-9));
    check("band with its longest path 4% short of the period may lock", !bandTooShort(table, 2, 10e-9));
    check("longest path found with the floor row last", !bandTooShort(table, 2, 10.1e-9) && bandTooShort(table, 2, 10.2e-9));
    check("band longer than the period may lock", !bandTooShort(table, 1, 5e-9));
    check("band without rows refused", throwsWith([&] { bandTooShort(table, 3, 10e-9); }, "fewer than two rows"));
    LineTable single;
    single.rows = {{0, 0.9, 6e-9}};
    check("band with one row refused", throwsWith([&] { bandTooShort(single, 0, 10e-9); }, "fewer than two rows"));
    LineTable garbled = table;
    garbled.rows[1].delay = std::nan("");
    check("band with a delay that is not a number refused",
          throwsWith([&] { bandTooShort(garbled, 1, 10e-9); }, "not a positive number"));
    check("zero period refused", throwsWith([&] { bandTooShort(table, 1, 0); }, "positive period"));

    // Bands the search passes through keep their floor and top rows only, and the search
    // still ends on the full table's band and vc
    dllmodel::Params full = dllmodel::readParams("cases/params_tt_cold.txt");
    const double frequency = 100e6;
    dllmodel::LockResult reference = dllmodel::runLock(full, frequency);
    std::vector<int> ranged;
    LazySearch search = lazySearch(
        frequency,
        [&](int band) {
            LineTable range = rangeRows(full, band);
            if (bandTooShort(range, band, 1 / frequency)) {
                ranged.push_back(band);
                return range;
            }
            return bandRows(full, band);
        },
        [&](const LineTable& table) { return withTable(full, table); });
    check("short bands passed on their floor and top rows", ranged.size() == 2 && ranged[0] == 0 && ranged[1] == 1,
          std::to_string(ranged.size()) + " bands");
    check("search over short bands gives the full table's band", search.lock.band == reference.band,
          std::to_string(search.lock.band) + " against " + std::to_string(reference.band));
    check("search over short bands gives the full table's vc", std::fabs(search.lock.vc - reference.vc) < 1e-9,
          std::to_string(search.lock.vc) + " V against " + std::to_string(reference.vc) + " V");
}

}  // namespace

void lazyTableTests() {
    partialReader();
    // With the parameter set of tests/cases (make params at 64bf89d, tt, -20 C) the search at
    // 200 MHz locks in band 0 with room, so it measures one band; at 100 MHz it passes through
    // bands 0 to 2 and locks in band 3
    lazyAgainstFull(200e6, 1);
    lazyAgainstFull(100e6, 4);
    lazyFailures();
    shortBands();
}
