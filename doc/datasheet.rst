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
     - 17 entries (16 segments), sign LMS, gain 450 to 1800 codes a DCO period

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
     - StrongARM latch clocked by ckdtc through a poly resistor into a narrow tail, both sides of its pair taken from ckdiv one inverter apart, SR latch of NAND gates, q high when the divider edge is late
   * - velspur_dco
     - lp ln outp outn coarse0..3 medium0..4 fine0..9 ib vdd vss
     - complementary cross-coupled low-Vt pairs, PMOS tail mirrored from the bias, coarse, medium and fine banks on cap_mim_m3_1, every fine bit built from identical unit cells with their own switch and fast plate bias, every code raises the frequency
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

The figures of every bench at every corner and temperature are in ``doc/results.rst``. They come from the sign-off run of commit be22c51 in a clean clone, on the schematic.

.. image:: img/dco_tuning.png

The DCO covers 3.05 to 3.20 GHz at every corner and both temperature ends, with at least 48.6% overlap between adjacent coarse bands. The fine step is 24 to 37 kHz. The DTC's range before trim is 410 ps at ff and 125 C and 468 ps at ff and -40 C, with an LSB of 0.20 to 0.23 ps and an INL after gain fit of at most 0.61 ps over one DCO period (every eighth code sampled, first harmonic at most 0.29 ps). The bias currents stay within 0.82 to 1.31 times their nominal 50 uA. The divider counts every cycle right at tt, ss and ff for every change between 30, 31 and 32.

Power by block at tt, from each block's own bench in the same run (the loop bench stopped before its power measure):

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Bench, point
   * - velspur_dco
     - 8.85 to 10.80
     - dco, tt at -40 and 125 C
   * - velspur_div
     - 2.38
     - div, tt, 3.125 GHz
   * - velspur_outbuf
     - 2.89
     - edges, tt
   * - velspur_dtc
     - 0.71 to 0.81
     - dtc, ff at -40 and 125 C (the bench runs at ff only)
   * - velspur_bias
     - 0.43 to 0.48
     - bias, tt at -40 and 125 C
   * - velspur_refbuf
     - 0.07
     - edges, tt
   * - velspur_bbpd
     - 0.03
     - edges, tt
   * - sum
     - about 16
     - against 90 mW for the specification

Random jitter, the spur sweep in both modes, lock time and area are not measured yet, because the model and the layout do not exist.

Open points
-----------

The figures that miss a limit or a budget are listed here and in ``signoff/pending``.

* The transistor closed loop has not been run to its end. In the sign-off run the divider gave one edge after restart and then none for 34 ns, so the loop bench stopped in its start run, although the divider counts right on its own bench. That bench drives the divider with a sine about vdd/2, while the DCO's tank node swings from 0.02 to 1.32 V about 0.64 V at tt. The deck with every block but the divider on transistors pulled a -29.9 ps start error to +1.0 ps in 16 cycles and then stopped near 250 ns with a time step too small on the digital supply (run outside the sign-off, cause not found). The whole deck costs about 2 CPU hours a corner.
* At ss the divider's first cell does not swallow at 3.6 GHz, because its retimed mode arrives about 170 ps after fo0 falls against a low phase of about 140 ps. Its output stays high 2.3 DCO periods at ss against 4 wanted.
* The detector's offset is 3.46 ps at ff against 3 ps, and follows the skew between the divider's out and outb.
* The DCO takes 8.85 to 10.8 mW at tt against its 8 mW budget, and its amplitude at ss is 0.93 to 0.98 V at the lowest codes against 1.0 V.
* The DTC's output edge comes up to 2.4 ns after ckref at ss and 125 C, later than the 1.2 ns of the plan.
* The logic's setup slack at the slow corner was -0.90 ns in a placed run outside the sign-off.
