# C++ loop model, included by the top Makefile

MODEL_BUILD := build/model
CXX ?= g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel

MODEL_LIB_SOURCES := $(filter-out model/%_main.cpp,$(wildcard model/*.cpp))
MODEL_LIB_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/obj/%.o,$(MODEL_LIB_SOURCES))
MODEL_COMMANDS := $(patsubst model/%_main.cpp,$(MODEL_BUILD)/%,$(wildcard model/*_main.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp)

.PHONY: model model-test

model: $(MODEL_COMMANDS)

$(MODEL_BUILD)/obj/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/libdomainclock_model.a: $(MODEL_LIB_OBJECTS)
	@rm -f $@
	ar rcs $@ $^

$(MODEL_COMMANDS): $(MODEL_BUILD)/%: model/%_main.cpp $(MODEL_BUILD)/libdomainclock_model.a $(MODEL_HEADERS)
	$(CXX) $(MODEL_CXXFLAGS) $< $(MODEL_BUILD)/libdomainclock_model.a -o $@

$(MODEL_BUILD)/model_tests: $(wildcard model/tests/*.cpp) $(MODEL_BUILD)/libdomainclock_model.a $(MODEL_HEADERS)
	$(CXX) $(MODEL_CXXFLAGS) $(wildcard model/tests/*.cpp) $(MODEL_BUILD)/libdomainclock_model.a -o $@

model-test: model $(MODEL_BUILD)/model_tests
	$(MODEL_BUILD)/model_tests tests/cases/model
