# Supply jitter: the model's short tests, and one transistor loop run with a 10 MHz tone
.PHONY: sj-test loop-tone loop-tone-stub
unit-tests: sj-test

build/bin/sj_unit: tests/model/sj_unit.cpp $(MODEL_OBJ) $(VL_LIB) $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_OBJ) $(MODEL_LIBS)

sj-test: build/bin/sj_unit
	@mkdir -p build/model-test
	build/bin/sj_unit
