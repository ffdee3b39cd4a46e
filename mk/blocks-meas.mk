# Block bench measurements: short tests of div_meas and settle
.PHONY: blocks-meas-test
blocks-meas-test: build/bin/div_meas build/bin/settle
	bash tests/meas/div_meas.sh
	bash tests/meas/settle.sh
