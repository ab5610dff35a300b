# eggwake

VENV   := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all signoff test sizing channel clean print-configs

all: cosim $(VENV)/ready

include rtl/rtl.mk
include layout/layout.mk
include tb/sweeps.mk
include model/model.mk
include flow/flow.mk
include doc/datasheet.mk

# Python for the benches and tests
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Sign off every configuration: the channel, the drawn core and the crossings
CONFIGS := signoff/eggwake.toml signoff/bpf_core.toml signoff/crossings.toml

# the configurations that make signoff and .ci/run sign off
print-configs:
	@echo $(CONFIGS)

signoff: all
	status=0; for config in $(CONFIGS); do \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	done; exit $$status

test: all
	$(PYTHON) -m pytest -q tests

sizing: $(VENV)/ready
	$(PYTHON) sizing/gmid.py

channel: $(VENV)/ready
	$(PYTHON) cir/channel_netlist.py

clean:
	rm -rf build
