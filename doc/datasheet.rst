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
     - StrongARM latch clocked by ckdtc, SR latch of NAND gates, q high when the divider edge is late
   * - velspur_dco
     - lp ln outp outn coarse0..3 medium0..4 fine0..9 ib vdd vss
     - complementary cross-coupled low-Vt pairs, PMOS tail mirrored from the bias, coarse, medium and fine banks on cap_mim_m3_1, every code raises the frequency
   * - velspur_coil
     - lp ln vss
     - pi model, 1.2 nH, Q 10 at 3.125 GHz, oxide and substrate branch on each side
   * - velspur_divcell
     - ck modin modinb prog rst fo modout modoutb vdd vss
     - TSPC 2/3 cell with range extension
   * - velspur_div
     - in ratio0 ratio1 restart out outb vdd vss
     - input inverters, five cells, ratio register clocked by the output and decoded after it, restart synchronised into the DCO domain, fifth cell held in reset while bypassed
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

LOOP_RESULTS

Open points
-----------

The figures that miss a limit or a budget are listed here and in ``signoff/pending``.

OPEN_POINTS
