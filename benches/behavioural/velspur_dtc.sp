* behavioural dtc: a ramp started by the rising edge of in, compared with a code-set threshold
.subckt velspur_dtc in out code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 trim0 trim1 ib vdd vss
+ offset=200p lsb=0.3p bow=0

bcode code vss v = 1*min(max(v(code0,vss)/v(vdd,vss),0),1) + 2*min(max(v(code1,vss)/v(vdd,vss),0),1) + 4*min(max(v(code2,vss)/v(vdd,vss),0),1) + 8*min(max(v(code3,vss)/v(vdd,vss),0),1) + 16*min(max(v(code4,vss)/v(vdd,vss),0),1) + 32*min(max(v(code5,vss)/v(vdd,vss),0),1) + 64*min(max(v(code6,vss)/v(vdd,vss),0),1) + 128*min(max(v(code7,vss)/v(vdd,vss),0),1) + 256*min(max(v(code8,vss)/v(vdd,vss),0),1) + 512*min(max(v(code9,vss)/v(vdd,vss),0),1) + 1024*min(max(v(code10,vss)/v(vdd,vss),0),1)

* ramp of 1 V/ns, so the threshold in volts is the delay in ns
cramp ramp vss 1p
bcharge vss ramp i = 1m*0.5*(1 + tanh(50*(v(in,vss) - v(vdd,vss)/2))) - 10m*v(ramp,vss)*0.5*(1 - tanh(50*(v(in,vss) - v(vdd,vss)/2)))
bthreshold threshold vss v = 1e9*(offset + lsb*v(code) + bow*sin(pi*v(code)/2047))
bout drive vss v = v(vdd,vss)*0.5*(1 + tanh(50*(v(ramp) - v(threshold))))
rout drive out 100

cin in vss 5f
rib ib vss 14k
rtrim0 trim0 vss 1meg
rtrim1 trim1 vss 1meg
.ends
