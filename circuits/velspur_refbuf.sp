.subckt velspur_refbuf in out vdd vss

* ac coupling
xc1 in gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, high-pass corner far below 100 mhz

* input stage biased at its own threshold
xn4 trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ replica of the first stage, same length and ratio
xp4 trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ replica of the first stage, same length and ratio
xr1 trip gate vss sky130_fd_pr__res_high_po w=0.5 l=60 $ about 40 kohm, corner near 2 mhz with the coupling cap
xn1 first gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low noise floor at the first node
xp1 first gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ threshold near mid-supply

* squaring
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the first stage, same threshold
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ quarter of the first stage, same threshold
xn3 out second vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the dtc and a clock buffer
xp3 out second vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal rise and fall

cw_gate gate vss 3f
cw_trip trip vss 2f
cw_first first vss 2f
cw_second second vss 2f
cw_out out vss 10f
.ends velspur_refbuf
