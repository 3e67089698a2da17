#pragma once

#include <map>
#include <string>
#include <vector>

#include "corner.hpp"

namespace dll {

struct Deck {
    std::string name;  // file stem inside the run folder
    std::string body;  // circuit lines between the includes and .control
    std::string control;  // commands after set num_threads=1
    std::string options = "";  // added to .options method=trap
};

struct DeckResult {
    std::string name;
    std::string log;
    std::map<std::string, double> values;
};

class Workspace {
public:
    explicit Workspace(const Corner& corner);

    const Corner& corner() const { return corner_; }
    std::string path(const std::string& file) const { return corner_.dir + "/" + file; }
    std::string corePath() const { return corner_.root + "/cells/dll_core.spice"; }

    // Runs the decks, at most jobs at a time, and fails on any error
    std::vector<DeckResult> run(const std::vector<Deck>& decks, bool withCore) const;

private:
    std::string text(const Deck& deck, bool withCore) const;
    void writeBenchCells();

    Corner corner_;
    int jobs_;
    std::string benchCells_;
};

// Bench-side kit cells the core netlist may not carry
extern const std::vector<std::string> benchCellNames;

std::string number(double value);

}  // namespace dll
