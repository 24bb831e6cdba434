* behavioural output buffer: differential input squared by a steep tanh
.subckt velspur_outbuf inp inn out vdd vss
cinp inp vss 5f
cinn inn vss 5f
bsquare drive vss v = v(vdd,vss)*0.5*(1 + tanh(10*v(inp,inn)))
rout drive out 100
.ends
