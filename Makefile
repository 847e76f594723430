# piste-lock receive lane

PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all build lane unit blocks demux-bench ring-start-bench signoff pending test plots clean

all: test

build:
	$(PYTHON) benches/check_netlists.py

lane: build
	signoff sim signoff/lane.toml lane --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

blocks: build
	$(MAKE) -j2 demux-bench ring-start-bench

demux-bench:
	$(PYTHON) benches/demux.py --corner tt

ring-start-bench:
	$(PYTHON) benches/ring_start.py --corner tt

signoff: build
	signoff run signoff/lane.toml

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: build unit blocks signoff pending

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py

clean:
	rm -rf build spec
