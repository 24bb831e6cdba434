Design failures
===============

Each entry gives what failed, its cause and the fix. Entries marked open have no fix yet and stand in the pending list or the datasheet.

Bias
----

* The core settled at about 1 uA. The drain of the wide NMOS was left on a net of its own. It now goes to the PMOS diode.
* A constant-gm core alone spread from 0.70 to 1.64 times nominal. Its current goes as 1/(mobility R^2), which rises 1.56 times from -40 to 125 C, and the resistor spread counts twice. A second core sets a current from one threshold over res_high_po, which falls with temperature, and each output sums 25 uA from each core. The spread is now 0.82 to 1.31.
* A resistor across the constant-gm diode, tried as compensation, made the core bistable, and it settled in the low state. It was dropped.
* The threshold core stayed off. A regular-Vt PMOS diode plus the gate voltage exceeded the supply, and the shared start-up held the core down. That mirror is on pfet_01v8_lvt, and each core has its own start-up.

Reference and output buffers
----------------------------

* The reference buffer's duty was 45.5%. An inverter biased from its own output settles its output average at its threshold, not at vdd/2. Both buffers now bias their input through the kit resistor from a small replica inverter. Duty is 47.4 to 49.2%.
* The output buffer's duty was 47.8%, and 43.9% at ss and -40 C, from the same cause plus unequal edges in a single-ended chain at 3.2 GHz. Replica bias, half-strength cross-coupling of the second and third stages and a ratioed last stage bring it to 48.9 to 50.5%.

Detector
--------

* The offset was +48 ps because the latch decides well after the clk edge. Two inverters on d and db delay and slow the data edges to match. The offset is -1.9 ps at tt.
* About 3 ps of hysteresis came from the SR latch loading the two latch outputs unequally. Isolation inverters removed it.
* With the divider's own outputs on d and db the offset was +44 to +48 ps at tt, because outb falls 36 to 49 ps before out rises and the pair followed the crossing of the two. That skew also moves with the ratio and temperature. Both sides of the pair now come from db (ckdiv), one stage apart after a shared inverter, and d drives only an equal load.
* In that split the size of the stage that drives the pair hardly moved the offset, because the latch commits about 50 ps after clk, before dgate has fallen. The shared first inverter and the slow last stage on dgate set it.
* The testbench's early preset, a clock pulse while ckdiv is still high, missed its window once the divider's high time fell from 2.8 ns to 0.66 ns. A test now starts either from a late preset or from the decision before it, so hysteresis shows as decisions out of order.
* In the closed loop at tt the detector settled the divider 21.6 ps early, while its testbench gave -1.8 ps. The testbench clocked it from a kit buffer, but ckdtc rises in about 67 ps from the DTC's output stage, and a slower clock turns the tail on earlier against its 50% point. The testbench now clocks the detector through copies of the DTC's last two stages and their wire, and the tail turns on through a 1 kohm poly resistor at half width. The settling run at tt then settles at +3.1 ps.
* Before that change: the offset met its row at tt but not at ff. In the edges testbench the flip lies at -1.3 to -2.0 ps at tt and at -3.9 to -5.2 ps at ff (-40 C) for every ratio class, so ff misses -3 ps by about 1.5 ps. The move with the ratio is about 0.5 ps at tt and not yet resolved at ff. ss and the temperature ends have not been run with this split.
* With the 1 kohm tail the offset read +3.30 ps at tt, +8.18 ps at ss and +3.36 ps at ff, and the transistor loop at ss never crossed zero. Two causes were found. The tail node floated while clk was low and charged through the pair for more than 5 ns after each decision, so the flip moved with the time since the previous clock. At ss it lay at +6.0 ps 2.6 ns after a clock, +7.0 ps after 5.1 ns and beyond +8.9 ps on the first clock of a run, and the testbench figures came partly from such first clocks. The latch also committed about 60 ps after clk, while ckdiv reached the pair through an inverter chain of 53 ps (tt), and the two delays scale differently over corners. With the tail precharged and no resistor the flip lay at +7.1 ps at tt and +13.1 ps at ss.
* The pair now takes clk and db through two equal inverters each, so that it compares two edges of the same shape and its offset follows neither delay, and the tail is precharged to vdd. The flip then lay at +3.4 ps at tt, +4.4 ps at ss and +2.4 ps at ff. The remainder came from the first inverters. ckdiv rises in 76 ps (10 to 90%) against 61 ps for ckdtc at tt, and its inverter switched 2.8 ps earlier against the 50% point. The PMOS width of the first inverters moved the offset by only about 1 ps between 1 and 6 um. A gate load of 0.5/1 um on dbn takes the 2.8 ps back and scales with the inverter delay. The offset is then +0.16 ps at tt, -0.18 ps at ss and -0.14 ps at ff, +0.53 and -0.18 ps at tt and -40 and 125 C, +1.26 ps at ss and -40 C and -0.64 ps at ff and 125 C, and it moves by at most 0.15 ps with the ratio. These figures come from the schematic, in runs of the detector testbench of commit c7012c9 with the sign-off corner headers.
* The detector testbench ran the whole transistor divider for each of its 10 to 14 search runs, about 27 CPU minutes a corner. It now records the output flop's clock and data over one divider run and replays windows of them into the divider's own output stage, with the detector on its outputs. On the former circuit the two read +2.90 and +3.30 ps at tt. The difference comes from the first clock of a run, which follows no earlier clock, and at equal time since the previous clock they agree within 0.1 ps (+2.8 and +2.9 ps).
* The logic's clock buffer on ckdiv, with its match on ckdivb, slowed ckdiv's edge and moved the offset to -0.29, -0.73 and -0.50 ps at tt, ss and ff. The transistor run at ss then decided late at -0.19 ps, where the loop bench's model, which takes the offset as zero, decided early, and model_error_pct read 53.7% at ss and 22.0% at ff. The gate load on dbn at 0.42/0.84 um gave +0.26, +0.15 and -0.11 ps, and the tt run, which crossed zero at +0.24 ps, read 73.2%. At 0.435/0.87 um the largest offset over the corners is smallest, +0.13, -0.09 and -0.11 ps, and the loop bench reads 5.6, 6.8 and 6.5% (detector and loop benches in signoff sim on commits 1f35339, 16c2663 and bb8b5fd, schematic). Open: model_agreement still turns on the detector's offset at about 0.1 ps, finer than the detector bench resolves it (Model, Comparison with the transistor loop).

DCO
---

