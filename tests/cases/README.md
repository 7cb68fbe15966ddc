# Test cases

`phase_pair.txt` is generated: ngspice writes it when you run `ngspice -b phase_pair.cir` in this folder. It holds a
reference clock and two copies delayed by +37 ps and -37 ps, so the phase measurement can be checked on a real
ngspice record as well as on the waveforms that the tests build themselves.
