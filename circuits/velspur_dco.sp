* velspur_dco

* switched capacitor pair, bit high takes the capacitance out
.subckt velspur_dco_pair p n bit vdd vss w=1 l=1 ws=1 lr=50 wn=0.42 wp=0.84
xcp p a sky130_fd_pr__cap_mim_m3_1 w={w} l={l} $ bank unit scaled by bit weight
xcn n b sky130_fd_pr__cap_mim_m3_1 w={w} l={l} $ bank unit scaled by bit weight
xsw a gate b vss sky130_fd_pr__nfet_01v8_lvt w={ws} l=0.15 ad={0.145*ws} as={0.145*ws} pd={ws} ps={ws} $ keeps the unit's own q near 40
xra a bit vss sky130_fd_pr__res_high_po w=0.35 l={lr} $ bottom plate bias, light load on the tank
xrb b bit vss sky130_fd_pr__res_high_po w=0.35 l={lr} $ bottom plate bias, light load on the tank
xin gate bit vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ drives the switch gate within a few ns
xip gate bit vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ drives the switch gate within a few ns
.ends velspur_dco_pair

* fine unit cell, bit high takes the capacitance out
* every device carries m={units}, so a bit of n units keeps every parasitic of the unit n times
.subckt velspur_dco_unit p n bit vdd vss units=1
xcp p a sky130_fd_pr__cap_mim_m3_1 w=1.31 l=1.1 m={units} $ about 1 MHz on the tank, 30 kHz behind the divider
xcn n b sky130_fd_pr__cap_mim_m3_1 w=1.31 l=1.1 m={units} $ about 1 MHz on the tank, 30 kHz behind the divider
xsw a gate b vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.116 pd=0.8 ps=0.8 m={units} $ keeps the unit's own q near 40
xda a gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ grounds the plates as the switch closes, so it conducts at once
xdb b gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ grounds the plates as the switch closes, so it conducts at once
xua vdd bit a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ follower, lifts the plates when switched out
xub vdd bit b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ follower, lifts the plates when switched out
xin gate bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ minimum, drives only its own unit
xip gate bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 m={units} $ minimum, drives only its own unit
.ends velspur_dco_unit

.subckt velspur_dco lp ln outp outn coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 medium4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ib vdd vss

* cross-coupled pairs
xn1 lp ln vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=11.6 as=11.6 pd=80 ps=80 $ start-up gm with the pmos pair, sets the common mode
xn2 ln lp vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=11.6 as=11.6 pd=80 ps=80 $ start-up gm with the pmos pair, sets the common mode
xp1 lp ln tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 ad=34.8 as=34.8 pd=240 ps=240 $ lvt minimum length, own well on the tail
xp2 ln lp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 ad=34.8 as=34.8 pd=240 ps=240 $ lvt minimum length, own well on the tail

* tail and its mirror
xdi ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA at about 0.75 V
xmn pg ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ doubles the reference to 100 uA
xdp pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=1.74 as=1.74 pd=12 ps=12 $ one tail finger
xtail tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=672 l=0.35 ad=97.4 as=97.4 pd=672 ps=672 $ 56 fingers, 5.6 mA for 1 V at the low band edge
xcg pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filters mirror noise, about 1.8 pF
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the tail node at the second harmonic

* fixed tank capacitance
xcfix lp ln sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27 $ places the band once the banks are counted

* coarse bank
xc0 lp ln coarse0 vdd vss velspur_dco_pair w=7.49 l=7.9 ws=30 lr=20 wn=0.42 wp=0.84 $ 120 ff a side, about 35 MHz
xc1 lp ln coarse1 vdd vss velspur_dco_pair w=15.13 l=7.9 ws=61 lr=20 wn=0.84 wp=1.68 $ twice bit 0
xc2 lp ln coarse2 vdd vss velspur_dco_pair w=30.41 l=7.9 ws=121 lr=20 wn=1.68 wp=3.36 $ four times bit 0
xc3 lp ln coarse3 vdd vss velspur_dco_pair w=60.97 l=7.9 ws=243 lr=20 wn=3.36 wp=6.72 $ eight times bit 0

* medium bank
* the smaller units are drawn a little wide because the bias resistor's own capacitance is the same on every bit
xm0 lp ln medium0 vdd vss velspur_dco_pair w=1.95 l=1.9 ws=1.9 $ 31 steps span two coarse steps
xm1 lp ln medium1 vdd vss velspur_dco_pair w=3.9 l=1.9 ws=3.8 $ twice bit 0
xm2 lp ln medium2 vdd vss velspur_dco_pair w=7.8 l=1.9 ws=7.6 $ four times bit 0
xm3 lp ln medium3 vdd vss velspur_dco_pair w=15.58 l=1.9 ws=15.2 $ eight times bit 0
xm4 lp ln medium4 vdd vss velspur_dco_pair w=30.97 l=1.9 ws=30.4 $ sixteen times bit 0

