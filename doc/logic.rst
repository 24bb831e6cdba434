Logic
=====

The logic runs on ckref at 100 MHz and is synthesised for sky130_fd_sc_hd. It holds the start-up sequencer, the frequency counter and band search, the proportional-integral filter, the first-order modulator, the pre-distortion table with its sign LMS, the lock detector and a register block. Every register is clocked by ckref except the frequency counter, which counts ckdiv, and divider_restart, which ckdtc clocks. One module is kept in each file.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - velspur_logic
     - top level, reset synchroniser, decision capture, the divider's release on ckdtc, falling-edge output registers
   * - velspur_regs
     - register file and the check of N
   * - velspur_sequencer
     - start-up, relock, divider watchdog and halt
   * - velspur_freqcount
     - ckdiv counter in Gray code, synchronised on both edges of ckref
   * - velspur_bandsearch
     - successive approximation on the coarse and the medium code
   * - velspur_loopfilter
     - PI filter with pull-in, fast and tracking gears
   * - velspur_modulator
     - first-order modulator, ratio code and residue
   * - velspur_dpd
     - 17-entry table, interpolation, lead-rule LMS and gain acquisition
   * - velspur_lockdetect
     - lock and loss of lock

Ports
-----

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
   * - ckdiv
     - 1
     - in
     - divider output (``ckdiv_logic`` of ``velspur_top``), counted by the frequency counter
   * - ckdtc
     - 1
     - in
     - DTC output (``ckdtc_logic`` of ``velspur_top``), clock of divider_restart
   * - reg_write, reg_address, reg_write_data
     - 1, 4, 16
     - in
     - register write, taken at a rising edge of ckref
   * - reg_read_data
     - 16
     - out
     - register at reg_address, registered on the rising edge
   * - preset_start
     - 1
     - in
     - start from the presets in the fast gear (see below); tie low in the chip
   * - preset_coarse, preset_medium, preset_fine
     - 4, 5, 10
     - in
     - band codes and starting integral of the preset start
   * - preset_table
     - 204
     - in
     - table of the preset start, 17 entries of 12 bits in DTC codes, entry i at bits 12i to 12i + 11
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
     - the sequencer's restart, from a rising-edge register; set asynchronously in reset; not the divider's restart
   * - divider_restart
     - 1
     - out
     - holds the divider in reset (``restart`` of ``velspur_top``): restart registered on the falling edge of ckref and then on ckdtc; set asynchronously in reset
   * - lock
     - 1
     - out
     - lock declared by the lock detector
   * - status
     - 7
     - out
     - status bits, as in the status register

Registers
---------

A write is taken at the rising edge of ckref at which reg_write is high. Fields not listed read as zero, and unused addresses are ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - CONTROL
     - 0 enable, 1 fallback, 2 hold_lms
     - 0
     - enable starts the sequence and clearing it returns to idle; fallback keeps the table to one segment; hold_lms freezes the table
   * - 1
     - FRACTION
     - 15:0
     - 0x4000
     - write: shadow of the fraction of N; read: the fraction in use
   * - 2
     - INTEGER
     - 5:0
     - 31
     - write: checks the shadow fraction with this integer part and applies both in the same cycle; read: the integer part in use
   * - 3
     - FAST_STEPS
     - 5:0 beta, 15:8 alpha
     - 13, 96
     - fast gear
   * - 4
     - TRACK_STEPS
     - 5:0 beta, 15:8 alpha
     - 4, 32
     - tracking gear; the reset steps put the bandwidth of a cold start near 2 MHz
   * - 5
     - FAST_LENGTH
     - 9:0
     - 384
     - edges of the fast gear, counted from the edge at which restart falls, which counts as one
   * - 6
     - STATUS
     - 6:0
     - 0
     - read only, see below
   * - 7
     - BANDS
     - 3:0 coarse, 8:4 medium
     -
     - read only
   * - 8
     - FINE
     - 9:0
     -
     - read only
   * - 9
     - PULL_STEPS
     - 5:0 beta, 15:8 alpha
     - 63, 255
     - pull-in gear

