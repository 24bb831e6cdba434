.subckt velspur_bbpd clk d db q qb vdd vss

* matched input buffers
* clk and db each pass two equal inverters to the pair, so that the pair compares two edges of the same shape
* and its offset does not follow the delay of either path over corners
xn9 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the db side
xp13 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the db side
xn10 rc clkn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pair gate
xp14 rc clkn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one pair gate
xn11 dbn db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the clk side
xp15 dbn db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the clk side
xn12 rd dbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pair gate
xp16 rd dbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one pair gate

* ckdiv's edge is slower than ckdtc's, so its first inverter switches about 3 ps early, and the logic's clock
* buffer on ckdtc delays the clock side by about 0.7 ps at tt. This gate load on dbn takes both back, and it
* scales over corners as the inverter delay does.
xn24 dbload dbn vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ sets the mean offset over tt, ss and ff near zero
xp24 dbload dbn vdd vdd sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ sets the mean offset over tt, ss and ff near zero

* loads that match d to db and db to clk
xn21 dn d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load as db
xp21 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load as db
xn22 vss db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands for the tail gate on clk
xn23 vss d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands for the tail gate on clk

* strongarm latch
* The tail is precharged high. Left floating, it charged through the pair for more than 5 ns after each
* decision, and the offset then moved by up to 3 ps with the time since the previous clock.
xp22 tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a few ns to precharge
xn0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on before the buffered edges arrive
xn1 left rc tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, width against offset
xn2 right rd tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, width against offset
xn3 setb resetb left vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xn4 resetb setb right vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xp3 setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xp4 resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration

* precharge
xp5 setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within half a cycle
xp6 resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within half a cycle
xp7 left clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the internal nodes too
xp8 right clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the internal nodes too

* isolation from the sr latch
* The latch state would otherwise load setb and resetb unequally and give the decision hysteresis.
xn13 set setb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small load on the latch node
xp17 set setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch node
xn14 setn set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nand input
xp18 setn set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nand input
xn15 reset resetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small load on the latch node
xp19 reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch node
xn16 resetn reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nand input
xp20 resetn reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nand input

* sr latch
xp9 q setn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a flip-flop input and wire
xp10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback
xn5 q setn stackq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
xn6 stackq qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
xp11 qb resetn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q gate
xp12 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback
xn7 qb resetn stackqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
xn8 stackqb q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width

cw_rc rc vss 1f
cw_rd rd vss 1f
cw_setb setb vss 2f
cw_resetb resetb vss 2f
cw_q q vss 3f
cw_qb qb vss 3f
.ends velspur_bbpd
