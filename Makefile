# mira-gauge
CONFIG := signoff/mira_gauge.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all test loop sim corners flash-mismatch signoff lock clean

all: encoder

include rtl/build.mk

# Run the encoder test in Icarus and the Python tests
test: encoder encoder-test
	$(PYTHON) -m pytest -q tests

# Run the whole modulator at one corner
loop: encoder
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Run one bench at one corner, e.g. make sim BENCH=settle CORNER=ss_hot
sim: encoder
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run one bench at every corner, one after another
corners: encoder
	for corner in $(CORNERS); do signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; done

# Flash thresholds over mismatch samples at tt, two runs at a time
# Seed 1 gives the samples seeds 10001 to 10030.
MISMATCH_SEED := 1
MISMATCH_SAMPLES := 30
MISMATCH_OUT := build/flash-mismatch
flash-mismatch:
	signoff sim $(CONFIG) flash_thresholds --corner tt --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) -j 2 --out $(MISMATCH_OUT)
	$(PYTHON) scripts/flash_spread.py --expect $(MISMATCH_SAMPLES) $(MISMATCH_OUT)/spec/flash_thresholds

# Run the whole sign-off
signoff: encoder
	signoff run $(CONFIG)

# Refresh the locked limits from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
