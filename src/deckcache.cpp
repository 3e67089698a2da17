#include "deckcache.hpp"

#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/file.h>
#include <unistd.h>

#include "table.hpp"

namespace dll {

namespace fs = std::filesystem;

namespace {

constexpr int includeDepth = 8;

std::string includeTarget(const std::string& line) {
    std::string rest = line.substr(8);
    auto start = rest.find_first_not_of(" \t");
    if (start == std::string::npos)
        throw std::runtime_error("an include names no file: " + line);
    rest = rest.substr(start);
    if (rest[0] == '"' || rest[0] == '\'') {
        auto end = rest.find(rest[0], 1);
        if (end == std::string::npos)
            throw std::runtime_error("an include's quote is not closed: " + line);
        return rest.substr(1, end - 1);
    }
    return rest.substr(0, rest.find_first_of(" \t"));
}

bool kitFile(const std::string& path) {
    return path.find("/libs.tech/") != std::string::npos || path.find("/libs.ref/") != std::string::npos;
}

void expand(const std::string& path, int depth, std::ostringstream& out) {
    if (depth > includeDepth)
        throw std::runtime_error("includes nest deeper than " + std::to_string(includeDepth) + " at " + path);
    std::istringstream lines(readFile(path));
    std::string line;
    bool first = depth == 0;
    while (std::getline(lines, line)) {
        // The title line of the deck itself names the deck, its corner and temperature
        bool title = first;
        first = false;
        auto at = line.find_first_not_of(" \t\r");
        if (at == std::string::npos || (line[at] == '*' && !title))
            continue;
        std::string text = line.substr(at);
        if (text.rfind(".include", 0) == 0 || text.rfind(".INCLUDE", 0) == 0) {
            std::string target = includeTarget(text);
            if (kitFile(target)) {
                out << ".include " << target << "\n";
                continue;
            }
            std::string resolved = target[0] == '/' ? target : (fs::path(path).parent_path() / target).string();
            out << ".include-begin\n";
            expand(resolved, depth + 1, out);
            out << ".include-end\n";
            continue;
        }
        out << text << "\n";
    }
}

void copyFile(const fs::path& from, const fs::path& to) {
    std::error_code error;
    fs::copy_file(from, to, fs::copy_options::overwrite_existing, error);
    if (error)
        throw std::runtime_error("cannot copy " + from.string() + " to " + to.string() + ": " + error.message());
}

}  // namespace

std::string deckIdentity(const std::string& path) {
    std::ostringstream out;
    expand(path, 0, out);
    return out.str();
}

std::string identityKey(const std::string& identity) {
    std::uint64_t hash = 14695981039346656037ULL;
    for (unsigned char c : identity) {
        hash ^= c;
        hash *= 1099511628211ULL;
    }
    char text[17];
    std::snprintf(text, sizeof text, "%016llx", static_cast<unsigned long long>(hash));
    return text;
}

std::vector<std::string> deckOutputs(const std::string& control) {
    std::vector<std::string> outputs;
    std::istringstream lines(control);
    std::string line;
    while (std::getline(lines, line)) {
        std::vector<std::string> words = splitWhitespace(line);
        if (words.empty() || words[0] != "wrdata")
            continue;
        if (words.size() < 2)
            throw std::runtime_error("a wrdata command names no file: " + line);
        if (words[1].find('/') != std::string::npos)
            throw std::runtime_error("a deck's data file must sit in its run folder: " + words[1]);
        outputs.push_back(words[1]);
    }
    return outputs;
}

DeckCache::DeckCache(std::string folder) : folder_(std::move(folder)) {
    std::error_code error;
    fs::create_directories(folder_, error);
    if (error)
        throw std::runtime_error("cannot make the deck cache " + folder_ + ": " + error.message());
}

namespace {

int openLock(const std::string& folder, const std::string& key) {
    std::string path = folder + "/" + key + ".lock";
    int handle = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (handle < 0)
        throw std::runtime_error("cannot open " + path + ": " + std::strerror(errno));
    return handle;
}

}  // namespace

int DeckCache::tryLock(const std::string& key) const {
    int handle = openLock(folder_, key);
    if (flock(handle, LOCK_EX | LOCK_NB) == 0)
        return handle;
    int reason = errno;
    close(handle);
    if (reason != EWOULDBLOCK)
        throw std::runtime_error("cannot lock the deck cache entry " + key + ": " + std::strerror(reason));
    return -1;
}

int DeckCache::lock(const std::string& key) const {
    int handle = openLock(folder_, key);
    while (flock(handle, LOCK_EX) != 0) {
        if (errno != EINTR) {
            int reason = errno;
            close(handle);
            throw std::runtime_error("cannot lock the deck cache entry " + key + ": " + std::strerror(reason));
        }
    }
    return handle;
}

void DeckCache::unlock(int handle) {
    if (handle >= 0)
        close(handle);
}

bool DeckCache::restore(const std::string& key, const std::string& identity, const std::string& runFolder,
                        const std::string& log, const std::vector<std::string>& outputs) const {
    fs::path entry = fs::path(folder_) / key;
    if (!fs::exists(entry / "identity"))
        return false;
    if (readFile((entry / "identity").string()) != identity)
        return false;
    for (const std::string& output : outputs)
        if (!fs::exists(entry / output))
            throw std::runtime_error("deck cache entry " + entry.string() + " lacks " + output);
    copyFile(entry / "log", log);
    for (const std::string& output : outputs)
        copyFile(entry / output, fs::path(runFolder) / output);
    std::string source = readFile((entry / "source").string());
    std::ofstream note(log, std::ios::app);
    note << "dllbench: result of the same deck, run in " << source << ", taken from the deck cache\n";
    if (!note)
        throw std::runtime_error("cannot write " + log);
    return true;
}

void DeckCache::store(const std::string& key, const std::string& identity, const std::string& runFolder,
                      const std::string& log, const std::vector<std::string>& outputs) const {
    fs::path entry = fs::path(folder_) / key;
    fs::path staging = fs::path(folder_) / (key + ".new" + std::to_string(getpid()));
    std::error_code error;
    fs::remove_all(staging, error);
    fs::remove_all(entry, error);
    fs::create_directories(staging, error);
    if (error)
        throw std::runtime_error("cannot make " + staging.string() + ": " + error.message());
    copyFile(log, staging / "log");
    for (const std::string& output : outputs)
        copyFile(fs::path(runFolder) / output, staging / output);
    {
        std::ofstream source(staging / "source");
        source << runFolder;
        std::ofstream text(staging / "identity", std::ios::binary);
        text << identity;
        if (!source || !text)
            throw std::runtime_error("cannot write the deck cache entry " + staging.string());
    }
    // The identity is written last into the staging folder and the folder renamed whole, so a
    // reader sees a complete entry or none
    fs::rename(staging, entry, error);
    if (error)
        throw std::runtime_error("cannot store " + entry.string() + ": " + error.message());
}

}  // namespace dll
