* Capacitor bank stand-in
.subckt capbank outp outn b0 b1 b2 b3 vdd vss
* Fixed part sets code 7.5 at 1.96 GHz with the coil, core and buffer loads
cbank outp outn c = '1.60p + 65f*(u(v(b0,vss) - 0.5*v(vdd,vss)) + 2*u(v(b1,vss) - 0.5*v(vdd,vss)) + 4*u(v(b2,vss) - 0.5*v(vdd,vss)) + 8*u(v(b3,vss) - 0.5*v(vdd,vss)))'
rb0 b0 vss 1g
rb1 b1 vss 1g
rb2 b2 vss 1g
rb3 b3 vss 1g
.ends
