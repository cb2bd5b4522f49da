# C++ loop model, included by the top Makefile

MODEL_BUILD := build/model
CXX ?= g++
VERILATOR ?= verilator
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel

# logic.cpp and the commands that need the logic link the Verilated RTL as well
MODEL_LOGIC_SOURCES := model/logic.cpp model/scenario.cpp
MODEL_LOGIC_COMMANDS := $(MODEL_BUILD)/run
MODEL_LIB_SOURCES := $(filter-out model/%_main.cpp $(MODEL_LOGIC_SOURCES),$(wildcard model/*.cpp))
MODEL_LIB_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/obj/%.o,$(MODEL_LIB_SOURCES))
MODEL_COMMANDS := $(filter-out $(MODEL_LOGIC_COMMANDS),$(patsubst model/%_main.cpp,$(MODEL_BUILD)/%,$(wildcard model/*_main.cpp)))
MODEL_HEADERS := $(wildcard model/*.hpp)

MODEL_RTL := rtl/domainclock_sync.sv rtl/domainclock_ctrl.sv
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_LOGIC_LIBS := $(MODEL_BUILD)/libdomainclock_logic.a $(MODEL_VERILATED)/Vdomainclock_ctrl__ALL.a \
  $(MODEL_VERILATED)/libverilated.a -lpthread

.PHONY: model model-test

model: $(MODEL_COMMANDS) $(MODEL_LOGIC_COMMANDS)

$(MODEL_BUILD)/obj/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/libdomainclock_model.a: $(MODEL_LIB_OBJECTS)
	@rm -f $@
	ar rcs $@ $^

$(MODEL_COMMANDS): $(MODEL_BUILD)/%: model/%_main.cpp $(MODEL_BUILD)/libdomainclock_model.a $(MODEL_HEADERS)
	$(CXX) $(MODEL_CXXFLAGS) $< $(MODEL_BUILD)/libdomainclock_model.a -o $@

# Verilated logic, single-threaded and at -O2 (never -march=native)
$(MODEL_VERILATED)/Vdomainclock_ctrl__ALL.a $(MODEL_VERILATED)/libverilated.a &: $(MODEL_RTL)
	@mkdir -p $(MODEL_VERILATED)
	$(VERILATOR) --cc --build -j 1 -O2 --top-module domainclock_ctrl --Mdir $(MODEL_VERILATED) \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" -CFLAGS "-std=c++17" $(MODEL_RTL)

$(MODEL_BUILD)/obj/logic.o $(MODEL_BUILD)/obj/scenario.o: $(MODEL_BUILD)/obj/%.o: model/%.cpp $(MODEL_HEADERS) \
  $(MODEL_VERILATED)/Vdomainclock_ctrl__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -isystem $(MODEL_VERILATED) -isystem $(MODEL_VERILATOR_ROOT)/include \
	  -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd -c $< -o $@

$(MODEL_BUILD)/libdomainclock_logic.a: $(MODEL_BUILD)/obj/logic.o $(MODEL_BUILD)/obj/scenario.o
	@rm -f $@
	ar rcs $@ $^

$(MODEL_LOGIC_COMMANDS): $(MODEL_BUILD)/%: model/%_main.cpp $(MODEL_BUILD)/libdomainclock_model.a \
  $(MODEL_BUILD)/libdomainclock_logic.a $(MODEL_HEADERS)
	$(CXX) $(MODEL_CXXFLAGS) $< $(MODEL_LOGIC_LIBS) $(MODEL_BUILD)/libdomainclock_model.a -o $@

$(MODEL_BUILD)/model_tests: $(wildcard model/tests/*.cpp) $(MODEL_BUILD)/libdomainclock_model.a \
  $(MODEL_BUILD)/libdomainclock_logic.a $(MODEL_HEADERS)
	$(CXX) $(MODEL_CXXFLAGS) $(wildcard model/tests/*.cpp) $(MODEL_LOGIC_LIBS) $(MODEL_BUILD)/libdomainclock_model.a -o $@

model-test: model $(MODEL_BUILD)/model_tests
	$(MODEL_BUILD)/model_tests tests/cases/model