* A start-up kick of 0.3 V on the tank drove 264 mA through the coil at the operating point, and the transient stalled at 1e-16 s steps. The kick is 5 mV in the decks that place the DCO with its loop neighbours and 50 mV (44 mA, near the coil's own peak current) in the dco bench.
* A deck of 34 DCO instances that saved every node used 2 GB and ran ten times slower. The bench saves only its outputs.
* The tail PMOS sat in triode at ss, because the pair's gate-source drops took 1.52 to 1.56 V of the 1.71 V supply, and the amplitude was 0.4 to 0.5 V. The pairs were doubled in width and the fixed MIM reduced to re-centre the band.
* Every bank bit's bias resistor adds about 1 fF, so fine bit 9 came out at 19.6 times bit 5, a jump of 16 LSB at code 511 to 512, where the loop sits. The small units were widened.
* The lower fine segment spanned 1.1 MHz against 0.8 MHz for bit 5, so the bank was not monotonic at code 31 to 32. The divider's shunt MIM was changed.
* The binary fine bank with widened small units still went backwards at its carries, by 187 kHz at 511 to 512 at tt and 216 kHz at ss, and each toggle there advanced the phase by 2.2 to 12.4 ps. A bit switched in waited for its plates to discharge through 45.7 kOhm before its switch conducted. Every fine bit is now one instance of a unit cell with m set to its weight, so each parasitic scales with the bit. Each unit grounds its own plates through an NMOS when switched in and lifts them to vdd - Vt through an NMOS follower when switched out, both within about 200 ps.
* ngspice ignores m on an instance of a project subcircuit for the kit devices inside it, because those are subcircuits too. The unit takes a parameter units, and each device passes it on as m.
* With identical units the lower segment spanned 2.2 kHz more than one upper unit, so 511 to 512 still went backwards. The divider's shunt MIM was widened from 14 to 14.35 um, which leaves about two LSB at every carry between the segments.
* A toggle deck that drove all ten moving bits from one 700 ohm source skewed bit 9 against bits 0 to 8 and read 1.06 ps. Each moving bit has its own driver, as it has its own flop in the logic, and the same toggle reads 0.19 ps. The fine pins must reach the DCO with matched edges.
* Every transition that takes units out dips the amplitude by about 1.3% for 1 ns, while the swing pumps the plates from vdd - Vt to their final level. The core converts the dip into a phase lead, which sets toggle_phase_ps.
* A PMOS that took the plates to vdd during a 60 ps pulse after each switch opened, tried against that dip, cut the toggle at ss and -40 C from 0.53 to 0.23 ps but turned it to -0.60 ps at tt and added ten devices to the unit, so it was not kept.
* The dco bench took 566 CPU-s at tt and -40 C, about 63 CPU minutes over its six points, most of it in decks of nine DCOs at a 1 to 2.5 ps step. A run's cost grows faster than its DCO count, because eight codes cost 8.6 CPU-s as eight runs of one DCO and 32.6 CPU-s as one run of eight. Each code is now a run of its own in a deck that sets the code with ``alter`` on a driver for each pin. Frequencies are read at 5 ps (2.5 ps for the two ends and the toggle) and corrected for trap, which turns a resonance by 2 atan(wh/2) a step. Corrected, the two end codes at tt and -40 C read 2.837148, 2.837149 and 2.837149 GHz and 3.536976, 3.537050 and 3.537164 GHz at 1, 2.5 and 5 ps. The bench now takes 84 to 121 CPU-s a point, 625 CPU-s over the six.
* Started with 5 mV about vdd / 2, the tank's mean level fell to about 0.63 V within 1 ns. The plates of the switched-out bits followed it through their MIM and recovered through their bias resistors over some 20 ns, and the frequency drifted up with them. At tt and -40 C a 1 ps run read f_high 3.5340 GHz over 3.5 to 7 ns and 3.5361 GHz over 24.5 to 28 ns, still rising, so f_low and f_high came out 0.5 to 3.1 MHz low at every corner and the upper fine steps about 1 kHz low. Each deck now starts its tanks with 50 mV about their own level, which a short first deck measures at the two end codes and which is interpolated by frequency for the others (within 7 mV at every corner, about 0.06 MHz). The frequency then settles within 0.1 MHz by 3 ns, and the bench reads it over 3 to 5 ns.
* The toggle phase grew with the time the DCO had run, to 0.582 ps at ss and -40 C with the toggle 10.5 ns after start against 0.549 ps at 2.5 ns, because the followers let the swing pump the plates of the units switched out from 1.18 V to 1.28 V over some 9 ns. The bench now toggles at 10.5 ns. The toggle grew with the number of tank units that change state, because each edge from 511 to 512 moved 16 units out and 15 in and every moved unit dips the amplitude. A toggle from 31 to 32, which moves one tank unit and the lower segment, read -0.027 ps. Bias resistors of 59 kOhm in place of the followers read 1.17 ps, because the plates of a unit switched out swing below ground until they rise, and 0.73 ps beside the followers. The top three fine bits now drive seven groups of four units in thermometer code, so no carry moves more than four units out and three in, and toggle_phase_ps reads 0.256 ps at ss and -40 C, 0.140 ps at ss and 125 C, 0.073 ps at tt and 0.060 to 0.167 ps at ff. Thermometer coding of all 31 upper units cost seven times the CPU time in the carry deck. These figures come from the schematic, in ``signoff sim`` runs of the dco bench and in hand-made runs of its toggle deck.
* Open: up to 10.8 mW at tt and 125 C against the 10 mW budget, and 0.93 V (125 C) and 0.97 V (-40 C) amplitude at ss at the lowest codes against 1.0 V. The lowest codes lie below the 3.05 GHz edge, but f_low at ff and -40 C (2.92 GHz) leaves too little room to move the band up by the 4% that the amplitude needs.

DTC
---

* The delay depended on the previous code by +5 to -26 ps. A switched mirror kicked the ib node by 60 mV, which took 1.5 ns to recover. The ramp now charges from a stiff local 200 uA PMOS diode, and the memory is under 0.5 ps.
* With a discharging ramp, a plate switched off while the node was high went below ground on the next ramp. The ramp charges from ground and every plate is grounded while the node is cleared.
* The regular-Vt PMOS switch, with its source near 1.1 V, passed 40% of the design current. The ramp switch, source and diode are low-Vt.
* The INL bowed to 1.70 ps at ff and -40 C, because the threshold inverter's delay depends on the ramp's slope when it drives a 13 fF gate. A four-stage output chain brought it to 0.60 ps.
* The range at ff and 125 C was 378 ps against the 400 ps budget. The ramp current was cut from 26 to 21 units, for 410 ps.
* The bench's edges moved by up to 50 ps with reltol 1e-3. With reltol 1e-4, trtol 1 and a cubic fit at each crossing, one code repeated ten times still scattered by 0.06 ps rms with single edges 0.2 ps off, which is one LSB at ff and hides the weights of the fractional bits. The bench runs at reltol 3e-5, for 0.015 ps rms at 1.7 times the CPU time.
* The first edge of each bench deck came out short by up to 4.5 ps. Each deck starts with four warm-up edges. Since the sine starts at zero (below), the first edge is within 0.08 ps of the later ones.
* The bench's sine started at its peak, so the operating point left 0.4 V on the reference buffer's coupling capacitor. As that charge decayed (1.8 pF and 40 kohm), ckref moved by up to 1.7 ns over each deck, and at ss and -40 C the first three edges were lost and the bench failed. The sine now rests at zero until the first edge, and each code's ckref edge is looked for in its own cycle instead of by count.
* At ss and -40 C ckref rises 1.2 ns after the sine's zero crossing, so the DTC edge of the last code fell after the end of the run. Each deck now runs half a period past its last reference edge.
* Open: the step from code 1023 to 1024, one LSB by weight, measures 1.2 LSB at ss and -40 C and up to 3.5 LSB (0.70 ps) at ff and 125 C, and the step from 511 to 512 reaches 1.8 LSB. The ramp couples through the overlap capacitance of the off switches into their code line, and one buf_2 holding the 128 gates of code10 lets that line bounce, so off units of the large bits load the ramp less than off units of the small ones. With buf_16 on every code line, the step from 1016 to 1024 at ff and -40 C exceeds its neighbours by 0.04 ps instead of 0.33 ps. Per-bit drivers inside the DTC, sized with each bit's switches, would remove the dependence on the outside driver. Every INL row is met with the step included. These figures come from the schematic, in ``signoff sim`` runs of the dtc bench of commit 0316596 at every corner and both temperature ends, and the buf_16 comparison from a hand-made deck of the same bench.

Divider
-------

* Two stages shared node names, which shorted the end-of-cycle flop and left outputs at 1.1 to 1.5 V. The nodes were renamed.
* The input inverter could not swing a 0.5 V sine at 3.1 GHz. The chain was enlarged, and the synchroniser got its own clock inverter.
* A toggle flop's output drove about 30 um of the next cell's clock gates at partial swing. Each cell has a two-inverter buffer.
* The dynamic run node sagged to 1.48 V by coupling through the ck0 gate. It is driven statically.
* The fifth cell was released while fo3 was low, so ck4 glitched and a load of 32 gave a 16-period cycle. Its mode moves only while fo3 is high.
* TSPC outputs that idle high glitch at every clock edge. The outputs idle low, and the output flop is static.
* The mode path from cell 1 to cell 0 needed a DCO period less two flops and two buffers, and failed above 3 GHz at tt. It is retimed on the falling edge of fo0, with modout = a.modin.!prog + b.
* The first end-of-cycle scheme counted the ratio one cycle late, which a cycle-level model showed. modout now comes in the last state of the cycle.
* A hold of out by fo1 and fo2 latched or glitched at 3.6 GHz, because those arrive about a period late. A stretcher replaced it, and its dynamic flops, which floated to 0.9 V while the clock was low, were replaced by static ones.
* After the stretcher was added the divider miscounted on ratio changes.
* ngspice's SFFM source takes (VO VA FM MDI FC TD PHASEM PHASEC) and sets a negative MDI to zero, so an upward sweep needs PHASEM = 180.
* The input took the tank node directly. The tank sits near 0.65 V rather than vdd/2, so ck0 was high 61% of the period and the stretcher's master latch never wrote in the loop, while the bench drove a sine about vdd/2 and missed it. The input is coupled through a 200 fF MIM and biased at its own threshold from a replica through res_high_po, and the bench drives it at the common mode and swing that it first measures on the loaded DCO at the same corner.
* With the coupled input the frequency sweep gave one edge and stopped at 3.2 GHz at tt. Each latch of the stretcher and output flop was held by a 0.42/1 keeper about as strong as its writer (three series PMOS and a transmission gate), so the master nodes hung between 0.3 and 1.0 V. The latches now hold with clocked feedback, which is off while the latch is open.
* ngspice takes an SFFM source at 0 V in the operating point whatever its offset, so the sweep started with 0.65 V on the coupling capacitor and the first stages did not switch for 5 ns at ss. The bench gives the common mode a DC source of its own.
* At ss the output edge came 1.6 ps later after a 30 or 32 than after a 31. The output flop shared ck0 with the first cell, whose clock load follows its state, and its data (modout0 through dn, the master and two inverters) settled only at the capture edge. The output flop now has its own clock two inverters after ck0, which brought the movement to 0.05 ps.
* Between modout0 falling and the first hold flop's output rising, dn went high for about 150 ps at ss while the output master was open, and the master was partly written. The hold flop's master output, which overlaps modout0, now holds dn as well, and the second hold flop was removed. out stays high for two or three periods.
* The ck0b inverter (2/1) drove every latch clock of the stretcher and output flop and swung only from 0.3 to 1.7 V at ss above 3.3 GHz. It is 5/2.5, and the output flop has its own clock.
* Above 3.3 GHz at ss the first cell did not swallow, because fon fell late in the low phase and sat at the top of the swallow stage's PMOS stack. It now sits nearest the output, the stack is 2.5 um wide, and the fon inverter is 3/1.5.
* outb fell 35 ps before out rose at ss, because the slave passes a falling edge through its NMOS at once and a rising one only when the complement clock has fallen, which also gives os a slower slope. The predrivers of out and outb are cross-coupled at half strength, which leaves 12 to 14 ps.
* Above about 3.7 GHz at ss the restart synchroniser's clock inverter (2/1) swung cks only up to 1.2 V, and run fell and rose again. It is 4/2.
* At ss and -40 C the divider counted 31 and then divided by 16 whatever the ratio, because the fifth cell was never released. The fifth cell's enable latch was written through a transmission gate from a 0.84/0.42 inverter and held by a 0.42/1 keeper. Written high, en5 was dragged to 1.40 V and en5l stopped at 0.68 V against the keeper's NMOS, below the threshold of its own inverter, so rst4 stayed high. The bench ran ss at 125 C alone, where the same latch writes. The ratio register's latches were built the same way and are written high by the same fight. All five now hold with clocked feedback, which is off while the latch is open, and the count and delay rows run at both temperature ends. The divider then counts every cycle right at ss, tt and ff at -40 and 125 C, the delay shift is at most 0.11 ps (ss, -40 C) and fmax at ss is 3.609 GHz as before. These figures come from the schematic, in ``signoff sim`` runs of the div bench of commit 83e4fb5.
* The output stayed high for about two DCO periods (2.02 periods, 0.65 ns, at ff and -40 C in the model bench's divider run), and the detector reads a divider edge as early only while ckdiv is still high, so an edge more than that before ckdtc was read as late. With that high time in the model no cold start at 30.72 or 31.25 locked at ff, and the detector bench read every edge 3.0 or 1.5 ns early as late at tt. Nothing showed it before, because the model and the logic testbench held ckdiv high for half the cycle and the detector bench tested edges near zero only. A hold latch now keeps dn low from the h1 flop until fo1, fo2 and fo3 are all low, 12 periods after the edge and before any cell swallows, so out stays high for 15 to 17 of its 30 to 32 periods. In the first version of the latch held1 alone set it through three series PMOS, and at ss and -40 C it set only 0.2 periods before held1 fell. h1mb now sets it too, half a period earlier.

Logic
-----

* The port ``medium`` does not compile, because it is a Verilog keyword. It is the escaped identifier ``\medium``.
* Entry 16 was never trained at residue 0, because phase 65536 selected it as both the lower and the upper entry and the zero-weight write won. The segment is taken from phase - 1, which never selects one entry twice.
* Outputs were unknown until the first clock edge when rst_n was low from time zero, because no falling edge fired the asynchronous resets. The synchroniser also clears on the clock during reset, and ckref must run in reset.
* Setup slack at ss was -14.6 ns with two stages, because a ripple adder costs 0.65 to 0.9 ns a bit there and the gain compare sat in the LMS write path. Four stages, a carry-select accumulator, a registered gear and a split LMS read and write with forwarding brought it to -0.90 ns after the clock tree.
* A pre-layout timing of the four-stage datapath at ss_100C_1v60 with a 5% derate still failed on the multiply, the gain subtract, the slope and the table write, and the logic document named the carry instead. The multiply is a carry-save tree with a carry-select add in the next stage, both subtracts are split in carry-select halves, the gain compare has its own stage and the table takes registered values and one-hot selects. ``make timing`` gives +0.01 ns after timing repair.
* The split slope subtract joined ten low bits to the upper part, so every slope doubled. The low nine bits now move the upper part by -1, 0 or +1, and tb_pipeline compares every code with a reference interpolation.
* The lock detector's sums were timed from the falling-edge decision in half a cycle, and the loop filter's integral from an unregistered gear select, 7.8 and 0.1 ns short at ss. The lock detector re-times its inputs on the rising edge, and the steps are registered with the gear.
* In the closed-loop testbench a fast gear of 1.2 ps a cycle slewed for over 400 cycles after band search, because the search leaves the DCO up to 4 MHz off and the phase overshot by 400 ps. A pull-in gear (63 LSB, about 1 LSB a cycle of integral) runs for the first 192 edges of acquisition, and the fine code starts half a medium step above the middle.
* A DTC gain 2.2 times under the reset gain did not settle within acquisition at a fixed step of 6 codes. The gain step is 8 codes for the first 192 edges and 2 codes for the last 64. With 176 edges at 8 codes the gain 372 still settled 3% high and locked after 10.27 µs.
* A cycle-slipping loop with balanced decisions passed the lock windows. A window now also needs exactly 64 ckdiv edges.
* A band search with every band too fast passed its verify trial, because one ckdiv edge in 32 cycles is a 3% step. The search fails when the codes end at 0 and 0 and still read fast, or at 15 and 31 and still read slow.
* The frequency counter stayed unknown in a testbench whose reset was low from time zero and had no ckdiv edge in reset. Its reset comes from the synchroniser, which falls from unknown at the first ckref edge.
* The gain-only update wrapped modulo the entry width instead of saturating, so a gain pushed past either end of the table's range jumped to the other. It now saturates at 0 and the top, as the two-entry update does.
* With the lead rule in both gears the closed-loop testbench locked 3.2 µs late at gains 372 and 780, because a gain 1 to 2% off after acquisition left a quarter of the residue range with every decision one-sided and the lead rule's small step of 1/128 code is slow to clear it. The pull-in is 200 edges, the settle step 96/64 code and the quarter bound 14, which rejects only a quarter whose 16 decisions all agree. Lock then comes at 8.35 µs at all three gains.
* ``make timing`` failed with the lead rule, -8.96 ns before and -2.55 ns after timing repair, on the two-entry update into the written registers (forwarding select, 64-fold step select and a 24-bit saturating add in one cycle). The read stage now registers the forwarding selects and the signed steps, formed from late_fall and late_rise, and the adds are carry-select blocks of 8 bits. A first split in 12-bit halves with the direction still in the update stage left -1.21 ns after repair, because synthesis merged the add and the subtract into one adder with the direction at its input. ``make timing`` now gives -4.59 ns before and +0.01 ns after timing repair.
* On the typical example at 31.25 lock was lost 62 cycles after it was declared, when the tracking gear took over, and the loop searched again. The loop had not lost phase (the time error stayed at 3.3 ps mean and 1.2 ps rms), but one quarter's 16 decisions were all early. The fast gear's limit cycle repeats every 4 codes, as the residue does at 31.25, and the table had absorbed it as a pattern of about 2 ps peak to peak, which the tracking gear's smaller limit cycle no longer covered. The LMS keeps its fast step for 128 edges into the tracking gear, which removes the pattern within about 20 edges, and lock then holds in each of 8 seeds.
* In the loop's model a temperature ramp of 25 °C in 200 µs lost lock within a window of its start and held it for 10% of the ramp. The DCO drifts about 0.6 kHz a cycle there, and the tracking gear's integral follows only with about 20 more late than early decisions in a window of 64, over the sum bound of 16. The bound is 32, which tolerates 2 fine LSBs a window, and lock is held for 71 to 87% of each ramp.
* A DTC gain of twice the typical acquired to 87% of its value in the loop's model, because the first 100 or so edges of the 200-edge pull-in go to pulling in the frequency. The pull-in is 240 edges and acquisition 296, which puts lock at 8.75 µs in the closed-loop testbench. With the longer pull-in and the old sum bound, a 40 °C ramp halted with lock failed, because three relocks in the ramp missed the 768-edge timeout.
* On the 0.45 gain example at 30.72 the loop halted with the gain at its lower limit, although the DTC's 384 codes lie 84 codes over the guard. The pull-in's gain steps of 8 codes swing the gain by about 50 codes and touched the guard at 332. A refused gain-only move of the pull-in no longer sets the gain flag, the settle step's still does, and the start locks at 8.74 µs with the gain at 380 codes.
* A start that never locked without reaching a gain limit stayed unlocked with no relock. The sequencer now searches again when lock has not come 768 edges after restart falls, and halts with the lock-failed status bit after three such starts in a row.
* In the loop's model a DTC of 3000 codes a period, too short for one DCO period, halted with lock failed instead of calibration failed. Each of the three starts reloaded the reset table, acquisition ended near 1700 to 1900 codes, short of the guard at 1968, and the two-entry LMS held the gain there while the quarter sums kept lock away. The linear DTC of the mirror's testbench reached the guard within acquisition, so only the model showed it. A retry after a start that timed out now keeps its table, and the second start's acquisition reaches the guard and halts with calibration failed 19.1 µs after enable.
* The logic bench's preset start with the table at the top of the code range began 467 ps from lock instead of 30 ps. The word is written before preset_start rises, so the first code of a full pipeline still came from the reset table, and the bench had placed the divider against that code. It now places the divider one edge later, against the first code from the preset table.
* Open: at the change from the fast gear to the tracking gear the integral keeps whatever its last fast-gear decisions left. In the model of the ss settling run it stood 3.8 fine codes (153 kHz) above the code that holds the phase, and the tracking gear's integral step of 1/32 code a decision needs about 90 cycles to take that back, so the phase runs off by 0.2 to 0.5 ps a cycle in the meantime. The settling run itself left less, and lock_error_ps is 4.0 ps at ss (commit 787f8fc). Loading the integral with its mean over the last fast-gear cycles at the change would remove most of it.

Closed loop
-----------

* d_cosim hung from time zero, because Icarus hangs with an output port wider than 32 bits. The wrapper splits the 34 outputs into two ports of 17.
* A second Icarus d_cosim instance is refused ("VVP simulation has already run"), so the divider stand-in is built from XSPICE flip-flops and a lookup table.
* The stand-in table was all zeros, because a parser dropped SPICE suffixes and read 0.3p as 0.3. Numbers go through one tested parser.
* The first search for the start phase wrapped the shift within one DCO period as if the divider stayed put, but the divider follows restart. The search now detects a divider slip and tries the other sign.
* The first compared edge came before the logic's first table code. The start error is set at the fifth compared edge.
* The kit buffers between the logic and the analog pins cost about 16 ms a time point, so the first transistor loop ran at over 100 CPU minutes a microsecond.
* Every loop deck ran its transient twice, because a .tran card with .meas cards in batch mode runs again after the control block, with the co-simulated logic already ended. The transient and its measures run inside the control block.
* A reference shift given as a sine phase left a step on the reference buffer's coupling capacitor, and the first ckref periods came 19 ps short. The shift is the sine's start delay.
* No reference shift could place the start error with the transistor DTC, whose delay is about 670 ps longer than the stand-in's, because the divider follows restart. A restart delay in the bench's logic wrapper moves the divider by whole DCO periods first.
* With every block but the divider on transistors, ngspice stopped near 250 ns with a time step too small on the digital supply branch. The bridge and co-simulation delays (10 and 400 ps) added to 82 maximum steps of 5 ps, so once the time value passed 238 ns, where 5 ps is no longer a whole number of units in its last place, a logic edge fell about 1.7e-21 s after a grid point and that step could not converge. The co-simulation delay is 392.5 ps, so the sum is off every multiple of both runs' maximum steps.
* In the sign-off run the divider gave one edge after restart and then none for 34 ns in the loop's start run, while it counted right on its own bench. That bench drove it with a sine about vdd/2, but the DCO's tank node swings from 0.02 to 1.32 V about 0.64 V at tt, so the divider's first stage saw a skewed duty. The divider's input is now coupled and biased at its own threshold, and its bench drives it at the tank's measured level (see Divider).
* The whole transistor loop costs 5.1 CPU-s a simulated ns, so 100 reference cycles and the start-phase search of several 100 ns runs needed about 2 CPU hours a corner. The loop bench now makes the specification's two runs: a settling run whose DCO and divider are a phase model in the co-simulated logic, and a short transistor run started near lock.
* The settling run's first stand-ins made a 3 GHz sine and divided it with XSPICE flip-flops, at 1.1 CPU-s a simulated ns. The phase model integrates the DCO's phase in closed form between fine code changes and schedules each ckdiv edge in Icarus, so no node swings at 3 GHz and the run takes the DTC bench's tolerances and a 200 ps maximum step. It lives in the logic's own co-simulated module, because a second d_cosim instance is refused.
* A loop deck that starts from a DCO measured on its own at a 5 ps step runs about 2 MHz fast, because trap lowers an LC's frequency by (w h)^2/12 and the divider's edges shorten the loop's steps. The bench first runs the transistor run's own DCO and divider, with the same devices and step, and moves the fine preset by what it measures.
* A restart delay searched by several short transistor runs placed the start error but cost more than the whole run. The transistor run's start is now predicted: the oscillator run gives the DCO's edges and the divider's first edge after a known release, the settling run gives the ckdtc edges and the ratios, and the bench moves the divider's release by whole DCO periods and the reference by the rest.
* The model, run from the oscillator run's preset frequency, lagged the transistor run at tt by about 0.2 ps a cycle, because the DCO ran 63 kHz (two fine LSBs) faster in the transistor deck, whose steps are timed by more devices, and it was still drifting up by about 3 kHz every 10 ns near 80 ns. model_error_pct read 17%, and a model with one cycle less latency read only 25%, so the comparison could not catch a latency error. The model now takes the DCO's frequency from the transistor run's own tank in the 30 ns before the logic first moves the fine code. It reads 5.6%, against 31% and 46% with one cycle less and more.
* The transistor run started 8.1 ps off at tt, 11.3 ps at ss and 2.2 ps at ff instead of 5 ps. The oscillator run was a deck of its own (the DCO and divider with every control held by kit buffers and the reference off), and its DCO edges lay 3.5 to 6 ps from the transistor run's already 5 ns after the start, because the two decks begin from other operating points. At ff the transistor deck also cut its steps to 3 to 4 ps for about 40 ps of every DCO period and ran 190 kHz faster at the same fine code, and the fine correction of 57 to 90 codes was taken as that many LSBs of the mean gain, 55 kHz off at tt and ff. The oscillator run is now the transistor run's own deck at the uncorrected presets, stopped at 49 ns, the correction's frequency step comes from two DCO decks of one kind at both codes, and the bench gives no model_error_pct when the start lands outside 3 to 8 ps.
* At ff model_error_pct was 33.5% (commit 76b4621). The transistor run started 2.2 ps off instead of 5 ps, because its DCO ran 248 kHz faster than the oscillator run's, so most of its 12 cycles are the limit cycle. At cycle 9 the transistor run read +0.05 ps and the model -0.34 ps, the two decided the other way, and the last cycle differs by 1.8 ps. Over the first 11 cycles the figure is 12.4%. The preset fine code there (576) sits on a segment carry, and the first fine code change advanced the DCO's phase by 0.23 ps (0.14 ps at tt), which the model does not hold.
  The ff run of commit 6b1de48 started 5.59 ps off and reads 45.0% with the model's defaults and 3.5% with its own fine lag, ckdtc rate and fine code frequencies (next item).
* The model followed the ss transistor run (commit 787f8fc) within 0.2 ps on the ramp, undershot 0.67 ps less at cycle 6, decided the other way at cycle 8 and read 30.8%. It lacked three effects that the run's waveforms show. The fine code changed the tank's frequency 1.46 ns after its reference edge, not the 500 ps of the settling run's phase model, because the tank settles over a few periods after the kit buffers switch. The ckdtc edges came 0.06 ps later every cycle, as a DCO 19 kHz fast would look to the loop, while the deck still settles from its start (not traced to the reference buffer or the DTC). The fine bank's gain near the preset code ran from 32 to 49 kHz a code against 40.2 kHz. The model now takes the fine lag, the ckdtc rate and the DCO's frequency at each fine code the run holds from the run's own tank and ckdtc edges, and the records read 2.6% at tt, 3.5% at ff (both commit 6b1de48) and 3.5% at ss.
* The loop bench printed model_error_pct with the model's defaults (a fine lag of 500 ps, the nominal 100 MHz reference and the model's own fine table), 8.7% at tt, 45.0% at ff and 30.8% at ss. It now measures the three on its transistor run's waveforms, and its runs on commit cafcf33 printed 2.59% at tt, 3.48% at ss and 3.45% at ff.
* The settling run's model at ss drifted to -15 ps over cycles 40 to 100 while the run held -1 to -4 ps. Its fast gear ended with the integral 3.8 fine codes above the code that holds the phase, and the tracking gear's integral moves 1/32 of a code a decision. A fine lag 340 ps longer or a detector offset of -0.1 ps ends the fast gear 3 codes lower, and the same model then holds within 1.7 ps. The difference lies in the limit cycle's decisions, not in a missing effect.
* From block inputs alone model_error_pct read 59.98% at tt in the in-session CI run of commit cd7c108 and 10.9% in an earlier run on the same inputs. On that run's record the model's error at cycle 4 was -0.03 ps where the transistor run read +0.23 ps, so the model turned a cycle early and the two paths parted by a whole fine step. The 0.26 ps came mostly from the start-up probes, whose readings of the reference path's delay and the DCO's frequency were fed in cycle by cycle and scatter by about 0.04 ps and 2 kHz from the integration's step placement (without the reference drift the figure was 3.15%, with the raw drift 59.98%). A quadratic through each probe's readings now stands for its start-up, and the same records read 5.32% at tt and 6.72% at ss (offline). The model's error at cycle 4 is then +0.015 ps, so the figure still turns on one decision within 0.02 ps, far inside what the block benches resolve (the detector's offset to 0.21 ps, the DCO's frequency to a few kHz). The loop bench prints that margin as ``model_decision_margin_ps``.
* velspur_top brought the divider's output to the detector alone, so the logic's ckdiv input had nothing to connect to, and the frequency counter, whose count band search, the lock detector and the divider watchdog read, could not advance. No bench showed it: the transistor run tied the logic's ckdiv low and started from the presets, which skip band search and mask the watchdog, and the settling run, the model and the logic bench fed the logic their own divider edges. The top level now brings ckdiv out as ckdiv_logic through a kit clock buffer, matched by a second one on ckdivb, and both loop runs take the logic's ckdiv from that port. The transistor run compares the counter with the divider's edges (row ``lock_counter``): 12 misses in 12 cycles at tt before the port, none after it (signoff sim on commits bf4dacf and 1f35339).

Crossings
---------

* At slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors) the divider counted 31 and then divided by 16 from the first cycle of 32 on, whatever the ratio, because the fifth cell was never released. When fo3 opens the pass gate of the fifth cell's enable latch, en5 is dragged from 1.71 to 1.40 V and en5l rises only to 0.68 V against the latch's keeper (a 0.42/1 NMOS held on by en5lb). That is below the threshold of the inverter that would flip it, so rst4 stays high. The same latch writes at ss and 125 C. The latch now holds with clocked feedback that is off while the pass gate is open (see Divider), and a rerun of make crossings on commit a605603 counts every cycle at slow_cold. The nodes come from a copy of the divider testbench's count deck at that crossing.
* Open: a run of the loop bench with ff transistors at 1.89 V and -40 C but high resistors and capacitors (the crossing ff_passives_high, reached by a wrong header in a hand run, not by ``make crossings``) gave lock_error_ps = 16.9 ps against 10 ps. Its settling run's error drifted by about 0.3 ps a cycle through the whole tracking gear, as if the tracking steps were too small for the loop's gain there, while its transistor run made no wrong correction. The cause has not been looked into. The same bench at the ff corner gives 4.8 ps.
* Open: the bias outputs reach 70.5 uA (1.41 times nominal) at ss_passives_low (ss, 1.71 V, 125 C, low resistors and capacitors) and 38.9 uA (0.78 times) at ff_passives_high (ff, 1.89 V, -40 C, high), outside the architecture's 0.8 to 1.3. Both cores give more current as the resistance falls, and the configured corners pair each transistor corner with the passive corner that offsets it. No row holds these currents.
* At slow_cold the DCO's fine toggle cost 0.549 ps against the 0.5 ps of its row. slow_cold is the ss corner's -40 C point, so this was the DCO's toggle item, mended there by thermometer-coded upper fine groups (see DCO). A rerun of make crossings on commit a605603 gives 0.256 ps there.

