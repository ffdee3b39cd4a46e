# Pump mismatch bench: short tests of its reduction
.PHONY: pumpmm-test
pumpmm-test: build/bin/pumpmm
	bash tests/meas/pumpmm.sh
unit-tests: pumpmm-test
