Model
=====

The model steps the loop once a reference cycle, edge by edge. The logic is a bit-exact mirror of the RTL, and the analog blocks are curves and noise figures measured at one corner. It lives in the Python package ``velspur`` under ``model/``, and a bench calls ``velspur.loop``, ``velspur.jitter`` and ``velspur.spur`` with a parameter set (``velspur.params.Parameters``, saved as JSON).

Logic mirror
------------

``velspur.logic`` has one class a module: ``Regs``, ``FreqCount``, ``Sequencer``, ``BandSearch``, ``LoopFilter``, ``Modulator``, ``Dpd``, ``LockDetect``, and ``Logic`` for the reset synchroniser, the decision capture, the wiring and the falling-edge output registers of ``velspur_logic``. Each class keeps its module's registers with the RTL's word widths, saturation, rounding and reset values, and holds the module's parameters as class constants under the RTL's parameter names. ``rise()`` computes every register from the values held before the edge, as the nonblocking assignments do, and ``fall(late)`` captures the decision, re-times the DTC code and the ratio and takes the falling-edge samples of the frequency counter. The counter's ckdiv domain is given to the mirror as the number of ckdiv edges by the time of each ckref edge, which is all that reaches the ckref domain through the Gray code and its synchronisers. ``preset_start`` and the preset ports are attributes of ``Logic``, and a register write is an argument of ``rise()``.

``tests/test_model_logic.py`` runs the RTL in Icarus on ``tests/cases/model/tb_mirror.sv``, which closes the loop around a behavioural DCO (2.85 GHz plus 40 MHz a coarse step, 2.5 MHz a medium step and 30 kHz a fine step), a divider that loads its ratio at its own edge, a linear DTC and a detector that reads ckdiv at the delayed reference edge. The testbench prints, every cycle, the inputs it applied (preset_start, the register bus, the ckdiv edge counts at both ckref edges and the decision) and every output of ``velspur_logic``. The mirror replays those inputs and must give the same coarse, medium, fine, dtc_code, ratio, restart, lock, status and reg_read_data at every cycle. The register address runs through all 16 values when no write is made, so every read path is compared.

.. list-table::
   :header-rows: 1

   * - Case
     - Start
     - Cycles
   * - N = 31.25, 30.72 and 31.01, with pre-distortion and in fallback, DTC gains 780, 1635 and 372
     - cold, from enable through band search, acquisition, fast gear, tracking and the lock detector
     - 1300
   * - the same words, table gain 780 against a DTC of 700 or 860 codes a period
     - preset
     - 700
   * - DTC gain 3000, then a refused word and a taken one
     - cold, halts at cycle 698 with calibration failed
     - 6800
   * - table within the gain guard of 300 or 2000 codes
     - preset, halts with the gain at its limit
     - 700
   * - divider stopped after lock
     - cold, restart 7 edges later
     - 1100

A mirror with ``Dpd.TAG_LAG`` one larger, ``Sequencer.PULL_CYCLES`` one smaller or ``LockDetect.QUARTER_BOUND`` changed must fail the comparison, and does. ``VELSPUR_MIRROR_RTL`` names another copy of the RTL to compare with.

Loop equations
--------------

At reference edge k the logic's rising edge runs first, and the band and fine codes it gives reach the DCO after ``fine_lag_s``. The edges of cycle k are then

* ckref at t_ref(k) = k T + n_ref(k),
* ckdtc at t_dtc(k) = t_ref(k) + D(c(k)) + n_dtc(k), with c(k) the code set at the falling edge before,
* ckdiv at t(Φ) + d(R) + n_div, each time the DCO's phase reaches the divider's next count Φ. At each divider edge the count grows by the ratio that the logic holds at that instant, t(Φ) is the instant at which the DCO's phase reaches Φ, and d(R) is the divider's delay after a cycle of ratio R. While restart is high the divider gives no edge, and after it falls the count starts three DCO periods later.

The DCO's phase is integrated in closed form between changes of its frequency

    f(k) = F(coarse, medium, fine(k)) + S (T(k) - T0) + δf(k),

where F is the fitted tuning law, S the temperature slope and δf the DCO's frequency noise. The detector reads ckdiv at t_dtc(k) + offset - n_det(k), and decides late when ckdiv is low there, that is when no divider edge came within half a divider period before. In lock this is the decision t_div(k) - t_dtc(k) + n_det(k) > offset. The decision goes to the logic's falling edge, and the counts of divider edges before each ckref edge go to the frequency counter.