beta is in fine LSBs and alpha in 1/256 fine LSB. The reset steps suit a fine gain of 30 kHz an LSB. A word is taken when it lies in 30.5 to 32.0, both ends included: integer part 30 with a fraction of at least 0x8000, 31 with any fraction, or 32 with a fraction of 0. Any other word is refused, the word in use is kept and the refused bit is set. The write of INTEGER that applies a word also pulses an internal applied flag for one cycle, which leaves a halt and starts a new band search when enable is set.

.. list-table::
   :header-rows: 1

   * - Status bit
     - Name
     - Set
     - Cleared
   * - 0
     - lock
     - lock declared
     - loss of lock, halt, restart
   * - 1
     - halt
     - band search failed or gain at its limit
     - enable cleared or a word applied
   * - 2
     - band search failed
     - no band holds the target
     - as halt
   * - 3
     - gain at limit
     - the LMS refused a move at a gain limit, other than a gain-only move of the pull-in
     - as halt
   * - 4
     - word refused
     - a word outside 30.5 to 32.0 was written
     - a word taken
   * - 5
     - calibration failed
     - the gain reached its upper limit, a DTC too short for one DCO period
     - as halt
   * - 6
     - lock failed
     - three starts in a row without lock within ``LOCK_CYCLES`` = 768 edges of restart falling
     - as halt

Start-up sequence
-----------------

After reset the sequencer waits in idle with restart high until enable is written. The fine code stays at ``FINE_START`` (576) through band search, and acquisition starts from ``FINE_ACQUIRE`` (656), about a medium step higher. Band search ends at the highest medium band still slow at 576, or at the band below it where that band lies within a trial's resolution of the target, so the code at lock lies up to about two medium steps above 576, and acquisition starts in the middle of that span. Each phase below is counted in rising edges of ckref.

.. list-table::
   :header-rows: 1

   * - Phase
     - Edges
     - Action
   * - coarse search
     - 24 for the first trial, 21 for each of the other three
     - medium at 16, coarse bits tried from the top, ``COARSE_CYCLES`` = 16 a trial
   * - medium search
     - 5 trials of 69
     - ``MEDIUM_CYCLES`` = 64 a trial
   * - verify
     - 37, only when the codes end at 0 and 0
     - one trial of ``VERIFY_CYCLES`` = 32 at those codes
   * - start
     - ``HOLD_CYCLES`` = 4
     - restart high, the reset table and the fine start code loaded
   * - acquisition
     - ``ACQUIRE_CYCLES`` = 296 from the edge at which restart falls
     - pull-in gear and gain acquisition with ``MU_ACQUIRE`` for the first ``PULL_CYCLES`` = 240 edges, then the fast gear and ``MU_SETTLE``
   * - fast gear
     - to FAST_LENGTH from restart
     - 16-segment LMS with the fast step, lock detector running
   * - tracking
     - from FAST_LENGTH
     - tracking gear and step
   * - lock
     - 129 edges after acquisition, at the earliest
     - two passing windows of ``WINDOW`` = 64

In the closed-loop testbench below band search takes 4.44 µs and lock comes 8.75 µs after enable. The reset table is a straight line, entry i = ``TABLE_BASE`` + (``GAIN_RESET`` · i + 8) / 16 with ``TABLE_BASE`` = 32 and ``GAIN_RESET`` = 780 codes a DCO period.

Band search
~~~~~~~~~~~

Each trial holds restart for ``HOLD_CYCLES`` edges, which also settles the count through its synchronisers, and takes the count as its base at the edge before restart falls. The modulator and DTC keep running at the target N. restart reaches the divider as divider_restart, registered on the falling edge of ckref and then on ckdtc, so the divider is released at the ckdtc edge after the one at which restart falls and counts from the third DCO crossing after that. The detector judges the trial at a ckdtc edge too, so the DTC's delay, and the codes by which it follows the residue, stand at both ends of the trial and cancel.

