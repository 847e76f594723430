export SCRIPTS_DIR ?= $(FLOW_HOME)/scripts