A preset start follows the loop bench. At the reset word (31.25) preset_start is held from reset, and CONTROL, FAST_STEPS, TRACK_STEPS and FAST_LENGTH are written from the edge at which restart falls (cycle 0). Another word is written in idle before preset_start rises, because a word applied after restart falls shifts the lock phase by a fraction of a DCO period. The first compared code then still comes from the reset table, which is loaded while restart is high. The divider's first edge is placed at the given start error from the DTC's edge at cycle 5 (``PRIME_CYCLES``), the first decision that the loop filter uses.

A cold start (``Loop(cold=True)``) writes the word in idle and enable at cycle 0, and runs band search on the tuning law, acquisition from the reset table and the lock detector with the registers' reset gears.

Inputs
------

.. list-table::
   :header-rows: 1

   * - Field
     - Content
     - Use
   * - ``dco.points``
     - measured (coarse, medium, fine, Hz)
     - 1/f^2 = 4 π^2 L C is linear in the bank codes, so each measured coarse code gets its own line in 1/f^2 over the medium code, and coarse codes between are interpolated
   * - ``dco.carries``, ``dco.carry_band``
     - fine step at every binary carry, and the band where it was measured
     - bit weights w(b) = step(b) + the sum of the lower weights, taken to capacitance on the law's slope at that band
   * - ``dco.slope_hz_per_c``
     - drift with temperature
     - S above
   * - ``dco.fine_lag_s``
     - delay from the logic's edge to the fine bank
     - instant of each frequency change
   * - ``dtc.codes``, ``dtc.delays_s``
     - delay at every 64th code, every 8th over one DCO period, and the bit-step codes
     - D(c), linear between measured codes
   * - ``dtc.bit_weights_s``
     - each bit's measured weight, optional
     - adds the binary pattern of the weights between measured codes
   * - ``divider_delay_s``
     - delay after a cycle of 30, 31 and 32
     - d(R)
   * - ``detector_offset_s``
     - time difference at which the decision flips
     - decision threshold
   * - ``noise``
     - rms jitter an edge of the reference buffer, DTC, detector, divider and output buffer, each with a flicker corner, and the DCO's L at an offset with its flicker corner
     - seeded sequences n_ref, n_dtc, n_det, n_div, the output's jitter and δf

The DCO's phase noise is taken as white frequency noise. Its time error grows in variance by c = L(Δf) Δf^2 / f^2 a second, so δf has an rms of f (c T)^(1/2) / T a reference cycle. A flicker corner shapes a sequence so that its spectrum is (1 + f_c / f) times the white level. Every sequence is drawn from a generator seeded by the run's seed, the source and the block of cycles, so one source alone draws the same numbers as in a run of all.

The presets follow the loop bench. The bands are the codes that put the fine code nearest its middle at N times the reference, the table is read from the DTC curve with entry 0 at code 32 (``TABLE_BASE``), so that the LMS can move it down, and the gears move the phase by 1.2 ps a cycle in the fast gear for 40 cycles and the frequency by 50 kHz in the tracking gear.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is made
   * - ``rj_ps``
     - N = 31.25, every noise source on, 8192 cycles to settle, then the DCO's phase sampled at the reference rate (the instants at which it passes whole multiples of N) for 32768 cycles. The time error is integrated from 10 kHz to 20 MHz in a Hann-windowed spectrum. The output buffer's white jitter spreads up to half the output's edge rate, and only its part in the band is added.
   * - ``rj_<source>_ps``
     - the same with one source alone, less the quiet loop's own figure in quadrature
   * - ``limit_cycle_ps``
     - the same with no noise: the bang-bang limit cycle and DTC quantisation, which is not random jitter
   * - ``spur_dpd_dbc``, ``spur_fallback_dbc``
     - the worst in-band tone over the sweep of words, with the noise sources off. Near the carrier the loop's phase noise stands above every fractional tone, and the finder takes a peak as a tone only 20 dB over its local floor, so with every source on the model bench's parameter sets at tt, ss, ff and the first mismatch sample showed no in-band tone at any word; the spur rows therefore hold the deterministic tones, and the table's training under noise is not part of them. Each word runs in blocks of 4096 cycles until no entry of the table moved more than 2 codes over a block, at most 12 blocks, and its tones are then read over 16384 cycles. In-band means offsets up to the loop bandwidth and never below 2 MHz.
   * - ``lock_time_us``
     - cold start at N = 31.25 with pre-distortion and every noise source on (seed 1), from the edge that writes enable to the first edge at which lock is asserted. No lock within 15 µs fails the command.
   * - trajectory
     - ``velspur.loop.trajectory``: t(ckdiv) - t(ckdtc) at each cycle from presets and a start error, noiseless, for the comparison with the transistor run

