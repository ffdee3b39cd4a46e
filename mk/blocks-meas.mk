# Block bench measurements: short tests of div_meas, settle, ring_start and cell_subset
.PHONY: blocks-meas-test
blocks-meas-test: build/bin/div_meas build/bin/settle build/bin/ring_start build/bin/cell_subset
	bash tests/meas/div_meas.sh
	bash tests/meas/settle.sh
	bash tests/meas/ring_start.sh
	bash tests/meas/cell_subset.sh
