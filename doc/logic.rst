Logic
=====

The logic runs on ckref at 100 MHz and is synthesised for sky130_fd_sc_hd. It holds the proportional-integral filter, the first-order modulator and the pre-distortion table with its sign LMS. The band codes, the starting fine code and the table come from preset ports, which the register block will drive once it exists.

Ports of ``velspur_logic``
--------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ckref
     - 1
     - in
     - reference clock from ``velspur_refbuf``
   * - rst_n
     - 1
     - in
     - asynchronous reset, released through two flops on ckref; ckref must run while it is low
   * - late
     - 1
     - in
     - detector decision (q of ``velspur_bbpd``), 1 when the divider edge came after the delayed reference edge
   * - word_integer, word_fraction
     - 6, 16
     - in
     - N as an integer part (30, 31 or 32) and a fraction
   * - fallback
     - 1
     - in
     - one table segment, plain gain calibration
   * - preset_coarse, preset_medium, preset_fine
     - 4, 5, 10
     - in
     - band codes and the starting integral
   * - preset_table
     - 204
     - in
     - 17 entries of 12 bits in DTC codes, entry i at bits 12i to 12i + 11
   * - fast_cycles
     - 8
     - in
     - rising edges of ckref in the fast gear, counted from the edge at which restart falls
   * - beta_fast, beta_track
     - 6, 6
     - in
     - proportional step in fine LSBs
   * - alpha_fast, alpha_track
     - 8, 8
     - in
     - integral step in 1/256 fine LSB
   * - hold_lms
     - 1
     - in
     - freezes the table
   * - coarse, medium, fine
     - 4, 5, 10
     - out
     - DCO bank codes (``medium`` is written ``\medium`` in Verilog because it is a keyword)
   * - dtc_code
     - 11
     - out
     - DTC code, from a falling-edge register
   * - ratio
     - 2
     - out
     - divider ratio (30 = 00, 31 = 01, 32 = 11), from a falling-edge register
   * - restart
     - 1
     - out
     - holds the divider in reset; high in reset and for the first edge after release
   * - gain_limit
     - 1
     - out
     - set when the LMS drives the gain to 450 or 1800 codes a DCO period, held until reset

Operation
---------

The decision of reference edge k is captured on the falling edge of ckref, 5 ns after the edge, and re-timed to the next rising edge. The detector settles in at most 3 ns at ss, so the capture never meets a moving decision. The DTC code and the ratio leave through falling-edge registers, so neither changes within 4 ns of a rising edge of ckref.

The filter computes ``fine = integral + beta * e`` and ``integral += alpha * e``, with e = +1 for late and -1 otherwise, each from the integral before the decision. It starts in the fast gear and shifts to the tracking gear after ``fast_cycles`` edges by its own timer. The fine code is clipped to 0 to 1023.

The modulator adds the fraction to a 16-bit accumulator every cycle. The ratio is the integer part plus the carry, and the residue r is the accumulator. The DTC delays the reference by (1 - r) DCO periods, so the table is indexed from the phase 2^16 - r. A residue of zero therefore asks for a full period, at entry 16. The code takes four rising-edge stages (entry select, slope, multiply, round and clip), because one 16-bit ripple add alone takes 11 to 14 ns in the slow Liberty corner. The modulator runs four cycles ahead, and its carry is delayed three cycles, so each ratio reaches the divider one cycle before the DTC code that pairs with it.

The table holds 17 entries of 12 integer and 6 fractional bits. A code is ``c(i) + (c(i+1) - c(i)) * w``, with the segment i taken from phase - 1, so that no carry chain stands before the table select. Sign LMS moves c(i) by ``mu * e * (1 - w)`` and c(i+1) by ``mu * e * w`` two edges after the code was used, with the segment and weight of that code. The step mu is 1/2 code in the fast gear and 1/16 code in the tracking gear, so that acquisition trains the gain quickly. In fallback only c(0) and c(16) exist and w is the phase over the whole span. The LMS is held while the fraction is zero, because at an integer word every decision trains the same entry, which a constant delay cannot be told from loop phase. A move that would take the gain c(16) - c(0) outside 450 to 1800 codes is refused, and ``gain_limit`` is set.

Parts not built yet
-------------------

The sequencer, frequency counter, band search, lock detector and register block are later work and stand in the pending list. Each carries a rule from the review of the plan.

* Band search must sample the frequency count on the falling edge of ckref as well, and use the detector's decision only when the last divider edge of the window fell between the two samples. Otherwise a DCO 5% slow at N = 32 reads the same as one slightly fast.
* The lock detector must bound the decision sums taken apart for each quarter of the residue range, as well as the running sum, because a wrong DTC gain leaves the running sum at zero with no phase lock.
* The register block must hold both parts of N in shadow registers and check and apply the whole word in one ckref cycle when its second part is written, because no single write order keeps every intermediate word inside 30.5 to 32.0.
* Near an integer word the LMS correlation must be taken through the loop's error response, so that it keeps its sign at offsets below the loop's natural frequency. The spur sweep must then include 31.001 and 30.5005.

Timing
------

The RTL is timed by the stock flow in later work. A placed and clock-tree-built run at ss_100C_1v60 without the 5% derate gave -0.90 ns of setup slack on the modulator carry and the multiply, so the multiply must be split over two stages. That run was made outside the sign-off and is not a sign-off figure.
