* 4 GHz tank coil
* Equivalent circuit of the 2 GHz coil, from "A 2 GHz, Low Noise, Low Power CMOS Voltage-Controlled Oscillator
* Using an Optimized Spiral Inductor for Wireless Communications" (Korea University), section II, table 3, with
* its elements scaled to a spiral of 1.0 nH. Ideal elements are used because the kit has no such coil. The
* substrate returns to the global ground node.

.subckt coil4 p n

* series branch
lseries p mid 1.0n $ 0.47 of the 2 GHz spiral, about 1.02 nH across the ports at 4 GHz
rseries mid n 2.17 $ sets Q across the ports to 10.0 at 4 GHz with the substrate branches below

* oxide and substrate at each port
coxp p subp 106f $ oxide capacitance scaled with the spiral's area, 0.47 of 227 fF
rsubp subp 0 152 $ substrate resistance scaled inversely with the area
coxn n subn 83f $ oxide capacitance scaled, 0.47 of 177 fF
rsubn subn 0 225 $ substrate resistance scaled inversely with the area

.ends coil4
