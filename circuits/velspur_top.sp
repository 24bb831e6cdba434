* velspur transistor top level
.subckt velspur_top ref ckout coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 medium4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 trim0 trim1 ratio0 ratio1 restart
+ ckref_logic late ckdiv_logic ckdtc_logic vdd_ref vdd_dtc vdd_bbpd vdd_dco vdd_div vdd_bias vdd_out vdd_dig vss

* reference path
xrefbuf ref ckref vdd_ref vss velspur_refbuf
xdtc ckref ckdtc code_pin0 code_pin1 code_pin2 code_pin3 code_pin4 code_pin5 code_pin6 code_pin7 code_pin8 code_pin9 code_pin10 trim0 trim1 ib_dtc vdd_dtc vss velspur_dtc
xbbpd ckdtc ckdivb ckdiv q qb vdd_bbpd vss velspur_bbpd
cw_ckref ckref vss 30f
cw_ckdtc ckdtc vss 10f

* oscillator, divider and output
xdco lp ln outp outn coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 medium4
+ fine_pin0 fine_pin1 fine_pin2 fine_pin3 fine_pin4 fine_pin5 fine_pin6 fine_pin7 fine_pin8 fine_pin9 ib_dco vdd_dco vss velspur_dco
xcoil lp ln vss velspur_coil
xdiv outp ratio_pin0 ratio_pin1 restart_pin ckdiv ckdivb vdd_div vss velspur_div
xoutbuf outp outn ckout vdd_out vss velspur_outbuf
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_ckdiv ckdiv vss 15f
cw_ckdivb ckdivb vss 15f
cw_ckout ckout vss 20f

xbias ib_dco ib_dtc ib_ref ib_out vdd_bias vss velspur_bias

* static controls, tied in the deck
cw_coarse0 coarse0 vss 5f
cw_coarse1 coarse1 vss 5f
cw_coarse2 coarse2 vss 5f
cw_coarse3 coarse3 vss 5f
cw_medium0 medium0 vss 5f
cw_medium1 medium1 vss 5f
cw_medium2 medium2 vss 5f
cw_medium3 medium3 vss 5f
cw_medium4 medium4 vss 5f
cw_trim0 trim0 vss 5f
cw_trim1 trim1 vss 5f

* moving controls from the logic
xbuf_fine0 fine0 vss vss vdd_dig vdd_dig fine_pin0 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine1 fine1 vss vss vdd_dig vdd_dig fine_pin1 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine2 fine2 vss vss vdd_dig vdd_dig fine_pin2 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine3 fine3 vss vss vdd_dig vdd_dig fine_pin3 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine4 fine4 vss vss vdd_dig vdd_dig fine_pin4 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine5 fine5 vss vss vdd_dig vdd_dig fine_pin5 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine6 fine6 vss vss vdd_dig vdd_dig fine_pin6 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine7 fine7 vss vss vdd_dig vdd_dig fine_pin7 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine8 fine8 vss vss vdd_dig vdd_dig fine_pin8 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
xbuf_fine9 fine9 vss vss vdd_dig vdd_dig fine_pin9 sky130_fd_sc_hd__buf_2 $ fine line settles within a few hundred ps of the logic edge
cw_fine_pin0 fine_pin0 vss 5f
cw_fine_pin1 fine_pin1 vss 5f
cw_fine_pin2 fine_pin2 vss 5f
cw_fine_pin3 fine_pin3 vss 5f
cw_fine_pin4 fine_pin4 vss 5f
cw_fine_pin5 fine_pin5 vss 5f
cw_fine_pin6 fine_pin6 vss 5f
cw_fine_pin7 fine_pin7 vss 5f
cw_fine_pin8 fine_pin8 vss 5f
cw_fine_pin9 fine_pin9 vss 5f
xbuf_code0 code0 vss vss vdd_dig vdd_dig code_pin0 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code1 code1 vss vss vdd_dig vdd_dig code_pin1 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code2 code2 vss vss vdd_dig vdd_dig code_pin2 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code3 code3 vss vss vdd_dig vdd_dig code_pin3 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code4 code4 vss vss vdd_dig vdd_dig code_pin4 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code5 code5 vss vss vdd_dig vdd_dig code_pin5 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code6 code6 vss vss vdd_dig vdd_dig code_pin6 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code7 code7 vss vss vdd_dig vdd_dig code_pin7 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code8 code8 vss vss vdd_dig vdd_dig code_pin8 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code9 code9 vss vss vdd_dig vdd_dig code_pin9 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
xbuf_code10 code10 vss vss vdd_dig vdd_dig code_pin10 sky130_fd_sc_hd__buf_2 $ code settles long before the next reference edge
cw_code_pin0 code_pin0 vss 5f
cw_code_pin1 code_pin1 vss 5f
cw_code_pin2 code_pin2 vss 5f
cw_code_pin3 code_pin3 vss 5f
cw_code_pin4 code_pin4 vss 5f
cw_code_pin5 code_pin5 vss 5f
cw_code_pin6 code_pin6 vss 5f
cw_code_pin7 code_pin7 vss 5f
cw_code_pin8 code_pin8 vss 5f
cw_code_pin9 code_pin9 vss 5f
cw_code_pin10 code_pin10 vss 5f
xbuf_ratio0 ratio0 vss vss vdd_dig vdd_dig ratio_pin0 sky130_fd_sc_hd__buf_2 $ ratio settles before the divider loads it
xbuf_ratio1 ratio1 vss vss vdd_dig vdd_dig ratio_pin1 sky130_fd_sc_hd__buf_2 $ ratio settles before the divider loads it
cw_ratio_pin0 ratio_pin0 vss 5f
cw_ratio_pin1 ratio_pin1 vss 5f
xbuf_restart restart vss vss vdd_dig vdd_dig restart_pin sky130_fd_sc_hd__buf_2 $ restart needs no more drive than a control line
cw_restart_pin restart_pin vss 5f

* detector and clocks into the logic
xbuf_late q vss vss vdd_dig vdd_dig late sky130_fd_sc_hd__buf_2 $ logic input load on q
xload_qb qb vss vss vdd_dig vdd_dig qb_load sky130_fd_sc_hd__buf_2 $ matches the load on q
xbuf_ckref ckref vss vss vdd_dig vdd_dig ckref_logic sky130_fd_sc_hd__clkbuf_2 $ root of the logic clock tree
xbuf_ckdiv ckdiv vss vss vdd_dig vdd_dig ckdiv_logic sky130_fd_sc_hd__clkbuf_2 $ root of the frequency counter's clock
xload_ckdivb ckdivb vss vss vdd_dig vdd_dig ckdivb_load sky130_fd_sc_hd__clkbuf_2 $ matches the load on ckdiv
xbuf_ckdtc ckdtc vss vss vdd_dig vdd_dig ckdtc_logic sky130_fd_sc_hd__clkbuf_2 $ clock of the flop that releases the divider; 47 ps faster into it than a clkbuf_1 at ss for 0.1 fF more on ckdtc
cw_late late vss 10f
cw_qb_load qb_load vss 2f
cw_ckref_logic ckref_logic vss 50f
cw_ckdiv_logic ckdiv_logic vss 20f
cw_ckdivb_load ckdivb_load vss 20f
cw_ckdtc_logic ckdtc_logic vss 10f
.ends