The bandwidth is that of the tracking gear linearised about the detector's input spread σ. The detector's gain is (2/π)^(1/2) / σ and a decision moves the time by β K T / f for one cycle, where K is the fine gain, so the loop gain a cycle is their product and the bandwidth is that gain times the reference rate over 2π.

Model bench
-----------

``benches/model.py`` is the command bench ``model``. At a corner it measures the model's inputs on the schematic: the DCO at every coarse code with the medium code at 0 and 31, the lock band's code at the corner and 50 °C away, and every fine carry in that band, the DTC at 50 codes, the tank level, the divider's delay after each ratio, the detector offset, and the block noise. It then runs the model and prints the figures above with the CPU seconds of each part (``cpu_<part>_s``). The parameter set and a run record (each sweep word, the noise figures, the CPU times) are left in the run folder. One probe of the DCO's end codes gives the common modes for the sweep, the lock code and the carries, because the same deck at the same corner gives the same probe.

At a mismatch sample signoff sets ``SIGNOFF_SEED`` and loads the kit's mismatch models, and the bench requires both or neither. Only the rows ``spur_dpd_mismatch`` and ``spur_fallback_mismatch`` read a sample, and signoff judges the other model rows on the plain runs alone. The spur sweeps run without noise at the corner's own temperature, so at a sample the bench leaves out the noise part and the DCO's run at the second temperature, stores zero for both in the parameter set, and says so in the run record. It runs the two sweeps without the cold start and the jitter budget and prints the six spur figures and the CPU times.

CPU seconds of each part, from ``signoff sim`` runs of the bench on the schematic, one job at a time, on commit 29d16f7 (before) and db162dd (after). The samples come from a configuration holding only the two mismatch rows, run with ``--samples 2``. Every printed figure at tt and ff is the same on both commits, as are both parameter sets byte for byte. At both samples the spur figures, every sweep word and every parameter that the sweeps read are the same, and only the noise and the temperature slope are now zero. The parts that did not change (DTC, tank, divider, detector) show the scatter of CPU time between runs on the shared machine, as much as 40% on the shortest parts.

.. list-table::
   :header-rows: 1

   * - Part
     - tt before
     - tt after
     - ff before
     - ff after
     - sample 1 before
     - sample 1 after
     - sample 2 before
     - sample 2 after
   * - dco
     - 151
     - 123
     - 151
     - 138
     - 114
     - 104
     - 117
     - 109
   * - dtc
     - 74
     - 77
     - 85
     - 91
     - 89
     - 88
     - 76
     - 70
   * - tank
     - 22
     - 21
     - 38
     - 35
     - 25
     - 14
     - 18
     - 19
   * - divider
     - 60
     - 55
     - 61
     - 56
     - 56
     - 49
     - 42
     - 48
   * - detector
     - 35
     - 35
     - 39
     - 35
     - 35
     - 33
     - 29
     - 39
   * - noise
     - 131
     - 139
     - 271
     - 265
     - 154
     - not run
     - 180
     - not run
   * - model
     - 57
     - 56
     - 66
     - 57
     - 62
     - 49
     - 63
     - 55
   * - whole bench (``cpu_s``)
     - 531
     - 505
     - 711
     - 676
     - 535
     - 338
     - 526
     - 340

At ff the noise part costs twice its figure at tt because ngspice solves every point of the bias searches by gmin stepping at -40 °C (Design failures, Model bench).

Cold start
----------

``velspur.loop.lock_time`` runs a cold start and returns the time from enable to lock. The cases below run in ``tests/test_model_cold.py`` on the typical example with every noise source on (seed 1), the DTC's delay above code 0 scaled to the named gain. Cases that miss stay in as expected failures.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - DTC gain 833 (typical), N = 31.25
     - lock 8.74 µs after enable, table gain within 3%, band search within one medium step below the target
   * - lock held for 2000 cycles after it is declared
     - held
   * - DTC gain 372
     - lock 8.74 µs after enable, table gain 381.0 codes, 2.4% high
   * - DTC gain 1635
     - lock 8.74 µs after enable, table gain 1586.9 codes, 2.9% low
   * - temperature ramp of 25 °C up, 50 °C down and 25 °C up, 200 µs a 25 °C
     - miss: lock is lost 2470 cycles into the first ramp and held for 71 to 87% of each ramp
   * - temperature ramp of 40 °C up in 320 µs, then held
     - lock lost and declared again, no halt
   * - DTC gain 3000, too short for one period
     - halts with calibration failed and the gain flag 19.1 µs after enable, in the second start, which keeps the table that the first one trained; no restart and no lock follow

