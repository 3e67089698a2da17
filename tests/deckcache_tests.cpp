#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include "checks.hpp"
#include "deckcache.hpp"
#include "table.hpp"

using namespace dll;
using namespace checks;

namespace fs = std::filesystem;

namespace {

void write(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream(path) << text;
}

// Two run folders as two benches leave them: the same circuit, each file's first comment naming
// its own bench, and each deck including its own folder's files
void runFolder(const fs::path& folder, const std::string& bench, const std::string& cells,
               const std::string& temperature = "-20") {
    write(folder / "header.spice", "* ff\n.include /opt/kit/libs.tech/models.spice\n.temp " + temperature + "\n");
    write(folder / "cells.spice", "* The cells of bench " + bench + "\n" + cells);
    write(folder / "line_band0.sp", "* dllbench line_band0 at ff, 1.89 V, -20 C\n.include " +
                                        (folder / "header.spice").string() + "\n.include " +
                                        (folder / "cells.spice").string() +
                                        "\nvvc vc 0 0.9\n.control\nwrdata line_band0.txt v(ck_data)\n.endc\n");
}

}  // namespace

void deckCacheTests() {
    const fs::path root = fs::temp_directory_path() / ("deckcache_test_" + std::to_string(getpid()));
    fs::remove_all(root);
    const std::string cells = ".subckt inv a y vdd vss\nxp y a vdd vdd pfet w=1\n.ends\n";

    // IDENTITY
    runFolder(root / "model", "model", cells);
    runFolder(root / "loop", "loop", cells);
    const std::string model = deckIdentity((root / "model/line_band0.sp").string());
    const std::string loop = deckIdentity((root / "loop/line_band0.sp").string());
    same("same circuit from two folders, differing only in comments and paths", identityKey(loop),
         identityKey(model));
    check("identity carries the included circuit", model.find("xp y a vdd vdd pfet w=1") != std::string::npos);
    check("identity names a kit file by path", model.find("/opt/kit/libs.tech/models.spice") != std::string::npos);
    check("identity keeps the deck's title", model.find("line_band0 at ff") != std::string::npos);

    runFolder(root / "rj", "rj", ".subckt inv a y vdd vss\nxp y a vdd vdd pfet w=2\n.ends\n");
    check("one device size changed in an included file gives another key",
          identityKey(deckIdentity((root / "rj/line_band0.sp").string())) != identityKey(model));
    runFolder(root / "hot", "model", cells, "85");
    check("another temperature in the header gives another key",
          identityKey(deckIdentity((root / "hot/line_band0.sp").string())) != identityKey(model));

    write(root / "missing/line_band0.sp", "* deck\n.include " + (root / "missing/none.spice").string() + "\n");
    throws("an include that cannot be read fails", [&] { deckIdentity((root / "missing/line_band0.sp").string()); });
    write(root / "loopback/a.spice", "* a\n.include " + (root / "loopback/a.spice").string() + "\n");
    throws("an include of itself fails at the depth bound",
           [&] { deckIdentity((root / "loopback/a.spice").string()); });
    same("identity key of the empty text is the FNV-1a offset basis", identityKey(""), "cbf29ce484222325");
    same("identity key of 'a'", identityKey("a"), "af63dc4c8601ec8c");

    // OUTPUTS
    std::vector<std::string> outputs = deckOutputs("save v(x)\ntran 1n 10n\nwrdata a.txt v(x)\n  wrdata b.txt v(y)\n");
    check("two wrdata files found", outputs.size() == 2 && outputs[0] == "a.txt" && outputs[1] == "b.txt");
    throws("a wrdata with no file fails", [] { deckOutputs("wrdata\n"); });
    throws("a wrdata into another folder fails", [] { deckOutputs("wrdata ../x.txt v(a)\n"); });

    // STORE AND RESTORE
    DeckCache cache((root / "cache").string());
    const std::string key = identityKey(model);
    write(root / "model/line_band0.log", "dllbench.tlast = 1e-07\ndllbench.done = 1\n");
    write(root / "model/line_band0.txt", "time v(ck_data)\n0 1.8\n");
    int handle = cache.tryLock(key);
    check("a free entry's lock is taken", handle >= 0);
    check("a held entry's lock is refused without waiting", cache.tryLock(key) < 0);
    check("nothing stored yet", !cache.restore(key, model, (root / "loop").string(),
                                                 (root / "loop/line_band0.log").string(), {"line_band0.txt"}));
    cache.store(key, model, (root / "model").string(), (root / "model/line_band0.log").string(), {"line_band0.txt"});
    DeckCache::unlock(handle);
    check("the lock is free again", (handle = cache.tryLock(key)) >= 0);
    DeckCache::unlock(handle);
    check("a stored deck is taken",
          cache.restore(key, loop, (root / "loop").string(), (root / "loop/line_band0.log").string(),
                        {"line_band0.txt"}));
    same("its data file is copied", readFile((root / "loop/line_band0.txt").string()), "time v(ck_data)\n0 1.8\n");
    check("its log keeps the values and says where they were run",
          readEchoValues((root / "loop/line_band0.log").string()).count("dllbench.done") == 1 &&
              readFile((root / "loop/line_band0.log").string()).find((root / "model").string()) != std::string::npos);
    check("an entry under the same key with another identity is not taken",
          !cache.restore(key, model + "x", (root / "rj").string(), (root / "rj/line_band0.log").string(),
                         {"line_band0.txt"}));
    throws("an entry that lacks a data file fails", [&] {
        cache.restore(key, model, (root / "rj").string(), (root / "rj/line_band0.log").string(), {"other.txt"});
    });
    fs::remove_all(root);
}