Model
-----

* The first loop runs paired each DTC code with the wrong divider edge, and the error ran to -460 ps. Cycle 0 had been counted from the release of rst_n, two edges before restart falls behind the reset synchroniser. Cycle 0 is now the edge at which restart falls.
* The fine bank's weights, converted to capacitance as differences of 1/f^2, put the step at the 511 to 512 carry 7% low, because that step is a small difference of weights up to 14 MHz. The weights are now taken on the slope of the capacitance law at the band where the carries were measured.
* On a noiseless train the spur finder reported window leakage 116 dB under a planted tone. The floor is now bounded to 80 dB under the largest bin as well.
* With every measured noise source on, the spur finder reported tones of about -42 dBc at 55 to 140 kHz at every word in both modes. They were the loop's low-offset phase noise, which stands far above the median bin of the whole spectrum. The floor is now local, the median of the bins beside each peak's main lobe, and a tone's level is taken net of that floor.
* With pre-distortion the table did not settle at 31.01 and 31.99 (1 MHz offset, inside the loop bandwidth), and the worst in-band spur on the typical example was -28.9 dBc against -45 dBc. Plain sign LMS trains on the error after the loop's error response, whose real part is negative below about 1.2 MHz. The model's table now trains by the lead rule (Model, Table training near an integer word), which gives -55 to -58 dBc on the three examples. The RTL still has the sign rule.
* A first try took the correlation through a reconstructed open-loop error (the decision plus the loop's accumulated fine code, high-passed by two trackers). Every DC or ramp left in that phase estimate moved the table's common mode, which the loop cannot see, by up to 600 codes in 40k cycles, and a temperature ramp would do the same. It was dropped for a filter on the decisions alone, whose mean is zero because the decisions' mean is.
* Open: the lead rule does not pull in a table gain 10% low at 31.01 in the tracking gear. The 10 ps sawtooth saturates the detector, so the linear analysis behind the rule no longer holds. Gain acquisition must run with the sign rule before the lead rule takes over. The case stays in ``tests/test_model_loop.py`` as an expected failure.
* The mirror's first comparison with the extended RTL failed at the first two-entry update, 796 cycles into a cold start. The read stage's two steps had been stored in the wrong order, so the lower entry took the upper one's step. The closed-loop Icarus comparison found it, and the order now follows the RTL.
* A preset start at 30.72 began 277 ps off instead of 30 ps, because the word written after restart fell changed the residues and ratios of codes already in the pipeline. A word other than the reset word is now written in idle before preset_start rises.
* The mirror held an acquisition of 288 edges while the RTL had 256, so the mirror test failed from the first lock window on. The mirror now follows the RTL.
* Open, cold start with the lead rule in the RTL (commit 8ac694d): 17 of the 30 starts of ``velspur.coldstart`` lock, at 8.34 µs (8.98 µs on the 0.45 gain example at 31.25). Every start at 31.01 on the typical and 0.45 gain examples misses, as do 31.99 on the 0.45 and 2 times examples and 31.25 and 30.72 on the 2 times example. On the 0.45 gain example at 30.72 the gain walks below its guard and the loop halts. The same counts hold at commit 1d3d505. At 31.99 on the typical example and at 31.01 and 30.5005 on the 2 times example lock is declared with the table gain 8 to 13% off and lost within a window or two, because at a sweep of 1 MHz or less the loop tracks most of the table's sawtooth and the quarter sums of a 64-cycle window stay within their bounds. Gating the gain-only update to the first codes after a wrap of the residue locked 31.01 on the typical example but not on the 0.45 gain example, and it was not taken. At commit 072f66d, 20 of the 30 starts lock within 15 µs and 18 within 10 µs. Every start at 31.01 misses, as do 31.99 on the typical and 2 times examples.
* Earlier, cold start on the typical example: at a DTC gain of 372 the gain walks below the guard at 332 codes during pull-in and the loop halts, at 1635 acquisition ends 10% low and lock is not declared within 15 µs, a 25 °C temperature ramp loses lock, and a DTC too short for one period never reaches the upper guard within 100 µs. None of the 30 cold starts at 31.01 locked within 15 µs. The cases stay in ``tests/test_model_cold.py`` as expected failures, and the fixes lie in the logic's acquisition and lock detector.

* The spur rows were read from the ideal table that the model computed from its own DTC curve, with no noise, and a word counted as settled when no entry moved 2 codes in 4096 cycles, which a tracking LMS that moves a gain error by 0.2% in 16384 cycles always passes. Each word now starts from enable with the reset table, trains for 2^15 cycles with every noise source on, and is read from a noiseless continuation of the same run, and the ideal table's figure is printed only as a floor.
* Open: read that way, most words are out of lock in the continuation and read 0 dBc. The lock detector's quarter sums reach 16 to 18 against a bound of 14 within a few hundred noiseless cycles while the total sum stays within 7 (tt, 30.9 with pre-distortion and 31.25 in fallback), so lock drops and band search runs again. Under noise the same runs lose lock 30 times at tt, and near integer words the gain after training is up to 60% off (``lock_detector``, ``velspur:spec:gain_error``).
* lock_time came from one word and one seed. It is now the worst of 288 cold starts over the sweep's words and 32.0, both modes and seeds 1 to 8, and a start that does not lock counts as the run's length. Open: 30.99 never locks, and 31.001 halts without lock (``velspur:spec:lock_time``).
* The ideal gain, found by inverting the DTC curve, stopped two mismatch samples, because under mismatch a carry steps the delay back and the curve is not monotonic. The curve is now searched upward for its first crossing of one period.
* The noise tests compared picoseconds with ``pytest.approx`` and its default absolute tolerance of 1e-12, so every picosecond comparison passed whatever the value. The comparisons now set ``abs=0``.
* The model comparison took the fine lag, the reference rate and the DCO's frequency at each fine code from the waveforms of the transistor run it was compared with. From block inputs alone it read 8.7, 30.8 and 45.0% at tt, ss and ff. Two start-up effects were missing: the reference buffer's start-up drift (its 1.8 pF coupling capacitor settling through the 40 kohm replica bias, 52 fs a cycle at ss and ff and 8 fs at tt, while the DTC's delay stays within 0.03 ps) and the DCO's drift of tens of kHz over the first 200 ns of any deck. With both measured on block decks and the fine codes and lag from the fine bench, the recorded runs read 9.85, 6.76 and 9.44%.
* A fine correction that took its step from the fine bench's line instead of the two DCO decks moved the settling run's lock_error_ps to 10.26 ps at tt and 10.09 ps at ss, because two presets 2.6 kHz apart settled 1.79 and 10.09 ps off at ss. The correction takes its step from the two DCO decks again.

* Every start at 31.25 at ss (both modes, every seed) ended medium band search at 21, a band below the rule's 22, and never declared lock. A trial released the divider from ckref and judged its last edge against ckdtc, which lags ckref by the DTC's delay (1.17 ns at code 0 at ss) and the code the modulator gives, so the trial at 22, 749 ppm slow, read fast. The model had hidden part of it, because it held the divider's delay only modulo a DCO period and restarted the DCO's phase at each release. The divider is now released through a flop on ckdtc, so both ends of a trial ride the DTC's delay, the model bench measures the release on transistors (``divider_release_s``), and the model's DCO runs on through a hold. The divider's own release latency, about five DCO periods, still varies by 0.77 ns over the corners. A fixed trim of five periods off the first cycles left band search up to two bands above its rule at ss, where 25 of 32 lane starts did not lock; six ended the ss case at 24 and seven left ff a band low. Aligning the divider period by period from the late input missed setup by 0.79 ns at ss_100C_1v60, and trials that counted their 64 cycles from the release misjudged bands up to 640 ppm off. The alignment now reads late_fall every third edge, the medium trial's count stands while the divider aligns, and the acquisition starts a medium step above the trials' code, because from 576 a start one band low never locked at ff (19 of 128 starts in the model).
* With band search mended, 3 of the 32 lane starts at ff (30.72, seeds 2 and 4 with pre-distortion and seed 2 in fallback) locked at 10.86 to 10.90 µs, a lock window late (model, parameter sets of the in-session CI run of commit 0fab481). Each passed its first lock window, and its second, in which the tracking gear took over, summed 40 or -42 decisions against a bound of 32. Run with one noise source left out at a time, only the reference's noise made the window fail: in seed 2 the reference's phase fell by about 7 ps over 25 cycles there, faster than the tracking gear's step of 2 fine codes followed, and without the reference's noise all 16 starts at 30.72 locked within 9.58 to 9.65 µs. Loading the integral with its mean over the fast gear's last 32 or 64 cycles at the gear switch left 3 and 4 of 32 late, so the integral at the switch was not the cause. Starting each medium trial's trims from the last trial's total less one saved 9 to 19 cycles in the median but overshot the alignment at ff, where 16 of the 32 lane starts then ended band search up to two bands off their rule's and 16 did not lock within 20 µs. The reset tracking gear is now 4 codes with an integral step of 32/256, twice the old one, which puts the bandwidth of a cold start at 2.0, 2.4 and 1.8 MHz at tt, ss and ff, near the specification's 2 MHz. On the same parameter sets every lane start then locks, the latest at 9.69, 9.90 and 9.65 µs, the training runs lose lock 82, 13 and 68 times instead of 229, 68 and 280, and rj, now taken in that gear, reads 2.68, 2.50 and 2.26 ps instead of 2.60, 2.36 and 2.16.
* velspur_top brought no ckdtc to the logic, so in a chip divider_restart had no clock and the divider was never released. No bench showed it: the loop bench tied the logic's ckdtc low and released the divider itself, the logic bench drove ckdtc from the model, and the model bench measured the release through a dfxtp_1 that velspur_top did not hold. velspur_top now gives ckdtc_logic through a kit clock buffer, and the loop bench takes the logic's ckdtc from it and counts the logic's inputs that come from no port of velspur_top (row ``logic_inputs``). A clkbuf_1 there slowed ckdtc and moved the detector's offset from +0.14 to +0.83 ps at tt (``detector`` bench); the transistor run then read an edge 0.22 ps after ckdtc as early where the model read it late, and model_error_pct read 74% (signoff sim of the loop bench at tt). The gate load on dbn takes the buffer's delay back: at 0.54 um the offsets were +0.13, -0.34 and -0.25 ps at tt, ss and ff and model_error_pct read 60% at tt and 53% at ss, each turned by one decision; at 0.52 um, which sets the mean over the three corners near zero (+0.15, -0.25 and -0.26 ps), it reads 6.2, 6.8 and 7.7% with the clkbuf_2 below (in-session CI run of commit e8a7d64). The release measured on the top level's path, through the dfstp_1 that synthesis gives divider_restart and the wire on ckdtc_logic, came 150 to 190 ps later than through the bench's dfxtp_1, and 4 of the 32 lane starts at ss then locked at 10.01 us (model, on that run's parameter set). Six fixed trims instead of five made every lane start lock in the model, but tb_sequencer, whose behavioural divider counts from three periods after its release, then never locked, and the typical example's start at 30.72 in fallback failed. A clkbuf_2 instead of the clkbuf_1 takes 47 ps off the path at ss for 0.1 fF more on ckdtc. Two lane starts at 31.25 at ss then locked a lock window late on a detector offset of -0.52 ps from the model bench's search, which closed only to 0.5 ps; with -0.25 ps, the detector bench's figure, both locked at 9.88 us. The search now closes to 0.1 ps and gives -0.42 ps at ss, where 30.72 at seed 1 with pre-distortion locks a lock window late, at 10.54 us. With the earlier release, or with -0.25 ps, every lane start at ss locks by 9.98 us. Open: the lane starts at ss lock at 9.9 to 9.98 us, so one lock window that the lock detector fails under noise puts a start over 10 us (``velspur:spec:lock_lanes``, ``lock_detector``).

Noise
-----

* A dc sweep of the whole divider took about 1.4 CPU seconds a point, because ngspice steps gmin at each point, so a bias search over its three output stages ran for many minutes. The slave latch is now held open with its input at mid-supply, and the output stages are read at that one operating point.
* A current into the reference buffer's gate could not place its second and third stages at their crossings, because a step of 2 mV at the gate moves ckref by volts. Each later stage is now brought to its crossing by a current into its own input.
* Open: the DTC adds 1.25 ps rms at tt and 1.5 ps at ss against its 0.5 ps budget. The ramp current carries the noise of the bias core and of the DTC's own mirrors up to about 1 GHz, because pbias has no filter capacitor, and a ramp of 0.66 ns integrates it. The ramp part alone is 1.18 ps at tt. A filter capacitor on pbias, as on the DCO's mirror, would remove most of it.
* Open: the reference buffer adds 1.3 ps rms against 0.6 ps. Its first stage sees the kT/C noise of the 40 kohm bias resistor on the 1.8 pF coupling capacitor (0.83 ps) and its own devices at the trip point (0.85 ps).
* The output buffer's first stage gives 0.49 ps at tt against 0.1 ps, mostly the kT/C noise of its 13 kohm bias resistors on 130 fF. The figure comes from .noise at the static crossing, which integrates over the stage's small-signal pole at full dc gain, and that is slower than the 3.2 GHz transition, so it is an upper bound for high-gain nodes (here, the reference buffer's first stage and the DTC's threshold inverter).
* The noise bench gave each block a white rms over the whole .noise band and a flicker corner read against that white density, and the model applied the corner to a per-edge white sequence. That overstated the DTC's flicker about 6 times and understated the reference buffer's about 12 times, whose first stage's white noise rolls off near 3.9 MHz. Each source now enters the model as its delay-noise spectrum folded to the reference rate. Open: rj then reads 2.60 ps at tt, nearly all the reference buffer (``velspur:spec:rj``, ``refbuf_noise``).
* Noise was drawn for each call of the loop's step and shaped over that block alone, so a cold start stepped 100 cycles at a time had no flicker below 1 MHz, and a seed gave other noise for other block sizes. Noise is now drawn in seeded chunks of 2^17 cycles that do not depend on the blocks.


Model bench
-----------

* At ff (-40 C) the noise bench stopped on a NaN in the output buffer's first-stage spectrum. The one NaN vector was the drain noise of the last stage's NMOS (xn6), which sits fully on at 25 nV drain voltage while the first stage is held at its crossing, and the kit's nfet_01v8 gives NaN drain noise within a few mV of zero drain voltage at that corner. A noiseless 1 mA into ck_out now holds the on device about 40 mV off zero while the earlier stages are read, so the generator is computed (about 2e-16 V/√Hz at the first stage's output, eight orders under the total) and the earlier stages' figures do not move in six digits. A non-finite vector now stops the bench with its name.
* The detector's noise stages named nodes of an older detector (clkr, dmid, dgate, dbgate, a tail resistor), and the noise bench stopped at "no such vector". It now reads the two inverters from db (dbn, rd) and the two from clk (clkn, rc), and the pair at the level where the two rising gate edges meet.
* At ff the divider's edge fell between two samples 20 ps apart, with the later sample past the search limit, and the stage slope search found no crossing. A crossing now counts when its interpolated time lies before the limit.
* The detector bench's offset search cost 288 CPU seconds at tt, most of the model bench's budget. The model bench takes the offset from a search of its own: the divider run that gives the delays is replayed as out and outb through 100 ohm into the detector, clocked through a kit buffer and copies of the DTC's last two stages, 16 slots a run until the flip is bracketed within 0.5 ps (4 runs, 32 CPU seconds at tt). It gave 0.91 ps at tt. The detector bench drives the detector from the divider's own output stage instead, so the two figures can differ by the output stage's loading.
* At four of the five mismatch samples at tt the bench stopped. The DCO's carries and its impulse sensitivity were each read as two copies of the DCO in one deck, and under mismatch the copies differ by far more than a fine step (one sample gave a negative bit weight) and drift apart between kicks (three samples). With mismatch on, each carry code is now read on one instance in runs of its own, and the ISF deck always runs one instance twice, kicked and then unkicked after an alterparam, so that both runs keep the same mismatch.
* The DTC sampling of the architecture (every 64th code, every 8th over one DCO period and the bit steps at four places, 166 codes at tt) cost 280 CPU seconds at tt, most of the bench's budget. The bench now reads every 64th code and each bit stepped up from code 0 and down from 1023 (50 codes), and the model adds the bits' binary pattern between the measured codes. On the same transfer run at tt the worst spurs moved by 0.14 dB (pre-distortion) and 0.02 dB (fallback) with every noise source on, and by 0.10 and 0.44 dB with none.
* With every noise source on, the worst in-band tone at tt was about -42 dBc at every word in both modes, at offsets of 55 to 134 kHz, against -60.3 dBc (pre-distortion) and -51.1 dBc (fallback) in a noiseless sweep. With the flicker corners set to zero the same words give -51 dBc, so the tones are the flicker noise of the reference buffer and the DTC (corners of 1.6 and 4.7 MHz at tt), which the spur finder's floor, 20 dB over the median bin, does not hold back at low offsets. Both corners come from .noise at the static crossing, which overstates high-gain nodes. The spur finder now takes a tone only 20 dB over its local floor, and the model's spur sweeps run without noise (Model), which gives -61.5 dBc and -51.3 dBc at tt in the sign-off run of commit 0ec733a.
* Each of the five mismatch samples measured the block noise (about 180 CPU seconds) and ran the cold start and the jitter budget, though only the two spur rows read a sample and their sweeps run noiseless at the corner's temperature. A sample now leaves out the noise part, the DCO's second temperature and the model's other figures, and prints the spur figures alone. The DCO part also probed the tank's end codes three times at the corner where once serves the sweep, the lock code and the carries. The bench fell from 535 to 338 CPU seconds at tt sample 1, from 526 to 340 at sample 2, from 531 to 505 at tt and from 711 to 676 at ff, with the same figures (Model, Model bench).
* At ff the noise part cost 478 CPU seconds in the in-session CI run of commit b2800f8, against 223 at tt, because at -40 C ngspice solved every point of the bias searches by gmin stepping (372 points of refbuf_noise, 155 of them by true gmin stepping after the dynamic one failed). An earlier note put this down to the kit's nfet_01v8 below about -20 C, with Newton's method failing even at a sweep point that repeats the last solution. The cause is the corner header's HSPICE compatibility mode (ngbehavior=hsa), in which ngspice solves each point of a dc sweep from nothing, as an operating point of its own, where its default mode starts each point from the last one. The refbuf_noise deck of that run took 146 CPU seconds on this machine in that mode (155 true gmin steps) and 40 without it (29). The mode stays, because the kit's models are read in it. Each bias search now halves a bracket of the fixture 12 times and takes the crossing on the chord across the last bracket, as fine as the 120 points of a 40-point sweep and two tenfold zooms that it replaced (range / 4096 against range / 4000). In hand runs of the decks on the corner inputs of commit cd7c108, refbuf_noise fell from 146 to 15.5 CPU seconds at ff and from 4.4 to 3.7 at tt, and the dtc, detector and output buffer decks from 37, 40 and 14 to 7.9, 4.6 and 2.7 at ff. Every bias agrees with the sweep's to its resolution. The reference buffer's second stage moved by 3e-8 A of its 4 mA range, which moved that stage's own jitter by 4% (tt) and 7% (ff) and the buffer's by 0.1%, so that stage's noise turns on its bias finer than either search resolves. In signoff sim of the model bench on commit fd587be the noise part took 221 CPU seconds at ff, and rj_ps read 2.164 ps at ff and 2.606 at tt, against 2.164 and 2.602 in the CI run of b2800f8.
* Open: a current into the output buffer's gate places none of its four stages at its crossing (seen at ff first, then at tt), because the chain's transfer jumps between the rails across one step of the search (the first stage rests at -0.95 V differential at the bias found), and the last stage's NMOS then gave NaN drain noise at zero drain voltage. The noise bench now reads each stage's level back and counts the stages off their crossing. The 1 mA hold current stays on for every stage, so that no generator is NaN. The stages are cross-coupled, so they have no stable static crossing and .noise cannot give their noise. The model bench then leaves the output buffer out of rj_ps, says so in its run record, and prints no rj_output_ps. The loop never sees the buffer, and its white jitter reaches the band only as (2 x 20 MHz / 3.1 GHz)^0.5 of its rms (0.06 ps for 0.5 ps an edge). The same holds at tt, so the output buffer figures of the noise bench (0.49 ps at tt) come from a bias at the rails and are not estimates of its noise.
* At one mismatch sample the divider's .noise took 200 CPU seconds instead of about 25, because the open latch's bias point failed both gmin steppings in each of its four analyses before source stepping found it. Going to source stepping at once cut it to 28 seconds there and changed nothing at tt, but at ff (-40 C) source stepping failed first, the transient operating point that ngspice then used gave a non-finite noise vector in the output buffer, and the sign-off's ff model bench stopped. The change was taken back, so a sample can still take that long (``ci_cpu``). The divider's noise deck now starts from the node voltages of an operating-point run of its own (.nodeset): at tt sample 2 of signoff sim on commit fd587be its three analyses had each failed both gmin steppings (127 CPU seconds); from the first run's voltages they needed no stepping, and the two runs took 32 CPU seconds, with spectra within 0.06%. At ff they took 18 CPU seconds against 48, again without stepping at -40 C, and at tt 9 against 8. The leading op that the deck held before its three analyses, which no figure read, is gone.
* Open: in signoff sim of the model bench at ff on commit fd587be, which also started ff's five mismatch samples (not a case of the sign-off), sample 3's fine run had taken 17.7 CPU minutes when the run was stopped, against about 3 at the corner. It was not looked into.
* Each mismatch sample measured every input of the model as a corner does (the DCO's sweep, lock band and carries, each carry code on one DCO in a run of its own, the fine bench, the DTC, the divider, the detector and the noise with the ISF at 8 kicks), because its sweeps train under noise. That cost 11.9 to 15.0 CPU minutes a sample in the in-session CI run of commit b2800f8 and 10.6 to 12.7 in signoff sim on commit fd587be, against the 6 that the architecture's budget allows, after the fine run, the carries, the DTC, the divider run and the ISF had each been cut as far as their figures allowed. The budget only adds up, as the architecture says, if a sample re-measures only the DTC and the detector. A sample now measures those two and takes every other input from its corner's nominal run in the same sign-off (Model bench in doc/model.rst), and took 148 to 165 CPU seconds in signoff sim on commit 5316201. Its sweeps now carry no mismatch of the DCO's fine carries, the divider's delays or the block noise.
* The first version of the sample's lookup took the nominal run's folder from SIGNOFF_PROCESS and refused a run whose process equalled its corner. In signoff sim on commit e5f289c every sample stopped at once, because signoff gives a sample the same SIGNOFF_CORNER and SIGNOFF_PROCESS as its nominal run (tt) and only a folder of its own (tt_sample_N). The sample now takes the sibling folder named by the corner and refuses only a run in that folder itself. Open: a nominal run that signoff stops at its time-out writes no failed.txt, so its samples then wait until their own time-out.
* The model bench at tt, with the fine bench added, did not finish within signoff's default 30 minutes on a loaded machine. The bench now has 60 minutes (``minutes`` in ``signoff/velspur.toml``), and its CPU stands in ``ci_cpu``.