``python3 -m velspur.coldstart tests/cases/model/tt.json tests/cases/model/dtc_gain_0p45.json tests/cases/model/dtc_gain_2.json`` runs a cold start on each example at N = 31.25, 30.72, 31.01, 30.5005 and 31.99 in both modes, with every noise source on. At commit 072f66d (pull-in of 240 edges, acquisition of 296, a window sum bound of 32, and no gain flag from a refused move of the pull-in) it took 3.4 CPU seconds for the 30 starts. 20 of them locked within 15 µs and 18 within 10 µs, against 17 within 15 µs at commit 8ac694d, several of which were not held. These lock times come from the model.

.. list-table::
   :header-rows: 1

   * - N
     - tt
     - tt fallback
     - 0.45 gain
     - 0.45 gain fallback
     - 2 times gain
     - 2 times gain fallback
   * - 31.25
     - 8.74 µs
     - 8.74 µs
     - 9.38 µs
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
   * - 30.72
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
   * - 31.01
     - none
     - none
     - none
     - none
     - none
     - none
   * - 30.5005
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
     - 8.74 µs
     - 10.02 µs, lost again
   * - 31.99
     - none
     - none
     - 8.74 µs
     - 11.30 µs
     - none
     - none

"none" means no lock within 15 µs. Those starts were in a later band search after a lock timeout when the limit came. At 31.01 and 31.99 the residue sweeps at 1 MHz, where the gain-only sign update also correlates through the loop's error response. At 31.99 on the typical example the table gain was 924 codes against about 814 at commit 8ac694d, and lock was declared and lost within a window or two, because at a sweep of 1 MHz or less the loop tracks most of the table's sawtooth and the quarter sums of the first windows stay within their bounds. The longer pull-in removes those false locks at 31.99 and leaves those starts unlocked.

Lock is judged held when it stays asserted for 2000 cycles after it is declared. Over seeds 1 to 8 at commit 072f66d it is held on the typical example in all 8 seeds at 31.25 and at 30.72, and at 30.5005 in 1 (between 18% and 56% of the cycles in the others). On the 0.45 gain example it is held at 31.25 in 7 of 8, where the eighth did not lock within 15 µs, and at 30.5005 in 3 of 8. Over seeds 1 to 6 and all 30 starts, 59 of 180 lock within 10 µs and hold at commit 072f66d, against 26 at commit 1d3d505. At 30.5005 the residue alternates between two codes half a period apart, the tracking gear's limit cycle falls into the same period of 2, and two quarters each collect 32 decisions of one sign. An acquisition by a lead-style gain rule (the decision on code m + 1 against the half of code m, 64 times larger after a change) locked 30.72 on the 0.45 gain example at commit 1d3d505, but it did not pull the 2 times example in, so it was not taken.

Comparison with the transistor loop
-----------------------------------

The loop bench runs the model beside its transistor run, from the same presets, gears and word (31.25), noiseless, for as many cycles as the run compares. The model starts from the run's own first compared error, so both trajectories begin at the same point and differ only in how the loop answers it. ``velspur.agreement`` builds the parameter set from the bench's own measurements at the corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source in the loop bench
   * - DCO frequency at the preset codes
     - the transistor run's tank over the last 30 ns (at least 15 ns) before the logic first moves the fine code
   * - DCO frequency at the other fine codes
     - the transistor run's tank at every fine code it holds, from 3 ns after the change to the next change, with the difference to the model's own table interpolated between those codes and held beyond them
   * - fine gain
     - the preset search's DCO runs at the middle fine code and 128 codes either side, as a binary bank of that step
   * - medium step
     - the preset band's two ends over 31 steps
   * - fine lag
     - the transistor run's tank at each fine change of 8 codes or more (see below)
   * - reference
     - the transistor run's ckdtc edges over whole patterns of the word's fraction (4 cycles at 31.25)
   * - DTC delay
     - every 64th code and code 2047, the runs that give the preset table
   * - divider delay
     - the oscillator run, for every ratio, since it only places the first edge
   * - detector offset
     - not measured, taken as 0 (its own row holds it within 3 ps)
   * - temperature slope, noise
     - not used, because the model runs at the corner's temperature and without noise

The loop bench measures the fine lag, the reference and the fine code frequencies on its transistor run's waveforms with the functions of ``velspur.agreement`` (fine_steps, reference_rate and code_frequencies) and writes them into its record. Runs of the bench on commit cafcf33 printed model_error_pct 2.59% at tt, 3.48% at ss and 3.45% at ff (``signoff sim`` of the bench loop, schematic), from starts of 5.07, 5.25 and 5.59 ps.