* fine bank, upper segment on the tank
* the top three bits switch seven groups of four units in thermometer code, so the carry at 511 to 512 moves
* four units out and three in instead of sixteen and fifteen, and the dip in amplitude that each unit
* switched in costs stays small
* group decoder, or and and of fine8 and fine7 first
xor32_na or32b fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xor32_nb or32b fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xor32_pa or32b fine8 or32_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xor32_pb or32_s fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xor32_ni or32 or32b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xor32_pi or32 or32b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter
xand32_na and32b fine8 and32_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xand32_nb and32_s fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xand32_pa and32b fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xand32_pb and32b fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xand32_ni and32 and32b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xand32_pi and32 and32b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter
* group j is out while fine9 to fine7 read j or more
xgroup1_na group1b fine9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgroup1_nb group1b or32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgroup1_pa group1b fine9 group1_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xgroup1_pb group1_s or32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xgroup1_ni group1 group1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one group
xgroup1_pi group1 group1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter, drives one group
xgroup2_na group2b fine9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgroup2_nb group2b fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgroup2_pa group2b fine9 group2_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xgroup2_pb group2_s fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xgroup2_ni group2 group2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one group
xgroup2_pi group2 group2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter, drives one group
xgroup3_na group3b fine9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgroup3_nb group3b and32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgroup3_pa group3b fine9 group3_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xgroup3_pb group3_s and32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42 $ doubled for the series stack
xgroup3_ni group3 group3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one group
xgroup3_pi group3 group3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter, drives one group
xgroup5_na group5b fine9 group5_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xgroup5_nb group5_s or32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xgroup5_pa group5b fine9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xgroup5_pb group5b or32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xgroup5_ni group5 group5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one group
xgroup5_pi group5 group5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter, drives one group
xgroup6_na group6b fine9 group6_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xgroup6_nb group6_s fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xgroup6_pa group6b fine9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xgroup6_pb group6b fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xgroup6_ni group6 group6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one group
xgroup6_pi group6 group6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter, drives one group
xgroup7_na group7b fine9 group7_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xgroup7_nb group7_s and32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ doubled for the series stack
xgroup7_pa group7b fine9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xgroup7_pb group7b and32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum
xgroup7_ni group7 group7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, drives one group
xgroup7_pi group7 group7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter, drives one group
* units
xf5 lp ln fine5 vdd vss velspur_dco_unit units=1 $ one unit, about 32 fine steps
xf6 lp ln fine6 vdd vss velspur_dco_unit units=2
xg1 lp ln group1 vdd vss velspur_dco_unit units=4
xg2 lp ln group2 vdd vss velspur_dco_unit units=4
xg3 lp ln group3 vdd vss velspur_dco_unit units=4
xg4 lp ln fine9 vdd vss velspur_dco_unit units=4 $ group 4 is fine9 itself
xg5 lp ln group5 vdd vss velspur_dco_unit units=4
xg6 lp ln group6 vdd vss velspur_dco_unit units=4
xg7 lp ln group7 vdd vss velspur_dco_unit units=4

* fine bank, lower bits behind a capacitive divider
xsp lp dp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ series unit of the divider
xsn ln dn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ series unit of the divider
xpp dp vss sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35 $ shunt, sets the lower segment a little under one unit
xpn dn vss sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35 $ shunt, sets the lower segment a little under one unit
xrp dp vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ dc path for the divider node
xrn dn vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ dc path for the divider node
xf0 dp dn fine0 vdd vss velspur_dco_unit units=1
xf1 dp dn fine1 vdd vss velspur_dco_unit units=2
xf2 dp dn fine2 vdd vss velspur_dco_unit units=4
xf3 dp dn fine3 vdd vss velspur_dco_unit units=8
xf4 dp dn fine4 vdd vss velspur_dco_unit units=16

* feed to the loads
rfp lp outp sky130_fd_pr__res_generic_m4 w=2 l=60 $ 60 um feed on metal 4 to the divider and buffer
rfn ln outn sky130_fd_pr__res_generic_m4 w=2 l=60 $ 60 um feed on metal 4 to the divider and buffer
cw_lp lp vss 15f $ tank wiring
cw_ln ln vss 15f $ tank wiring
cw_outp outp vss 8f $ feed wire
cw_outn outn vss 8f $ feed wire
cw_tail tail vss 10f $ tail strap

.ends velspur_dco
