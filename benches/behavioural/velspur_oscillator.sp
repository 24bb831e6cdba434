* dco and divider stand-ins for the settling run
* the phase model in the co-simulated logic makes ckdiv, and the top level brings it in as phase_out and
* phase_outb through dac bridges, so these cells only load their pins and drive the divider's outputs
.global phase_out phase_outb

.subckt velspur_dco lp ln outp outn coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 medium4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ib vdd vss
cfine0 fine0 vss 2f
cfine1 fine1 vss 2f
cfine2 fine2 vss 2f
cfine3 fine3 vss 2f
cfine4 fine4 vss 2f
cfine5 fine5 vss 2f
cfine6 fine6 vss 2f
cfine7 fine7 vss 2f
cfine8 fine8 vss 2f
cfine9 fine9 vss 2f
rlp lp vss 1k
rln ln vss 1k
routp outp vss 1k
routn outn vss 1k
* the dco's bias diode, about 0.75 V at 50 uA
rib ib vss 15k
.ends

.subckt velspur_div in ratio0 ratio1 restart out outb vdd vss
cin in vss 5f
cratio0 ratio0 vss 2f
cratio1 ratio1 vss 2f
crestart restart vss 2f
* output stage of about 100 ohm
rout phase_out out 100
routb phase_outb outb 100
.ends
