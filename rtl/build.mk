# Encoder and decimator build rules

ENCODER_SOURCES := rtl/encoder_cosim.sv rtl/encoder.sv rtl/switching_block.sv
ENCODER_BUILD := build/encoder
ENCODER_COSIM := $(ENCODER_BUILD)/encoder_cosim.so

.PHONY: encoder encoder-test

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

# Compare the encoder or the decimator with the model's own
# The bench ends normally when the two disagree, so that signoff reads its
# failure count, and the count is checked here.
LOGIC_BENCHES := encoder decimator

$(LOGIC_BENCHES:%=%-tb): %-tb:
	mkdir -p build/$*
	iverilog -g2012 -Wall -o build/$*/$*_tb.vvp -f bench/$*_tb.f
	vvp -n build/$*/$*_tb.vvp | tee build/$*/$*_tb.log
	grep -qx '$*_tb: done' build/$*/$*_tb.log
	grep -qx 'failures = 0' build/$*/$*_tb.log

# Check the outputs under reset
$(LOGIC_BENCHES:%=%-reset): %-reset:
	mkdir -p build/$*
	iverilog -g2012 -Wall -o build/$*/$*_reset.vvp -f bench/$*_reset.f
	vvp -n build/$*/$*_reset.vvp | tee build/$*/$*_reset.log
	grep -qx 'unknown_outputs = 0' build/$*/$*_reset.log

.PHONY: $(LOGIC_BENCHES:%=%-tb) $(LOGIC_BENCHES:%=%-reset)
