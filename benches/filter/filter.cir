Loop filter resistance and integrating capacitance
* Drive the filter at mid-supply and read its impedance
vdrive vtune 0 dc {vdd/2} ac 1
xfilter vtune c1 0 vset vdd 0 loop_filter

* Precharge switch off, as in the closed loop
vsupply vdd 0 {vdd}
vset vset 0 {vdd/2}

.control
* One thread a run: the device loops' threads only spin while the other benches hold the cores
set num_threads=1
ac dec 20 1k 100meg
let z = -1/i(vdrive)
let zr = real(z)
let zi = imag(z)

* Read R well above the zero, where C1 is under 7 % of R and the ripple shunt under 3 %
meas ac r_ohm find zr at=2e6

* Read C1 well below the zero, where the series impedance is almost all C1
meas ac x_ohm find zi at=10e3
let filter_r_kohm = r_ohm / 1e3
let filter_c1_pf = -1e12 / (2 * 3.14159265 * 10e3 * x_ohm)
print filter_r_kohm filter_c1_pf
.endc
.end
