# Logic flow: dolmen_ctrl through the stock OpenROAD flow, its report reader and layout picture
.PHONY: flow flow-plot flow-report-test

flow:
	bash flow/run.sh build/flow

# docs/img/ctrl_layout.png from the last `make flow`, or from a flow bench's run (FLOW_DIR=...)
FLOW_DIR ?= build/flow
flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_DIR)/results/asap7/dolmen_ctrl/base/6_final.gds \
	  $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp docs/img/ctrl_layout.png

flow-report-test: build/bin/flow_report
	bash tests/meas/flow_report.sh

meas-test: flow-report-test
