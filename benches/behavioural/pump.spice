* Charge pump stand-in
.subckt pump up upb dn dnb out iref t0 t1 t2 t3 t4 hold vset vdd vss
* Code 16 gives 100 uA in 2.5 uA steps from 60 uA
bcode code vss v = u(v(t0,vss) - 0.9) + 2*u(v(t1,vss) - 0.9) + 4*u(v(t2,vss) - 0.9) + 8*u(v(t3,vss) - 0.9) + 16*u(v(t4,vss) - 0.9)
bon on vss v = 1 - u(v(hold,vss) - 0.9)

* Switched sources into out, and the hold path to vset
bout vss out i = v(on)*(60u + 2.5u*v(code))*(0.5*(1 + tanh((v(up,vss) - 0.9)/0.05)) - 0.5*(1 + tanh((v(dn,vss) - 0.9)/0.05)))
bhold vss out i = (1 - v(on))*v(vset,out)/1k

riref iref vss 10k
rupb upb vss 1g
rdnb dnb vss 1g
rt0 t0 vss 1g
rt1 t1 vss 1g
rt2 t2 vss 1g
rt3 t3 vss 1g
rt4 t4 vss 1g
.ends
