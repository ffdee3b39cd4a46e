# Block benches at the crossings of the specification's ranges (outside CI, recorded)
.PHONY: crossings crossings-table
crossings: tools
	benches/crossings.sh

# the table again from the run folders of the last call
crossings-table: tools
	benches/crossings.sh --table

# short tests of the table's writer
.PHONY: crossings-test
crossings-test: build/bin/crossings
	bash tests/meas/crossings.sh

unit-tests: crossings-test
