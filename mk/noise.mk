# Noise benches and jitter estimate: short tests of their reductions and of the model's rj
.PHONY: noise-test
unit-tests: noise-test

build/bin/rj_unit: tests/model/rj_unit.cpp $(MODEL_OBJ) $(VL_LIB) $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_OBJ) $(MODEL_LIBS)

noise-test: build/bin/isf build/bin/noise build/bin/rj_unit
	bash tests/meas/isf.sh
	bash tests/meas/noise.sh
	@mkdir -p build/model-test
	build/bin/rj_unit

# The jitter cross-check at tt, outside CI (about an hour and a half): the model bench, then the
# settling run with seeded oscillator noise in its folder
.PHONY: noise-crosscheck
noise-crosscheck: tools
	benches/command.sh model tt
	bash benches/noise/crosscheck.sh build/command/model/tt/work

# docs/img/phase_noise_tt.png from a signoff run's model bench at tt (make plots RUN=...)
.PHONY: noise-plot
plots: noise-plot
noise-plot:
	gnuplot -e "data='$(RUN)/spec/model/tt/work/phase_noise.dat'; out='docs/img/phase_noise_tt.png'; label='model bench'" docs/plots/phase_noise.gp