The divider's own latency from that flop to its first edge, beyond the periods it counts, is about five DCO periods and moves by 0.76 ns over tt, ss and ff (the model bench's divider_release_s through velspur_top's clock buffer and the dfstp_1 of divider_restart, with its divider delay, in-session CI run of commit e8a7d64, schematic). ``RELEASE_TRIM`` = 5 cycles of 31 or 32 after restart falls are one DCO period short for it. Then, except in a coarse trial, one more cycle is shortened every third edge while the detector reads the divider late, at most ``ALIGN_TRIMS`` = 7 times, and the alignment ends at the first early decision with the divider's edge up to one DCO period before ckdtc. A trim reaches the decision two falling edges later, and the logic takes the decision from late_fall a falling edge after that, so that no path runs from the late input. While the divider aligns, a medium trial's count stands at the release, and each edge it stands adds one to the edges the trial expects, so the trial counts its cycles from the aligned edge. A coarse trial counts from the release with the fixed trim alone, which leaves its edge up to about 1.2 ns late at ss, about half a coarse step over 16 cycles, within the medium search's reach of 15 bands either way.

With R the edge at which restart falls, E the edges the count stood (none in a coarse trial), A = R + 1 + E and M the trial length, the decision is taken from three samples:

* the count sampled at the rising edge A + M, read at A + M + 2,
* the count sampled at the falling edge half a cycle later, read at A + M + 3,
* the detector's decision at the ckdtc edge of reference edge A + M, read at A + M + 1.

The DCO is fast when the rising count has reached M + E, slow when the falling count has not, and otherwise, with the trial's last divider edge between the two samples, fast when the decision is early. A trial in which the divider gave no edge for two reference cycles counts as fast, because a DCO above the divider's top frequency stops it. A fast trial clears the bit under test. The next trial's hold starts at A + M and the codes change at A + M + 4, before its release. The aligned edge lies up to a DCO period early, so a medium trial reads a band fast that lies slow by less than one DCO period over its M cycles (500 ppm at 31.25), and never the other way. Band search therefore ends at the highest medium band still slow at ``FINE_START``, or at the band below it where that band lies within this resolution of the target. The search fails when its last trial, at coarse 15 and medium 31, reads slow. Codes that end at 0 and 0 were never tried, so one more trial there fails the search if it reads fast. A DCO within the fine span of the target at either end is therefore refused, which the DCO's 3% range margin allows. A failed search halts the sequencer.

The acquisition's release after band search is trimmed and aligned in the same way, and the loop is primed only once the divider has aligned, so the loop starts with its divider edge within a DCO period of ckdtc. A preset start takes no trim and no alignment, because the presets' divider is released where the loop bench sets it.

Gains and acquisition
~~~~~~~~~~~~~~~~~~~~~

The loop filter computes ``fine = integral + beta · e`` and ``integral += alpha · e``, with e = +1 for late and -1 otherwise, each from the integral before the decision. beta and alpha are registered with the gear, from the gear's next value. The integral has 10 integer and 8 fractional bits, starts in the middle of its LSB and clips at 0 and 1023.