The DCO's frequency is read in the transistor run itself, because the DCO still drifts by a few kHz every 10 ns in the stretch before the logic first moves the fine code. A model 63 kHz (two fine LSBs) slow at tt steepens the response by 0.2 ps a cycle. The fine bank is not linear on the scale of a few codes. At ss the run's tank gave 40.9 kHz a code from 463 to 473 and 34 kHz a code from 456 to 454, against the 40.2 kHz of the preset search's binary bank, and at tt one code step (543 to 544) gave 72 kHz against 31 kHz.

The fine lag is the time from the reference edge that issues a fine code to the instant at which a sudden step in the DCO's frequency would give the phase that the tank reaches. Lines through the tank's edges in the 3 ns before the change and 3 to 6 ns after it meet at that instant. The reference edge is the first compared ckdtc edge less the model's DTC delay at its code, so the lag is taken in the model's own time. The co-simulation, the bridge, the kit buffers and the tank's settling over a few periods add up to 0.8 to 1.65 ns (table below), against the 500 ps the settling run's phase model assumes. The model takes the mean over the run's changes of 8 codes or more.

The reference is the ckdtc edges' rate rather than the source's 100 MHz, because in the ss and ff transistor runs the ckdtc edges still come later by 0.06 ps every cycle at a fixed code pattern (0.1 ps at code 0 before the start at ss), which the loop sees as a DCO 19 kHz fast. The drift fades over the run, and it has not been traced to the reference buffer or the DTC.

The transistor run's first compared error is placed at 5 ps by the oscillator run, which is the transistor run's own deck at the uncorrected presets, stopped at 49 ns, so that its operating point, breakpoints and time steps are those of the transistor run. The fine correction's frequency step comes from two DCO decks of one kind at both codes. The bench prints the start error (transistor_start_ps) and the transistor run's DCO frequency less the oscillator run's prediction over the oscillator run's own window (dco_match_khz), and it gives no model_error_pct when the start lands outside 3 to 8 ps, so that the row fails for want of its figure while the transistor run's other figures stand. Below 3 ps most of the 12 cycles are the limit cycle, and above 8 ps a model with one cycle more or less latency comes within reach of the specification's 20% (see below).

The figure is

    model_error_pct = 100 rms(e_model(k) - e_transistor(k)) / rms(e_transistor(k)),

where e is t(ckdiv) - t(ckdtc) and k runs over every compared cycle, the first included. One cycle more or less latency moves the effect of every decision by a cycle, which changes both the ramp and the undershoot after the first zero crossing, and the run's own rms scales that change to the size of its response. Scaled to the start error instead, a model with one cycle less latency reads 16.3% on the tt record and 12.7% on the ss record of commit 76b4621, under the specification's 20%, so it would pass. The bench fails when either trajectory holds fewer than 12 cycles or a value that is not a number, or when the model has no divider edge in a compared cycle.

settling_model_error_pct is the same figure for the settling run, whose phase model runs at exactly the preset frequency and fine gain. No row reads it. Its 100 cycles hold the whole limit cycle of both gears, and a noiseless model follows that only while its decisions match (see below).

``python3 -m velspur.agreement RECORD`` prints model_error_pct again from the run record (``loop_record.txt``) that the loop bench writes beside its waveforms. The recorded runs in ``tests/cases/loop/`` are such records, and ``tests/test_model_agreement.py`` checks the model against each of them unchanged, with the logic's decision held for one more edge, and with the fine code reaching the DCO one reference period later or earlier. These figures come from the model against trajectories of the schematic.

.. list-table::
   :header-rows: 1

   * - Record
     - Model with the defaults
     - Model
     - Decision one edge later
     - Fine code one period later
     - Fine code one period earlier
   * - tt, commit 6b1de48
     - 8.7%
     - 2.6%
     - 80.1%
     - 91.3%
     - 56.7%
   * - ff, commit 6b1de48
     - 45.0% (miss)
     - 3.5%
     - 103.9%
     - 80.8%
     - 41.3%
   * - ss, commit 787f8fc
     - 30.8% (miss)
     - 3.5%
     - 125.3%
     - 76.7%
     - 48.5%

The tt and ff runs on commit 6b1de48 started 5.07 and 5.59 ps off. With the defaults the ff model undershoots 1.0 ps less at cycle 6 (-1.72 against -2.71 ps), reads +0.00 against -1.19 ps at cycle 8 and decides the other way there. The three effects of each run are listed below.

