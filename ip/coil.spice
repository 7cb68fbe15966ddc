* Tank coil model
* Equivalent circuit from "A 2 GHz, Low Noise, Low Power CMOS Voltage-Controlled Oscillator Using an
* Optimized Spiral Inductor for Wireless Communications" (Korea University), section II, table 3.
* Ideal elements are used because the kit has no such coil. The substrate returns to the global ground node.

.subckt coil p n

* series branch
lseries p mid 2.14n $ spiral inductance as published
rseries mid n 2.41 $ lowered from 2.8 Ohm so that Q across the ports is 10 at 2 GHz

* oxide and substrate at each port
coxp p subp 227f $ oxide capacitance as published
rsubp subp 0 71 $ substrate resistance as published
coxn n subn 177f $ oxide capacitance as published
rsubn subn 0 105 $ substrate resistance as published

.ends coil
