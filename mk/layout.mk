# Drawn blocks

# The layout script needs KLayout's Python module: PYTHON_EXE where the tools set it, else python3, to which
# scripts/setup.sh adds the module when it is missing
PYTHON_EXE ?= python3
LAYOUT_GDS = $(BUILD)/gds/capbank.gds

.PHONY: gds layout-png

gds: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/capbank.py
	$(PYTHON_EXE) layout/capbank.py $@

# Redraw the committed picture of the bank
layout-png: layout/capbank.py
	$(PYTHON_EXE) layout/capbank.py $(LAYOUT_GDS) --png doc/img/capbank_layout.png
