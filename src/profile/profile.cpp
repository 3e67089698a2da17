#include <algorithm>
#include <cerrno>
#include <charconv>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <thread>
#include <tuple>
#include <utility>
#include <vector>

#include <dirent.h>
#include <fcntl.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace {

const char* usage =
    "usage: profile watch --out FILE [--runs build/signoff] --stop FILE [--interval 0.5]\n"
    "       profile table SAMPLES\n";

const std::vector<std::string> fields = {"pid", "start_ticks", "folder", "command", "cpu_s", "first_s", "last_s"};

std::string joined(const std::vector<std::string>& parts, const std::string& separator) {
    std::string text;
    for (std::size_t i = 0; i < parts.size(); ++i)
        text += (i ? separator : "") + parts[i];
    return text;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::size_t begin = 0;
    for (std::size_t end; (end = text.find(separator, begin)) != std::string::npos; begin = end + 1)
        parts.push_back(text.substr(begin, end - begin));
    parts.push_back(text.substr(begin));
    return parts;
}

std::string fixed(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// A process can end between open and read, and libstdc++'s filebuf throws on that read error
// (ESRCH) whatever the stream's exception mask, so /proc is read with plain POSIX calls.
std::optional<std::string> readBytes(const std::string& path) {
    int file = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
    if (file < 0)
        return std::nullopt;
    std::string text;
    char buffer[4096];
    for (;;) {
        ssize_t count = ::read(file, buffer, sizeof buffer);
        if (count < 0 && errno == EINTR)
            continue;
        if (count < 0) {
            ::close(file);
            return std::nullopt;
        }
        if (count == 0)
            break;
        text.append(buffer, static_cast<std::size_t>(count));
    }
    ::close(file);
    return text;
}

// Plain decimal number with optional surrounding whitespace. inf and nan are refused, so that an
// unreadable sample never reaches the sums.
std::optional<double> decimal(const std::string& text) {
    const char* space = " \t\n\r\v\f";
    std::size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return std::nullopt;
    std::string body = text.substr(first, text.find_last_not_of(space) - first + 1);

    std::size_t at = 0;
    auto digits = [&] {
        std::size_t from = at;
        while (at < body.size() && body[at] >= '0' && body[at] <= '9')
            ++at;
        return at - from;
    };
    if (at < body.size() && (body[at] == '+' || body[at] == '-'))
        ++at;
    std::size_t mantissa = digits();
    if (at < body.size() && body[at] == '.') {
        ++at;
        mantissa += digits();
    }
    if (mantissa == 0)
        return std::nullopt;
    if (at < body.size() && (body[at] == 'e' || body[at] == 'E')) {
        ++at;
        if (at < body.size() && (body[at] == '+' || body[at] == '-'))
            ++at;
        if (digits() == 0)
            return std::nullopt;
    }
    if (at != body.size())
        return std::nullopt;

    double value = std::strtod(body.c_str(), nullptr);
    if (!std::isfinite(value))
        return std::nullopt;
    return value;
}

// SAMPLING

struct Stat {
    std::string command;
    double cpu;
    long long startTicks;
};

struct Process {
    long pid;
    long long startTicks;
    std::string folder;
    std::string command;
    double cpu;
    double first;
    double last;
};

std::optional<long long> integer(const std::string& text) {
    long long value = 0;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (error != std::errc() || end != text.data() + text.size())
        return std::nullopt;
    return value;
}

// The command may hold spaces and parentheses, so it is taken between the first "(" and the last ")"
std::optional<Stat> readStat(long pid, double clockTicks) {
    auto text = readBytes("/proc/" + std::to_string(pid) + "/stat");
    if (!text)
        return std::nullopt;
    std::size_t open = text->find('('), close = text->rfind(')');
    if (open == std::string::npos || close == std::string::npos || close < open)
        return std::nullopt;

    std::vector<std::string> words;
    std::size_t at = close + 1;
    while (true) {
        at = text->find_first_not_of(" \t\n", at);
        if (at == std::string::npos)
            break;
        std::size_t end = text->find_first_of(" \t\n", at);
        words.push_back(text->substr(at, end == std::string::npos ? std::string::npos : end - at));
        at = end;
    }

    // utime, stime and starttime are fields 14, 15 and 22 of stat, counted from 1
    if (words.size() < 20)
        return std::nullopt;
    auto user = integer(words[11]), system = integer(words[12]), start = integer(words[19]);
    if (!user || !system || !start)
        return std::nullopt;
    return Stat{text->substr(open + 1, close - open - 1), (*user + *system) / clockTicks, *start};
}

// A bench's processes carry its SIGNOFF_DIR, and the others are placed by their own folder
std::optional<std::string> runFolder(long pid, const std::string& runs) {
    std::string proc = "/proc/" + std::to_string(pid);
    const std::string key = "SIGNOFF_DIR=";
    if (auto environment = readBytes(proc + "/environ"))
        for (const std::string& entry : split(*environment, '\0'))
            if (entry.compare(0, key.size(), key) == 0) {
                std::string folder = entry.substr(key.size());
                if (folder.compare(0, runs.size(), runs) == 0)
                    return folder;
            }

    std::error_code error;
    std::string folder = fs::read_symlink(proc + "/cwd", error).string();
    if (error || folder.compare(0, runs.size(), runs) != 0)
        return std::nullopt;
    return folder;
}

std::string csvField(const std::string& text) {
    if (text.find_first_of(",\"\r\n") == std::string::npos)
        return text;
    std::string quoted = "\"";
    for (char c : text)
        quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
    return quoted + "\"";
}

int watch(const std::string& out, const std::string& runsOption, double interval, const std::string& stop) {
    std::error_code error;
    std::string runs = fs::weakly_canonical(fs::absolute(runsOption), error).string();
    if (error) {
        std::cerr << "profile: " << runsOption << ": " << error.message() << "\n";
        return 1;
    }
    while (runs.size() > 1 && runs.back() == '/')
        runs.pop_back();
    runs += "/";
    double clockTicks = static_cast<double>(sysconf(_SC_CLK_TCK));

    // Processes are told apart by pid and start time, because a pid can be reused during CI
    std::map<std::pair<long, long long>, std::optional<std::size_t>> seen;
    std::vector<Process> processes;
    auto begin = std::chrono::steady_clock::now();
    while (!fs::exists(stop, error)) {
        double now = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
        DIR* directory = opendir("/proc");
        if (!directory) {
            std::cerr << "profile: /proc: " << std::strerror(errno) << "\n";
            return 1;
        }
        while (const dirent* entry = readdir(directory)) {
            std::string name = entry->d_name;
            if (name.find_first_not_of("0123456789") != std::string::npos)
                continue;
            auto pid = integer(name);
            if (!pid)
                continue;
            auto stat = readStat(*pid, clockTicks);
            if (!stat)
                continue;

            auto key = std::make_pair(static_cast<long>(*pid), stat->startTicks);
            auto known = seen.find(key);
            if (known == seen.end()) {
                auto folder = runFolder(*pid, runs);
                if (!folder) {
                    seen[key] = std::nullopt;
                    continue;
                }
                std::string relative = folder->substr(runs.size());
                while (!relative.empty() && relative.back() == '/')
                    relative.pop_back();
                seen[key] = processes.size();
                processes.push_back({key.first, key.second, relative, stat->command, stat->cpu, now, now});
            } else if (known->second) {
                Process& process = processes[*known->second];
                process.cpu = stat->cpu;
                process.last = now;
            }
        }
        closedir(directory);
        std::this_thread::sleep_for(std::chrono::duration<double>(interval));
    }

    std::ofstream stream(out, std::ios::binary);
    stream << joined(fields, ",") << "\n";
    for (const Process& process : processes)
        stream << process.pid << "," << process.startTicks << "," << csvField(process.folder) << ","
               << csvField(process.command) << "," << fixed(process.cpu, 2) << "," << fixed(process.first, 2) << ","
               << fixed(process.last, 2) << "\n";
    stream.close();
    if (!stream) {
        std::cerr << "profile: cannot write " << out << "\n";
        return 1;
    }
    return 0;
}

// SAMPLES FILE

struct Sample {
    std::string folder;
    double cpu;
    double first;
    double last;
};

// Records of a CSV text in the excel dialect: quoted fields may hold commas, doubled quotes and line
// ends, and a line ends at LF, CR or CRLF. A blank line gives an empty record.
std::vector<std::vector<std::string>> csvRecords(const std::string& text) {
    enum State { StartRecord, StartField, InField, InQuoted, QuoteInQuoted, EatLineEnd };
    const int endOfLine = -1;

    std::vector<std::vector<std::string>> records;
    std::vector<std::string> record;
    std::string field;
    State state = StartRecord;
    auto save = [&] {
        record.push_back(field);
        field.clear();
    };
    auto lineEnd = [](int c) { return c == '\n' || c == '\r' || c == endOfLine; };

    auto process = [&](int c) {
        switch (state) {
        case StartRecord:
            if (c == endOfLine)
                return;
            if (c == '\n' || c == '\r') {
                state = EatLineEnd;
                return;
            }
            state = StartField;
            [[fallthrough]];
        case StartField:
            if (lineEnd(c)) {
                save();
                state = c == endOfLine ? StartRecord : EatLineEnd;
            } else if (c == '"') {
                state = InQuoted;
            } else if (c == ',') {
                save();
            } else {
                field += static_cast<char>(c);
                state = InField;
            }
            return;
        case InField:
            if (lineEnd(c)) {
                save();
                state = c == endOfLine ? StartRecord : EatLineEnd;
            } else if (c == ',') {
                save();
                state = StartField;
            } else {
                field += static_cast<char>(c);
            }
            return;
        case InQuoted:
            if (c == '"')
                state = QuoteInQuoted;
            else if (c != endOfLine)
                field += static_cast<char>(c);
            return;
        case QuoteInQuoted:
            if (c == '"') {
                field += '"';
                state = InQuoted;
            } else if (c == ',') {
                save();
                state = StartField;
            } else if (lineEnd(c)) {
                save();
                state = c == endOfLine ? StartRecord : EatLineEnd;
            } else {
                field += static_cast<char>(c);
                state = InField;
            }
            return;
        case EatLineEnd:
            if (c == endOfLine)
                state = StartRecord;
            return;
        }
    };

    // Each physical line is followed by an end-of-line mark, and a record is complete once the
    // parser is back at the start of a record
    std::size_t at = 0;
    while (at < text.size()) {
        std::size_t end = text.find_first_of("\r\n", at);
        end = end == std::string::npos ? text.size() : end + (text[end] == '\r' && end + 1 < text.size() &&
                                                                        text[end + 1] == '\n' ? 2 : 1);
        for (; at < end; ++at)
            process(static_cast<unsigned char>(text[at]));
        process(endOfLine);
        if (state == StartRecord) {
            records.push_back(record);
            record.clear();
        }
    }

    // A quoted field left open at the end of the file ends there
    if (state == InQuoted || !field.empty()) {
        save();
        records.push_back(record);
    }
    return records;
}

std::vector<Sample> readSamples(const std::string& path) {
    errno = 0;
    auto text = readBytes(path);
    if (!text)
        throw std::runtime_error(path + ": " + (errno ? std::strerror(errno) : "cannot be read"));
    if (text->find('\0') != std::string::npos)
        throw std::runtime_error(path + " holds a NUL character");

    auto records = csvRecords(*text);
    if (records.empty() || records.front() != fields)
        throw std::runtime_error(path + " does not start with the header " + joined(fields, ","));

    // Blank lines are skipped and not counted
    std::vector<Sample> samples;
    int line = 1;
    for (std::size_t i = 1; i < records.size(); ++i) {
        const auto& record = records[i];
        if (record.empty())
            continue;
        ++line;
        std::string where = path + ", line " + std::to_string(line) + ": not a sample";
        if (record.size() < fields.size())
            throw std::runtime_error(where);
        auto cpu = decimal(record[4]), first = decimal(record[5]), last = decimal(record[6]);
        if (!cpu || !first || !last || record[2].empty() || *cpu < 0 || *last < *first)
            throw std::runtime_error(where);
        samples.push_back({record[2], *cpu, *first, *last});
    }
    if (samples.empty())
        throw std::runtime_error(path + " holds no samples");
    return samples;
}

// TABLE

struct RunName {
    std::string configuration;
    std::string bench;
    std::string point;

    bool operator<(const RunName& other) const {
        return std::tie(configuration, bench, point) < std::tie(other.configuration, other.bench, other.point);
    }
};

struct Run {
    RunName name;
    double cpu;
    double first;
    double last;
};

// A fault's reruns count under the fault, and a spec run is named by the bench and point after "spec"
RunName runName(const std::string& folder) {
    std::vector<std::string> parts = split(folder, '/');
    auto tail = [&](std::size_t from, std::size_t to) {
        std::vector<std::string> slice;
        for (std::size_t i = from; i < std::min(to, parts.size()); ++i)
            slice.push_back(parts[i]);
        std::string text = joined(slice, "/");
        return text.empty() ? std::string("-") : text;
    };

    if (parts.size() > 2 && parts[1] == "faults")
        return {parts[0], "faults", parts[2]};
    if (parts.size() > 2 && std::find(parts.begin() + 1, parts.end() - 1, "spec") != parts.end() - 1) {
        std::size_t at = std::find(parts.begin(), parts.end(), "spec") - parts.begin();
        return {parts[0], parts[at + 1], tail(at + 2, parts.size())};
    }
    return {parts[0], tail(1, 2), tail(2, parts.size())};
}

// Runs in the order they were first met, which breaks every tie below
std::vector<Run> runsOf(const std::vector<Sample>& samples) {
    std::vector<Run> runs;
    std::map<RunName, std::size_t> index;
    for (const Sample& sample : samples) {
        RunName name = runName(sample.folder);
        auto found = index.find(name);
        if (found == index.end()) {
            found = index.emplace(name, runs.size()).first;
            runs.push_back({name, 0.0, sample.first, sample.last});
        }
        Run& run = runs[found->second];
        run.cpu += sample.cpu;
        run.first = std::min(run.first, sample.first);
        run.last = std::max(run.last, sample.last);
    }
    return runs;
}

std::string minutes(double seconds) { return fixed(seconds / 60, 1); }

std::string spaced(const RunName& name) { return name.configuration + " " + name.bench + " " + name.point; }

std::string table(const std::vector<Sample>& samples) {
    std::vector<Run> runs = runsOf(samples);
    std::vector<std::string> lines = {"| configuration | bench | point | start (min) | end (min) | wall (min) | CPU (min) |",
                                      "|---|---|---|---|---|---|---|"};

    // RUNS
    std::vector<Run> ordered = runs;
    std::stable_sort(ordered.begin(), ordered.end(), [](const Run& a, const Run& b) {
        return std::tie(a.name.configuration, a.name.bench, a.first) <
               std::tie(b.name.configuration, b.name.bench, b.first);
    });
    for (const Run& run : ordered)
        lines.push_back("| " + run.name.configuration + " | " + run.name.bench + " | " + run.name.point + " | " +
                        minutes(run.first) + " | " + minutes(run.last) + " | " + minutes(run.last - run.first) +
                        " | " + minutes(run.cpu) + " |");

    // BENCHES
    std::vector<std::pair<std::pair<std::string, std::string>, double>> benches;
    for (const Run& run : runs) {
        auto key = std::make_pair(run.name.configuration, run.name.bench);
        auto found = std::find_if(benches.begin(), benches.end(), [&](const auto& bench) { return bench.first == key; });
        if (found == benches.end())
            found = benches.insert(benches.end(), {key, 0.0});
        found->second += run.cpu;
    }
    std::stable_sort(benches.begin(), benches.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
    lines.insert(lines.end(), {"", "| configuration | bench | CPU (min) |", "|---|---|---|"});
    for (const auto& [key, cpu] : benches)
        lines.push_back("| " + key.first + " | " + key.second + " | " + minutes(cpu) + " |");

    // SUMMARY
    const Run* longest = &runs.front();
    const Run* lastToEnd = &runs.front();
    double total = 0;
    for (const Run& run : runs) {
        if (run.last - run.first > longest->last - longest->first)
            longest = &run;
        if (run.last > lastToEnd->last)
            lastToEnd = &run;
        total += run.cpu;
    }
    lines.insert(lines.end(), {"", "sampled CPU in run folders: " + minutes(total) + " min",
                               "longest run: " + spaced(longest->name) + ", " +
                                   minutes(longest->last - longest->first) + " min",
                               "last to end: " + spaced(lastToEnd->name) + ", at " + minutes(lastToEnd->last) + " min"});
    return joined(lines, "\n") + "\n";
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    if (arguments.empty()) {
        std::cerr << usage;
        return 2;
    }
    std::string command = arguments.front();

    if (command == "table") {
        if (arguments.size() != 2 || arguments[1].empty() || arguments[1][0] == '-') {
            std::cerr << usage;
            return 2;
        }
        try {
            std::cout << table(readSamples(arguments[1]));
        } catch (const std::exception& error) {
            std::cerr << "profile: " << error.what() << "\n";
            return 1;
        }
        return 0;
    }

    if (command != "watch") {
        std::cerr << usage;
        return 2;
    }
    std::map<std::string, std::string> options = {{"runs", "build/signoff"}, {"interval", "0.5"}};
    for (std::size_t i = 1; i < arguments.size(); ++i) {
        std::string option = arguments[i], value;
        std::size_t equals = option.find('=');
        if (equals != std::string::npos) {
            value = option.substr(equals + 1);
            option = option.substr(0, equals);
        } else if (i + 1 < arguments.size()) {
            value = arguments[++i];
        } else {
            std::cerr << "profile: " << option << " needs a value\n" << usage;
            return 2;
        }
        if (option != "--out" && option != "--runs" && option != "--stop" && option != "--interval") {
            std::cerr << "profile: unknown option " << option << "\n" << usage;
            return 2;
        }
        options[option.substr(2)] = value;
    }
    for (const char* name : {"out", "stop"})
        if (options[name].empty()) {
            std::cerr << "profile: --" << name << " is missing\n" << usage;
            return 2;
        }
    auto interval = decimal(options["interval"]);
    if (!interval || *interval <= 0) {
        std::cerr << "profile: --interval must be a positive number of seconds\n" << usage;
        return 2;
    }
    return watch(options["out"], options["runs"], *interval, options["stop"]);
}
