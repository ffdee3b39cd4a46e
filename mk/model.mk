# Loop model: model/*.cpp around the Verilator-built dolmen_ctrl, its tests and the logic bench
VERILATOR ?= verilator
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_RTL := $(wildcard rtl/*.sv)
VL_DIR := build/verilator
VL_LIB := $(VL_DIR)/Vdolmen_ctrl__ALL.a $(VL_DIR)/libverilated.a

MODEL_SRC := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_OBJ := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SRC))
MODEL_CXXFLAGS := $(CXXFLAGS) -Imodel -isystem $(VL_DIR) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LIBS := $(VL_LIB) -pthread

.PHONY: model model-test
tools: build/bin/dolmen_model build/bin/dolmen_logic_bench
model: build/bin/dolmen_model build/bin/dolmen_logic_bench

# The logic, verilated; its own make builds the library with Verilator's default flags.
$(VL_LIB) &: $(MODEL_RTL)
	@test -n "$(MODEL_RTL)" || { echo "model: rtl/dolmen_ctrl.sv is missing" >&2; exit 1; }
	@mkdir -p $(VL_DIR)
	$(VERILATOR) --cc --build -j 1 --top-module dolmen_ctrl --Mdir $(VL_DIR) $(MODEL_RTL)

build/model/%.o: model/%.cpp $(wildcard model/*.hpp) $(VL_LIB)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

build/bin/dolmen_model: build/model/main.o $(MODEL_OBJ) $(VL_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ build/model/main.o $(MODEL_OBJ) $(MODEL_LIBS)

build/bin/model_unit: tests/model/unit.cpp $(MODEL_OBJ) $(VL_LIB) $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_OBJ) $(MODEL_LIBS)

# The model's short tests: known answers, both orders of a worst, bad parameter files
model-test: build/bin/dolmen_model build/bin/model_unit
	build/bin/model_unit
	bash tests/model/run.sh

build/bin/dolmen_logic_bench: benches/logic/logic_bench.cpp $(MODEL_OBJ) $(VL_LIB) $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_OBJ) $(MODEL_LIBS)

# docs/img/drift_tt.png from a signoff run's model bench at tt (make plots RUN=...)
.PHONY: drift-plot
plots: drift-plot
drift-plot:
	gnuplot -e "dir='$(RUN)/spec/model/tt/work'; out='docs/img/drift_tt.png'; label='model bench'" docs/plots/drift.gp
