velspur datasheet
=================

velspur makes a 3.05 to 3.20 GHz clock from a 100 MHz reference at N = 30.5 to 32.0. It runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C. Every figure here comes from the schematic with estimated wire loads, because no block is drawn yet, and names the run that made it. The figures of every bench at every corner and temperature are in the tables of ``doc/results.rst``, which ``doc/results.py`` generates from the sign-off run.

Loop
----

The reference buffer squares the 100 MHz sine into ckref. The DTC delays ckref by (1 - r) DCO periods, where r is the first-order modulator's residue, and the StrongARM detector compares the delayed edge (ckdtc) with the divider's edge (ckdiv). Its sign drives a proportional-integral filter whose output is the DCO's fine code, and trains the pre-distortion table in the background. The divider divides by 30, 31 or 32 as the modulator's carry asks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - reference
     - 100 MHz, 0.8 Vpp sine through 50 ohm
   * - N
     - 30.5 to 32.0, 16-bit fraction
   * - proportional step, fast gear
     - 13 fine codes at reset (FAST_STEPS); the loop bench writes at least 1.2 ps a reference cycle (about 375 kHz), set from the measured fine gain
   * - proportional step, tracking gear
     - 4 fine codes at reset (TRACK_STEPS), about 110 kHz at tt, 141 kHz at ss and 85 kHz at ff, for a bandwidth of 2.0, 2.4 and 1.8 MHz (model, in-session CI run of commit e8a7d64); the loop bench writes about 50 kHz
   * - shift to the tracking gear
     - 384 edges after restart falls at reset (FAST_LENGTH), by the filter's own timer; the loop bench writes 40
   * - DTC code
     - 11 bits, LSB 0.2 ps at ff, 0.38 ps at tt, 0.59 ps at ss
   * - table
     - 17 entries (16 segments), gain 300 to 2000 codes a DCO period, reset gain 780; gain acquisition by sign LMS on one segment, then the lead rule on every segment (``doc/model.rst``)

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Design
   * - velspur_refbuf
     - in out vdd vss
     - MIM coupling, input biased through a kit resistor from a replica inverter, two squaring inverters
   * - velspur_dtc
     - in out code0..code10 trim0 trim1 ib vdd vss
     - ramp node charged from ground by a low-Vt PMOS source, loaded by binary MIM units (bits 0 to 2 by capacitive division), threshold inverter and a four-stage output chain; trim0 and trim1 add ramp current through degenerated legs, less than their device ratios of 1/8 and 1/4
   * - velspur_bbpd
     - clk d db q qb vdd vss
     - StrongARM latch clocked by ckdtc, tail precharged, ckdtc and ckdiv each through two equal inverters to the pair, SR latch of NAND gates, q high when the divider edge is late
   * - velspur_dco
     - lp ln outp outn coarse0..3 medium0..4 fine0..9 ib vdd vss
     - complementary cross-coupled low-Vt pairs, PMOS tail mirrored from the bias, coarse, medium and fine banks on cap_mim_m3_1, the fine bank built from identical unit cells with their own switch and fast plate bias, its three upper bits decoded inside the cell into seven groups of four units in thermometer code, every code raises the frequency
   * - velspur_coil
     - lp ln vss
     - pi model, 1.2 nH, Q 10 at 3.125 GHz, oxide and substrate branch on each side
   * - velspur_divcell
     - ck modin modinb prog rst fo modout modoutb vdd vss
     - TSPC 2/3 cell with range extension
   * - velspur_div
     - in ratio0 ratio1 restart out outb vdd vss
     - input coupled through a 200 fF MIM into an inverter biased at its own threshold from a replica, five cells, ratio register clocked by the output and decoded after it, restart synchronised into the DCO domain, fifth cell held in reset while bypassed, output flop on its own clock with matched out and outb predrivers
   * - velspur_bias
     - ib_dco ib_dtc ib_ref ib_out vdd vss
     - constant-gm core on res_high_po summed with a threshold-referenced core, each with its own start-up, PMOS mirror outputs of 50 uA
   * - velspur_outbuf
     - inp inn out vdd vss
     - coupling capacitors, replica-biased inverter, cross-coupled inverter pairs, drives 20 fF of pin and 20 fF of wire

