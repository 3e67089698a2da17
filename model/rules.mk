# Loop model around the Verilated logic
MODEL_GOAL := $(.DEFAULT_GOAL)
MODEL_BUILD ?= build
RTL_DIR ?= rtl
VERILATOR ?= verilator

MODEL_VDIR := $(MODEL_BUILD)/verilated
MODEL_OBJ := $(MODEL_BUILD)/obj/model
MODEL_LIB := $(MODEL_BUILD)/libdllmodel.a
MODEL_BIN := $(MODEL_BUILD)/bin
MODEL_RTL := $(wildcard $(RTL_DIR)/*.sv)
MODEL_VSTAMP := $(MODEL_VDIR)/.built
VERILATOR_INCLUDE = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include

MODEL_SOURCES := model/params.cpp model/line.cpp model/logic.cpp model/simulator.cpp model/loop_model.cpp
MODEL_OBJECTS := $(MODEL_SOURCES:model/%.cpp=$(MODEL_OBJ)/%.o)
MODEL_FLAGS = $(CXXFLAGS) -MMD -MP -Imodel -I$(MODEL_VDIR) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
MODEL_LDLIBS := -pthread

.PHONY: model model-test logic-bench

model: $(MODEL_LIB) $(MODEL_BIN)/logicbench $(MODEL_BIN)/model_tests

# Verilated dll_ctrl
$(MODEL_VSTAMP): $(MODEL_RTL)
	@test -n "$(MODEL_RTL)" || { echo "no SystemVerilog under $(RTL_DIR)" >&2; exit 1; }
	@mkdir -p $(MODEL_VDIR)
	$(VERILATOR) --cc --build -j 1 --no-timing -Wno-fatal --top-module dll_ctrl -Mdir $(MODEL_VDIR) $(MODEL_RTL)
	@touch $@

# One archive with the model and the Verilated logic
$(MODEL_LIB): $(MODEL_OBJECTS) $(MODEL_VSTAMP)
	@rm -f $@
	{ echo "create $@"; for object in $(MODEL_OBJECTS); do echo "addmod $$object"; done; \
	  echo "addlib $(MODEL_VDIR)/Vdll_ctrl__ALL.a"; echo "addlib $(MODEL_VDIR)/libverilated.a"; \
	  echo save; echo end; } | ar -M

$(MODEL_OBJ)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c -o $@ $<

$(MODEL_OBJ)/logic.o: $(MODEL_VSTAMP)

$(MODEL_OBJ)/tests/%.o: model/tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c -o $@ $<

$(MODEL_BIN)/logicbench: $(MODEL_OBJ)/logic_bench.o $(MODEL_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(MODEL_LDLIBS)

$(MODEL_BIN)/model_tests: $(MODEL_OBJ)/tests/model_tests.o $(MODEL_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(MODEL_LDLIBS)

model-test: $(MODEL_BIN)/model_tests
	$(MODEL_BIN)/model_tests

logic-bench: $(MODEL_BIN)/logicbench
	$(MODEL_BIN)/logicbench tests/cases/params_tt_cold.txt tests/cases/params_tt_hot.txt

-include $(wildcard $(MODEL_OBJ)/*.d $(MODEL_OBJ)/tests/*.d)

# Leave the default goal to the including Makefile
.DEFAULT_GOAL := $(MODEL_GOAL)
