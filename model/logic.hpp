#pragma once

#include <cstdint>
#include <memory>

namespace dllmodel {

struct LogicInputs {
    bool rstN = false;
    bool present = false;
    bool early = false, late = false, harm = false;
    bool low = false, high = false, inlow = false, inhigh = false;
    bool sel = false, we = false;
    std::uint8_t addr = 0;
    std::uint8_t wdata = 0;
};

struct LogicOutputs {
    int band = 0;  // decoded from the Gray code
    int bandCode = 0;
    bool preset = false;
    bool pfdEn = false;
    bool biasEn = false;
    bool lock = false;
    bool calFail = false;
    std::uint8_t rdata = 0;
};

int bandFromGray(int code);

// dll_ctrl as compiled by Verilator
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    LogicInputs inputs;
    void clock(bool level);
    void eval();
    LogicOutputs outputs() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace dllmodel
