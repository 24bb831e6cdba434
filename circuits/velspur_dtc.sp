.subckt velspur_dtc in out code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 trim0 trim1 ib vdd vss

* input buffer
xbufan inb in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on the reference buffer
xbufap inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nmos for a centred trip point
xbufbn inbuf inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of four into the clear driver
xbufbp inbuf inb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of four into the clear driver
xbufcn clear inbuf vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives every reset gate of the array
xbufcp clear inbuf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives every reset gate of the array
xbufdn cleard clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the start past the end of reset
xbufdp cleard clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the start past the end of reset
xbufen startb cleard vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge on the ramp switch
xbufep startb cleard vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge on the ramp switch
cw_inb inb vss 1f
cw_inbuf inbuf vss 2f
cw_clear clear vss 20f
cw_cleard cleard vss 1f
cw_startb startb vss 3f

* bias mirrors and trim
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 50 uA reference, long for matching
xsink pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ 200 uA keeps the pmos diode stiff
xtrim0 trimsink0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch for the small trim leg
xsink0 pbias ib trimsink0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one eighth more current
xtrim1 trimsink1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch for the large trim leg
xsink1 pbias ib trimsink1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ one quarter more current
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ recovers from the ramp kick within 1 ns
cw_ib ib vss 5f
cw_pbias pbias vss 5f

* ramp driver
xsrc tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=21 $ ramp current sets the range
xsw ramp startb tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drops little of the ramp current
xclear ramp clear vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the largest load within a quarter period
cw_ramp ramp vss 15f
cw_tail tail vss 3f

* fractional bits
* Each is a unit capacitor over a fixed shunt, so the switch changes the load by Cu * Cu / (Cu + Cshunt).
xc0 ramp sub0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one unit in series
xf0 sub0 vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ shunt for one eighth of a unit step
xs0 sub0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same switch as a unit
xr0 sub0 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reset as a unit
xc1 ramp sub1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one unit in series
xf1 sub1 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ shunt for a quarter of a unit step
xs1 sub1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same switch as a unit
xr1 sub1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reset as a unit
xc2 ramp sub2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one unit in series
xf2 sub2 vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 $ shunt for half a unit step
xs2 sub2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same switch as a unit
xr2 sub2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reset as a unit

* unit bits
* Every plate is grounded while the ramp is cleared, so an off plate starts each ramp with no charge.
xc3 ramp sub3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ minimum mim, one unit
xs3 sub3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps r times cu near 5 ps
xr3 sub3 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, grounds the plate while clearing
xc4 ramp sub4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ 2 units
xs4 sub4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 $ one switch a unit
xr4 sub4 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ one reset a unit
xc5 ramp sub5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 $ 4 units
xs5 sub5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 $ one switch a unit
xr5 sub5 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ one reset a unit
xc6 ramp sub6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 $ 8 units
xs6 sub6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 $ one switch a unit
xr6 sub6 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ one reset a unit
xc7 ramp sub7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 $ 16 units
xs7 sub7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 $ one switch a unit
xr7 sub7 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ one reset a unit
xc8 ramp sub8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 $ 32 units
xs8 sub8 code8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 $ one switch a unit
xr8 sub8 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ one reset a unit
xc9 ramp sub9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 $ 64 units
xs9 sub9 code9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 $ one switch a unit
xr9 sub9 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ one reset a unit
xc10 ramp sub10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 $ 128 units
xs10 sub10 code10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=128 $ one switch a unit
xr10 sub10 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 $ one reset a unit

* threshold inverter and output buffer
* The threshold inverter drives one small gate, so its own delay depends little on the ramp slope.
xthn sense ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on the ramp
xthp sense ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip point near vdd/2
xgain1n gain1 sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lightest load on sense
xgain1p gain1 sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lightest load on sense
xgain2n gain2 gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of three into the driver
xgain2p gain2 gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of three into the driver
xoutn out gain2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector clock and its wire
xoutp out gain2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the detector clock and its wire
cw_sense sense vss 1f
cw_gain1 gain1 vss 1f
cw_gain2 gain2 vss 2f
cw_out out vss 5f

.ends velspur_dtc
