# piste-lock receive lane

PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all build logic-lint logic-bench lane unit blocks demux-bench ring-start-bench ring-start-tt ring-start-ss ring-start-ff dac-step-bench signoff pending test plots clean margins margins-report link-budget flow crossings jtol ber-estimate loss-scan

all: test

# Pinned Python packages, installed once before the first target that runs Python
PACKAGES := build/requirements.stamp

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p $(@D)
	touch $@

build lane test unit logic-bench flow demux-bench ring-start-tt ring-start-ss ring-start-ff dac-step-bench link-budget plots margins margins-report jtol ber-estimate loss-scan: $(PACKAGES)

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

# Crossed corners, outside CI: each block's shortest signoff bench at the
# crossings that the specification's ranges allow (slow and cold; fast and hot
# at low supply; slow transistors with fast passives and the reverse). The
# figures are judged against the same rows; logs in build/crossings/
CROSS = signoff sim signoff/lane.toml rl ctle trim ring
crossings: build
	mkdir -p build/crossings
	status=0; \
	$(CROSS) --corner ss --at temp=0 --out build/crossings/ss_cold > build/crossings/ss_cold.log 2>&1 || status=1; \
	$(CROSS) --corner ff --at temp=100 --at vdd=0.665 --out build/crossings/ff_hot_low > build/crossings/ff_hot_low.log 2>&1 || status=1; \
	$(CROSS) --corner ss --at res_scale=0.85 --at cap_scale=0.85 --out build/crossings/ss_fast_rc > build/crossings/ss_fast_rc.log 2>&1 || status=1; \
	$(CROSS) --corner ff --at res_scale=1.15 --at cap_scale=1.15 --out build/crossings/ff_slow_rc > build/crossings/ff_slow_rc.log 2>&1 || status=1; \
	grep -h "^row " build/crossings/*.log; exit $$status

# rx_logic through the stock OpenROAD flow and its sign-off timing (build/flow)
flow:
	$(PYTHON) benches/flow.py

# Jitter tolerance of the model from 100 kHz to 80 MHz at three corners, outside
# CI, on the logic bench's parameter sets (each generated from the model bench at
# its corner, with that corner's noise); about 200 CPU s a corner
MODEL_SET = tests/cases/model_$$set.txt
MODEL_RUN = parameter set tests/cases/model_$$set.txt (benches/model_cases.py)
jtol:
	mkdir -p build/jtol
	for corner in tt:typical ss:slow ff:fast; do \
	  set=$${corner#*:}; corner=$${corner%:*}; \
	  $(PYTHON) rxbench/jtol.py $(MODEL_SET) --build build/tb_lane --folder build/jtol/$$corner \
	    --out doc/plots/jtol_$$corner.csv --name "$(MODEL_RUN), corner $$corner" || exit 1; \
	done
	$(PYTHON) benches/plot_jtol.py doc/plots/jtol_tt.csv doc/plots/jtol_ss.csv doc/plots/jtol_ff.csv

# Error-rate estimate of the model at three corners, outside CI, from the same
# files: the +-400 ppm checks with phase logs, the estimate and its bathtub
ber-estimate:
	mkdir -p build/ber
	for corner in tt:typical ss:slow ff:fast; do \
	  set=$${corner#*:}; corner=$${corner%:*}; \
	  $(PYTHON) -m rxbench.ber $(MODEL_SET) --build build/tb_lane --folder build/ber/$$corner \
	    --bathtub doc/plots/bathtub_$$corner.csv --name "$(MODEL_RUN), corner $$corner" \
	    > build/ber/$$corner.log || { cat build/ber/$$corner.log; exit 1; }; \
	  cat build/ber/$$corner.log; \
	done
	$(PYTHON) benches/plot_bathtub.py doc/plots/bathtub_tt.csv doc/plots/bathtub_ss.csv doc/plots/bathtub_ff.csv

clean:
	rm -rf build spec

# Margins at four wire cases (normal, slicer group doubled, clock-phase group
# doubled, every wire doubled); outside CI, results into doc/margins.rst
margins: build
	$(PYTHON) benches/margins.py run

margins-report:
	$(PYTHON) benches/margins.py report

# Channel loss scan, outside CI: the lane bench at ss through 8, 20 and 24 dB with
# the adapted CTLE code and with the reset code held, and at 8 dB in short-reach
# mode, four runs at a time (each about 1000 to 1600 CPU s on two threads), each
# in its own folder under build/loss_scan. The 14 dB point is the lane bench of
# the signoff run at ss, added from its log when LOSS_SCAN_NOMINAL names it.
LOSS_SCAN_NOMINAL ?=
loss-scan: build
	$(PYTHON) benches/loss_scan.py --corner ss $(if $(LOSS_SCAN_NOMINAL),--nominal $(LOSS_SCAN_NOMINAL))
	$(PYTHON) benches/plot_loss_scan.py doc/loss_scan.csv