.. list-table::
   :header-rows: 1

   * - Record
     - Fine lag (each change of 8 codes or more)
     - ckdtc period less 10 ns
     - Fine gain of the run's tank (preset search)
   * - tt, commit 6b1de48
     - 1.65 ns (1.66, 1.65)
     - 0.009 ps
     - 29 to 72 kHz a code (31.0 kHz)
   * - ff, commit 6b1de48
     - 0.80 ns (0.20, 1.24, 0.97)
     - 0.062 ps
     - 19 to 25 kHz a code (23.5 kHz)
   * - ss, commit 787f8fc
     - 1.46 ns (1.47, 1.47, 1.45)
     - 0.062 ps
     - 32 to 49 kHz a code (40.2 kHz)

At ff the first change (up 16 codes) gives 0.20 ns and the two down by 31 codes give 1.24 and 0.97 ns, as if each change also advanced the tank's phase by about 0.06 ps whatever its sign. The dco bench's toggle_phase_ps measures the same kind of kick. The model holds only the mean lag, which places each change's phase within that kick.

The ss record of commit 787f8fc shows what each effect does. The run started 5.25 ps off and reads 5.26, 5.22, 4.11, 2.99, 1.30, -0.23, -2.06, -0.93, -0.42, 0.71, 1.78 and 0.91 ps. With the defaults the model follows the ramp within 0.2 ps, undershoots 0.67 ps less at cycle 6 (-1.39 against -2.06 ps), reads +0.62 against -0.42 ps at cycle 8, decides the other way there, and reads 30.8%. Of the 0.67 ps, 0.36 ps are the later ckdtc edges and the rest is the DCO, through the later fine step and the fine bank's local gain. With all three effects it reads 5.25, 5.28, 4.03, 2.90, 1.16, -0.38, -2.06, -0.94, -0.30, 0.71, 1.81 and 0.71 ps, within 0.2 ps in every cycle, and 3.5%.

.. list-table::
   :header-rows: 1

   * - Effects taken from the run (ss, commit 787f8fc)
     - model_error_pct
     - Model at cycle 8
   * - none
     - 30.8%
     - +0.62 ps
   * - fine lag
     - 39.4%
     - -2.17 ps
   * - reference
     - 34.4%
     - +0.13 ps
   * - fine code frequencies
     - 32.5%
     - +0.29 ps
   * - fine lag and reference
     - 33.3%
     - +0.03 ps
   * - reference and fine code frequencies
     - 7.1%
     - -0.20 ps
   * - all three
     - 3.5%
     - -0.30 ps

The figure is not smooth in the model's parameters. Once the error has crossed zero, the loop is in the bang-bang limit cycle, in which each decision hangs on the sign of an error of a few tenths of a ps. A model within 0.3 ps of the run keeps its decisions and reads a few percent, and a model 0.5 ps off at one such cycle decides the other way, moves 20 fine codes (about 0.8 MHz) the other way, and reads 30% or more from there on. Apart from the fine lag alone, which decides the other way at cycle 5 already, the rows span 0.9 ps at cycle 8 and read 3.5% to 34.4%, as the sign there falls.

The figure also depends on the start error. A linear ramp from e0 that moves by s a cycle reads about 170 s / e0 percent when it is shifted by one cycle, so with s near 1.3 ps a start above about 11 ps hides one cycle of latency (the ss run of commit 76b4621 started 11.3 ps off, and one cycle less read 20.9%), while a start of 2 ps leaves the figure to the limit cycle.

Taken only over the cycles up to the first undershoot (from the start to the largest error of the other sign after the first zero crossing), the same ratio would keep the latency test and drop the limit cycle's sign decisions. Over that window the model reads 1.0% to 2.6% on the three records above (2.1% to 14.9% with the defaults), and with one cycle more or less latency of either kind 32.3% to 79.0%. On the tt and ff records of commit 76b4621 the same latency variants read 24.3% to 90.1% over that window. The row still reads every compared cycle.

The settling run parts from the model for the same reason. At ss (commit 787f8fc) the model drifts to -15 ps over cycles 40 to 100 while the run holds -1 to -4 ps. The model's fast gear ends its limit cycle with the integral at fine code 467, 3.8 codes (153 kHz) above the code that holds the phase (463.2), and the tracking gear's integral moves 1/32 of a code a decision, so the phase runs off by 0.2 to 0.5 ps a cycle up to cycle 100. With the fine lag 340 ps longer, or a detector offset of -0.1 ps, the fast gear's last decisions fall otherwise, the tracking gear starts from 464, and the same model holds the error within 1.7 ps over cycles 40 to 100.

Spur finder
-----------

