# Drawn blocks

# KLayout's Python module lives with the EDA tools, not in the system Python
PYTHON_EXE ?= python3
LAYOUT_GDS = $(BUILD)/gds/capbank.gds

.PHONY: gds layout-png

gds: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/capbank.py
	$(PYTHON_EXE) layout/capbank.py $@

# Redraw the committed picture of the bank
layout-png: layout/capbank.py
	$(PYTHON_EXE) layout/capbank.py $(LAYOUT_GDS) --png doc/img/capbank_layout.png
