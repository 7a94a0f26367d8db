# Olispan C++ loop model (model/loop, olmodel) around the Verilated logic,
# the measurement library (model/meas), its CLI and its known-answer tests.
# Build output goes to build/model/ only.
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

# the logic as Verilator builds it, for the TDC's taps (the q ports of the
# tdc cell)
VERILATOR ?= verilator
ROOT     := $(abspath $(HERE)/..)
RTL      := $(sort $(wildcard $(ROOT)/rtl/*.sv))
TDC_N    := $(shell awk '/^\.subckt tdc /{on=1} on&&!/^(\.subckt|\+)/{on=0} on' $(ROOT)/spice/tdc.spice | grep -o '\<q[0-9]*\>' | sort -u | wc -l)
VL       := $(BUILD)/vl
VL_ROOT   = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
# other presets of the logic's parameters (the loop bench's runs build
# their own: make -C model BUILD=DIR VL_PARAMS="-GCAL_EN_RESET=0 ..." DIR/olmodel)
VL_PARAMS ?=
MODEL_SRC := $(HERE)loop/table.cpp $(HERE)loop/loop.cpp $(HERE)tools/olmodel.cpp
MODEL_HDR := $(HERE)loop/table.hpp $(HERE)loop/loop.hpp

.PHONY: all test clean
all: $(BUILD)/olmeas $(BUILD)/olmodel

$(BUILD)/obj/%.o: $(HERE)meas/%.cpp $(LIB_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIB): $(LIB_OBJ)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/olmeas: $(HERE)tools/olmeas.cpp $(LIB)
	$(CXX) $(CXXFLAGS) $< $(LIB) -o $@

$(VL)/libVolispan_ctrl.a: $(RTL) $(ROOT)/spice/tdc.spice $(HERE)loop/public.vlt
	@test "$(TDC_N)" -gt 8 || { echo "no TDC taps read from spice/tdc.spice"; exit 1; }
	rm -rf $(VL)
	$(VERILATOR) --cc --build -j 4 -O3 --x-assign fast --x-initial fast \
	  -Wno-fatal -Wno-lint -Wno-style --top-module olispan_ctrl -GTDC_N=$(TDC_N) $(VL_PARAMS) --Mdir $(VL) $(HERE)loop/public.vlt $(RTL)

$(BUILD)/olmodel: $(MODEL_SRC) $(MODEL_HDR) $(LIB) $(VL)/libVolispan_ctrl.a
	$(CXX) $(CXXFLAGS) -isystem $(VL) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd $(MODEL_SRC) \
	  $(VL)/libVolispan_ctrl.a $(VL)/libverilated.a $(LIB) -lpthread -o $@

$(BUILD)/test_meas: $(HERE)tests/test_meas.cpp $(LIB) $(LIB_HDR)
	$(CXX) $(CXXFLAGS) $< $(LIB) -o $@

# The runner prints 'N passed, N failed' last and exits non-zero on a failure.
test: $(BUILD)/test_meas $(BUILD)/olmeas
	@mkdir -p $(BUILD)/tests
	$(BUILD)/test_meas $(BUILD)/olmeas $(DATA) $(BUILD)/tests

clean:
	rm -rf $(BUILD)/obj $(VL) $(BUILD)/olmodel $(LIB) $(BUILD)/olmeas $(BUILD)/test_meas $(BUILD)/tests
