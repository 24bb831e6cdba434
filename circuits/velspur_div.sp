.subckt velspur_div in ratio0 ratio1 restart out outb vdd vss

* ac coupling, input biased at its own threshold
* the tank sits near 0.65 V, not vdd/2, so a dc-coupled inverter gave a skewed ck0 duty
xcin in gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                                        $ about 200 ff, ten times the stage input
xrtrip trip gate vss sky130_fd_pr__res_high_po w=0.5 l=10                                                                $ about 6 kohm, corner far below the carrier
xtrp trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ replica, same ratio as the input stage
xtrn trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                          $ replica, same ratio as the input stage

* input squaring, ck0 held high while stopped
xin1p ckn gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58                            $ gain at its own threshold
xin1n ckn gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                              $ gain at its own threshold
xin2p cka ckn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58                             $ restores full swing
xin2n cka ckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                               $ restores full swing
xgpa ck0 cka vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                              $ drives every clock pin of the first cell
xgpb ck0 run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ holds ck0 high while stopped
xgna ck0 cka sg vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58                               $ two in series
xgnb sg run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58                               $ two in series
xin3p cks cka vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                               $ clock of the restart synchroniser, full swing at 3.7 GHz at ss
xin3n cks cka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ clock of the restart synchroniser, full swing at 3.7 GHz at ss

* output flop clock, apart from the first cell's load
* the output flop runs two inverters after ck0, so that its data settles before capture at ss and its edge
* does not move with the first cell's state, which changes with the ratio
xcpp ckp cka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ delay stage
xcpn ckp cka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ delay stage
xcqp ckq ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ delay stage
xcqn ckq ckp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ delay stage
xcop cko ckq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                                $ drives the output flop
xcon cko ckq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ drives the output flop
xcobp ckob cko vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                              $ fast complement, opens the slave early
xcobn ckob cko vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ fast complement, opens the slave early

* restart into the dco domain
* run rises just after a falling edge of cka, so the first edge of ck0 is a whole one
xf1p1 sf10 restart vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ minimum, resolves within a period
xf1p2 xf1 cks sf10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf1n1 xf1 restart vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                       $ minimum, resolves within a period
xf1p3 yf1 cks vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, resolves within a period
xf1n2 yf1 xf1 sf11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf1n3 sf11 cks vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf1p4 q1 yf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ minimum, resolves within a period
xf1n4 q1 cks sf12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, resolves within a period
xf1n5 sf12 yf1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf2p1 sf20 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, resolves within a period
xf2p2 xf2 cks sf20 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf2n1 xf2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                            $ minimum, resolves within a period
xf2p3 yf2 cks vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, resolves within a period
xf2n2 yf2 xf2 sf21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf2n3 sf21 cks vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf2p4 q2 yf2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ minimum, resolves within a period
xf2n4 q2 cks sf22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, resolves within a period
xf2n5 sf22 yf2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, resolves within a period
xf3p1 sf30 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, drives only the run buffer
xf3p2 xf3 cks sf30 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, drives only the run buffer
xf3n1 xf3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                            $ minimum, drives only the run buffer
xf3p3 yf3 cks vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, drives only the run buffer
xf3n2 yf3 xf3 sf31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, drives only the run buffer
xf3n3 sf31 cks vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, drives only the run buffer
xf3p4 q3 yf3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ minimum, drives only the run buffer
xf3n4 q3 cks sf32 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, drives only the run buffer
xf3n5 sf32 yf3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, drives only the run buffer
xrn1p runb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ holds run static against clock coupling
xrn1n runb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                           $ holds run static against clock coupling
xrn2p run runb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ holds run static against clock coupling
xrn2n run runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ holds run static against clock coupling
xr1p rstb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ minimum predriver
xr1n rstb q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                            $ minimum predriver
xr2p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ reset fan-out to four cells
xr2n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ reset fan-out to four cells

