# Block bench measurements: short tests of div_meas
.PHONY: blocks-meas-test
blocks-meas-test: build/bin/div_meas
	bash tests/meas/div_meas.sh
