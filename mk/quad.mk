# quad bench reduction: short tests, part of the unit tests
.PHONY: quad-test
quad-test: build/bin/quad
	bash tests/meas/quad.sh

unit-tests: quad-test
