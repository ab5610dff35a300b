# Verilog-A model of the channel, compiled for ngspice
MODEL_BUILD ?= build/model
OPENVAF     ?= openvaf

.PHONY: model

all: model

model: $(MODEL_BUILD)/eggwake_channel.osdi

$(MODEL_BUILD)/eggwake_channel.osdi: model/eggwake_channel.va | $(MODEL_BUILD)
	$(OPENVAF) -o $@ $<

$(MODEL_BUILD):
	mkdir -p $@
