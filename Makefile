# dolmen-clock: build, benches and tests. `make test` is the README's test command.
SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
CORNER ?= tt
KIT_R := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp

MEAS_SRC := $(wildcard meas/*.cpp)
MEAS_BIN := $(patsubst meas/%.cpp,build/bin/%,$(MEAS_SRC))

.PHONY: all tools bench test unit-tests plots clean loop-full loop-corners ci-time
all: tools

tools: build/kit/asap7sc7p5t_R.sp build/spice/.spiceinit $(MEAS_BIN)

# The kit's cell netlists in ngspice's terms, as signoff writes them: M devices become N (OSDI
# BSIM-CMG) and lose their width; only for block benches run by hand (signoff writes its own).
build/kit/asap7sc7p5t_R.sp: $(KIT_R)
	@mkdir -p $(@D)
	sed -E 's/^M(\S+)/NM\1/; s/ W=[0-9.eE+-]+//' $< > $@

build/spice/.spiceinit:
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi %s\n' \
	  "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" > $@

build/bin/%: meas/%.cpp $(wildcard meas/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< 

# One block bench at one corner: make bench B=pump CORNER=tt [TEMP=-40] [WIRE=2]
bench: tools
	benches/block.sh $(B) $(CORNER) "$(TEMP)" $(or $(WIRE),1)

clean:
	rm -rf build

# The README's test command: everything built, then signoff run whole; the pending list is printed
# whatever the verdict, and the verdict's exit code is kept. All 23 jobs of the long benches start
# at once (-j 24), so that the loop and supply benches start with the first; their ngspice runs
# share the cores through one slot a core (benches/lib.sh), not by the number of jobs.
test: tools unit-tests
	signoff run signoff/dolmen.toml -j 24; rc=$$?; \
	echo "== signoff/pending (what is not met or not built yet, with its reason)"; \
	cat signoff/pending; exit $$rc

# The short tests of the model, the logic and the measurement code
unit-tests: model-test lint meas-test params-test blocks-meas-test logic-reset-fault

# The README's plots, from a signoff run's folders (default: the last `signoff run`). The tuning
# curves come from the model bench's osc run at tt (25 C), the lock transient from the loop bench.
RUN ?= build/signoff/dolmen
plots:
	gnuplot -e "data='$(RUN)/spec/model/tt/work/osc/tune.dat'; out='docs/img/tuning_tt.png'; label='model bench, osc run'" docs/plots/tuning.gp
	gnuplot -e "dir='$(RUN)/spec/loop/tt/work'; out='docs/img/lock_tt.png'" docs/plots/lock.gp

# The README's CI time table, from a signoff run's report and bench logs
ci-time:
	python3 docs/ci_time.py $(RUN) "$(RUN_NAME)"

# Parts with make fragments of their own (logic, model, parameters)
-include $(wildcard mk/*.mk)

# The whole-transistor settle from a kick (outside CI: about an hour a corner)
loop-full: tools
	benches/command.sh loop $(CORNER) full

# The loop bench at the two far temperature points of the corners (outside CI)
loop-corners: tools
	TEMP=-40 benches/command.sh loop ss
	TEMP=125 benches/command.sh loop ff
