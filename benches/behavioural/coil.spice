* Coil stand-in
.subckt coil p n
* Series branch sized for Q = 10 at 2 GHz with the port networks below
lcoil p mid 2.14n
rcoil mid n 2.4
* Oxide to substrate at each port
coxp p subp 0.2p
rsubp subp 0 100
coxn n subn 0.2p
rsubn subn 0 100
.ends
