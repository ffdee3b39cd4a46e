# Doubled-wire report
WIRE2 ?= build/wire2

.PHONY: report-2xwire wire2-runs wire-report-test

# Run the benches that signoff makes at wire 1 only, at tt at both wires
wire2-runs: tools
	rm -rf $(WIRE2)
	@set -euo pipefail; for name in src_supply tap_duty; do for wire in 1 2; do \
	  echo "report-2xwire: $$name block bench at tt, 25 C, wire $$wire" >&2; \
	  rm -rf build/bench/$$name/tt_25_w$$wire; \
	  benches/block.sh $$name tt 25 $$wire >&2; \
	  mkdir -p $(WIRE2)/$$name/tt_25_w$$wire; \
	  cp build/bench/$$name/tt_25_w$$wire/run.log build/bench/$$name/tt_25_w$$wire/header.spice $(WIRE2)/$$name/tt_25_w$$wire/; \
	done; done
	@echo "report-2xwire: model bench at tt, wire 2" >&2
	@set -euo pipefail; mkdir -p $(WIRE2)/model/tt_w2; \
	  WIRE=2 benches/command.sh model tt 2>&1 | tee $(WIRE2)/model/tt_w2/command.log; \
	  cp build/command/model/tt_w2/header.spice $(WIRE2)/model/tt_w2/

# Write the report from a signoff run (RUN) and the hand runs. The run's benches are looked for
# first, so a run without them stops before the hand runs' twenty minutes.
report-2xwire: build/bin/wire_report
	@for bench in osc quad model supply; do test -d $(RUN)/spec/$$bench \
	  || { echo "report-2xwire: $(RUN) has no $$bench bench (spec/$$bench)" >&2; exit 1; }; done
	$(MAKE) --no-print-directory wire2-runs
	@echo "report-2xwire: docs/wire_report.md from $(RUN) and $(WIRE2)" >&2
	build/bin/wire_report $(RUN) $(WIRE2) > build/wire_report.md
	mv build/wire_report.md docs/wire_report.md

# Short tests of the generator
wire-report-test: build/bin/wire_report
	bash tests/meas/wire_report.sh

unit-tests: wire-report-test
