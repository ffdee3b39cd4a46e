# Loop bench measurements: short tests of loopmeas and loopagree
.PHONY: meas-test
meas-test: build/bin/loopmeas build/bin/loopagree
	bash tests/meas/loop_meas.sh
	bash tests/meas/loop_agree.sh
