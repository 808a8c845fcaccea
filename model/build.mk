# Real-number model build rules

MODEL_SOURCES := model/modulator.sv model/source.sv model/integrator.sv model/dac.sv \
	model/decimator.sv \
	model/flash.sv model/encoder.sv
MODEL_BUILD := build/model
MODEL_BINARY := $(MODEL_BUILD)/modulator

.PHONY: model model-ideal

model: $(MODEL_BINARY)

# Compile the model with Verilator, one thread
$(MODEL_BINARY): $(MODEL_SOURCES) model/build.mk
	@echo "model: building $@ with Verilator"
	rm -rf $(MODEL_BUILD)/obj
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing --timescale 1ns/1ps -Wall --top-module modulator \
		-Mdir $(MODEL_BUILD)/obj -o modulator -CFLAGS -O2 $(MODEL_SOURCES) \
		> $(MODEL_BUILD)/verilator.log 2>&1 || { tail -30 $(MODEL_BUILD)/verilator.log; exit 1; }
	cp $(MODEL_BUILD)/obj/modulator $@
	@echo "model: $@ ready"

# Run the model with ideal parameters, for the design notes
model-ideal: python $(MODEL_BINARY)
	SIGNOFF_DIR=$(abspath $(MODEL_BUILD)/ideal) $(PYTHON) scripts/model_bench.py --ideal
