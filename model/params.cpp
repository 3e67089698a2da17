#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace dllmodel {

namespace {

using Table = std::vector<double>& (*)(Params&);

struct Key {
    const char* name;
    double Params::*scalar;
    Table table;
    bool logarithmic;
    bool optional;
};

// KEY LIST
const Key keys[] = {
    {"vdd", &Params::vdd, nullptr, false, false},
    {"temp", &Params::temp, nullptr, false, false},
    {"c_loop", &Params::cLoop, nullptr, false, false},
    {"pump_vc", nullptr, [](Params& p) -> std::vector<double>& { return p.pumpVc; }, false, false},
    {"pump_up", nullptr, [](Params& p) -> std::vector<double>& { return p.pumpUp; }, false, false},
    {"pump_dn", nullptr, [](Params& p) -> std::vector<double>& { return p.pumpDn; }, false, false},
    {"preset_v", &Params::presetV, nullptr, false, false},
    {"preset_time", &Params::presetTime, nullptr, false, false},
    {"pfd_reset", &Params::pfdReset, nullptr, false, false},
    {"pfd_offset_vc", nullptr, [](Params& p) -> std::vector<double>& { return p.pfdOffsetVc; }, false, false},
    {"pfd_offset", nullptr, [](Params& p) -> std::vector<double>& { return p.pfdOffset; }, false, false},
    {"vc_floor", &Params::vcFloor, nullptr, false, false},
    {"vc_inner_floor", &Params::vcInnerFloor, nullptr, false, false},
    {"vc_inner_top", &Params::vcInnerTop, nullptr, false, false},
    {"vc_top", &Params::vcTop, nullptr, false, false},
    {"lockwin_early", &Params::lockwinEarly, nullptr, false, false},
    {"lockwin_late", &Params::lockwinLate, nullptr, false, false},
    {"bias_start", &Params::biasStart, nullptr, false, false},
    {"refmon_timeout", &Params::refmonTimeout, nullptr, false, false},
    {"line_lag", &Params::lineLag, nullptr, false, true},
    {"line_sense", &Params::lineSense, nullptr, false, true},
    {"pfd_gain", &Params::pfdGain, nullptr, false, true},
    {"band0_vc", nullptr, [](Params& p) -> std::vector<double>& { return p.bandVc[0]; }, false, false},
    {"band0_delay", nullptr, [](Params& p) -> std::vector<double>& { return p.bandDelay[0]; }, true, false},
    {"band1_vc", nullptr, [](Params& p) -> std::vector<double>& { return p.bandVc[1]; }, false, false},
    {"band1_delay", nullptr, [](Params& p) -> std::vector<double>& { return p.bandDelay[1]; }, true, false},
    {"band2_vc", nullptr, [](Params& p) -> std::vector<double>& { return p.bandVc[2]; }, false, false},
    {"band2_delay", nullptr, [](Params& p) -> std::vector<double>& { return p.bandDelay[2]; }, true, false},
    {"band3_vc", nullptr, [](Params& p) -> std::vector<double>& { return p.bandVc[3]; }, false, false},
    {"band3_delay", nullptr, [](Params& p) -> std::vector<double>& { return p.bandDelay[3]; }, true, false},
};

const Key* findKey(const std::string& name) {
    for (const Key& key : keys)
        if (name == key.name)
            return &key;
    return nullptr;
}

double parseValue(const std::string& word, const std::string& where) {
    const char* begin = word.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + word + "' is not a number");
    return value;
}

void checkTable(const std::string& source, const std::string& xName, const std::vector<double>& x,
                const std::string& yName, const std::vector<double>& y) {
    if (x.size() != y.size())
        throw std::runtime_error(source + ": " + xName + " has " + std::to_string(x.size()) + " values and " +
                                 yName + " has " + std::to_string(y.size()));
    if (x.size() < 2)
        throw std::runtime_error(source + ": " + xName + " needs at least two points");
    for (std::size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1]))
            throw std::runtime_error(source + ": " + xName + " is not in rising order at point " +
                                     std::to_string(i + 1));
}

