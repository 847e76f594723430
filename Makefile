# piste-lock receive lane

PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all build logic-lint logic-bench lane unit blocks demux-bench ring-start-bench ring-start-tt ring-start-ss ring-start-ff dac-step-bench signoff pending test plots clean margins margins-report link-budget flow

all: test

RTL := $(wildcard rtl/*.sv)

build: logic-lint
	$(PYTHON) benches/check_netlists.py

logic-lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	yosys -q -p "read_slang --top rx_logic $(RTL); hierarchy -check -top rx_logic"

logic-bench:
	$(PYTHON) benches/logic.py

# signoff keeps a bench's output in its command log, so we follow that while it runs
lane: build
	signoff sim signoff/lane.toml lane --corner $(CORNER) & \
	tail --pid=$$! -n +1 -F build/signoff/lane.sim.lane/spec/lane/$(CORNER)/command.log 2>/dev/null; \
	wait $$!

unit:
	$(PYTHON) -m pytest -q tests

blocks: build
	$(MAKE) -j5 demux-bench ring-start-tt ring-start-ss ring-start-ff dac-step-bench

demux-bench:
	$(PYTHON) benches/demux.py --corner tt

ring-start-bench: ring-start-tt ring-start-ss ring-start-ff

ring-start-tt ring-start-ss ring-start-ff:
	$(PYTHON) benches/ring_start.py --corner $(@:ring-start-%=%)

dac-step-bench:
	$(PYTHON) benches/dac_step.py --corner tt

signoff: build
	signoff run signoff/lane.toml

# link budget at typical from the signoff run's printed figures
link-budget:
	$(PYTHON) benches/link_budget.py --write

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: build unit blocks signoff link-budget pending

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py
	$(PYTHON) benches/plot_training.py

# rx_logic through the stock OpenROAD flow and its sign-off timing (build/flow)
flow:
	$(PYTHON) benches/flow.py

clean:
	rm -rf build spec

# Margins at four wire cases (normal, slicer group doubled, clock-phase group
# doubled, every wire doubled); outside CI, results into doc/margins.rst
margins: build
	$(PYTHON) benches/margins.py run

margins-report:
	$(PYTHON) benches/margins.py report
