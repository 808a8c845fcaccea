# Encoder and decimator build rules

ENCODER_SOURCES := rtl/encoder_cosim.sv rtl/encoder.sv rtl/switching_block.sv
ENCODER_BUILD := build/encoder
ENCODER_COSIM := $(ENCODER_BUILD)/encoder_cosim.so

.PHONY: encoder encoder-test encoder-tb encoder-reset

encoder: $(ENCODER_COSIM)

# Build the d_cosim library with vlnggen
# vlnggen names its output after the first *.v argument only, so a build
# from *.sv sources comes out as a bare ".so" and is renamed here.
$(ENCODER_COSIM): $(ENCODER_SOURCES) rtl/build.mk
	@echo "encoder: building $@ with vlnggen"
	rm -rf $(ENCODER_BUILD)/_obj_dir $(ENCODER_BUILD)/.so $@
	mkdir -p $(ENCODER_BUILD)
	cd $(ENCODER_BUILD) && ngspice vlnggen -- --top-module encoder_cosim -Wall \
		$(abspath $(ENCODER_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -f $(ENCODER_BUILD)/.so || { tail -20 $(ENCODER_BUILD)/vlnggen.log; \
		echo "encoder: vlnggen made no library" >&2; exit 1; }
	mv $(ENCODER_BUILD)/.so $@
	@echo "encoder: $@ ready"

# Check counts and shaping in Icarus
encoder-test: rtl/encoder_test.sv rtl/encoder.sv rtl/switching_block.sv
	mkdir -p $(ENCODER_BUILD)
	iverilog -g2012 -Wall -o $(ENCODER_BUILD)/encoder_test.vvp $^
	vvp -n $(ENCODER_BUILD)/encoder_test.vvp

# Compare the encoder with the model encoder
# The bench ends normally when the two disagree, so that signoff reads its
# failure count, and the count is checked here.
encoder-tb:
	mkdir -p $(ENCODER_BUILD)
	iverilog -g2012 -Wall -o $(ENCODER_BUILD)/encoder_tb.vvp -f bench/encoder_tb.f
	vvp -n $(ENCODER_BUILD)/encoder_tb.vvp | tee $(ENCODER_BUILD)/encoder_tb.log
	grep -qx 'encoder_tb: done' $(ENCODER_BUILD)/encoder_tb.log
	grep -qx 'failures = 0' $(ENCODER_BUILD)/encoder_tb.log

# Check the outputs under reset
encoder-reset:
	mkdir -p $(ENCODER_BUILD)
	iverilog -g2012 -Wall -o $(ENCODER_BUILD)/encoder_reset.vvp -f bench/encoder_reset.f
	vvp -n $(ENCODER_BUILD)/encoder_reset.vvp | tee $(ENCODER_BUILD)/encoder_reset.log
	grep -qx 'unknown_outputs = 0' $(ENCODER_BUILD)/encoder_reset.log

# Decimator build rules
DECIMATOR_BUILD := build/decimator

.PHONY: decimator-tb decimator-reset

# Compare the decimator with the model decimator
# As with the encoder, the bench ends normally on a mismatch so that signoff
# reads its failure count, and the count is checked here.
decimator-tb:
	mkdir -p $(DECIMATOR_BUILD)
	iverilog -g2012 -Wall -o $(DECIMATOR_BUILD)/decimator_tb.vvp -f bench/decimator_tb.f
	vvp -n $(DECIMATOR_BUILD)/decimator_tb.vvp | tee $(DECIMATOR_BUILD)/decimator_tb.log
	grep -qx 'decimator_tb: done' $(DECIMATOR_BUILD)/decimator_tb.log
	grep -qx 'failures = 0' $(DECIMATOR_BUILD)/decimator_tb.log

# Check the outputs under reset
decimator-reset:
	mkdir -p $(DECIMATOR_BUILD)
	iverilog -g2012 -Wall -o $(DECIMATOR_BUILD)/decimator_reset.vvp -f bench/decimator_reset.f
	vvp -n $(DECIMATOR_BUILD)/decimator_reset.vvp | tee $(DECIMATOR_BUILD)/decimator_reset.log
	grep -qx 'unknown_outputs = 0' $(DECIMATOR_BUILD)/decimator_reset.log