* out is set by modout0 and held by the h1 flop, whose master overlaps modout0 so that dn cannot glitch,
* then by the hold latch
xh1mn h1m ck0b mob0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ master open while ck0 is low
xh1mp h1m ck0 mob0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ master open while ck0 is low
xh1mr h1m rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                       $ reset while ck0 is held high
xh1mip h1mb h1m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ drives the slave and the dn gate
xh1min h1mb h1m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ drives the slave and the dn gate
xh1mfp1 h1mf1 h1mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ clocked feedback, off while the latch is open
xh1mfp2 h1m ck0b h1mf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ clocked feedback, off while the latch is open
xh1mfn2 h1m ck0 h1mf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ clocked feedback, off while the latch is open
xh1mfn1 h1mf2 h1mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ clocked feedback, off while the latch is open
xh1sn h1s ck0 h1mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ slave open while ck0 is high
xh1sp h1s ck0b h1mb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ slave open while ck0 is high
xh1sip h1sb h1s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                         $ small, a full period to settle
xh1sin h1sb h1s vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08                      $ small, a full period to settle
xh1sfp1 h1sf1 h1sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ clocked feedback, off while the latch is open
xh1sfp2 h1s ck0 h1sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ clocked feedback, off while the latch is open
xh1sfn2 h1s ck0b h1sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ clocked feedback, off while the latch is open
xh1sfn1 h1sf2 h1sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ clocked feedback, off while the latch is open
xh1qip held1 h1sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                          $ small, a full period to settle
xh1qin held1 h1sb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08                       $ small, a full period to settle
xodn1 dn rstb so0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                           $ minimum, static during reset
xodn2 so0 mo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ sets the timing edge
xodn3 so0 held1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ one device per term
xodn4 so0 h1mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ one device per term
xodn5 so0 st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ one device per term
xodp1 dn rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, static during reset
xodp2 dn mo0 so1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                            $ four in series, only out's fall waits on them
xodp3 so1 held1 so2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                         $ four in series, only out's fall waits on them
xodp4 so2 h1mb so3 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                          $ four in series, only out's fall waits on them
xodp5 so3 st vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                            $ four in series, only out's fall waits on them

* hold latch, set while h1mb or held1 is high and cleared while fo1, fo2 and fo3 are all low
* That first comes 12 periods after the edge, before any cell swallows, whatever the ratio, and lasts two
* periods, so out stays high for about half the cycle and the detector reads an early edge as early over it.
xclp1 clx1 fo1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                          $ three in series, two periods to rise
xclp2 clx2 fo2 clx1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                         $ three in series, two periods to rise
xclp3 clear fo3 clx2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                        $ three in series, two periods to rise
xcln1 clear fo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ minimum, light load on the cell clocks
xcln2 clear fo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ minimum, light load on the cell clocks
xcln3 clear fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ minimum, light load on the cell clocks
xstp1 stx1 clear vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                            $ three in series, sets well within h1mb and held1
xstp2 stx2 rst stx1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                             $ three in series, sets well within h1mb and held1
xstp3 st stb stx2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                               $ three in series, sets well within h1mb and held1
xstn1 st clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                          $ clears well within the low window
xstn2 st rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                            $ cleared during reset
xstn3 st stb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                            $ holds st low once cleared
xsbp1 sbx1 h1mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ minimum, rises only once cleared
xsbp2 sbx2 held1 sbx1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ minimum, rises only once cleared
xsbp3 stb st sbx2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, rises only once cleared
xsbn1 stb h1mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ set from h1mb, held by held1 after it
xsbn2 stb held1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ set from h1mb, held by held1 after it
xsbn3 stb st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                            $ holds the set
xck0bp ck0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                           $ complement clock of the stretcher flop
xck0bn ck0b ck0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                         $ complement clock of the stretcher flop
xomtn om ckob dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ master open while cko is low
xomtp om cko dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                 $ master open while cko is low
xomr om rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                         $ reset while ck0 is held high
xomip omb om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ drives the slave
xomin omb om vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ drives the slave
xomfp1 omf1 omb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xomfp2 om ckob omf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xomfn2 om cko omf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xomfn1 omf2 omb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xom2ip om2 omb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ drives the complement slave
xom2in om2 omb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ drives the complement slave
xostn os cko omb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                            $ slave open while cko is high
xostp os ckob omb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                           $ slave open while cko is high
xosbtn osb cko om2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                          $ osb switches with os, not an inverter later
xosbtp osb ckob om2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                         $ osb switches with os, not an inverter later
xosbfp1 osbf1 os vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ clocked feedback, off while the latch is open
xosbfp2 osb cko osbf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ clocked feedback, off while the latch is open
xosbfn2 osb ckob osbf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ clocked feedback, off while the latch is open
xosbfn1 osbf2 os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ clocked feedback, off while the latch is open
xosfp1 osf1 osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xosfp2 os cko osf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xosfn2 os ckob osf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xosfn1 osf2 osb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xoip outi osb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ hold feedback and register clock
xoin outi osb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                           $ hold feedback and register clock
xodmp dummy os vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ matches the register clock load on osb
xodmn dummy os vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                          $ matches the register clock load on osb