During acquisition the table is trained as one straight line (gain only). At each decision on a code whose phase - 1 lies in the upper half of its range, a late decision raises the gain and an early one lowers it, and the reverse in the lower half. Entry j moves by j/16 of the step, so c(0) stays put and the table stays a line. The step is ``MU_ACQUIRE`` = 512/64 code (8 codes on the gain) for the first ``PULL_CYCLES`` edges and ``MU_SETTLE`` = 96/64 code for the remaining 56. In the loop's model the first 100 or so edges of the pull-in go to pulling in the frequency, and a pull-in of 200 edges left a gain of twice the typical at 87% of its value. The update saturates at 0 and the top of the entry range. The gains 372 and 1635 codes a DCO period, 2.2 times either way from the reset gain, settle within 2% in the testbench. After acquisition all 16 segments train by the lead rule (see Pipeline timing) with the fast step (1/2 code) until ``LMS_TAIL`` = 128 edges after the fast gear ends, and with the tracking step (1/16 code) from then on. The fast gear's limit cycle leaves its imprint on the table at words whose residue repeats with the same period (31.25 repeats every 4 codes, as the fast gear's limit cycle does), about 2 ps peak to peak at 31.25. Once the tracking gear's smaller limit cycle takes over, that imprint alone sets every decision of a quarter, and the tracking step would need about three lock windows to remove it. The fast step removes it within about 20 edges. Two-entry updates wait until four edges after the last gain-only update, so that the two never overlap in flight.

The LMS is held while the fraction is zero, while hold_lms is set, in band search and in halt.

Lock and relock
~~~~~~~~~~~~~~~

The lock detector re-times the decision, its code's quarter of phase - 1, the fine code and the rising-edge count, and runs from the end of acquisition. A window of 64 decisions passes when the running sum of e lies within ±``SUM_BOUND`` (32), each of the four quarter sums within ±``QUARTER_BOUND`` (14), the fine code stays within ``FINE_LOW`` to ``FINE_HIGH`` (8 to 1015) and the count advanced by exactly 64. The window is judged at the edge after its last decision, which opens the next one. Lock is declared after ``WINDOWS`` = 2 passing windows in a row. The count rule rejects a loop that slips cycles with balanced decisions, and the quarter sums reject a wrong DTC gain that leaves the running sum at zero. The running sum is the integral's motion over the window in units of alpha, so the bound sets the frequency drift that lock tolerates. In the tracking gear (alpha 16) 32 allows 2 fine LSBs a window, about 94 kHz/µs or 0.19 °C/µs at -0.49 MHz/°C. A 25 °C ramp in 200 µs asks for about 20, and a bound of 16 lost lock within a window of the ramp's start.

A failing window after lock, or a fine code outside its bounds in lock, is a loss of lock. A start that has not locked ``LOCK_CYCLES`` = 768 edges after restart fell searches again, and the third such start in a row halts with lock failed. Such a retry keeps the table, so that its acquisition carries on from the gain that the start before it reached. A DTC too short for one DCO period needs a gain beyond ``GAIN_HIGH``, and acquisition from the reset gain cannot reach the guard. In the loop's model at 3000 codes a period the first start's acquisition takes the gain to the guard (1988 codes), which halts with calibration failed 7.62 µs after enable. A start that ends acquisition short of the guard never locks, because its quarter sums stay one-sided, and the retry carries the gain on to the guard. With the table reloaded for every start the gain ended each start short of the guard and the loop halted with lock failed instead. After a loss of lock the sequencer restarts band search. A fine code outside its bounds before lock also restarts it, so a drift beyond the fine span leads to a relock.

The divider watchdog acts when the synchronised count is unchanged over three rising samples, that is two reference cycles without a ckdiv edge, from ``STALL_FROM`` = 8 edges after restart falls. The value is a parameter of velspur_logic, and band search takes it plus one because its trial counter starts one edge before restart falls. In band search it decides the trial, and afterwards it restarts band search. The testbench sees restart six edges after the divider stops.

Halt
~~~~

A failed band search or a refused gain move halts the sequencer. The bands and the table are held, restart stays low, relock and the watchdog are masked and lock stays low. The loop filter keeps running. Clearing enable returns to idle, and applying a word starts a new search, both clearing the halt bits.

Preset start
~~~~~~~~~~~~

With preset_start high the sequencer leaves idle at the first edge after the reset synchroniser, without enable: restart falls at the third rising edge after rst_n rises, and the loop runs at once in the fast gear from preset_coarse, preset_medium, preset_fine and preset_table, with no band search or acquisition. Relock, the watchdog and the applied flag are masked, because a testbench may drive the divider itself and ckdiv may be tied. The loop bench uses this start, and writes CONTROL (hold_lms), FAST_STEPS, TRACK_STEPS and FAST_LENGTH at the next four edges, before the first decision reaches the filter. Its settling run at tt (schematic blocks, behavioural DCO and divider) gives lock_error_ps = 3.45 with the RTL of commit 3b2c1d4 and 3.55 with the first landing's RTL on the same circuits, so the preset start behaves as before.

Pipeline timing
---------------

Edge n is the n-th rising edge of ckref, and a register written at edge n holds its value until edge n + 1. The accumulator, the table and every stage below are written at rising edges. late_fall, dtc_code, ratio and the falling-edge synchronisers are written at falling edges. Edge 3 after rst_n rises is the first at which the logic leaves reset.

.. list-table::
   :header-rows: 1

   * - Edge
     - Register
     - Content
   * - s
     - accumulator
     - acc(s) = acc(s - 1) + fraction mod 2^16, carry c(s); acc is 0 in reset
   * - s
     - stage 1
     - offset = ~acc(s - 1); lower = offset[15:12], upper = lower + 1, weight = {offset[11:0], 0000} + 16 (17 bits); in fallback lower = 0, upper = 16, weight = offset + 1; the two entries as they stood before edge s
   * - s + 1
     - stage 2
     - slope = (upper - lower + 8) >> 4, arithmetic, saturated to 14 bits signed, in quarter codes; base = lower entry
   * - s + 2
     - stage 3
     - base · 2^12 + slope · weight + 2^17, modulo 2^32, as two carry-save rows, in units of 2^-18 code
   * - s + 3
     - stage 4
     - bits 31:18 of the total, for both carries into bit 18, and that carry
   * - s + 4
     - code
     - the bits as a signed number, clipped to 0 to 2047
   * - s + 4.5
     - dtc_code, ratio
     - the code; the ratio from the integer part and c(s)
   * - s + 5
     - (none)
     - reference edge that the code delays
   * - s + 5.5
     - late_fall
     - decision on that edge
   * - s + 6
     - loop filter, lock detector inputs, LMS read
     - the filter steps on late_fall; the LMS reads the entries of sample s, forwarding the write in flight, the forwarding selects of the update and the two signed steps
   * - s + 7
     - LMS update
     - new values from the read and the signed steps, or the gain-only update flag
   * - s + 8
     - table
     - entries written, by a two-entry or a gain-only update

The table holds 17 entries of 12 integer and 12 fractional bits, and the code path and the gain guard read the upper 18. It is loaded from preset_table (preset start) or the reset table at every edge at which its load register is high, which follows restart one edge later, except in a retry after a start that timed out, and is set in reset, and no update is taken while it is high. A two-entry update follows the lead rule. It pairs the decision on code m + 1 with the segment and weight of code m, taken from one tag stage beyond the quarter's, and moves c(lower) by step_lower and c(upper) by step_upper, with mu = 2^``SHIFT_FAST`` (32) or 2^``SHIFT_TRACK`` (4) in 1/4096 code, step_upper = (weight · mu) >> 16 and step_lower = mu - step_upper. Both steps are shifted left by 6 when the decision differs from the one at the edge before. The entries rise on early and fall on late, saturating at 0 and 2^24 - 1. The read stage forms the signed steps from late_fall, which becomes the update's decision at the same edge, and late_rise, which is the one before it. It also registers which of the two writes in flight each operand takes, so the update stage holds only an operand select and a saturating add in carry-select blocks of 8 bits. The gain-only update uses the same add. The rule's reason is given in the model document (Table training near an integer word). The guard of a write at edge w uses the gain c(16) - c(0) as it stood after the write at w - 4. The guard takes the move's direction in place of the decision. A move that raises c(0) or lowers c(16) while that gain is below 64 · ``GAIN_LOW`` + ``MARGIN``, or lowers c(0) or raises c(16) while it is above 64 · ``GAIN_HIGH`` - ``MARGIN``, is refused, with ``GAIN_LOW`` = 300, ``GAIN_HIGH`` = 2000 and ``MARGIN`` = 4 · ``MU_ACQUIRE`` in 1/64 code. A gain-only update is refused in the same way. A refusal sets the gain flag, and the halt stops training two writes later, except a refused gain-only update with ``MU_ACQUIRE``. The pull-in's steps of 8 codes swing the gain by about 50 codes, which reached the guard of a gain of 380 codes (the slow corner's) and halted a loop that would have locked. A gain beyond a guard is still flagged by the first refused move with ``MU_SETTLE`` at the end of acquisition. In the testbench the gain stays within 300 to 2000 codes.