``python3 -m velspur.spur EDGES --carrier-hz F`` reads edge times in seconds, one a line, and prints each tone above the floor as its offset in Hz and its level in dBc at F, worst first. It needs at least 256 edges and exits non-zero on a missing, short or garbled file. The time error is the edge times less their least-squares line, and its spectrum is taken with a four-term Blackman-Harris window. A tone's amplitude A comes from the power of its whole main lobe, so that it does not depend on where the tone falls between bins, and its level is 20 log10(π F A). A peak is a tone when its bin stands 20 dB over the local floor, is no more than 80 dB under the largest bin, and is not below a tone of 1 as, the resolution of the edge files. The local floor is the median of up to 16 bins on each side of the peak's main lobe (four bins each side), drawn as a straight line in log power against log offset between the two sides, so that a noise skirt of any power law is met exactly and phase noise is never reported as a tone. A side of fewer than 4 bins is left out, so the search starts 9 bins from the carrier (55 kHz for the 16384 cycles of the sweep). The tone's level is taken net of the local floor's noise in its main lobe. ``velspur.spur.tones`` does the same for a list of edges in a program.

Results at the typical corner
-----------------------------

These figures come from the model with the typical parameter set in ``tests/cases/model/tt.json``, whose curves are typed in from the schematic results of the sign-off run and whose noise figures are the block budgets of the architecture, because no noise bench has run yet. They were made by ``python3 -m velspur.figures tests/cases/model/tt.json --sweep`` on commit 1d3d505, in 68 CPU seconds. They are no sign-off figures. Random jitter and phase noise from the model are estimates from simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - rj_ps, all sources
     - 0.42 ps
   * - reference buffer share
     - 0.28 ps
   * - DTC share
     - 0.18 ps
   * - detector share
     - 0.13 ps
   * - divider share
     - 0.07 ps
   * - DCO share
     - 0.15 ps
   * - output buffer share
     - 0.01 ps
   * - limit cycle with no noise
     - 0.19 ps
   * - loop bandwidth
     - 2.70 MHz
   * - lock_time_us
     - 8.34 µs (8.74 µs at commit ea359e1)
   * - spur_dpd_dbc
     - -58.5 dBc at N = 31.75
   * - spur_fallback_dbc
     - -44.9 dBc at N = 31.99

The sweep, worst in-band tone at each word in dBc, on the typical example and on its two variants with the DTC's delay curve scaled to 0.45 and 2 times the typical codes a DCO period (``dtc_gain_0p45.json`` and ``dtc_gain_2.json``, like the slow and fast corners). Every word settled, within 8192 cycles except nine fallback words of the 2 times gain example, which took 12288. The variants took 61 and 64 CPU seconds on the same commit. On the 0.45 gain example the other figures are rj_ps 0.44 ps, lock_time_us 8.98 µs (9.38 µs at commit ea359e1), spur_dpd_dbc -52.0 dBc at 30.5005 and spur_fallback_dbc -51.1 dBc at 31.99. On the 2 times gain example the cold start at 31.25 did not lock within 15 µs at commit 1d3d505, so the command printed the sweep and exited with an error. At commit ea359e1 it locks, and the command gives rj_ps 0.41 ps, lock_time_us 8.74 µs, spur_dpd_dbc -58.4 dBc at 31.62 and spur_fallback_dbc -39.3 dBc at 31.01 in 65 CPU seconds. The pull-in, the acquisition and the lock detector act only in a cold start, so the rest of these figures and the sweep hold for that commit too.

.. list-table::
   :header-rows: 1

   * - N
     - tt
     - tt fallback
     - 0.45 gain
     - 0.45 gain fallback
     - 2 times gain
     - 2 times gain fallback
   * - 30.5005
     - -61.2
     - -56.2
     - -52.0
     - -61.2
     - -59.8
     - -51.5
   * - 30.5500
     - -59.6
     - -58.4
     - -59.2
     - -60.4
     - -59.1
     - -59.3
   * - 30.6300
     - -60.9
     - -61.5
     - -61.2
     - -60.8
     - -60.9
     - -59.3
   * - 30.7200
     - -61.5
     - -59.4
     - -61.2
     - -59.6
     - -60.9
     - -58.0
   * - 30.8100
     - -59.7
     - -59.3
     - -59.0
     - -58.7
     - -60.3
     - -58.9
   * - 30.9000
     - -59.1
     - -59.0
     - -58.7
     - -58.8
     - -59.2
     - -56.2
   * - 30.9900
     - -62.7
     - -45.6
     - -59.5
     - -52.1
     - -62.2
     - -40.0
   * - 31.0010
     - -59.5
     - -46.3
     - -55.0
     - -53.1
     - -59.0
     - -40.7
   * - 31.0100
     - -60.9
     - -45.2
     - -59.1
     - -51.6
     - -60.8
     - -39.3
   * - 31.1300
     - -61.6
     - -60.7
     - -60.7
     - -60.6
     - -60.9
     - -57.1
   * - 31.2500
     - -58.7
     - -58.4
     - -58.2
     - -59.2
     - -58.8
     - -59.4
   * - 31.3700
     - -62.6
     - -60.2
     - -61.0
     - -61.4
     - -62.1
     - -60.8
   * - 31.5000
     - -59.0
     - -59.0
     - -59.4
     - -59.0
     - -59.7
     - -58.4
   * - 31.6200
     - -60.0
     - -59.3
     - -57.5
     - -58.4
     - -58.4
     - -58.7
   * - 31.7500
     - -58.5
     - -57.8
     - -58.5
     - -58.1
     - -58.5
     - -57.9
   * - 31.8700
     - -59.8
     - -60.7
     - -59.9
     - -57.7
     - -58.7
     - -57.4
   * - 31.9900
     - -59.7
     - -44.9
     - -58.1
     - -51.1
     - -58.7
     - -39.6

