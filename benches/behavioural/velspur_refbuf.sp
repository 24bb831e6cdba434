* behavioural reference buffer: coupled sine squared by a steep tanh
.subckt velspur_refbuf in out vdd vss
ccouple in centre 1p
rcentre centre vss 5k
bsquare drive vss v = v(vdd,vss)*0.5*(1 + tanh(200*v(centre,vss)))
rout drive out 100
.ends
