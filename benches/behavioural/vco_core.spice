* Oscillator core stand-in
.subckt vco_core outp outn vtune vbp vdd vss
* Limited negative conductance for about 1.3 V of differential swing on a 270 Ohm tank
bneg outp outn i = -4m*tanh(v(outp,outn)/0.27)

* Varactors, 0.16 pF of swing centred on vmid, about 70 MHz/V
cvar outp outn c = '0.25p - 0.08p*tanh((v(vtune,vss) - 0.9)/0.3)'

* Device capacitance of the pairs
cpair outp outn 0.6p

* Common mode held at mid supply
bmid mid vss v = 0.5*v(vdd,vss)
rcmp outp mid 1k
rcmn outn mid 1k

* Varactor load on vtune (C2)
cvtune vtune vss 0.3p

* Tail current
btail vdd vss i = 4m
rvbp vbp vss 1meg
.ends
