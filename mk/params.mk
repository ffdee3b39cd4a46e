# Model bench reductions: known answers and refused inputs
.PHONY: params-test
params-test: build/bin/params build/bin/model_figures build/bin/osc build/spice/.spiceinit
	bash tests/meas/params_test.sh
	bash tests/meas/osc_test.sh