void checkPositive(const std::string& source, const std::string& name, double value) {
    if (!(value > 0))
        throw std::runtime_error(source + ": " + name + " must be positive");
}

bool isBandKey(const std::string& name, int& band) {
    if (name.size() < 6 || name.compare(0, 4, "band") != 0 || name[4] < '0' || name[4] >= '0' + bandCount)
        return false;
    band = name[4] - '0';
    return name.compare(5, std::string::npos, "_vc") == 0 || name.compare(5, std::string::npos, "_delay") == 0;
}

void validate(const Params& p) {
    const std::string& s = p.source;
    checkTable(s, "pump_vc", p.pumpVc, "pump_up", p.pumpUp);
    checkTable(s, "pump_vc", p.pumpVc, "pump_dn", p.pumpDn);
    for (std::size_t i = 0; i < p.pumpVc.size(); ++i) {
        checkPositive(s, "pump_up", p.pumpUp[i]);
        checkPositive(s, "pump_dn", p.pumpDn[i]);
    }
    checkTable(s, "pfd_offset_vc", p.pfdOffsetVc, "pfd_offset", p.pfdOffset);
    for (double offset : p.pfdOffset)
        if (!(std::fabs(offset) < 1e-9))
            throw std::runtime_error(s + ": pfd_offset " + std::to_string(offset) + " s is not plausible");

    // Delay must fall as vc rises, or the loop would have the wrong sign somewhere
    for (int band = 0; band < bandCount; ++band) {
        if (!p.measured[band])
            continue;
        std::string prefix = "band" + std::to_string(band);
        checkTable(s, prefix + "_vc", p.bandVc[band], prefix + "_delay", p.bandDelay[band]);
        const std::vector<double>& delay = p.bandDelay[band];
        for (std::size_t i = 0; i < delay.size(); ++i) {
            checkPositive(s, prefix + "_delay", delay[i]);
            if (i > 0 && !(delay[i] < delay[i - 1]))
                throw std::runtime_error(s + ": " + prefix + "_delay does not fall with vc at point " +
                                         std::to_string(i + 1));
        }
    }

    checkPositive(s, "vdd", p.vdd);
    checkPositive(s, "c_loop", p.cLoop);
    checkPositive(s, "preset_time", p.presetTime);
    checkPositive(s, "pfd_reset", p.pfdReset);
    // Either edge may lie past zero, as long as the window has a width
    if (!(p.lockwinEarly + p.lockwinLate > 0 && std::fabs(p.lockwinEarly) < 1e-9 && std::fabs(p.lockwinLate) < 1e-9))
        throw std::runtime_error(s + ": lockwin_early and lockwin_late give no window");
    checkPositive(s, "refmon_timeout", p.refmonTimeout);
    if (p.biasStart < 0)
        throw std::runtime_error(s + ": bias_start is negative");
    if (!(p.lineLag >= 0 && p.lineLag < 1e-6))
        throw std::runtime_error(s + ": line_lag must lie between 0 and 1 us");
    if (!(p.lineSense >= 0 && p.lineSense < 1e-6))
        throw std::runtime_error(s + ": line_sense must lie between 0 and 1 us");
    if (!(p.pfdGain > 0.3 && p.pfdGain < 2))
        throw std::runtime_error(s + ": pfd_gain must lie between 0.3 and 2");
    if (!(p.vcFloor < p.vcInnerFloor && p.vcInnerFloor < p.vcInnerTop && p.vcInnerTop < p.vcTop))
        throw std::runtime_error(s + ": VCMON levels are not in the order floor, inner floor, inner top, top");
}

}  // namespace

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.empty() || x.size() != y.size())
        throw std::runtime_error("interpolation needs matching tables of x and y");
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t i = 0;
    while (!(at < x[i + 1]))
        ++i;
    return y[i] + (at - x[i]) / (x[i + 1] - x[i]) * (y[i + 1] - y[i]);
}

