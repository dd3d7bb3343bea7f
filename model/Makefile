ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/model
TOOL := $(ROOT)/build/bin/hibex-model
TESTS := $(BUILD)/model-tests
RTL := $(ROOT)/rtl

VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED := $(BUILD)/verilated
RTL_SOURCES := $(wildcard $(RTL)/*.sv)
LOGIC_LIBRARY := $(VERILATED)/libVhibex_logic.a
VERILATOR_JOBS ?= 2

CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra
INCLUDES := -I. -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
DEPFLAGS = -MMD -MP
LIBS := $(LOGIC_LIBRARY) $(VERILATED)/libverilated.a -pthread -latomic

LIBRARY := parameters.cpp analog.cpp link.cpp session.cpp training.cpp options.cpp commands.cpp cases.cpp \
           verilated_logic.cpp
LIBRARY_OBJECTS := $(LIBRARY:%.cpp=$(BUILD)/%.o)
TEST_SOURCES := $(wildcard tests/*.cpp)
TEST_OBJECTS := $(TEST_SOURCES:tests/%.cpp=$(BUILD)/tests/%.o)

.PHONY: all test clean

all: $(TOOL)

# Verilator's own makefile builds the logic with -O2, never for the host's own instruction set.
$(LOGIC_LIBRARY): $(RTL_SOURCES)
	@test -n "$(RTL_SOURCES)" || { echo "no logic sources in $(RTL)" >&2; exit 1; }
	rm -rf $(VERILATED) && mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j $(VERILATOR_JOBS) -O3 -Wno-fatal --top-module hibex_logic \
	    -CFLAGS -O2 -MAKEFLAGS OPT_FAST=-O2 -MAKEFLAGS OPT_SLOW=-O2 -MAKEFLAGS OPT_GLOBAL=-O2 --Mdir $(VERILATED) $(RTL_SOURCES) >$(BUILD)/verilator.log

$(TOOL): $(LIBRARY_OBJECTS) $(BUILD)/main.o $(LOGIC_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(LIBRARY_OBJECTS) $(BUILD)/main.o $(LIBS)

$(TESTS): $(LIBRARY_OBJECTS) $(TEST_OBJECTS) $(LOGIC_LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $(LIBRARY_OBJECTS) $(TEST_OBJECTS) $(LIBS)

$(BUILD)/%.o: %.cpp $(LOGIC_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) $(INCLUDES) -c -o $@ $<

test: $(TOOL) $(TESTS)
	$(TESTS) --tool $(TOOL) --cases $(ROOT)/tests/cases/model --scratch $(BUILD)/scratch

clean:
	rm -rf $(BUILD) $(TOOL)

-include $(LIBRARY_OBJECTS:.o=.d) $(BUILD)/main.d $(TEST_OBJECTS:.o=.d)
