# wachtel-drive
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python3
STAMP := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test logic lane mux4 channel boundary startup blocks blocks_mismatch calibrate replicas replicas_mismatch return_loss code_step link training signoff clean

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

logic: $(STAMP)
	$(PYTHON) benches/logic.py

lane: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/lane.py --eye doc/img/eye_far_$(CORNER).png

mux4: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/mux4.py

boundary: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/boundary.py

startup: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/startup.py

blocks: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/blocks.py

blocks_mismatch: $(STAMP)
	for seed in 1 2 3 4 5 6 7 8; do CORNER=tt $(PYTHON) benches/blocks.py --seed $$seed; done

calibrate: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/calibrate.py --workers 3

replicas: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/replicas.py

replicas_mismatch: $(STAMP)
	$(PYTHON) benches/replicas.py --mismatch

return_loss: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/return_loss.py --spread

code_step: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/code_step.py

link: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/link.py --bathtub

training: $(STAMP)
	CORNER=$(CORNER) $(PYTHON) benches/training.py --plot doc/img/training_$(CORNER).png

channel: $(STAMP)
	$(PYTHON) -m wachtel.channel
	$(PYTHON) benches/channel.py

signoff: $(STAMP)
	signoff run signoff/tx.toml

clean:
	rm -rf build