Top level
---------

``velspur_top`` (``circuits/velspur_top.sp``) joins the blocks with their estimated wire loads and places a kit buffer on vdd_dig on every line that moves between the analog blocks and the logic. The logic's own ports are in ``doc/logic.rst``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 100 MHz reference into ``velspur_refbuf``
   * - ckout
     - out
     - output clock, drives the serializer's 20 fF pin
   * - coarse0..3, medium0..4
     - in
     - DCO band codes from the logic, static in lock
   * - fine0..9
     - in
     - DCO fine code from the logic, each through a buf_2
   * - code0..10
     - in
     - DTC code from the logic, each through a buf_2
   * - trim0, trim1
     - in
     - DTC trim, tied off
   * - ratio0, ratio1, restart
     - in
     - divider ratio code from the logic's ratio, and restart from the logic's divider_restart, each through a buf_2
   * - ckref_logic
     - out
     - ckref through a clkbuf_2, the logic's clock
   * - late
     - out
     - detector decision q through a buf_2, loaded on qb by a second buf_2
   * - ckdiv_logic
     - out
     - divider output ckdiv through a clkbuf_2, the frequency counter's clock, loaded on ckdivb by a second clkbuf_2
   * - ckdtc_logic
     - out
     - DTC output ckdtc through a clkbuf_2, the clock of the logic's divider_restart
   * - vdd_ref, vdd_dtc, vdd_bbpd, vdd_dco, vdd_div, vdd_bias, vdd_out
     - supply
     - one supply for each analog block
   * - vdd_dig
     - supply
     - the kit buffers
   * - vss
     - supply
     - ground

Ratio code
----------

.. list-table::
   :header-rows: 1

   * - Ratio
     - ratio1 ratio0
     - Cells in use
   * - 30
     - 00
     - four, program 1110
   * - 31
     - 01
     - four, program 1111
   * - 32
     - 11
     - five, program 00000

Measured
--------

The figures of every bench at every corner and temperature are in ``doc/results.rst``. They come from the sign-off run named in the README, on the schematic.

The DCO covers 3.05 to 3.20 GHz at every corner and both temperature ends, with at least 48.5% overlap between adjacent coarse bands. The fine bank is built from identical unit cells, with its upper three bits in thermometer groups, so the smallest step over every carry is 20.1 kHz (ff, 125 C) and positive everywhere, and a toggle at 511 and 512 after the plates have settled costs at most 0.26 ps of phase (ss, -40 C). The DTC's range before trim is 410.5 ps at ff and 125 C, its LSB 0.20 to 0.72 ps, its INL after gain fit at most 0.86 ps over one DCO period and its first harmonic at most 0.53 ps, at every corner and both temperature ends. The bias currents stay within 0.82 to 1.31 times their nominal 50 uA. The divider counts every cycle right at tt, ss and ff for every change between 30, 31 and 32, counts to 3.609 GHz at ss, and its output delay moves by at most 0.13 ps with the ratio. Its output stays high for 15.0 (ff) to 17.6 (ss, -40 C) of its 30 to 32 DCO periods, so the detector reads a divider edge as early over about half the cycle before ckdtc. The detector, driven by the divider's own output stage with the top level's loads, has an offset of +0.15, -0.25 and -0.26 ps at tt, ss and ff, with the logic's clock buffer on ckdtc, which moves by at most 0.12 ps with the ratio, and reads every divider edge 3.0, 1.5 and 0.6 ns before ckdtc as early.

Closed loop
-----------