The segment is taken from phase - 1 = ~residue, so no carry chain stands before the table select, and a residue of zero asks for a full period at entry 16. The modulator's carry waits four edges, so each ratio reaches the divider one cycle before the code that pairs with it. The DTC delays the reference by (1 - r) DCO periods, so the table is indexed from the phase 2^16 - r.

The loop filter's first step comes at the sixth edge after the one at which restart falls, from the decision on the first code of a full pipeline, after ``PRIME_CYCLES`` = 5 edges with restart low. During band search the filter holds the fine start code.

With R the edge at which restart falls at the end of the start phase, the sequencer's selections fall on these edges. A step or an LMS read at edge e uses the selection written at edge e - 1.

.. list-table::
   :header-rows: 1

   * - Edges
     - Selection
   * - R + 6 onwards
     - loop filter steps
   * - R + 2 to R + 241
     - filter steps in the pull-in gear; LMS reads train gain only with ``MU_ACQUIRE``
   * - R + 242 to R + 297
     - LMS reads train gain only with ``MU_SETTLE``
   * - R + 242 to R + FAST_LENGTH - 1
     - filter steps in the fast gear
   * - R + FAST_LENGTH onwards
     - filter steps in the tracking gear
   * - R + 296
     - acquisition ends, the lock detector starts
   * - R + 301 to R + FAST_LENGTH + 127
     - LMS reads train two entries with the fast step
   * - R + FAST_LENGTH + 128 onwards
     - LMS reads train two entries with the tracking step

