# Model parameter reductions: known answers and refused inputs
.PHONY: params-test
params-test: build/bin/params build/spice/.spiceinit
	bash tests/meas/params_test.sh
