CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
OBJ := build/obj

LIB_SOURCES := src/measure.cpp src/response.cpp src/table.cpp src/corner.cpp src/spice.cpp src/bench.cpp src/loop.cpp src/params.cpp
LIB_OBJECTS := $(LIB_SOURCES:src/%.cpp=$(OBJ)/%.o)
TEST_SOURCES := $(wildcard tests/*.cpp)
TEST_OBJECTS := $(TEST_SOURCES:tests/%.cpp=$(OBJ)/tests/%.o)

.PHONY: all unit check loop-tt plots params clean

all: $(BIN)/dllbench $(BIN)/unit_tests model

# Logic and loop model rules
include rtl/rules.mk
include model/rules.mk

$(BIN)/dllbench: $(OBJ)/main.o $(LIB_OBJECTS) $(MODEL_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(MODEL_LDLIBS)

$(BIN)/unit_tests: $(TEST_OBJECTS) $(LIB_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: src/%.cpp $(wildcard src/*.hpp) $(wildcard model/*.hpp) | $(OBJ)
	$(CXX) $(CXXFLAGS) -Imodel -c -o $@ $<

$(OBJ)/tests/%.o: tests/%.cpp $(wildcard src/*.hpp) | $(OBJ)/tests
	$(CXX) $(CXXFLAGS) -Isrc -c -o $@ $<

$(BIN) $(OBJ) $(OBJ)/tests:
	mkdir -p $@

# Unit tests of the measurement code and the model, then the logic's own checks
unit: $(BIN)/unit_tests model
	cd tests && ../$(BIN)/unit_tests
	$(MODEL_BIN)/model_tests
	$(MAKE) -s rtl-lint rtl-sequence reset-selftest

# Sign-off of every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all unit
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

# Transistor loop at the typical corner, with its figures
loop-tt: all
	signoff sim signoff/dll.toml loop --corner tt

# Plots from the last typical loop run (gnuplot)
plots: build/runs/tt/line_table.csv build/runs/tt/loop_error.csv
	gnuplot plots/tuning.gp
	gnuplot plots/lock.gp

build/runs/tt/line_table.csv build/runs/tt/loop_error.csv:
	@echo "run make loop-tt first" >&2; exit 1

clean:
	rm -rf $(BIN) $(OBJ) build/verilated build/rtl build/libdllmodel.a
