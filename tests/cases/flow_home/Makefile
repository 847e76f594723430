# Stand-in for the stock flow: names its tools the way the flow's variables do
HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
OPENROAD_EXE = $(HERE)/tools/openroad
YOSYS_EXE = $(HERE)/tools/yosys

print-%:
	$(info $*: $($*))
	@true
