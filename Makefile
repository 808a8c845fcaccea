# mira-gauge
CONFIG := signoff/mira_gauge.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all python test loop sim corners crossed loop-mismatch between sine model-flash-offsets flash-mismatch plots flow signoff lock clean

all: python encoder model gds

# Install the Python packages that the scripts and tests import
PYTHON_STAMP := build/python-packages.stamp

python: $(PYTHON_STAMP)

$(PYTHON_STAMP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

include rtl/build.mk
include layout/build.mk
include model/build.mk

# Run the encoder tests and benches in Icarus and the Python tests
test: python encoder model encoder-test encoder-tb encoder-reset decimator-tb decimator-reset
	$(PYTHON) -m pytest -q tests

# Run the whole modulator at one corner
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Run one bench at one corner, e.g. make sim BENCH=settle CORNER=ss_hot
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run one bench at every corner, one after another
corners: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; done

# Run each block's shortest bench at the crossed corners, outside CI
CROSSED_CORNERS := ff_hot_low,ss_cold_high,ss_hot_rclow,ff_cold_rchigh
CROSSED_BENCHES := tgate clkgen stab1 stab2 settle flash dac_caps startup

crossed: all
	signoff sim design/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--samples 0 -j 4 --out build/crossed

# Run the whole loop with mismatch at tt, outside CI
LOOP_MISMATCH_SEED := 2026

loop-mismatch: all
	signoff sim design/mismatch.toml loop --corner tt --samples 2 \
		--seed $(LOOP_MISMATCH_SEED) -j 2 --out build/loop-mismatch

# Run the loop and the model at tt with the last step between levels, outside CI
BETWEEN_OUT := build/between
between: all
	signoff sim design/between.toml loop_between model_between --corner tt -j 2 --out $(BETWEEN_OUT)/sim

# Run the loop at tt with a -2 dBFS, 2 kHz sine, at the bench's options and
# with reltol = 1e-5 and bypass off, outside CI
SINE_OUT := build/sine
SINE_CYCLES := 1230
SINE_INPUT := 2000 0.7943282
sine: all
	mkdir -p $(SINE_OUT)
	$(PYTHON) scripts/loop_deck.py bench/loop.sp $(SINE_OUT)/loop.sp --cycles $(SINE_CYCLES) --sine $(SINE_INPUT)
	$(PYTHON) scripts/loop_deck.py bench/loop.sp $(SINE_OUT)/loop_fine.sp --cycles $(SINE_CYCLES) --sine $(SINE_INPUT) --fine
	signoff sim design/sine.toml loop_sine loop_sine_fine --corner tt -j 2 --out $(SINE_OUT)/sim

# Step the loop at tt past full scale and back, outside CI
# The deck also writes both integrator outputs for the post script.
OVERLOAD_OUT := build/overload
OVERLOAD_CYCLES := 352
OVERLOAD_LEVELS := 0:0,16:1.2,80:0.5
.PHONY: overload
overload: all
	mkdir -p $(OVERLOAD_OUT)
	$(PYTHON) scripts/loop_deck.py bench/loop.sp $(OVERLOAD_OUT)/loop_levels.sp --cycles $(OVERLOAD_CYCLES) --levels $(OVERLOAD_LEVELS)
	sed -e '/^linearize /s/$$/ v(xm.int1p) v(xm.int1n) v(xm.int2p) v(xm.int2n)/' \
		-e '/^wrdata loop_samples.txt /a let int1 = v(xm.int1p) - v(xm.int1n)' \
		-e '/^wrdata loop_samples.txt /a let int2 = v(xm.int2p) - v(xm.int2n)' \
		-e '/^wrdata loop_samples.txt /a wrdata loop_swing.txt int1 int2' \
		$(OVERLOAD_OUT)/loop_levels.sp > $(OVERLOAD_OUT)/loop.sp
	grep -q '^linearize .*v(xm.int2n)$$' $(OVERLOAD_OUT)/loop.sp && grep -q '^wrdata loop_swing.txt' $(OVERLOAD_OUT)/loop.sp
	signoff sim design/overload.toml loop_overload --corner tt --out $(OVERLOAD_OUT)/sim

# Run the loop at tt with +0.5 V in and the input multiplexer in normal, swap
# and zero mode, one step each, outside CI
MUX_OUT := build/mux
MUX_CYCLES := 448
MUX_MODES := 0:normal,160:swap,304:zero
.PHONY: mux
mux: all
	mkdir -p $(MUX_OUT)
	$(PYTHON) scripts/loop_deck.py bench/loop.sp $(MUX_OUT)/loop.sp --cycles $(MUX_CYCLES) --levels 0:0.5 --mux $(MUX_MODES)
	signoff sim design/mux.toml loop_mux --corner tt --out $(MUX_OUT)/sim

# Run the model at tt with random comparator offsets of seed 3501, outside CI
model-flash-offsets: all
	signoff sim design/flash_offsets.toml model_flash_offsets --corner tt --out build/flash-offsets

# Flash thresholds over mismatch samples at tt, two runs at a time
# Seed 1 gives the samples seeds 10001 to 10030.
FLASH_MISMATCH_SEED := 1
FLASH_MISMATCH_SAMPLES := 30
FLASH_MISMATCH_OUT := build/flash-mismatch
flash-mismatch: all
	signoff sim $(CONFIG) flash_thresholds --corner tt --samples $(FLASH_MISMATCH_SAMPLES) --seed $(FLASH_MISMATCH_SEED) -j 2 --out $(FLASH_MISMATCH_OUT)
	$(PYTHON) scripts/flash_spread.py --expect $(FLASH_MISMATCH_SAMPLES) $(FLASH_MISMATCH_OUT)/spec/flash_thresholds

# Draw the datasheet plots from a sign-off run's folders
# The spectrum is taken at the corner with the lowest model SNDR.
PLOT_RUN ?= build/signoff/mira_gauge/spec
PLOT_CORNER ?= ss_hot
NOISE_CORNER ?= ss_hot
plots: python
	$(PYTHON) scripts/plot_spectrum.py doc/model_spectrum.png \
		$(PLOT_RUN)/model/$(PLOT_CORNER)/worst_tree.codes \
		$(PLOT_RUN)/model/$(PLOT_CORNER)/worst_thermometer.codes \
		--title "Model output, $(PLOT_CORNER), 1% element mismatch"
	$(PYTHON) scripts/plot_loop_codes.py doc/loop_codes.png $(PLOT_RUN)/loop/tt \
		--title "Transistor loop output codes, tt"
	$(PYTHON) scripts/plot_words_noise.py doc/words_noise.png \
		$(PLOT_RUN)/model/$(NOISE_CORNER)/command.log \
		--title "Noise of the words at zero input, model, $(NOISE_CORNER)"

# Run the encoder and the decimator through the OpenROAD flow into build/flow
flow:
	flow/run.sh encoder
	flow/run.sh decimator

# Run the whole sign-off of both configurations
signoff: all
	for config in signoff/mira_gauge.toml signoff/dac_array.toml; do signoff run $$config || exit 1; done

# Refresh the locked limits from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
