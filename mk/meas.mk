# Loop bench measurements: short tests of loopmeas, loopagree and loopprep's tr and delay
.PHONY: meas-test
meas-test: build/bin/loopmeas build/bin/loopagree build/bin/loopprep
	bash tests/meas/loop_meas.sh
	bash tests/meas/loop_agree.sh
	bash tests/meas/loop_prep.sh
