# wachtel-drive
PYTHON ?= python3
CORNER ?= tt

.PHONY: test lane mux4 channel signoff clean

test:
	$(PYTHON) -m pytest -q tests

lane:
	CORNER=$(CORNER) $(PYTHON) benches/lane.py --eye doc/img/eye_far_$(CORNER).png

mux4:
	CORNER=$(CORNER) $(PYTHON) benches/mux4.py

channel:
	$(PYTHON) -m wachtel.channel
	$(PYTHON) benches/channel.py

signoff:
	signoff run signoff/tx.toml

clean:
	rm -rf build
