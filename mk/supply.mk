# Supply jitter: the model's short tests, and one transistor loop run with a 10 MHz tone
.PHONY: sj-test loop-tone loop-tone-stub
unit-tests: sj-test

build/bin/sj_unit: tests/model/sj_unit.cpp $(MODEL_OBJ) $(VL_LIB) $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_OBJ) $(MODEL_LIBS)

sj-test: build/bin/sj_unit
	@mkdir -p build/model-test
	build/bin/sj_unit

# One transistor loop run at tt with a 10 mV pp, 10 MHz tone on vdd for TONE_NS (outside CI;
# an estimated one to two CPU hours at 200 ns), beside the model's 10 MHz figure from a model
# bench run at tt.
# loop-tone-stub runs the same deck for 2 ns and prints no figure.
MODEL_RUN ?= build/command/model/tt/work
TONE_NS ?= 200
loop-tone: tools
	@test -s $(MODEL_RUN)/sj.out || { echo "loop-tone: no $(MODEL_RUN)/sj.out; run benches/command.sh model tt first" >&2; exit 1; }
	benches/command.sh supply tt tone $(TONE_NS) | tee build/loop_tone.out
	@awk '$$1 == "sj_pp_ps" { print "loop_tone_pp_ps = " $$3 }' build/loop_tone.out | grep . \
	  || { echo "loop-tone: no sj_pp_ps from the loop run" >&2; exit 1; }
	@awk '$$1 == "sj_10m_pp_ps" { print "model_10m_pp_ps = " $$3 }' $(MODEL_RUN)/sj.out | grep . \
	  || { echo "loop-tone: no sj_10m_pp_ps in $(MODEL_RUN)/sj.out" >&2; exit 1; }

loop-tone-stub: tools
	benches/command.sh supply tt tone 2

# docs/img/sj_sweep.png from a signoff run's model bench at the three corners (make plots RUN=... RUN_NAME=...)
comma := ,
.PHONY: sj-plot
plots: sj-plot
sj-plot:
	gnuplot -e "dir='$(RUN)/spec/model'; out='docs/img/sj_sweep.png'; label='model bench$(if $(RUN_NAME),$(comma) $(RUN_NAME))'" docs/plots/sj_sweep.gp
