# Logic: the stock OpenROAD flow on sky130hd

.PHONY: flow flow-png

# Route the logic and time it at the slow and fast corners, in build/flow
flow:
	python3 flow/run

# Redraw the committed picture of the routed logic from the last make flow (it needs Pillow)
flow-png:
	python3 flow/picture.py build/flow/orfs/results/sky130hd/synth_logic/base doc/img/flow_routed.png
