.subckt velspur_bias ib_dco ib_dtc ib_ref ib_out vdd vss

* constant-gm core
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, long for low lambda
xn2 pbias nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units sets the gm ratio
xr1 source vss vss sky130_fd_pr__res_high_po w=1 l=22.6 $ sets about 12 ua in the core
xp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit mirror, long for matching
xp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit mirror diode

* threshold-referenced core
* Its current falls with temperature while the constant-gm current rises, and the outputs sum both.
xn5 gate sense vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ its vgs sets the current through xr2
xn6 cbias gate sense vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower closes the loop
xr2 sense vss vss sky130_fd_pr__res_high_po w=0.5 l=78 $ sets about 12 ua from one vgs
xp8 gate cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit mirror, low vt like its diode
xp9 cbias cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vt leaves headroom for the follower

* start-up of each core
xp3 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 ua
xn3 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once running
xn4 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias low until the core conducts
xp14 kickc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 ua
xn7 kickc sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once running
xn8 cbias kickc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the core keeps headroom while it starts

* outputs, two units from each core
xp4 ib_dco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua
xp5 ib_dtc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua
xp6 ib_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua
xp7 ib_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua
xp10 ib_dco cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua
xp11 ib_dtc cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua
xp12 ib_ref cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua
xp13 ib_out cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ua of the 50 ua

cw_pbias pbias vss 10f
cw_cbias cbias vss 10f
cw_nbias nbias vss 5f
.ends velspur_bias
