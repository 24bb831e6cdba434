.subckt velspur_outbuf inp inn out vdd vss

* ac coupling
xc1 inp gatep sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 ff, ten times the stage input
xc2 inn gaten sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same load on both tank nodes

* input stages biased at their own threshold
xn8 trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small replica, same ratio as the input stage
xp8 trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.47 l=0.15 ad=0.43 as=0.43 pd=3.52 ps=3.52 $ small replica, same ratio as the input stage
xr1 trip gatep vss sky130_fd_pr__res_high_po w=0.5 l=20 $ about 13 kohm, corner far below the carrier
xr2 trip gaten vss sky130_fd_pr__res_high_po w=0.5 l=20 $ matched to the p side
xn1 firstp gatep vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ light load on the tank
xp1 firstp gatep vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ strong pull-up for a large sine
xn2 firstn gaten vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to the p side
xp2 firstn gaten vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ matched to the p side
xn3 firstn firstp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ quarter of the stage, too weak to latch
xp3 firstn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1.47 l=0.15 ad=0.43 as=0.43 pd=3.52 ps=3.52 $ quarter of the stage, too weak to latch
xn4 firstp firstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ quarter of the stage, too weak to latch
xp4 firstp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1.47 l=0.15 ad=0.43 as=0.43 pd=3.52 ps=3.52 $ quarter of the stage, too weak to latch

* second and third stages
* Each pair is cross-coupled at half strength so that its two outputs stay complementary. Both
* then cross mid-supply half a period apart, which removes the rise and fall skew of the stage
* before, so only the last inverter sets the duty cycle.
xn5 secondp firstp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same size as the input stage
xp5 secondp firstp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ same size as the input stage
xn7 secondn firstn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to the p side
xp7 secondn firstn vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ matched to the p side
xn10 secondn secondp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ half of the stage
xp10 secondn secondp vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ half of the stage
xn11 secondp secondn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ half of the stage
xp11 secondp secondn vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ half of the stage
xn9 third secondp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ fanout of about three into the last stage
xp9 third secondp vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ fanout of about three into the last stage
xn12 thirdn secondn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ same load on both second-stage outputs
xp12 thirdn secondn vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ same load on both second-stage outputs
xn13 thirdn third vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ half of the stage
xp13 thirdn third vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ half of the stage
xn14 third thirdn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ half of the stage
xp14 third thirdn vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ half of the stage

* output inverter
xn6 out third vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 ff load at 3.2 ghz
xp6 out third vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ ratio sets the output duty cycle

cw_gatep gatep vss 2f
cw_gaten gaten vss 2f
cw_trip trip vss 2f
cw_firstp firstp vss 2f
cw_firstn firstn vss 2f
cw_secondp secondp vss 3f
cw_secondn secondn vss 3f
cw_third third vss 3f
cw_thirdn thirdn vss 3f
.ends velspur_outbuf
