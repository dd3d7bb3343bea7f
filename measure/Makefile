ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/measure
TOOL := $(ROOT)/build/bin/hibex-measure
TESTS := $(BUILD)/measure-tests

CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra
DEPFLAGS = -MMD -MP

LIBRARY := wave.cpp trace.cpp prbs.cpp measurements.cpp interpolator.cpp options.cpp tool.cpp
LIBRARY_OBJECTS := $(LIBRARY:%.cpp=$(BUILD)/%.o)
TEST_SOURCES := $(wildcard tests/*.cpp)
TEST_OBJECTS := $(TEST_SOURCES:tests/%.cpp=$(BUILD)/tests/%.o)

.PHONY: all test clean

all: $(TOOL)

$(TOOL): $(LIBRARY_OBJECTS) $(BUILD)/main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(TESTS): $(LIBRARY_OBJECTS) $(TEST_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -I. -c -o $@ $<

test: $(TOOL) $(TESTS)
	$(TESTS) --tool $(TOOL) --scratch $(BUILD)/scratch

clean:
	rm -rf $(BUILD) $(TOOL)

-include $(LIBRARY_OBJECTS:.o=.d) $(BUILD)/main.d $(TEST_OBJECTS:.o=.d)