* out and outb drivers, matched chains from os and osb
xod1p outn os vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                               $ predriver
xod1n outn os vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                           $ predriver
xod2p out outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                            $ drives the detector and the counter
xod2n out outn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                              $ drives the detector and the counter
xbd1p outbn osb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                             $ predriver
xbd1n outbn osb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                         $ predriver
xbd2p outb outbn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                          $ drives the detector
xbd2n outb outbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ drives the detector
xaxp1 outbn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                        $ half strength, pulls the crossings together
xaxn1 outbn outn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08                     $ half strength, pulls the crossings together
xaxp2 outn outbn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                        $ half strength, pulls the crossings together
xaxn2 outn outbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08                     $ half strength, pulls the crossings together

* ratio register, loads on out and follows the inputs while reset
xempa enm outi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, register runs at the reference rate
xempb enm rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, register runs at the reference rate
xemna enm outi xems vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ minimum, register runs at the reference rate
xemnb xems rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ minimum, register runs at the reference rate
xembp enmb enm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, register runs at the reference rate
xembn enmb enm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                          $ minimum, register runs at the reference rate
xesbpa xesbs outi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ minimum, register runs at the reference rate
xesbpb ensb rst xesbs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ minimum, register runs at the reference rate
xesbna ensb outi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                        $ minimum, register runs at the reference rate
xesbnb ensb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                         $ minimum, register runs at the reference rate
xesp ens ensb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, register runs at the reference rate
xesn ens ensb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                           $ minimum, register runs at the reference rate
xm0tn m0 enm ratio0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                      $ pass gate, beats the keeper
xm0tp m0 enmb ratio0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                     $ pass gate, beats the keeper
xm0ip m0b m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                         $ minimum, register runs at the reference rate
xm0in m0b m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         $ minimum, register runs at the reference rate
xm0kp1 m0f1 m0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xm0kp2 m0 enm m0f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xm0kn2 m0 enmb m0f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xm0kn1 m0f2 m0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xs0tn s0 ens m0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                         $ pass gate, beats the keeper
xs0tp s0 ensb m0b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        $ pass gate, beats the keeper
xs0ip r0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                          $ minimum, register runs at the reference rate
xs0in r0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ minimum, register runs at the reference rate
xs0kp1 s0f1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xs0kp2 s0 ens s0f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xs0kn2 s0 ensb s0f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xs0kn1 s0f2 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xm1tn m1 enm ratio1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                      $ pass gate, beats the keeper
xm1tp m1 enmb ratio1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                     $ pass gate, beats the keeper
xm1ip m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                         $ minimum, register runs at the reference rate
xm1in m1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         $ minimum, register runs at the reference rate
xm1kp1 m1f1 m1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xm1kp2 m1 enm m1f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xm1kn2 m1 enmb m1f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xm1kn1 m1f2 m1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xs1tn s1 ens m1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                         $ pass gate, beats the keeper
xs1tp s1 ensb m1b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        $ pass gate, beats the keeper
xs1ip r1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                          $ minimum, register runs at the reference rate
xs1in r1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ minimum, register runs at the reference rate
xs1kp1 s1f1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xs1kp2 s1 ens s1f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open
xs1kn2 s1 ensb s1f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ clocked feedback, off while the latch is open
xs1kn1 s1f2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ clocked feedback, off while the latch is open

