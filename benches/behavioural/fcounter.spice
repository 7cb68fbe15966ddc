* Frequency counter stand-in
.subckt fcounter clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss
cclk clk vss 5f
ren en vss 1g
rclr clr vss 1g
rq0 q0 vss 100k
rq1 q1 vss 100k
rq2 q2 vss 100k
rq3 q3 vss 100k
rq4 q4 vss 100k
rq5 q5 vss 100k
rq6 q6 vss 100k
rq7 q7 vss 100k
rq8 q8 vss 100k
rq9 q9 vss 100k
rq10 q10 vss 100k
rq11 q11 vss 100k
rq12 q12 vss 100k
rq13 q13 vss 100k
.ends