The settling run (phase model of the DCO and divider, every other block on transistors) crosses zero at cycle 17 from a 30 ps start at tt and settles within the fast gear; its largest error over the last 20 of 100 cycles is 0.54 ps at tt, 4.08 ps at ss and 0.60 ps at ff. The transistor run of every block, started 5.1 to 5.5 ps from lock, counts every division right, makes no correction of the wrong sign, and its logic's frequency counter, fed from ckdiv_logic, advances by exactly the divider's edges at every corner. Its largest error after the first zero crossing is 3.32, 1.95 and 2.74 ps. The edge-by-edge model, run from the same presets and start error with every other input from block benches, follows the transistor run within 6.25% at tt, 6.77% at ss and 7.72% at ff (model_error_pct, rms of the difference over the rms of the run). These figures come from the in-session CI run of commit e8a7d64, on the schematic. The whole transistor loop of ``make loop-full`` locks at tt from a 33 ps start (commit 29d16f7, before ckdiv_logic and the divider's hold latch), with its largest error over the last 20 of 100 cycles at 0.48 ps.

Power by supply at tt, from the transistor run of the loop bench in lock (same run):

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - velspur_dco
     - 9.50
   * - velspur_div
     - 3.04
   * - velspur_outbuf
     - 2.87
   * - velspur_dtc
     - 0.62
   * - velspur_bias
     - 0.27
   * - velspur_refbuf
     - 0.07
   * - velspur_bbpd
     - 0.04
   * - sum
     - 16.42, against 90 mW for the specification

Jitter, spurs and lock time come from the edge-by-edge model, whose inputs the model bench measured on the schematic at each corner (DCO tuning, the fine lag, DTC delays, divider delay, detector offset and each block's delay-noise spectrum, folded to the reference rate). Random jitter is an estimate from .noise and the DCO's impulse sensitivity, not a transient figure. Jitter budget at tt, N = 31.25, 10 kHz to 20 MHz, in the tracking gear that a cold start runs in, each source alone with the quiet loop's 0.44 ps removed in quadrature, from the in-session CI run of commit e8a7d64:

.. list-table::
   :header-rows: 1

   * - Source
     - rms jitter (ps)
   * - reference buffer
     - 2.59
   * - DTC
     - 0.88
   * - detector
     - 0.06 (0.37 at ss)
   * - divider
     - within the quiet loop's own 0.44 ps, so not resolved at tt (0.29 at ss)
   * - DCO
     - 0.10 (0.21 at ss)
   * - output buffer
     - not estimated (no static crossing for .noise)
   * - all sources
     - 2.68 (2.50 at ss, 2.27 at ff), against 1.5, so the row is missed

The reference buffer's share is an upper bound, because its noise bench still refers the input noise through the small-signal gain, and its first stage's white noise rolls off near 3.9 MHz, so nearly all of it lies in band.

The spur rows are taken from the table that calibration leaves. Every word of the sweep (30.5005, 30.72, 30.99, 31.001, 31.01, 31.25, 31.99 and words spread over the range) starts from enable, trains for 2^15 cycles with every noise source on and is read from a noiseless continuation. In the in-session CI run of commit e8a7d64 the lock detector drops lock in that continuation at most words, which then read 0 dBc, so spur_dpd, spur_fallback and both mismatch rows are missed at every corner. A mismatch sample carries its own DTC and detector offset and its corner's nominal inputs otherwise. Over the words that held lock the worst tone with pre-distortion is -46.1 dBc at tt, -50.9 dBc at ss and -56.2 dBc at ff. That figure and the ideal table's noiseless floor (no tone above the finder's floor at any corner) are diagnostics, not the rows. Lock from enable, band search included, is the worst of 288 cold starts over the words, both modes and eight noise seeds, and reaches the run's 15 us at every corner because some starts never lock (the worst at 30.9 at tt and ff and at 30.81 at ss), with 55, 116 and 64 of the 288 starts slow or unlocked at tt, ss and ff. Every first band search of the lane starts ends at the medium band that its rule gives, or one band off within the trial's resolution. The logic releases the divider through velspur_top's ckdtc_logic. At the lane rates every start locks within 10 us at tt and ff, the latest at 9.80 and 9.69 us; at ss one of the 32 starts (30.72, seed 1, with pre-distortion) fails a lock window and locks at 10.54 us, and the others lock by 9.98 us. The area is not given yet, because the DTC is not drawn.

Plots
-----

The plots below were made by ``python3 doc/plots.py`` from the build folder of the CI run of commit 02be924, with ``--full`` naming the run record of ``make loop-full`` on commit 29d16f7 (``make plots`` reads ``build/signoff/velspur/spec`` after ``signoff run``). Each plot names its run and whether it comes from the schematic or the model. Phase noise and the spur sweep come from the edge-by-edge model of commit e58a53c at tt, with the parameters that the model bench of that run measured on the schematic. That model gives the same rj and worst spurs at tt as the sign-off run (1.39 ps, -61.5 dBc and -51.3 dBc). The generator takes about 60 CPU seconds, nearly all of it in model runs.

.. figure:: img/dco_tuning.png

   DCO tuning from the schematic, dco bench of the CI run of 02be924 at ss, tt and ff, each at -40 and 125 C. Each bar spans medium codes 0 to 31 of one coarse code at fine code 512. The right panel gives the fine step at every carry of the fine code. Up to code 16 the lower five bits (capacitive division) step 20 to 39 kHz, and every carry into the unit cells steps about 2.5 times the corner's lower step, so every step stays positive.

.. figure:: img/lock_transient.png

   Lock transient at tt from the schematic, loop bench of the CI run of 02be924. The settling run (behavioural DCO and divider, every other block on transistors) starts 30 ps off, and the transistor run (every block) starts near lock and runs 12 compared cycles. The whole transistor loop, every block on transistors with the logic co-simulated, is the loop_full bench of commit 29d16f7 at tt (``make loop-full``). It starts 33.1 ps off, crosses zero at cycle 17, undershoots to -5.66 ps and holds within 0.48 ps over its last 20 of 100 cycles, with every division counted right and no correction of the wrong sign. It took 4402 CPU seconds, 3748 of them in the transistor run.

.. figure:: img/phase_noise.png

   Phase noise at the output by source at N = 31.25 and tt, from the model with the schematic parameters of the model bench of the CI run of 02be924. It is an estimate from simulated sensitivities and .noise device noise, because ngspice devices are silent in transient. Each source is run alone and the noiseless loop's limit cycle is taken out of it. The output buffer is not estimated.

.. figure:: img/spur_sweep.png

   Worst in-band fractional spur at each word of the sweep at tt, with pre-distortion and in fallback, from noiseless runs of the model with the schematic parameters of the model bench of the CI run of 02be924. The dotted lines are the specification's limits of -45 dBc (pre-distortion) and -35 dBc (fallback). Words with no tone above the finder's floor are drawn at the bottom. These noiseless runs from the ideal preset table are the earlier method, which the spur rows no longer use, so the plot shows a floor, not the rows. It has not been redrawn from the sweep trained from enable (``datasheet_plots``).

Open points
-----------

The figures that miss a limit or a budget are listed here and in ``signoff/pending``.

* The DTC adds 1.25 ps rms an edge at tt against its 0.5 ps budget, because its ramp current carries the bias and mirror noise unfiltered, and the reference buffer 1.3 ps against 0.6 ps. Together they set most of rj.
* The model's cold start misses lock within 10 us near integer words (31.01 and 31.99) on some DTC gains, and a 25 C ramp keeps lock for 71 to 87% of each ramp.
* The DCO's amplitude at ss is 0.919 V (125 C) and 0.964 V (-40 C) at the lowest codes against 1.0 V, and its power at tt and 125 C is 10.8 mW against its 10 mW budget.
* The DTC's step at the major carry (1023 to 1024) reaches 3.5 LSB at ff and 125 C, because one kit buffer drives the 128 switch gates of bit 10 and the ramp couples into that line. It stays within every INL row.
* The DTC's output edge comes up to 2.4 ns after ckref at ss and 125 C, later than the 1.2 ns of the plan.
* The logic's pre-layout setup slack at ss_100C_1v60 with the 5% derate is 0.00 ns after timing repair and -4.36 ns before it; the flow that signs it off is not built.
