* behavioural dco: phase integrator on the bank codes, for debugging the loop only
.subckt velspur_dco lp ln outp outn coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 medium4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ib vdd vss
+ f_low=2.85e9 coarse_step=40e6 medium_step=2.5e6 fine_step=30e3 f_centre=3.125e9 amplitude=0.6

* bank codes to frequency offset from f_centre, in MHz
bdeviation deviation vss v = (f_low - f_centre
+ + coarse_step*(1*min(max(v(coarse0,vss)/v(vdd,vss),0),1) + 2*min(max(v(coarse1,vss)/v(vdd,vss),0),1) + 4*min(max(v(coarse2,vss)/v(vdd,vss),0),1) + 8*min(max(v(coarse3,vss)/v(vdd,vss),0),1))
+ + medium_step*(1*min(max(v(medium0,vss)/v(vdd,vss),0),1) + 2*min(max(v(medium1,vss)/v(vdd,vss),0),1) + 4*min(max(v(medium2,vss)/v(vdd,vss),0),1) + 8*min(max(v(medium3,vss)/v(vdd,vss),0),1) + 16*min(max(v(medium4,vss)/v(vdd,vss),0),1))
+ + fine_step*(1*min(max(v(fine0,vss)/v(vdd,vss),0),1) + 2*min(max(v(fine1,vss)/v(vdd,vss),0),1) + 4*min(max(v(fine2,vss)/v(vdd,vss),0),1) + 8*min(max(v(fine3,vss)/v(vdd,vss),0),1) + 16*min(max(v(fine4,vss)/v(vdd,vss),0),1) + 32*min(max(v(fine5,vss)/v(vdd,vss),0),1) + 64*min(max(v(fine6,vss)/v(vdd,vss),0),1) + 128*min(max(v(fine7,vss)/v(vdd,vss),0),1) + 256*min(max(v(fine8,vss)/v(vdd,vss),0),1) + 512*min(max(v(fine9,vss)/v(vdd,vss),0),1))) / 1e6

* excess phase in cycles; integrating only the offset keeps the node small, so the solver tolerances hold
cphase phase vss 1p
rphase phase vss 1e15
bphase vss phase i = (time > 0 ? 1e-6*v(deviation) : 0)

bp tankp vss v = v(vdd,vss)/2 + amplitude*sin(2*pi*(f_centre*time + v(phase)))
bn tankn vss v = v(vdd,vss)/2 - amplitude*sin(2*pi*(f_centre*time + v(phase)))
rp tankp outp 20
rn tankn outn 20

rlp lp vss 1meg
rln ln vss 1meg
rib ib vss 14k
.ends
