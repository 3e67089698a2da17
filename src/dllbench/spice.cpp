#include "spice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <sched.h>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include "report.hpp"
#include "table.hpp"

namespace dll {

const std::vector<std::string> benchCellNames = {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_2"};

std::string number(double value) {
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

namespace {

void writeFile(const std::string& path, const std::string& text) {
    std::ofstream output(path);
    if (!output)
        throw std::runtime_error("cannot write " + path);
    output << text;
    if (!output)
        throw std::runtime_error("error writing " + path);
}

// Kit library path from the model includes of the header
std::string kitCellLibrary(const std::string& header) {
    std::istringstream lines(readFile(header));
    std::string line;
    while (std::getline(lines, line)) {
        auto at = line.find("/libs.tech/");
        if (line.rfind(".include", 0) != 0 || at == std::string::npos)
            continue;
        auto start = line.find_first_not_of(" \t", 8);
        std::string pdk = line.substr(start, at - start);
        if (!pdk.empty() && (pdk[0] == '"' || pdk[0] == '\''))
            pdk.erase(0, 1);
        return pdk + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    }
    throw std::runtime_error("header " + header + " names no kit library folder");
}

std::string extractSubcircuit(const std::string& library, const std::string& name) {
    std::istringstream lines(readFile(library));
    std::string line, text;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (!inside && line.rfind(".subckt " + name + " ", 0) == 0)
            inside = true;
        if (inside) {
            text += line + "\n";
            if (line.rfind(".ends", 0) == 0)
                return text;
        }
    }
    throw std::runtime_error(library + " has no complete subcircuit " + name);
}

pid_t launch(const std::string& dir, const std::string& deck, const std::string& log) {
    pid_t pid = fork();
    if (pid < 0)
        throw std::runtime_error("cannot start ngspice: " + std::string(std::strerror(errno)));
    if (pid == 0) {
        int output = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (output < 0 || chdir(dir.c_str()) != 0)
            _exit(127);
        dup2(output, 1);
        dup2(output, 2);
        close(output);
        execlp("ngspice", "ngspice", "-b", deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    return pid;
}

std::string logProblem(const std::string& log, int status) {
    if (!WIFEXITED(status))
        return "ngspice was stopped by a signal";
    if (WEXITSTATUS(status) == 127)
        return "ngspice could not be started";
    if (WEXITSTATUS(status) != 0)
        return "ngspice exited with status " + std::to_string(WEXITSTATUS(status));
    std::istringstream lines(readFile(log));
    std::string line;
    while (std::getline(lines, line)) {
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos)
            continue;
        std::string text = line.substr(first);
        if (text.rfind("Error", 0) == 0 || text.rfind("error", 0) == 0 ||
            text.find("Timestep too small") != std::string::npos ||
            text.find("simulation(s) aborted") != std::string::npos)
            return "ngspice reported: " + text;
    }
    return "";
}

// signoff hands a command bench its cores through OMP_NUM_THREADS, and the process may be
// held to fewer CPUs still, so the smaller of the two bounds the ngspice runs started at once
int givenCores() {
    cpu_set_t set;
    int allowed = sched_getaffinity(0, sizeof set, &set) == 0 ? CPU_COUNT(&set) : 1;
    int given = allowed;
    if (const char* threads = std::getenv("OMP_NUM_THREADS")) {
        double value = parseNumber(threads, "OMP_NUM_THREADS");
        if (!(value >= 1) || value != std::floor(value))
            throw std::runtime_error("OMP_NUM_THREADS must be a whole number of at least 1");
        given = static_cast<int>(value);
    }
    return std::max(1, std::min(allowed, given));
}

}  // namespace

Workspace::Workspace(const Corner& corner) : corner_(corner), jobs_(givenCores()) {
    if (access(corner_.dir.c_str(), W_OK) != 0)
        throw std::runtime_error("run folder " + corner_.dir + " is not writable");
    if (access(corePath().c_str(), R_OK) != 0)
        throw std::runtime_error("core netlist " + corePath() + " is missing");

    // Same session settings as the signoff deck runs
    writeFile(path(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nset num_threads=1\n");
    writeBenchCells();
}

void Workspace::writeBenchCells() {
    std::string netlist = readFile(corner_.netlist);
    std::string text;
    for (const std::string& name : benchCellNames) {
        if (netlist.find(".subckt " + name + " ") != std::string::npos)
            continue;
        text += extractSubcircuit(kitCellLibrary(corner_.header), name);
    }
    benchCells_ = path("bench_cells.spice");
    writeFile(benchCells_, text);
}

std::string Workspace::text(const Deck& deck, bool withCore) const {
    const std::string& root = corner_.root;
    std::ostringstream out;
    out << "* dllbench " << deck.name << " at " << corner_.name << ", " << corner_.vdd << " V, "
        << corner_.temp << " C\n";
    out << ".include " << corner_.header << "\n";
    out << ".include " << corner_.netlist << "\n";
    out << ".include " << benchCells_ << "\n";
    out << ".include " << root << "/benches/lib/sources.spice\n";
    out << ".include " << root << "/benches/lib/switches.spice\n";
    if (withCore)
        out << ".include " << corePath() << "\n";
    out << "\n" << deck.body << "\n";
    out << ".options method=trap" << (deck.options.empty() ? "" : " " + deck.options) << "\n";
    out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << deck.control;
    out << "echo \"dllbench.done = 1\"\n.endc\n.end\n";
    return out.str();
}

std::vector<DeckResult> Workspace::run(const std::vector<Deck>& decks, bool withCore) const {
    std::vector<DeckResult> results;
    for (const Deck& deck : decks) {
        writeFile(path(deck.name + ".sp"), text(deck, withCore));
        results.push_back({deck.name, path(deck.name + ".log"), {}});
    }

    // Each pass starts one deck or reaps one, so the passes are bounded by the deck count
    std::map<pid_t, std::size_t> running;
    std::vector<int> status(decks.size(), 0);
    std::size_t next = 0;
    for (std::size_t pass = 0; pass < 2 * decks.size(); ++pass) {
        if (next < decks.size() && static_cast<int>(running.size()) < jobs_) {
            running[launch(corner_.dir, decks[next].name + ".sp", results[next].log)] = next;
            ++next;
            continue;
        }
        int code = 0;
        rusage usage{};
        pid_t done = wait4(-1, &code, 0, &usage);
        if (done < 0)
            throw std::runtime_error("lost track of ngspice: " + std::string(std::strerror(errno)));
        auto entry = running.find(done);
        if (entry == running.end())
            continue;
        status[entry->second] = code;
        double cpu = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                     1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
        note("deck " + decks[entry->second].name + " took " + number(std::round(10 * cpu) / 10) + " CPU-s");
        running.erase(entry);
    }
    if (!running.empty() || next != decks.size())
        throw std::runtime_error("ngspice runs did not all finish");

    std::string failures;
    for (std::size_t i = 0; i < decks.size(); ++i) {
        std::string problem = logProblem(results[i].log, status[i]);
        if (problem.empty()) {
            results[i].values = readEchoValues(results[i].log);
            if (!results[i].values.count("dllbench.done"))
                problem = "the deck did not reach its end";
        }
        if (!problem.empty())
            failures += "\n  " + results[i].log + ": " + problem;
    }
    if (!failures.empty())
        throw std::runtime_error("simulation failed:" + failures);
    return results;
}

}  // namespace dll
