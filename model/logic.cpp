#include "logic.hpp"

#include "Vdll_ctrl.h"
#include "verilated.h"

namespace dllmodel {

struct Logic::Model {
    VerilatedContext context;
    Vdll_ctrl top{&context};
};

int bandFromGray(int code) {
    static const int bands[4] = {0, 1, 3, 2};
    return bands[code & 3];
}

Logic::Logic() : model_(std::make_unique<Model>()) {
    model_->top.clk = 0;
    eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::clock(bool level) {
    model_->top.clk = level;
    eval();
}

void Logic::eval() {
    Vdll_ctrl& top = model_->top;
    top.rst_n = inputs.rstN;
    top.present = inputs.present;
    top.early = inputs.early;
    top.late = inputs.late;
    top.harm = inputs.harm;
    top.low = inputs.low;
    top.high = inputs.high;
    top.inlow = inputs.inlow;
    top.inhigh = inputs.inhigh;
    top.sel = inputs.sel;
    top.we = inputs.we;
    top.addr = inputs.addr & 3;
    top.wdata = inputs.wdata;
    top.eval();
}

LogicOutputs Logic::outputs() const {
    const Vdll_ctrl& top = model_->top;
    LogicOutputs out;
    out.bandCode = top.band & 3;
    out.band = bandFromGray(out.bandCode);
    out.preset = top.preset;
    out.pfdEn = top.pfd_en;
    out.biasEn = top.bias_en;
    out.lock = top.lock;
    out.calFail = top.cal_fail;
    out.rdata = top.rdata;
    return out;
}

}  // namespace dllmodel