* decode, 30 = 00, 31 = 01, 32 = 11, and 10 reads as 30
xd5pa en5b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, settles within a period
xd5pb en5b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, settles within a period
xd5na en5b r1 xd5s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ minimum, settles within a period
xd5nb xd5s r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ minimum, settles within a period
xd0ip r0b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                         $ minimum, settles within a period
xd0in r0b r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         $ minimum, settles within a period
xd0pa xd0s r0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                       $ minimum, settles within a period
xd0pb p0 r1 xd0s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                         $ minimum, settles within a period
xd0na p0 r0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         $ minimum, settles within a period
xd0nb p0 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ minimum, settles within a period
* the fifth cell mode moves only while fo3 is high, so ck4 cannot glitch as the reset lifts
xd5ip en5 en5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                       $ minimum, settles within a period
xd5in en5 en5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ minimum, settles within a period
xl5tn en5l fo3 en5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                       $ pass gate, beats the keeper
xl5tp en5l fo3b en5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                      $ pass gate, beats the keeper
xl5ip en5lb en5l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                     $ minimum, register runs at the reference rate
xl5in en5lb en5l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ minimum, register runs at the reference rate
xl5kp1 l5f1 en5lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ clocked feedback, off while the latch is open
xl5kp2 en5l fo3 l5f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ clocked feedback, off while the latch is open
xl5kn2 en5l fo3b l5f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ clocked feedback, off while the latch is open
xl5kn1 l5f2 en5lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ clocked feedback, off while the latch is open
xl5cp fo3b fo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                       $ minimum, slow enable
xl5cn fo3b fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ minimum, slow enable
xd4pa rst4 en5l vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ minimum, a period to settle
xd4pb rst4 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ minimum, a period to settle
xd4na rst4 en5l xd4s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ minimum, a period to settle
xd4nb xd4s rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ minimum, a period to settle
xc4pa xc4s fo3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ fifth cell clock held high in reset
xc4pb ck4b rst4 xc4s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ fifth cell clock held high in reset
xc4na ck4b fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                          $ fifth cell clock held high in reset
xc4nb ck4b rst4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                         $ fifth cell clock held high in reset
xc4ip ck4 ck4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ drives one cell of clock pins
xc4in ck4 ck4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ drives one cell of clock pins
xm3pa xm3s mo4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ small, a period of the third cell to settle
xm3pb mi3b en5lb xm3s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ small, a period of the third cell to settle
xm3na mi3b mo4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                          $ small, a period of the third cell to settle
xm3nb mi3b en5lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                        $ small, a period of the third cell to settle
xm3ip mi3 mi3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ small, a period of the third cell to settle
xm3in mi3 mi3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                          $ small, a period of the third cell to settle

* first cell reads the mode of the second a period later, at the falling edge of fo0
xe0cp fo0b fo0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ fast clock of the mode retiming flop
xe0cn fo0b fo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ fast clock of the mode retiming flop
xe0p1 se0 mob1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ mode must reach the first cell within half a period at ss
xe0p2 xe0 fo0b se0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ mode must reach the first cell within half a period at ss
xe0n1 xe0 mob1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ mode must reach the first cell within half a period at ss
xe0p3 ye0 fo0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ mode must reach the first cell within half a period at ss
xe0n2 ye0 xe0 se1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ mode must reach the first cell within half a period at ss
xe0n3 se1 fo0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                              $ mode must reach the first cell within half a period at ss
xe0p4 e0 ye0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ mode must reach the first cell within half a period at ss
xe0n4 e0 fo0b se2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ mode must reach the first cell within half a period at ss
xe0n5 se2 ye0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ mode must reach the first cell within half a period at ss
xe0nr e0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         $ reset while fo0b is held low
xe0ip e0b e0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ small, a period to settle
xe0in e0b e0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                            $ small, a period to settle

* five cells
xc0 ck0 e0 e0b p0 rst fo0 mo0 mob0 vdd vss velspur_divcell_fast
xc1 fo0 mo2 mob2 en5b rst fo1 mo1 mob1 vdd vss velspur_divcell_fast
xc2 fo1 mo3 mob3 en5b rst fo2 mo2 mob2 vdd vss velspur_divcell
xc3 fo2 mi3 mi3b en5b rst fo3 mo3 mob3 vdd vss velspur_divcell
xc4 ck4 vdd vss vss rst4 fo4 mo4 mob4 vdd vss velspur_divcell

cw_in in vss 3f
cw_gate gate vss 2f
cw_trip trip vss 2f
cw_ck0 ck0 vss 6f
cw_ckn ckn vss 2f
cw_cks cks vss 2f
cw_cka cka vss 3f
cw_cko cko vss 2f
cw_ckob ckob vss 2f
cw_rst rst vss 4f
cw_out out vss 3f
cw_outb outb vss 3f
cw_clear clear vss 1f
cw_st st vss 2f
cw_stb stb vss 1f
.ends
