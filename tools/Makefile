# Olispan sizing-table reader (tools/oltable.cpp) and its known-answer
# tests. Build output goes to build/tools/ only.
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
HERE     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BUILD    ?= $(abspath $(HERE)/../build/tools)
# synthetic tables with known answers
CASES    ?= $(abspath $(HERE)/../tests/cases/tables)

.PHONY: all test clean
all: $(BUILD)/oltable

$(BUILD)/oltable: $(HERE)oltable.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< -o $@

# The runner prints 'N passed, N failed' last and exits non-zero on a failure.
test: $(BUILD)/oltable
	bash $(HERE)test_oltable.sh $(BUILD)/oltable $(CASES)

clean:
	rm -f $(BUILD)/oltable