Frequency counter
-----------------

An 8-bit binary counter and its Gray code are written on each rising edge of ckdiv and reset by the synchronised reset. The Gray code passes two flops on the rising edge of ckref and two on the falling edge, and the falling-edge value is re-timed on the next rising edge before it is decoded. After rising edge n the rising count holds the count sampled at edge n - 1, and the falling count the one sampled at the falling edge n - 1.5.

Timing
------

The pre-distortion datapath was split after a pre-layout timing of the first RTL at ss_100C_1v60 failed on the interpolation multiply, the gain subtract c(16) - c(0), the slope and the LMS write into the table. The long paths were these and not the modulator's carry. The multiply now reduces its 19 rows in a carry-save tree in its own stage and leaves the carry-propagate add to a carry-select stage. The slope subtract and the gain subtract are split in carry-select halves, the gain compare has its own stage, and the LMS write takes registered values and one-hot entry selects.

``make timing`` synthesises with yosys to sky130_fd_sc_hd, places the netlist once with OpenROAD for wire loads, buffers it with repair_design and times it with OpenSTA at ss_100C_1v60 with a 5% derate, a 10 ns clock, ideal clocks and the detector input at 0.3 to 4 ns. It then runs repair_timing, as the stock flow does. It is a pre-layout estimate outside CI, and the flow signs off. The slack before timing repair moves by up to 2 ns between netlists that differ only in their names, because the placement changes, and it is mostly the delay of unsized fanout trees. The worst path before repair is the gain-only update, whose direction and step select fan out to all 16 adders.

.. list-table::
   :header-rows: 1

   * - RTL
     - Setup slack after buffering
     - Setup slack after timing repair
     - Hold slack
   * - first landing (commit 7921074)
     - -6.80 ns, on the multiply
     - -2.28 ns, on the multiply
     - 0.00 ns
   * - commit 830484f
     - -3.76 ns, on the high-fanout table write
     - +0.02 ns
     - +0.16 ns
   * - lead rule (commit 8ac694d)
     - -8.96 ns, on the two-entry update into upper_written
     - -2.55 ns, on the same path
     - +0.26 ns
   * - re-timed LMS update (commit 1d3d505)
     - -4.59 ns, on the gain-only update from grow_w into the 16 entries
     - +0.01 ns
     - +0.17 ns
   * - longer acquisition, sum bound 32 (commit ea359e1)
     - -5.99 ns, on the same path
     - 0.00 ns, met
     - +0.24 ns
   * - no gain flag in the pull-in (commit 072f66d)
     - -4.36 ns, on the same path
     - 0.00 ns, met
     - +0.19 ns

Testbenches
-----------

