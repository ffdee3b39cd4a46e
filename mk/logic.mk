# Logic: lint, reset test and the sequence check of dolmen_ctrl
LOGIC_SRC := rtl/dolmen_ctrl.sv

.PHONY: lint logic-reset logic-reset-fault logic-seq

lint:
	verilator --lint-only -Wall --top-module dolmen_ctrl $(LOGIC_SRC)

logic-reset:
	bash benches/logic/reset.sh

# The sequence check fails unless it prints "failures = 0".
logic-seq:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/seq.vvp $(LOGIC_SRC) tests/logic/dolmen_ctrl_seq_tb.sv
	vvp -n build/logic/seq.vvp | tee build/logic/seq.log
	grep -qx 'failures = 0' build/logic/seq.log

logic-reset-fault:
	bash tests/logic/reset_fault.sh
