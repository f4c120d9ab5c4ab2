# sequencer through ORFS, then sign-off figures

SEQ_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SEQ_WORK   := $(SEQ_ROOT)/build/flow
SEQ_CONFIG := $(SEQ_ROOT)/flow/config.mk

.PHONY: flow flow-orfs flow-signoff

flow: flow-orfs
	openroad -exit -no_init -no_splash $(SEQ_ROOT)/flow/signoff.tcl

flow-orfs:
	@mkdir -p $(SEQ_WORK)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(SEQ_CONFIG) WORK_HOME=$(SEQ_WORK) finish

# figures again from the last run
flow-signoff:
	openroad -exit -no_init -no_splash $(SEQ_ROOT)/flow/signoff.tcl
