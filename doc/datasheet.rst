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
     - at least 1.2 ps a reference cycle (about 375 kHz), set from the measured fine gain
   * - proportional step, tracking gear
     - about 50 kHz
   * - shift to the tracking gear
     - after 40 decisions, by the filter's own timer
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
     - ramp node charged from ground by a low-Vt PMOS source, loaded by binary MIM units (bits 0 to 2 by capacitive division), threshold inverter and a four-stage output chain; trim adds 1/8 and 1/4 of the ramp current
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

.. image:: img/dco_tuning.png

The DCO covers 3.05 to 3.20 GHz at every corner and both temperature ends, with at least 48.6% overlap between adjacent coarse bands. Every fine bit is built from identical unit cells, so the smallest step over every carry is 19.8 kHz (ff, -40 C) and positive everywhere, and a toggle at 511 and 512 costs at most 0.49 ps of phase (ss, -40 C). The DTC's range before trim is 410.5 ps at ff and 125 C, its LSB 0.20 to 0.72 ps, its INL after gain fit at most 0.87 ps over one DCO period and its first harmonic at most 0.53 ps, at every corner and both temperature ends. The bias currents stay within 0.82 to 1.31 times their nominal 50 uA. The divider counts every cycle right at tt, ss and ff for every change between 30, 31 and 32, counts to 3.609 GHz at ss, and its output delay moves by at most 0.07 ps with the ratio.

Closed loop
-----------

.. image:: img/lock_transient.png

The settling run (phase model of the DCO and divider, every other block on transistors) pulls a 30 ps start error to within 2 ps at tt in about 16 cycles of the fast gear and holds it there. The transistor run of every block, started 2 to 10 ps from lock, counts every division cycle right at every corner. At ss its error stays between +5.7 and +10.4 ps, because there the detector, clocked by the DTC's own edge and fed by the divider's own output, flips near +8 ps.

Power by supply at tt, from the transistor run of the loop bench in lock:

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - velspur_dco
     - 9.50
   * - velspur_div
     - 3.01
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
     - 16.39, against 90 mW for the specification

Random jitter, the spur sweep in both modes, lock time and area are not measured yet, because the model and the layout do not exist.

Open points
-----------

The figures that miss a limit or a budget are listed here and in ``signoff/pending``.

* The detector's offset in its testbench is +3.30 ps at tt, +8.18 ps at ss and +3.36 ps at ff against 3 ps, and it moves by 0.62 ps with the ratio at ss against 0.5 ps. In the transistor run at ss it flips near +8 ps too, so that run never crosses zero and its decisions inside that offset count as wrong corrections.
* The DCO's amplitude at ss is 0.929 V (125 C) and 0.974 V (-40 C) at the lowest codes against 1.0 V, and its power at tt and 125 C is 10.8 mW against its 10 mW budget.
* The DTC's step at the major carry (1023 to 1024) reaches 3.5 LSB at ff and 125 C, because one kit buffer drives the 128 switch gates of bit 10 and the ramp couples into that line. It stays within every INL row.
* The DTC's output edge comes up to 2.4 ns after ckref at ss and 125 C, later than the 1.2 ns of the plan.
* The logic's setup slack at the slow corner was -0.90 ns in a placed run outside the sign-off.
