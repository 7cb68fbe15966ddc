* Tank coil model
* Equivalent circuit after "A 2 GHz, Low Noise, Low Power CMOS Voltage-Controlled
* Oscillator Using an Optimized Spiral Inductor for Wireless Communications"
* (Korea University), section II, table 3. The series R is lowered from 2.8 to
* 2.41 Ohm so that Q across the ports is 10 at 2 GHz (7.75 in the source).
* Ideal elements are used because the kit has no such coil. Substrate returns to
* the global ground node.

.subckt coil p n

* series branch
lseries p mid 2.14n
rseries mid n 2.41

* oxide and substrate at each port
coxp p subp 227f
rsubp subp 0 71
coxn n subn 177f
rsubn subn 0 105

.ends coil
