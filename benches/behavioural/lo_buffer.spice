* Output buffer stand-in
.subckt lo_buffer inp inn lo_p lo_n dclk vbn vdd vss
cinp inp vss 20f
cinn inn vss 20f

* Square the tank swing to CMOS levels
blop sp vss v = 0.5*v(vdd,vss)*(1 + tanh(v(inp,inn)/0.05))
blon sn vss v = 0.5*v(vdd,vss)*(1 - tanh(v(inp,inn)/0.05))
bclk sc vss v = 0.5*v(vdd,vss)*(1 + tanh(v(inp,inn)/0.05))
rlop sp lo_p 100
rlon sn lo_n 100
rclk sc dclk 100

* Bias current of the CML stages
bsupply vdd vss i = 3m
rvbn vbn vss 1meg
.ends
