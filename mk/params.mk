# Model bench reductions: known answers and refused inputs
.PHONY: params-test
params-test: build/bin/params build/bin/model_figures build/spice/.spiceinit
	bash tests/meas/params_test.sh
