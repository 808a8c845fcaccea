# DAC unit array build rules

DAC_ARRAY_GDS := build/gds/dac_array.gds

.PHONY: gds

gds: $(DAC_ARRAY_GDS)

# Draw the array with klayout.db
$(DAC_ARRAY_GDS): layout/dac_array.py layout/build.mk | $(PYTHON_STAMP)
	mkdir -p $(dir $@)
	$(PYTHON) layout/dac_array.py $@

# Redraw the committed picture of the array
.PHONY: plot
plot: $(DAC_ARRAY_GDS)
	$(PYTHON) layout/plot_dac_array.py $< doc/dac_array.png
