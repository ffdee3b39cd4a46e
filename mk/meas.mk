# Loop and supply bench measurements and the mismatch copies: short tests
.PHONY: meas-test
meas-test: build/bin/loopmeas build/bin/loopagree build/bin/loopprep build/bin/mismatch build/bin/supply
	bash tests/meas/loop_meas.sh
	bash tests/meas/loop_agree.sh
	bash tests/meas/loop_prep.sh
	bash tests/meas/mismatch.sh
	bash tests/meas/supply.sh
