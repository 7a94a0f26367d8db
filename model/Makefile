# Olispan C++ measurement library (model/meas), its CLI and its known-answer
# tests. Build output goes to build/model/ only.
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
HERE     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BUILD    ?= $(abspath $(HERE)/../build/model)

LIB_SRC  := $(HERE)meas/wrdata.cpp $(HERE)meas/measure.cpp
LIB_HDR  := $(HERE)meas/wrdata.hpp $(HERE)meas/measure.hpp
LIB_OBJ  := $(patsubst $(HERE)meas/%.cpp,$(BUILD)/obj/%.o,$(LIB_SRC))
LIB      := $(BUILD)/libolmeas.a
# ngspice-written test input (tests/cases/meas/ngspice_small.cir makes it)
DATA     ?= $(abspath $(HERE)/../tests/cases/meas)

.PHONY: all test clean
all: $(BUILD)/olmeas

$(BUILD)/obj/%.o: $(HERE)meas/%.cpp $(LIB_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIB): $(LIB_OBJ)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/olmeas: $(HERE)tools/olmeas.cpp $(LIB)
	$(CXX) $(CXXFLAGS) $< $(LIB) -o $@

$(BUILD)/test_meas: $(HERE)tests/test_meas.cpp $(LIB) $(LIB_HDR)
	$(CXX) $(CXXFLAGS) $< $(LIB) -o $@

# The runner prints 'N passed, N failed' last and exits non-zero on a failure.
test: $(BUILD)/test_meas $(BUILD)/olmeas
	@mkdir -p $(BUILD)/tests
	$(BUILD)/test_meas $(BUILD)/olmeas $(DATA) $(BUILD)/tests

clean:
	rm -rf $(BUILD)/obj $(LIB) $(BUILD)/olmeas $(BUILD)/test_meas $(BUILD)/tests
