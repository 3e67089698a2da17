#pragma once

#include <string>
#include <vector>

namespace dll {

// SHARED DECK RESULTS
// The line, model, loop and rj benches run some decks that are the same circuit at the same corner
// and temperature (the path table of a band, the parameter decks). The first run stores its log and
// data files under the project's build folder, and a later run of the same deck takes them instead
// of simulating again. Two decks are the same when their identities are equal: the deck's text with
// each included file replaced by that file's lines, less comment and blank lines, recursively.
// Kit files are named by path only, since the kit does not change during a run.

// Identity of the deck file at path; fails on an include that cannot be read
std::string deckIdentity(const std::string& path);

// 64-bit FNV-1a of the identity in hexadecimal, the entry's folder name. A stored entry also keeps
// its identity, and an entry whose identity differs is never taken.
std::string identityKey(const std::string& identity);

// Data files a deck writes, from the wrdata commands of its control text
std::vector<std::string> deckOutputs(const std::string& control);

class DeckCache {
public:
    explicit DeckCache(std::string folder);

    // The entry's lock, held while its deck runs: tryLock gives -1 when another run holds it,
    // lock waits for it
    int tryLock(const std::string& key) const;
    int lock(const std::string& key) const;
    static void unlock(int handle);

    // Copies a stored entry's log and data files into the run folder; false when none is stored
    bool restore(const std::string& key, const std::string& identity, const std::string& runFolder,
                 const std::string& log, const std::vector<std::string>& outputs) const;
    // Stores a finished deck's log and data files
    void store(const std::string& key, const std::string& identity, const std::string& runFolder,
               const std::string& log, const std::vector<std::string>& outputs) const;

private:
    std::string folder_;
};

}  // namespace dll
