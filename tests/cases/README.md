# Test cases

`phase_pair.txt` is generated: ngspice writes it when you run `ngspice -b phase_pair.cir` in this folder. It holds a
reference clock and two copies delayed by +37 ps and -37 ps, so the phase measurement can be checked on a real
ngspice record as well as on the waveforms that the tests build themselves.

`model_params.txt` is a characterisation file written for the model's tests, with values near the plan's typical
ones (about 140 MHz/V at vmid, 100 uA at code 16). It is not a corner of the design.

`characterise_params.txt` is a characterisation file in the form that `benches/characterise/run` writes, with the
optional lockwin_s record added, for the tests of the file's reader and writer.

`model_noise.txt` is a noise file for the model's tests, with flat tables so that the closed-loop densities and the
integrated jitter have known answers. It is not a corner of the design.

`model_drift_far.txt` is written by `make_drift_far.py` from `model_params.txt` for the model's drift tests: bands 6
and 10 only, 20 MHz lower, the pump 8% weaker, the load 5% and R 6% higher, and no divider or PFD records. It is
made up and is not a corner of the design.

`vtmon_printout.txt` is the printout of the vtune monitor's bench deck at tt on the schematic, from its
transient's row count to the end, for the tests of the drift bench's reader of the monitor's trips.
