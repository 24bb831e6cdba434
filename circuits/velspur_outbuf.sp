.subckt velspur_outbuf inp inn out vdd vss

* ac coupling
xc1 inp gatep sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 ff, ten times the stage input
xc2 inn gaten sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same load on both tank nodes

* input stages biased at their own threshold
xn8 trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ quarter-size replica of an input stage
xp8 trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ quarter-size replica of an input stage
xr1 trip gatep vss sky130_fd_pr__res_high_po w=0.5 l=20 $ about 13 kohm, corner far below the carrier
xr2 trip gaten vss sky130_fd_pr__res_high_po w=0.5 l=20 $ matched to the p side
xn1 firstp gatep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain at 3.2 ghz
xp1 firstp gatep vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ strong pull-up for a large sine
xn2 firstn gaten vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the p side
xp2 firstn gaten vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to the p side
xn3 firstn firstp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ quarter of the stage, too weak to latch
xp3 firstn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ quarter of the stage, too weak to latch
xn4 firstp firstn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ quarter of the stage, too weak to latch
xp4 firstp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ quarter of the stage, too weak to latch

* second stage
* The pair is cross-coupled at half strength so that its two outputs stay complementary. Each
* then crosses mid-supply half a period apart, which removes the skew of the input stage.
xn5 secondp firstp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the input stage
xp5 secondp firstp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same size as the input stage
xn7 secondn firstn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the p side
xp7 secondn firstn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to the p side
xn10 secondn secondp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the stage
xp10 secondn secondp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ half of the stage
xn11 secondp secondn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the stage
xp11 secondp secondn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ half of the stage

* output inverters
xn9 third secondp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of about three into the last stage
xp9 third secondp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ fanout of about three into the last stage
xn12 thirdn secondn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same load on both second-stage outputs
xp12 thirdn secondn vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ same load on both second-stage outputs
xn6 out third vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 ff load at 3.2 ghz
xp6 out third vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ratio sets the output duty cycle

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