Each module has an Icarus testbench under ``tests/rtl``, run by ``tests/test_rtl.py``. tb_sequencer and tb_bandsearch close the loop around a behavioural DCO (2.85 GHz plus 40 MHz a coarse step, 2.5 MHz a medium step and 30 kHz a fine step), divider, DTC and detector in ``loop_model.sv``, whose DTC edge clocks ckdtc and whose divider follows divider_restart, counting from three DCO periods after it falls. tb_pipeline checks every code against a reference interpolation and that the divider and DTC edges keep a constant offset within one DTC LSB. tb_dpd mirrors the LMS entry by entry, tb_reset checks every output for unknown values.

.. list-table::
   :header-rows: 1

   * - Case (tb_sequencer and tb_bandsearch)
     - Result
   * - cold start, DTC gain 372, 780 and 1635 codes a DCO period
     - lock after 9.99, 9.35 and 9.35 µs, table gain 383.1, 780.0 and 1633.5
   * - DTC gain 3000, too short for one period
     - halt with gain at limit and calibration failed, gain 1976.5, no restart and no lock for 20 µs after
   * - a new word after that halt
     - halt cleared, band search restarted
   * - divider stopped in lock
     - restart after 6 reference edges, relock after 9.32 µs
   * - band search at N = 31.25, 30.72, 31.99, 30.5 and 32.0
     - start code within 0.68 MHz of the target, 4.89 to 5.48 µs
   * - band search at N = 32.0 with the divider stopping above 3.4 GHz
     - start code 0.68 MHz below the target
   * - every band too fast, every band too slow
     - band search failed and halt, no restart for 5 µs

The lock time of 9.35 µs is 0.85 µs over the architecture's budget of 8.5 µs in this testbench and within the specification's 10 µs, and the DTC gain of 372 codes leaves 10 ns to spare. Band search takes 0.45 to 1.0 µs more than before the divider was released on ckdtc: a cycle a trial for the release, and in each medium trial the edges the count stands while the divider aligns. A pull-in of 176 edges instead of 192 once left the gain 372 at 384.6 and lock at 10.27 µs, so acquisition must not be shortened. The behavioural model stands for no corner, and the loop's model judges the lock time.

Logic bench
-----------