double Params::pfdOffsetAt(double vc) const { return interpolate(pfdOffsetVc, pfdOffset, vc); }

bool Params::complete() const {
    for (bool band : measured)
        if (!band)
            return false;
    return true;
}

Params parseParams(const std::string& text, const std::string& source, bool allowPartial) {
    Params params;
    params.source = source;
    std::map<std::string, bool> seen;
    bool bandList = false;
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string name;
        if (!(words >> name))
            continue;

        // MEASURED BANDS
        if (name == "bands") {
            if (bandList)
                throw std::runtime_error(where + ": key bands given twice");
            bandList = true;
            params.measured.fill(false);
            std::string word;
            while (words >> word) {
                double value = parseValue(word, where);
                int band = static_cast<int>(value);
                if (value != band || band < 0 || band >= bandCount || params.measured[band])
                    throw std::runtime_error(where + ": '" + word + "' is not a new band from 0 to 3");
                params.measured[band] = true;
            }
            continue;
        }

        const Key* key = findKey(name);
        if (!key)
            throw std::runtime_error(where + ": unknown key " + name);
        if (seen[name])
            throw std::runtime_error(where + ": key " + name + " given twice");
        seen[name] = true;

        std::vector<double> values;
        std::string word;
        while (words >> word)
            values.push_back(parseValue(word, where));
        if (values.empty())
            throw std::runtime_error(where + ": key " + name + " has no value");
        if (key->scalar) {
            if (values.size() != 1)
                throw std::runtime_error(where + ": key " + name + " takes one value");
            params.*(key->scalar) = values.front();
        } else {
            key->table(params) = values;
        }
    }

    for (const Key& key : keys) {
        int band = 0;
        bool unmeasured = isBandKey(key.name, band) && !params.measured[band];
        if (unmeasured && seen[key.name])
            throw std::runtime_error(source + ": key " + key.name + " is given for a band that bands does not list");
        if (!unmeasured && !key.optional && !seen[key.name])
            throw std::runtime_error(source + ": missing key " + key.name);
    }
    if (bandList && !params.complete() && !allowPartial) {
        std::string listed;
        for (int band = 0; band < bandCount; ++band)
            if (params.measured[band])
                listed += " " + std::to_string(band);
        throw std::runtime_error(source + ": the line table holds only band" + listed +
                                 ", and this reader needs all four");
    }
    if (!params.measured[0] && !params.complete())
        throw std::runtime_error(source + ": a partial line table must hold band 0, where the search starts");
    validate(params);
    return params;
}

Params readParams(const std::string& path, bool allowPartial) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open parameter set " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parseParams(text.str(), path, allowPartial);
}

Params blendParams(const Params& first, const Params& second, double weight) {
    Params a = first;
    Params b = second;
    Params blend = first;
    blend.source = first.source + " .. " + second.source;
    if (!first.complete() || !second.complete())
        throw std::runtime_error("cannot blend " + blend.source + ": a line table is partial");
    for (const Key& key : keys) {
        if (key.scalar) {
            blend.*(key.scalar) = (1 - weight) * (first.*(key.scalar)) + weight * (second.*(key.scalar));
            continue;
        }
        const std::vector<double>& from = key.table(a);
        const std::vector<double>& to = key.table(b);
        if (from.size() != to.size())
            throw std::runtime_error(std::string("cannot blend ") + key.name + ": tables differ in length");
        std::vector<double>& out = key.table(blend);
        for (std::size_t i = 0; i < from.size(); ++i)
            out[i] = key.logarithmic ? std::exp((1 - weight) * std::log(from[i]) + weight * std::log(to[i]))
                                     : (1 - weight) * from[i] + weight * to[i];
    }
    validate(blend);
    return blend;
}

}  // namespace dllmodel