Table training near an integer word
-----------------------------------

The table error δ reaches the detector through the loop's error response E(z) = 1 / (1 + L(z)), where L is the open loop from the decision through the PI filter and the DCO. With the tracking gear's integral share of 1/32 and a loop gain of about 0.17 a cycle, E has two real poles near 0.5 and 2.2 MHz and a double zero at DC, so its phase runs from 180° at low offsets to 0° above the bandwidth and its real part is negative below about 1.2 MHz. Sign LMS correlates the decision with the segment weights at the residue's sweep rate (frac(N) or 1 - frac(N) times the reference), so every mode of the table below 1.2 MHz grows. At 31.01 and 31.99 the sweep is 1 MHz, where Re E is largest in magnitude, and the table drifted without settling. At 31.001 and 30.5005 the sweep is 0.1 and 0.05 MHz, where the magnitude of E is small, so the drift was slow enough that the table held.

The lead rule filters the decisions by H(z) = -(32.5 - 31.5 z^-1) and pairs the result with the weights of the older edge. The cosine of the phase of H E stays above 0.31 from 1.5 kHz (the least sweep rate, one fraction LSB) to 50 MHz for a loop gain half and twice the typical one, against a negative value below 1.2 MHz for the sign rule. The filter's DC gain is -1, and the decisions have zero mean in a type II loop, so the rule does not move the table's common mode. For two decisions s(m) and s(m+1), H gives -s(m+1) when they agree and 64 s(m) when they differ, so the update always opposes the newer decision and is 64 times larger after a change. No multiplier is needed.

The RTL and its mirror ``Dpd`` use the lead rule for every two-entry update, in the fast and the tracking gear, and the sign rule is gone. Gain acquisition keeps the gain-only update, which pairs each decision with the half of its own code's phase and now saturates at the ends of the entry range.

.. list-table::
   :header-rows: 1

   * - Item
     - Lead rule, as the RTL must copy it
   * - entries
     - 24 bits, 12 fraction bits. The code path reads the upper 18 bits (6 fraction bits) as before, and presets load into bits 23 to 12.
   * - index and weight delay
     - one tag stage beyond ``TAG_LAG``, so the read stage holds edge m when the decision on edge m + 1 arrives; the quarter and the half stay at ``TAG_LAG``
   * - decision register
     - the decision used at the previous edge, s(m); the RTL compares late_fall with late_rise in its read stage, and the mirror keeps a flop
   * - step
     - step_upper = weight >> (16 - mu) and step_lower = 2^mu - step_upper as before, now in units of 2^-12 code, each shifted left by 6 when s(m+1) differs from s(m)
   * - direction
     - raise both entries when s(m+1) is early, lower them when it is late, saturating at 0 and 2^24 - 1
   * - gain guard
     - on the upper 18 bits, with the direction above in place of the decision
   * - cost
     - 102 table flops for the fraction bits, 12 flops of delay, two signed 25-bit steps and four forwarding selects in the read stage, and 6 bits more in the two write adders. No multiplier.

The step sizes are those of the sign rule for a changed decision (1/16 code in tracking, 1/2 code in the fast gear) and 64 times smaller for a repeated one.

The lead rule does not pull in a table gain 10% low at 31.01 in the tracking gear. The resulting 10 ps sawtooth saturates the detector, so the linear response above no longer holds. Gain acquisition must therefore run with the sign rule before the lead rule takes over in tracking. The case stays in ``tests/test_model_loop.py`` as an expected failure.
