* Bias stand-in
.subckt bias en hold vsel0 vsel1 iref vbp vbn vset vdd vss
bset vsetsrc vss v = 0.5*v(vdd,vss) - 0.2*u(v(vsel0,vss) - 0.9) + 0.2*u(v(vsel1,vss) - 0.9)
rset vsetsrc vset 1k
bvbp vbpsrc vss v = v(vdd,vss) - 1.14
rvbp vbpsrc vbp 1k
bvbn vbnsrc vss v = 0.81
rvbn vbnsrc vbn 1k
birf vdd iref i = 10u
ren en vss 1g
rhold hold vss 1g
rsel0 vsel0 vss 1g
rsel1 vsel1 vss 1g
.ends
