CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
OBJ := build/obj

LIB_SOURCES := src/measure.cpp src/table.cpp src/corner.cpp src/spice.cpp src/bench.cpp src/loop.cpp
LIB_OBJECTS := $(LIB_SOURCES:src/%.cpp=$(OBJ)/%.o)
TEST_SOURCES := $(wildcard tests/*.cpp)
TEST_OBJECTS := $(TEST_SOURCES:tests/%.cpp=$(OBJ)/tests/%.o)

.PHONY: all unit clean

all: $(BIN)/dllbench $(BIN)/unit_tests

$(BIN)/dllbench: $(OBJ)/main.o $(LIB_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/unit_tests: $(TEST_OBJECTS) $(LIB_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: src/%.cpp $(wildcard src/*.hpp) | $(OBJ)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(OBJ)/tests/%.o: tests/%.cpp $(wildcard src/*.hpp) | $(OBJ)/tests
	$(CXX) $(CXXFLAGS) -Isrc -c -o $@ $<

$(BIN) $(OBJ) $(OBJ)/tests:
	mkdir -p $@

unit: $(BIN)/unit_tests
	cd tests && ../$(BIN)/unit_tests

clean:
	rm -rf $(BIN) $(OBJ)