The logic bench (``python3 benches/logic.py``, the sign-off's bench ``logic``) closes velspur_logic in Icarus around the model's analog part and compares it with the logic mirror at every edge. It builds the RTL with ``tests/cocotb/logic_top.sv``, which adds only ckref, and runs the cocotb module ``tests/cocotb/logic_bench.py``, one test a case. ckdtc is driven at the model's DTC edge. The analog part is ``velspur.loop.Analog`` on the typical example parameters (``tests/cases/model/tt.json``) with every noise source on, the same DCO tuning law, divider, DTC curve and detector that ``velspur.loop.Loop`` steps.

After each rising edge of ckref the testbench reads coarse, medium, fine and restart from the RTL and retunes the model's DCO, which runs on from its first release. At each DTC edge it holds or releases the model's divider, divider_release_s after that edge, as restart stood at the last falling edge, which is what divider_restart takes there, and the RTL's divider_restart is compared with the mirror's at the next edges. The divider counts the ratio that the RTL holds at each of its own edges and each ckdiv edge is driven into the simulation at the time the model gives, to 1 fs, high for the parameter set's divider_high_periods DCO periods. A ckdiv edge that would fall exactly on a ckref edge is moved 1 fs later. The DTC edge comes from the RTL's dtc_code, and the detector's decision from the divider's last edges at its sample, as in the loop model. The decision reaches late 1 ns after the sample, held within the 0.3 to 4 ns after the reference edge that the logic's timing allows. Register writes and the other inputs change 1 ns after the falling edge.

The mirror, ``velspur.logic.Logic``, is fed the same inputs: the register bus, the presets, reset, the decision, and the number of ckdiv edges before each edge of ckref. Every output is compared with the mirror's after each rising and each falling edge, and any difference or unknown bit fails the case. The table gain in the cases below is the mirror's. Edge counts run from the edge that takes enable, and the specification's lock time of 10 µs is 1000 edges.

.. list-table::
   :header-rows: 1

   * - Case
     - Start
     - Expected outcome
     - Result (in-session CI run of commit e8a7d64)
   * - reset
     - rst_n low from time zero for 5 edges, then 10 edges
     - every output known from the first edge in reset and at its reset value
     - no unknown output
   * - cold_30p5, cold_30p72, cold_31p25, cold_32p0
     - enable at N = 30.5, 30.72, 31.25 and 32.0
     - lock within 1000 edges, the DCO at the search's fine code within one medium step of the target, table gain within 3% of the DTC's codes a period (the reset gain at 32.0, where the LMS is held), status lock only, lock held for 200 edges with a time error within 15 ps
     - lock at edges 966, 976, 943 and 937, gains 845.0, 847.1, 823.9 and 780.0 against 852.2, 846.2, 832.0 and 780, largest error 5.4 ps
   * - fallback
     - enable at 31.25 in fallback
     - as the cold starts
     - lock at edge 943, gain 829.4 against 832.0
   * - gain_372, gain_1635
     - enable at 31.25, DTC scaled to 372 and 1635 codes a period
     - as the cold starts
     - lock at edge 940, gains 374.0 and 1595.5
   * - short_dtc
     - enable at 31.25, DTC scaled to 3000 codes a period
     - halt within 2500 edges with halt, gain at limit and calibration failed, then 400 edges with no restart, no lock and the same status
     - the first start halts at edge 758 with the gain at 1996.0
   * - no_band_slow, no_band_fast
     - enable at 31.25, every DCO band 15% below or above its example
     - halt within 800 edges with halt and band search failed, then 300 edges with no restart or lock
     - halt at edges 504 (codes 15 and 31) and 528 (codes 0 and 0)
   * - loss_of_lock
     - cold start at 31.25, then the DCO 40 MHz fast
     - lock lost, band search again, lock within 1300 edges of the step at new bands, held for 200 edges
     - lost 63 edges after the step, lock again after 1000 at codes 7 and 16
   * - word_change
     - cold start at 30.72, then 31.25 written in lock
     - band search within 5 edges, lock within 1000 edges of the write, the DCO within 1 MHz of 3.125 GHz, the word read back
     - lock 934 edges after the write, DCO 8.7 kHz low
   * - bad_writes
     - cold start at 31.25, then 30.0625, 32.0625, 33.0, 29.99998 and 30.49998 written in lock
     - each refused with the refused bit set, 31.25 read back, lock held with no restart; 30.5 then taken, the bit cleared and band search started
     - as expected
   * - reset_in_search
     - enable at 31.25, reset for 3 edges at edge 150
     - outputs and CONTROL at their reset values, then a cold start locks within 1000 edges
     - lock at edge 946 after the second enable
   * - dtc_near_zero
     - preset start at 31.01 with the table from code 0, every decision 0.3 ns after the reference edge
     - lock within 600 edges, held for 200 with a time error within 15 ps, DTC codes down to 2 or less
     - lock after 323 edges, lowest code 0
   * - dtc_near_top
     - preset start at 31.25 with the table up to code 2046, every decision 4 ns after the reference edge
     - as dtc_near_zero, DTC codes up to 2045 or more
     - lock after 195 edges, highest code 2047

The preset cases write the word before preset_start rises, as the loop model does, so the first code of a full pipeline still comes from the reset table. The testbench holds the divider until the edge after it and then places the divider's first edge 30 ps after the DTC's.

The bench prints failures (cases whose checks or comparison failed), cases and unknown_outputs (outputs of velspur_logic that were x or z in the reset case), and its CPU time with Icarus's. The whole run took 17 CPU seconds in the in-session CI run of commit e8a7d64. It exits non-zero with no figure when iverilog or vvp is missing, the RTL does not compile, the simulation stops without its results, a case runs past its budget of edges (cocotb's timeout stops it), or the cases' record and cocotb's results.xml do not parse or disagree. A failed case only counts. ``--case NAME`` runs one case after the reset case and ``--rtl`` another copy of the RTL. ``tests/test_logic_bench.py`` checks the driver's parsing and failure handling, and runs the cases with a second mirror in the RTL's place, where a lock detector that needs one window more must fail.
