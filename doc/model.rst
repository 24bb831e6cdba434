Model
=====

The model steps the loop once a reference cycle, edge by edge. The logic is a bit-exact mirror of the RTL, and the analog blocks are curves and noise spectra measured at one corner. It lives in the Python package ``velspur`` under ``model/``, and a bench calls ``velspur.loop``, ``velspur.jitter``, ``velspur.spur`` and ``velspur.figures`` with a parameter set (``velspur.params.Parameters``, saved as JSON).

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
* ckdiv at t(Φ) + d(R) + n_div, each time the DCO's phase reaches the divider's next count Φ. At each divider edge the count grows by the ratio that the logic holds at that instant, t(Φ) is the instant at which the DCO's phase reaches Φ, and d(R) is the divider's delay after a cycle of ratio R. The logic's divider_restart changes at ckdtc edges and reaches the divider ``divider_release_s`` later. After a release the count starts at the third DCO crossing after that instant, and after a hold the divider gives no edge from the third crossing on. The DCO runs on through a hold, so a release finds it at whatever phase it has, and a cold start's first release finds it at a phase set by the seed.

The DCO's phase is integrated in closed form between changes of its frequency

    f(k) = F(coarse, medium, fine(k)) + S (T(k) - T0) + δf(k),

where F is the fitted tuning law, S the temperature slope and δf the DCO's frequency noise. The detector reads ckdiv at t_dtc(k) + offset - n_det(k), and decides late when ckdiv is low there, that is when no divider edge came within the divider's high time before (``divider_high_periods`` DCO periods, measured at the corner). In lock this is the decision t_div(k) - t_dtc(k) + n_det(k) > offset. The decision goes to the logic's falling edge, and the counts of divider edges before each ckref edge go to the frequency counter.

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
     - time from the reference edge at the logic's clock input to the DCO's step in frequency, measured by the fine bench
     - instant of each frequency change
   * - ``dtc.codes``, ``dtc.delays_s``
     - delay at the measured codes (on the model bench every 64th code, and each bit stepped up from code 0 and down from 1023)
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
   * - ``divider_high_periods``
     - shortest time ckdiv stays high after its rising edge, in DCO periods
     - the window in which an early divider edge reads as early
   * - ``divider_release_s``
     - time from a ckdtc edge to the instant from which the divider counts its release, with its delay d(R) taken modulo a DCO period; a start from enable needs it, a preset start does not
     - release and hold of the divider
   * - ``noise``
     - the one-sided delay-noise spectrum of the reference buffer, DTC, detector, divider and output buffer (``frequencies_hz``, ``density_s2_hz``), and the DCO's L at an offset (``dco_dbc_hz``, ``dco_offset_hz``) with its 1/f^3 corner (``dco_corner_hz``)
     - seeded sequences n_ref, n_dtc, n_det, n_div and δf, and the output buffer's share of rj

Each block's spectrum is a table in s^2/Hz at rising frequencies, taken log-log linear between its points. Below the first point the first segment's slope continues, so flicker stays flicker, and above the last point the density is zero. A source without points is silent. ``velspur.params.Source.flat(rms, band, corner)`` builds a flat spectrum from 1 kHz to the band that holds the given rms an edge, with flicker equal to the white level at the corner. A parameter file that gives a source as an rms and a corner, as earlier files did, fails to load with an error.

The loop samples each block's delay once a reference cycle, so a source enters the loop as its spectrum S folded to the reference rate f_r:

    S_f(f) = sum over k ≥ 0 of S(k f_r + f) + S((k + 1) f_r - f), for 0 < f ≤ f_r / 2.

The first 32 aliases are summed exactly, and the variance beyond them is spread evenly over the folded band.

The sequences are drawn in chunks of 2^17 cycles. Each chunk is white noise from a generator seeded by the run's seed, the source and the chunk's index, shaped in frequency by the folded spectrum, and neighbouring chunks are cross-faded over 2^16 cycles with sine and cosine weights. The cross-fade spreads the spectrum by 381 Hz at 100 MHz. A cycle's noise therefore depends on the seed, the source and the cycle alone, whatever the sizes of the steps in which a run advances, one source alone draws the same numbers as in a run of all, and flicker reaches down to about 1 kHz. The set of sources switched on is read at every draw, so a run can switch its noise off part way, which the spur sweep does. A source switched off draws no stream. At most 64 streams are kept, so that sweeps over many seeds stay bounded in memory.

The DCO is taken as white frequency noise with a 1/f^3 corner. Its time error grows in variance by c = L(Δf) Δf^2 / f^2 a second, so δf, the frequency error averaged over one reference cycle, has an rms of f (c T)^(1/2) / T. The average over a cycle weights the white frequency noise by sinc^2(f T), whose aliases at the reference rate sum to exactly one. The sampled white level is therefore rms^2 / (f_r / 2), and a corner read on the DCO's continuous phase noise holds as sampled. The sequence is shaped by (1 + f_c / f).

The presets follow the loop bench. The bands are the codes that put the fine code nearest its middle at N times the reference, the table is read from the DTC curve with entry 0 at code 32 (``TABLE_BASE``), so that the LMS can move it down, and the gears move the phase by 1.2 ps a cycle in the fast gear for 40 cycles and the frequency by 50 kHz in the tracking gear. The runs of ``rj_ps`` and of the spur floor keep the presets but take the tracking gear that a cold start runs in, the registers' reset steps of 4 codes and 32/256 of a code (``reset_tracking``).

Figures
-------

``python3 -m velspur.figures PARAMETERS`` prints every figure below as name = value and the CPU seconds of each part (rj, sweep, floor, calibration, lock), and ``--sweep`` adds a line for every word of both sweeps. A figure that is not finite fails the command.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is made
   * - ``rj_ps``
     - N = 31.25 from the presets in the tracking gear of a cold start, every noise source on (seed 1), 8192 cycles to settle, then the DCO's phase sampled at the reference rate (the instants at which it passes whole multiples of N) for 32768 cycles. The time error is integrated from 10 kHz to 20 MHz in a Hann-windowed spectrum. The output buffer is outside the loop, so its spectrum is folded at the output's edge rate, integrated over the same band and added in quadrature.
   * - ``rj_<source>_ps``
     - the same with one source alone, less the quiet loop's own figure in quadrature
   * - ``limit_cycle_ps``
     - the same with no noise: the bang-bang limit cycle and DTC quantisation, which is not random jitter
   * - ``bandwidth_mhz``
     - the tracking gear's bandwidth in the run of ``rj_ps`` (below)
   * - ``spur_dpd_dbc``, ``spur_fallback_dbc``
     - the worst in-band tone over the sweep of words, each word trained from enable under noise and read from a noiseless continuation (below), with pre-distortion and with gain calibration alone. A word out of lock reads 0 dBc.
   * - ``spur_<mode>_word``, ``spur_<mode>_unlocked``
     - the word of that tone, and the number of words out of lock
   * - ``spur_<mode>_locked_dbc``, ``spur_<mode>_locked_word``
     - a diagnostic, the worst tone over the words whose continuation held lock, printed where one of them shows a tone
   * - ``spur_<mode>_floor_dbc``
     - a diagnostic, the tone of the ideal preset table with no noise at the mode's worst word, 4096 cycles to settle and 16384 read. It is left out, with a note, where no tone stands above the finder's floor.
   * - ``calibration_time_us``
     - the larger of ``calibration_time_dpd_us`` and ``calibration_time_fallback_us``, each the time from enable after which the worst word's tone stays within 1 dB of its final level (below)
   * - ``lock_time_us``
     - the worst of 288 cold starts, from the edge that writes enable to the first edge at which lock is asserted, with ``lock_time_word``, ``lock_time_fallback``, ``lock_time_seed``, ``lock_slow_starts`` (starts over 10 µs or without lock) and ``lock_starts``
   * - ``lane_slow_starts``
     - of those starts, the 32 at the lane rates 30.72 and 31.25 (both modes, seeds 1 to 8) that do not lock within 10 µs
   * - ``band_misses``, ``band_distance``
     - of the 32 lane starts, those whose first band search ends off the medium band of the search's rule (the highest band still slow at ``FINE_START`` at the coarse band found), except one band off where the band misjudged lies within one DCO period over the medium trial of the target; and the largest distance in bands from the rule's
   * - ``lock_losses``, ``lock_losses_word``
     - falls of lock after its first declaration, summed over the training runs of both sweeps, and the word with the most
   * - ``lock_held_min_pct``, ``lock_held_word``, ``lock_held_cycles``
     - the smallest share of cycles in lock after the first lock over the training runs (0 at a word that never locks), its word, and the fewest cycles observed after the first lock
   * - ``gain_error_pct``, ``gain_error_word``, ``gain_error_fallback``
     - the largest \|table gain / ideal gain - 1\| at the end of the training runs, with its word and mode
   * - ``fine_lag_ps``
     - the fine bench's lag that the parameter set holds, printed by the model bench alone
   * - trajectory
     - ``velspur.loop.trajectory``: t(ckdiv) - t(ckdtc) at each cycle from presets and a start error, noiseless, for the comparison with the transistor run

The bandwidth is that of the tracking gear linearised about the detector's input spread σ. The detector's gain is (2/π)^(1/2) / σ and a decision moves the time by β K T / f for one cycle, where K is the fine gain, so the loop gain a cycle is their product and the bandwidth is that gain times the reference rate over 2π.

Both sweeps run over the words 30.5005, 30.55, 30.63, 30.72, 30.81, 30.9, 30.99, 31.001, 31.01, 31.13, 31.25, 31.37, 31.5, 31.62, 31.75, 31.87 and 31.99. Each word is a cold start from enable with the reset table and every noise source on (seed 7). It runs to lock as a lock-time start does and then trains to 2^15 reference cycles from enable, in steps that end on multiples of 1024 cycles so that a rerun forked at those cycles repeats it exactly. The tone is read from a deep copy of the run with the noise switched off, 1024 cycles to settle and then 16384 cycles, with the LMS still running. In-band means offsets up to the larger of 2 MHz and the bandwidth over the last 4096 noisy cycles in lock. A word that is out of lock at the end of training, or whose continuation drops lock in the cycles read, has no spur to read. It stands at 0 dBc, so that the row fails, and is counted in ``spur_<mode>_unlocked``. The noiseless continuation is needed because near the carrier the loop's phase noise stands above every fractional tone, and the finder takes a peak as a tone only 20 dB over its local floor.

For the calibration time each mode's worst word is trained again and forked at 1, 2, 3, 4, 6, 8, 12, 16 and 24 thousand cycles (multiples of 1024) and at the end, and each fork is read as above. The figure is the first checkpoint from which every reading is within 1 dB of the final one, and a word whose final reading shows no tone is calibrated from the first checkpoint after which no reading shows one. A final reading out of lock counts as the whole run (327.68 µs). The rerun must read exactly the sweep's level at the end, or the command fails.

The 288 cold starts are the sweep's words and 32.0, in both modes, at seeds 1 to 8. The sweep's training runs stand for seed 7. A start that does not lock within 1500 cycles (``LOCK_LIMIT_CYCLES``) counts as 15 µs.

The lock and gain figures come from the 34 training runs of the two sweeps. A run that locks at cycle 874 is observed for the 31894 cycles after its lock. The ideal gain is the number of DTC codes from the table's entry 0 to the point at which the DTC curve first reaches one DCO period at the target, searched upward because under mismatch a carry can step the delay back. Entries 16 and 0 of the table give its gain.

The training length of 2^15 cycles is twice the longest calibration time seen when the sweep from enable was introduced (commit 25292a7, model, example sets). At the words that held lock the tone was within 1 dB at the first checkpoint after lock (10.24 µs). The longest was 163.84 µs, at 30.5005 with pre-distortion on the typical example, where lock was lost part way, and on the 0.45 gain example, where the level wanders by ±0.8 dB under noise. The length also gives each run about 31900 cycles of lock-held observation.

Signoff reads ``spur_dpd_dbc`` and ``spur_fallback_dbc`` at every corner and at the mismatch samples, ``rj_ps`` and ``lock_time_us`` at every corner, and four project rows read ``lane_slow_starts``, ``band_misses``, ``lock_losses`` (each at most 0) and ``gain_error_pct`` (at most 0.5%) at every corner but not at the samples. A loss of lock re-runs band search and stops the serializer clock for about 9 µs. A gain error leaves a sawtooth of that share of a DCO period, whose fundamental gives a spur of 20 log10 of the error, -46 dBc at 0.5%.

In the in-session CI run of commit e8a7d64 on the schematic, ``band_misses`` reads 0 at every corner, ``lane_slow_starts`` 0 at tt and ff and 1 at ss, and the other rows miss. Every first band search of the lane starts ends at its rule's medium band or one band off within the trial's resolution. Every lane start locks within 10 µs at tt and ff, the latest at 9.80 and 9.69 µs; at ss the lane starts lock at 9.9 to 9.98 µs, and one (30.72, seed 1, with pre-distortion) fails a lock window and locks at 10.54 µs (``velspur:spec:lock_lanes``). With the reset tracking gear at half its step, 3 of the 32 ff lane starts locked a lock window late, because the reference's phase moved faster than that gear followed in their second lock window (``doc/failures.rst``). 8 (tt), 9 (ss) and 6 (ff) of the 17 words with pre-distortion and 14, 8 and 15 in fallback are out of lock in the continuation and read 0 dBc, and the worst locked words with pre-distortion read -46.1, -50.9 and -56.2 dBc (``velspur:spec:spur_dpd``, ``velspur:spec:spur_fallback``). The main cause is the lock detector, whose quarter sums reach 16 to 18 against a bound of 14 in a noiseless continuation while the total sum stays within 7 (``lock_detector``). At the five mismatch samples 8 to 11 and 11 to 16 words are out of lock (``velspur:spec:spur_dpd_mismatch``, ``velspur:spec:spur_fallback_mismatch``). The worst of the 288 starts reads the run's 15 µs at every corner, the worst at 30.9 at tt and ff and 30.81 at ss, and 55, 116 and 64 starts in all are slow or unlocked (``velspur:spec:lock_time``). The training runs lose lock 58, 77 and 67 times (``velspur:spec:lock_losses``), and the table's gain ends 32.7%, 130.4% and 39.1% off at 31.001 (``velspur:spec:gain_error``). rj reads 2.68, 2.50 and 2.27 ps on the folded noise in the tracking gear of a cold start (``velspur:spec:rj``), where the bandwidth is 2.01, 2.40 and 1.80 MHz. The planted DTC fault that ``spur_fallback`` caught is now held by the dtc bench's ``dtc_inl_nominal`` (the INL at tt and 27 C) until a model row passes (``fault_model_row``).

Model bench
-----------

``benches/model.py`` is the command bench ``model``, with 60 minutes a run in ``signoff/velspur.toml``. At a corner it measures the model's inputs on the schematic and then runs ``velspur.figures`` on them. It measures:

* the DCO at coarse codes 0, 5, 10 and 15 with the medium code at 0 and 31, then the lock band chosen on the 1/f^2 law between them, at the corner and 50 °C away for the slope (above the corner unless that passes 125 °C), and every fine carry in the lock band,
* the fine bench at the lock band's middle fine code, stepped 20 codes down and then 40 codes up, whose mean lag is ``dco.fine_lag_s``, and the tank's level at the divider's input, read in the same run before the divider is released,
* the DTC at 50 codes (every 64th, and each bit stepped up from code 0 and down from 1023) in one run,
* the divider's delay after each ratio at that level, from the first cycles after release, the shortest time its output stays high in the same run, and the detector offset from a search on the divider run's outputs,
* the divider's release on the path that velspur_top and the logic give it (ckdtc from copies of the DTC's last two stages, velspur_top's clkbuf_2 and its wire to ckdtc_logic, the dfstp_1 that synthesis gives divider_restart, and velspur_top's buf_2 on restart) in a run of its own with four releases a quarter DCO period apart, each of which bounds ``divider_release_s`` to a DCO period under the model's rule, the bounds' common part being a quarter period wide, and its midpoint taken,
* the block noise spectra and the DCO's phase noise, with its ISF read at 24 kicks. The divider's and the detector's slews come from the divider run and the search's first run.

It prints the figures above, ``fine_lag_ps``, and the CPU seconds of each part (``cpu_<part>_s``, ``cpu_noise_<part>_s``, ``cpu_model_<part>_s``). The parameter set and a run record are left in the run folder. The record holds the source of the fine lag and the offset, the noise figures, the CPU times and a line for every sweep word (tone, band, lock, the lock time's cycle, the first lock, losses, share held and gain error). One probe of the DCO's end codes gives the common modes for the sweep, the lock code and the carries, because the same deck at the same corner gives the same probe. The output buffer's cross-coupled stages have no static crossing for .noise, so when the noise bench finds them off their crossing the bench leaves the buffer out of rj, prints no ``rj_output_ps`` and says so in the record (``outbuf_noise``).

At a mismatch sample signoff sets ``SIGNOFF_SEED`` and loads the kit's mismatch models, and the bench requires both or neither. Only the rows ``spur_dpd_mismatch`` and ``spur_fallback_mismatch`` read a sample. As the architecture's budget plans it (Architecture, Benches and sign-off), a sample re-measures the two inputs that its mismatch moves: the DTC's transfer, in the run a corner makes, and the detector's offset, by the same search replaying the nominal run's divider outputs. Every other input is its corner's nominal run's in the same sign-off: the DCO's points, carries and slope, the fine lag, the divider's delays, high time and release, and the noise spectra. So a sample's sweeps carry no mismatch of the DCO's fine carries, the divider's delays or the block noise. Signoff gives a sample the corner's name and a folder of its own beside the nominal run's. The sample measures its DTC, waits for the nominal run's parameter set (written whole under its final name; a nominal run that fails writes ``failed.txt``, which stops its samples), searches its offset and runs the two sweeps alone. The bench prints the six spur figures, ``fine_lag_ps`` (the nominal run's) and the CPU times, and the record names the nominal run. Before, each sample measured every input as a corner does, with the ISF at 8 kicks and each carry code on one DCO in a run of its own, and took 636 to 761 CPU seconds in signoff sim on commit fd587be against 148 to 165 now (signoff sim on commit 5316201, the nominal tt run's figures unchanged).

CPU seconds of each part in the in-session CI run of commit e8a7d64 (``signoff run`` by ``.ci/run`` on 8 cores, every run sharing the machine with others). The samples are the five mismatch samples at tt, and the column gives their range; a sample runs no DCO, fine, divider or noise part.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
     - samples
   * - dco
     - 61
     - 55
     - 56
     - not run
   * - fine
     - 60
     - 54
     - 66
     - not run
   * - dtc
     - 36
     - 34
     - 43
     - 37 to 41
   * - divider
     - 23
     - 25
     - 26
     - not run
   * - divider's release through the logic's path (``release``)
     - 77
     - 73
     - 78
     - not run
   * - detector
     - 19
     - 20
     - 15
     - 15 to 21
   * - noise, reference buffer and DTC (``noise_reference``)
     - 11
     - 10
     - 18
     - not run
   * - noise, divider, detector and output buffer (``noise_divider``)
     - 9
     - 9
     - 12
     - not run
   * - noise, DCO ISF transient (``noise_isf``)
     - 45
     - 46
     - 48
     - not run
   * - noise, DCO tank (``noise_tank``)
     - 3
     - 2
     - 3
     - not run
   * - model
     - 23
     - 24
     - 23
     - 14 to 14
   * - whole bench (``cpu_s``)
     - 366
     - 353
     - 389
     - 68 to 75

A corner now costs 5.9 to 6.5 CPU minutes and a sample 1.1 to 1.2, within 15 and 6; the release run takes 1.2 to 1.3 minutes of it, and the detector's search, which closes to 0.1 ps since commit e8a7d64, about 0.3. The in-session CI run of commit 0169fac took 4.3 to 4.9 and 1.0 to 1.1 on a machine that ran every bench 2.0 to 3.0 times faster than that of the in-session CI run of commit 5316201, where the same bench took 10.2 to 12.8 and 2.2 to 2.6. The in-session CI run of commit b2800f8 took 14.3 (tt), 13.5 (ss), 19.9 (ff) and 11.9 to 15.0, and that of commit cd7c108 22.4, 21.2, 28.7 and 16.8 to 19.8. The cuts of the run of b2800f8 were each checked against the previous code at tt and at one sample: the DCO read at four coarse codes and the lock band, each point started from the level that the full sweep gives it, on KLU; the tank level read in the fine run before the divider's release (within 1.1%); the DTC's tight tolerances held only around each edge, in one run; one divider run for the delays and the divider's slews, from the first cycles after release; a detector search started from a measured buffer delay in three runs; a shorter reference transient; and the model's own work cut to 0.38 to 0.48 of its CPU with every figure the same bit for bit. The DTC's delays moved by up to 0.07 ps and its bit weights by up to 0.036 ps, the deck's own scatter whenever its step history changes (0.05 ps on KLU alone). The fine run, the paired carries, the divider run and the ISF did not come down further without moving their figures: one DCO stepped through the carry codes read steps 2 to 60 kHz off, capacitors in place of the divider moved the fine lag by 200 ps, and the divider's delays move with its 10 ps step. Since then: a sample measures its DTC and detector alone and takes its other inputs from the nominal run (above); the noise bench finds each bias point by bisection instead of a sweep with two zooms, because the kit's HSPICE mode solves every dc point from nothing and at -40 °C each point needed gmin stepping, which cut the noise at ff from 478 to 224 CPU seconds; the divider's noise deck starts from the voltages of an operating-point run of its own, which took a sample whose open latch failed both gmin steppings from 127 to 32 CPU seconds in hand runs; and the divider run is on KLU, which gave the same waveforms to the digits written. rj moved by at most 0.004 ps and the lock figures by a few events, through the reference buffer's second stage, whose noise turns on its bias finer than either search resolves (``doc/failures.rst``).

The model part at tt on the schematic took 289 CPU seconds (rj 33, sweep 156, floor 5, calibration 39, lock 56) in signoff sim on commit bf69ad5. The logic mirror and the loop have since been made faster without changing any result (commits 7f8224a to 4896160, model). Over 152 compared runs (the three examples at 31.25, 30.72, 31.001, 30.5005, 31.99 and 32.0 in both modes, seeds 1 and 2, preset and cold, and eight special runs) every result is the same bit for bit. A cold start to lock fell from 402.9 to 157.2 million CPython instructions (2.56 times) and a locked cycle from 229.8 to 101.5 thousand (2.26 times), counted by callgrind. ``tests/test_model_exact.py`` checks each shortcut against the full computation. The acquiring, running and halted cycles now step with the logic's registers and the divider's state held in local variables (``velspur.steady``), the spur finder runs its full tests only at bins that can pass them, the calibration time reads the sweep's own copies of its worst word's run at the checkpoints, and a cold start stops once it is slow after a start without lock. On the parameter sets of tt, ss, ff and one sample every figure and every sweep line is the same as before, and ``tests/test_model_exact.py`` holds the steady cycles to the module classes register by register.

Cold start
----------

``velspur.loop.lock_time`` runs a cold start and returns the time from enable to lock. ``python3 -m velspur.coldstart PARAMETERS...`` runs the cold starts of ``lock_time_us`` on each parameter set (the sweep's words and 32.0, both modes, seeds 1 to 8, or those given with ``--words`` and ``--seeds``). It prints a line a start, with the lock time, the table gain at lock, the gain error, the status and the bands, and then the lock figures of each set. These lock times come from the model.

``tests/test_model_cold.py`` runs the cases below on the typical example with every noise source on (seed 1), the DTC's delay above code 0 scaled to the named gain. A case that misses stays in as an expected failure (a listed miss) whose reason gives the figure measured.

.. list-table::
   :header-rows: 1

   * - Case
     - Pass when
     - Held as
   * - DTC gain 833 (typical), N = 31.25
     - lock within 10 µs, band search within 2.6 MHz below and 0.5 MHz above the target at the middle fine code, table gain within 3%
     - a test
   * - the same, lock kept for 2000 cycles after it is declared
     - lock asserted at every cycle
     - a test
   * - DTC gains 372 and 1635
     - lock within 10 µs, table gain within 3%
     - a test
   * - temperature ramp of 25 °C up, 50 °C down and 25 °C up, 200 µs a 25 °C
     - lock kept over every ramp
     - listed miss, lock lost 18366 cycles into the first ramp and held for 95.2% of each of the first two ramps (commit b7e1752)
   * - temperature ramp of 40 °C up in 320 µs, then held
     - lock lost on the ramp and asserted again, no halt
     - a test
   * - DTC gain 3000, too short for one period
     - halt with calibration failed and the gain flag within 4000 cycles, no restart and no lock in the 2000 cycles after
     - a test
   * - word 30.25, outside the range
     - refused
     - a test

``tests/test_model_figures.py`` holds the cold-start cases of the review on the three examples (Results at the typical corner), with every noise source on. The spur cases train for 8192 cycles from enable, a quarter of the figure's run and past every calibration time measured, and read the word as the sweep does at seed 7. The figures below were measured at commit b7e1752 (model, example sets).

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - 0.45 gain
     - 2 times gain
   * - DPD spur at 30.5005, locked and at most -45 dBc
     - -54.85 dBc
     - -45.93 dBc
     - listed miss, out of lock, lock lost 3 times after the first lock at 9.62 µs, held for 21.8% of the cycles after it, table gain 0.5% high
   * - DPD spur at 31.01, locked and at most -45 dBc
     - -47.08 dBc
     - -46.47 dBc
     - listed miss, no lock, gain 11.9% low
   * - DPD spur at 31.99, locked and at most -45 dBc
     - listed miss, no lock, gain 15.1% low
     - listed miss, locked from 9.34 µs, -41.81 dBc
     - listed miss, no lock, gain 20.8% low
   * - DPD spur at 31.001, locked and at most -45 dBc
     - listed miss, out of lock, first lock at 9.49 µs, lost 4 times, gain 38.3% high
     - listed miss, out of lock, first lock at 9.55 µs, lost 4 times, gain 192.2% high
     - listed miss, out of lock, first lock at 9.58 µs, lost 4 times, gain 71.6% low
   * - 30.99 within 10 µs at seeds 1 to 8 in both modes
     - listed miss, 7 of the 16 starts never lock within 15 µs
     - listed miss, 9 of the 16
     - listed miss, none of the 16 locks
   * - 30.72 within 10 µs at seeds 1 to 8 in both modes
     - listed miss, seed 4 in fallback locks at 11.04 µs
     - listed miss, seed 2 with pre-distortion never locks (quarter sums of 16 against 14), seeds 1 and 3 in fallback lock at 10.22 and 11.04 µs
     - listed miss, seed 7 with pre-distortion locks at 11.04 µs
   * - 31.001 locks within 10 µs (seed 1), gain within 3%, lock kept for 2000 cycles
     - listed miss, locks at 9.52 µs with the table gain 54.1% low
     - listed miss, locks at 9.55 µs with the gain 194.3% high
     - listed miss, locks at 9.46 µs with the gain 76.8% low

"No lock" means no lock within the 8192 cycles of training. The false lock that the review found at 31.001 on the typical example (lock at 8.74 µs with a table gain of 335 codes) is no longer reproduced on the streaming noise. The same file holds a short sweep at 31.25 (2048 cycles), which locks from 8.74 µs through its training and then drops lock in the noiseless continuation. It stays as a listed miss, and the tests of the sweep's mechanism use 31.5, where the continuation holds lock (-67.9 dBc). The misses are listed in ``model_listed_misses``, the lock detector's part in ``lock_detector``, and the gain acquired near integer words in ``velspur:spec:gain_error``.

Comparison with the transistor loop
-----------------------------------

From block inputs alone the figure reads 6.25% at tt, 6.77% at ss and 7.72% at ff in the in-session CI run of commit e8a7d64 (schematic), against the specification's 20%. The figure turns on single decisions, and the bench prints how close the model came to turning one (``model_decision_margin_ps``, below). At tt that margin is 0.001 ps.

The loop bench runs the model beside its transistor run, from the same presets, gears and word (31.25), noiseless, for as many cycles as the run compares. The model starts from the run's own first compared error, so both trajectories begin at the same point and differ only in how the loop answers it. ``velspur.agreement`` builds the parameter set from block benches at the corner alone, and nothing is read from the transistor run's waveforms.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - DCO frequency at the fine codes
     - the fine bench (below), a line fitted to its five codes and taken 40 codes either side of the preset, each code's frequency moved from the middle of its window to the first compared ckdtc edge along the DCO's start-up drift. The preset may lie up to 80 codes from the nearest code read.
   * - fine lag
     - the fine bench, the mean over its steps of the time from the clock buffer's input (the model's reference edge) to the DCO's step in frequency
   * - DCO start-up drift
     - a deck of the DCO alone at the preset codes, read in windows of 5 ns, and a quadratic in the cycle through those readings, fed to the model as a frequency offset at each compared cycle against its value at the first
   * - reference
     - 100 MHz, plus the reference path's start-up drift from a deck of the reference buffer and the DTC at the table's middle code, and a quadratic through its readings, fed to the model as a time offset of each reference edge against its value at the first compared cycle
   * - fine gain (gears)
     - the preset search's DCO runs at the middle fine code and 128 codes either side, as the loop bench writes its gears
   * - medium step
     - the preset band's two ends over 31 steps
   * - DTC delay
     - every 64th code and code 2047, the runs that give the preset table
   * - divider delay
     - the oscillator run, for every ratio, since it only places the first edge
   * - divider high time
     - the oscillator run, from ckdiv's rise to ckdivb's rise, in DCO periods
   * - detector offset
     - zero (below)
   * - temperature slope, noise
     - not used, because the model runs at the corner's temperature and without noise

The fine bench (``benches/fine.py``) runs the DCO with the loop's loads, kit buffers on the fine lines, the co-simulated logic's delays and the loop's step control, with the divider running. It holds the corrected preset and then five codes (40 and 20 codes below, 20 above, the preset and 40 above) for 7 ns each, clocked faster than the reference to keep the deck short, which moves no lag because each lag counts from its own edge. Each code's frequency is read from 3 ns after its change to the next change. The step time is where lines through the tank's edges in the 3 ns before the change and 3 to 6 ns after it meet.

The DCO's frequency moves by tens of kHz over the first 200 ns of any deck, and the model needs it at the transistor run's first compared edge. The drift is measured on a deck of the DCO alone, because a deck with the loop's loads costs 5.2 CPU seconds a simulated ns. It is a stand-in that stops following the loaded deck after about 95 ns.

At a fixed code pattern the ckdtc edges of the transistor runs come later at every cycle, which the loop sees as a fast DCO. The drift is the reference buffer's start-up, its 1.8 pF coupling capacitor settling through the 40 kohm replica bias, and not the DTC. On the transistor run's ckref edges it is 52 fs a cycle at ss and ff and 8 fs at tt. The probe deck matches the transistor run's ckref offsets within 0.05 ps, and the DTC's delay stays flat within ±0.03 ps.

Both probes read once a cycle, and their readings scatter by about 0.04 ps and 2 kHz from cycle to cycle with where the integration places its steps, as a repeated DTC code does on the DTC bench. Fed in cycle by cycle, that scatter alone turned the tt comparison of commit cd7c108: the model's error at cycle 4 was -0.03 ps where the transistor run read +0.23 ps, the model reversed a cycle early, and the figure read 59.98% (3.15% with no reference drift at all). The start-ups settle over several cycles, so the model takes a quadratic in the cycle through each probe's readings. On that record the figure then reads 5.32% at tt and 6.72% at ss, and with a straight line 4.12% and 5.63%. With a cubic through the DCO's drift as well the tt figure returns to 59.99%, because the model's error at cycle 4 is then again just below zero.

The comparison is therefore decided by a few decisions on errors of a fraction of a picosecond, far finer than the block benches resolve the inputs (the detector's offset to 0.21 ps, the DCO's frequency to a few kHz, 0.01 ps a cycle). The bench prints ``model_decision_margin_ps``, the smallest error of the model's trajectory on which it takes a decision. An input error that moves the trajectory by that much there turns that decision and the path after it. It reads 0.001 ps at tt, 0.159 ps at ss and 0.049 ps at ff in the in-session CI run of commit e8a7d64.

The detector offset is taken as zero. The detector bench finds +0.15, -0.25 and -0.26 ps at tt, ss and ff (in-session CI run of commit e8a7d64) at a resolution of 0.21 ps, and the loop bench searches no offset of its own. With the logic's clock buffer on ckdtc and the detector's earlier trim, the offset was +0.83 ps at tt, and the transistor run read an edge 0.22 ps after ckdtc as early where the model read it late (74%, signoff sim of the loop bench at tt); at a trim that gave +0.13, -0.34 and -0.25 ps the figure read 60% at tt and 53% at ss. On the tt record of commit 6b1de48 an offset of +0.2 ps alone took the figure to 62%. With the detector's offset at +0.26 ps at tt, the transistor run crossed zero at +0.24 ps and decided early where the model decided late, and the figure read 73.2% (signoff sim on commit 16c2663).

The transistor run's first compared error is placed at 5 ps by the oscillator run, which is the transistor run's own deck at the uncorrected presets, stopped at 49 ns, so that its operating point, breakpoints and time steps are those of the transistor run. The fine correction's frequency step comes from two DCO decks of one kind at both codes. With the step taken from the fine bench's line instead (runs before commit 82f3f10), the settling run's lock_error_ps read 10.26 ps at tt and 10.09 ps at ss, and two runs at ss whose presets differed by 2.6 kHz settled 1.79 and 10.09 ps off. The two DCO decks serve again from commit 82f3f10, and every run since has used them. The bench prints the start error (``transistor_start_ps``) and the transistor run's DCO frequency less the oscillator run's prediction over the oscillator run's window (``dco_match_khz``). It gives no model_error_pct when the start lands outside 3 to 8 ps, so that the row fails for want of its figure while the transistor run's other figures stand. Below 3 ps most of the 12 cycles are the limit cycle, and above 8 ps a model with one cycle more or less latency comes within reach of the specification's 20% (see below).

The figure is

    model_error_pct = 100 rms(e_model(k) - e_transistor(k)) / rms(e_transistor(k)),

where e is t(ckdiv) - t(ckdtc) and k runs over every compared cycle, the first included. One cycle more or less latency moves the effect of every decision by a cycle, which changes both the ramp and the undershoot after the first zero crossing, and the run's own rms scales that change to the size of its response. Scaled to the start error instead, a model with one cycle less latency reads 16.3% on the tt record and 12.7% on the ss record of commit 76b4621, under the specification's 20%, so it would pass. The bench fails when either trajectory holds fewer than 12 cycles or a value that is not a number, or when the model has no divider edge in a compared cycle.

The bench also prints the block inputs and three diagnostics that no row reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
   * - ``fine_lag_ps``, ``fine_bench_gain_khz``
     - the fine bench's lag, and the slope of its line a code
   * - ``fine_bench_match_khz``
     - the line at the preset less the transistor run's DCO frequency before its first compared edge
   * - ``dco_drift_khz``
     - the DCO's start-up drift over the compared cycles
   * - ``reference_drift_fs``, ``reference_buffer_drift_fs``, ``dtc_drift_fs``
     - the reference path's drift a cycle over the compared cycles, and the shares of the buffer and the DTC
   * - ``model_error_fitted_pct``
     - model_error_pct with the fine lag, the ckdtc rate and the fine codes' frequencies read on the transistor run's own waveforms, which makes the comparison circular
   * - ``settling_model_error_pct``
     - the same figure for the settling run, whose phase model runs at exactly the preset frequency and fine gain, with the model's default fine lag of 500 ps
   * - ``model_decision_margin_ps``
     - the smallest error of the model's trajectory on which it takes a decision

.. list-table::
   :header-rows: 1

   * - Corner
     - model_error_pct
     - model_error_fitted_pct
     - Run
   * - tt
     - 6.25%
     - 2.65%
     - in-session CI run of commit e8a7d64 (schematic), with the logic's clock buffer on ckdtc, the detector's offset at +0.15 ps, margin 0.001 ps
   * - ss
     - 6.77%
     - 3.79%
     - the same run, offset -0.25 ps, margin 0.159 ps
   * - ff
     - 7.72%
     - 2.32%
     - the same run, offset -0.26 ps, margin 0.049 ps
   * - tt
     - 5.88%
     - 2.72%
     - in-session CI run of commit 6cd5154 (schematic), no clock buffer on ckdtc, the detector's offset at +0.14 ps, margin 0.058 ps
   * - tt
     - 74.2%
     - not kept
     - signoff sim of the loop bench at tt on commit 5fbb944 with the port through a clkbuf_1 and the detector's earlier trim, offset +0.83 ps
   * - tt
     - 73.2%
     - 69.1%
     - signoff sim on commit 16c2663, the detector's offset at +0.26 ps
   * - tt
     - 5.31%
     - 2.59%
     - in-session CI run of commit b2800f8 (schematic), drifts smoothed, margin 0.015 ps; the same in signoff sim on commit c51ebb6
   * - ss
     - 6.73%
     - 3.48%
     - the same run, margin 0.266 ps
   * - ff
     - 6.38%
     - 3.45%
     - the same run, margin 0.121 ps; the same in signoff sim on commit 9027a9b
   * - tt
     - 59.98%
     - 2.59%
     - in-session CI run of commit cd7c108, drifts fed cycle by cycle
   * - ss
     - 7.25%
     - 3.48%
     - the same
   * - tt
     - 9.85%
     - 2.51%
     - records of commit d86897b, computed offline
   * - ss
     - 6.76%
     - 3.50%
     - the same
   * - ff
     - 9.44%
     - 1.73%
     - the same
   * - tt
     - 10.90%
     - 1.86%
     - printed by the loop bench on commit 061a9bc (signoff sim, schematic)
   * - ss
     - 5.80%
     - 3.52%
     - the same

.. list-table::
   :header-rows: 1

   * - Block figure (loop bench, commit 061a9bc)
     - tt
     - ss
     - ff
   * - ``fine_lag_ps``
     - 1142
     - 1079
     - 796
   * - ``fine_bench_gain_khz``
     - 31.10
     - 41.19
     - 24.14
   * - ``reference_drift_fs``
     - 14.1
     - 52.2
     - 52.2
   * - ``reference_buffer_drift_fs``
     - 10.7
     - 54.7
     - 52.0
   * - ``dtc_drift_fs``
     - 3.5
     - -2.4
     - 0.3
   * - ``dco_drift_khz``
     - 15.1
     - 1.0
     - 11.9

The table below gives model_error_pct on the records of commit d86897b with one input changed at a time.

.. list-table::
   :header-rows: 1

   * - Inputs
     - tt
     - ss
     - ff
   * - every block input
     - 9.85%
     - 6.76%
     - 9.44%
   * - no reference drift
     - 12.5%
     - 18.1%
     - 26.5%
   * - no DCO drift
     - 13.3%
     - 5.3%
     - 12.1%
   * - neither drift
     - 16.0%
     - 16.3%
     - 24.9%
   * - fine codes not moved to the compared window
     - 3.4%
     - 10.3%
     - 10.9%
   * - fine line 5 kHz lower, 5 kHz higher
     - 13.4%, 6.4%
     - 9.5%, 4.5%
     - 12.1%, 6.8%
   * - fine lag 0.5 ns, 1.5 ns
     - 11.1%, 9.7%
     - 8.6%, 7.0%
     - 9.3%, 10.0%
   * - detector offset ±0.2 ps
     - no change
     - no change
     - no change

The fine step has a tail longer than the bench's 7 ns. Codes read after a step sit 18 to 52 kHz off the fitted line at tt and ss and 6 kHz at ff, and the lags of single steps scatter from 0.13 to 2.6 ns. A running divider lowers the frequency about 2 kHz more than a held one. The figure moves several points for a few kHz of DCO error or a few tenths of a ps of detector offset, and the ff transistor run can start outside its window when the preset misses.

CPU seconds of the loop bench's parts on commit 061a9bc, from runs on a loaded machine that gave about twice the previous sign-off's figures:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - presets
     - 221
     - 165
     - 218
   * - oscillator run
     - 280
     - 248
     - 320
   * - fine bench
     - 248
     - 214
     - 265
   * - start-up runs
     - 349
     - 327
     - 353
   * - settling run
     - 757
     - 669
     - 823
   * - transistor run
     - 1485
     - 1341
     - 1681
   * - whole bench
     - 3340
     - 2963
     - 3659

``python3 -m velspur.agreement RECORD`` prints model_error_pct again from the run record (``loop_record.txt``) that the loop bench writes beside its waveforms, and model_error_fitted_pct where the record holds the measurements on the transistor run. The recorded runs in ``tests/cases/loop/`` are the records of commit d86897b with their block inputs, which started 5.33, 6.10 and 7.48 ps off at tt, ss and ff. On that commit the fine table refused the preset, which the fine correction had moved 44 to 62 codes past the fine bench's codes, so the bench stopped after writing each record, and the figures above were computed from the records. ``tests/test_model_agreement.py`` checks the model against each record unchanged, with the logic's decision held for one more edge, and with the fine code reaching the DCO one reference period later or earlier. Each latency variant must read over 20%, and does.

The figure is not smooth in the model's parameters. Once the error has crossed zero, the loop is in the bang-bang limit cycle, in which each decision hangs on the sign of an error of a few tenths of a ps. A model within 0.3 ps of the run keeps its decisions and reads a few percent, and a model 0.5 ps off at one such cycle decides the other way, moves 20 fine codes (about 0.8 MHz) the other way, and reads 30% or more from there on.

The figure also depends on the start error. A linear ramp from e0 that moves by s a cycle reads about 170 s / e0 percent when it is shifted by one cycle, so with s near 1.3 ps a start above about 11 ps hides one cycle of latency (the ss run of commit 76b4621 started 11.3 ps off, and one cycle less read 20.9%), while a start of 2 ps leaves the figure to the limit cycle.

Taken only over the cycles up to the first undershoot (from the start to the largest error of the other sign after the first zero crossing), the same ratio would keep the latency test and drop the limit cycle's sign decisions. Over that window the model with the lag, rate and fine codes of the transistor run read 1.0% to 2.6% on the tt and ff records of commit 6b1de48 and the ss record of commit 787f8fc, and with one cycle more or less latency of either kind 32.3% to 79.0%. The row still reads every compared cycle.

The settling run parts from the model for the same reason. At ss (commit 787f8fc) the model drifted to -15 ps over cycles 40 to 100 while the run held -1 to -4 ps. The model's fast gear ended its limit cycle with the integral at fine code 467, 3.8 codes (153 kHz) above the code that holds the phase (463.2), and the tracking gear's integral moves 1/32 of a code a decision, so the phase ran off by 0.2 to 0.5 ps a cycle up to cycle 100. With the fine lag 340 ps longer, or a detector offset of -0.1 ps, the fast gear's last decisions fell otherwise, the tracking gear started from 464, and the same model held the error within 1.7 ps over cycles 40 to 100.

Spur finder
-----------

``python3 -m velspur.spur EDGES --carrier-hz F`` reads edge times in seconds, one a line, and prints each tone above the floor as its offset in Hz and its level in dBc at F, worst first. It needs at least 256 edges and exits non-zero on a missing, short or garbled file. The time error is the edge times less their least-squares line, and its spectrum is taken with a four-term Blackman-Harris window. A tone's amplitude A comes from the power of its whole main lobe, so that it does not depend on where the tone falls between bins, and its level is 20 log10(π F A). A peak is a tone when its bin stands 20 dB over the local floor, is no more than 80 dB under the largest bin, and is not below a tone of 1 as, the resolution of the edge files. The local floor is the median of up to 16 bins on each side of the peak's main lobe (four bins each side), drawn as a straight line in log power against log offset between the two sides, so that a noise skirt of any power law is met exactly and phase noise is never reported as a tone. A side of fewer than 4 bins is left out, so the search starts 9 bins from the carrier (55 kHz for the 16384 cycles of the sweep). The tone's level is taken net of the local floor's noise in its main lobe. ``velspur.spur.tones`` does the same for a list of edges in a program.

Results at the typical corner
-----------------------------

These figures come from the model on the examples in ``tests/cases/model/``: the typical set ``tt.json``, whose curves are typed in from the schematic results of the sign-off run of commit 1b011d0 and whose noise is the block budgets as flat spectra to 100 GHz, and its two variants with the DTC's delay curve scaled to 0.45 and 2 times the typical codes a DCO period (``dtc_gain_0p45.json`` and ``dtc_gain_2.json``, like the slow and fast corners). They were made by ``python3 -m velspur.figures`` on commit bf69ad5, before the streaming noise, and the same command on the noise now merged gives other figures. The last column is the model bench at tt in signoff sim on the schematic on the same commit. They are no sign-off figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt example
     - 0.45 gain example
     - 2 times gain example
     - tt, schematic
   * - spur_dpd_dbc (word, words out of lock)
     - 0 dBc (30.9, 7)
     - 0 dBc (30.72, 7)
     - 0 dBc (30.5005, 11)
     - 0 dBc (30.9, 8)
   * - spur_dpd_locked_dbc
     - -51.77 dBc at 30.5005
     - -53.07 dBc at 30.5005
     - -63.61 dBc at 31.5
     - -54.75 dBc at 30.5005
   * - spur_fallback_dbc (word, words out of lock)
     - 0 dBc (30.5005, 16)
     - 0 dBc (30.5005, 12)
     - 0 dBc (30.5005, 16)
     - 0 dBc (16 words)
   * - spur_fallback_locked_dbc
     - -66.04 dBc at 31.5
     - -51.86 dBc at 31.5
     - -68.61 dBc at 31.5
     - -71.44 dBc at 31.5
   * - spur_dpd_floor_dbc
     - not printed
     - not printed
     - -68.11 dBc
     - not printed
   * - spur_fallback_floor_dbc
     - -57.03 dBc
     - not printed
     - -59.30 dBc
     - -60.34 dBc
   * - calibration_time_us
     - 327.68 µs
     - 327.68 µs
     - 327.68 µs
     - 327.68 µs
   * - lock_time_us (worst start)
     - 15 µs (30.9, DPD, seed 1)
     - 15 µs (30.72, DPD, seed 5)
     - 15 µs (30.5005, DPD, seed 7)
     - 15 µs (30.9, DPD, seed 6)
   * - lock_slow_starts, of 288
     - 97
     - 120
     - 107
     - 79
   * - lock_losses (worst word)
     - 143 (30.5005)
     - 31 (30.9)
     - 289 (30.5005)
     - 30 (30.5005)
   * - lock_held_min_pct (word)
     - 0 (31.001)
     - 0 (30.72)
     - 0 (30.99)
     - 0 (31.001)
   * - gain_error_pct (word)
     - 59.64% (31.001, DPD)
     - 17.68% (31.99, DPD)
     - 79.91% (31.001, fallback)
     - 60.30% (31.001, DPD)
   * - bandwidth_mhz
     - not recorded
     - not recorded
     - not recorded
     - 1.03 MHz
   * - CPU seconds, rj, sweep, floor, calibration, lock
     - 38, 170, 4, 39, 56
     - 34, 182, 4, 29, 53
     - 27, 146, 5, 17, 49
     - 33, 156, 5, 39, 56

"Not printed" means that no tone stands above the finder's floor with the ideal table. The schematic run's rj of 1.392 ps comes from the earlier noise, which gave each block an rms and a flicker corner.

On the typical example the folded noise leaves rj nearly where it was, because the example's spectra are flat to 100 GHz and fold to white noise of exactly their budget an edge. The table gives rj and its shares before (model, commit 89d420d) and after (model, commit c4e214b) the noise was folded and drawn in chunks.

.. list-table::
   :header-rows: 1

   * - Figure, tt example
     - Before
     - After
   * - rj_ps, all sources
     - 0.4192 ps
     - 0.4190 ps
   * - reference buffer
     - 0.282 ps
     - 0.300 ps
   * - DTC
     - 0.178 ps
     - 0.183 ps
   * - detector
     - 0.132 ps
     - 0.133 ps
   * - divider
     - 0.071 ps
     - 0.082 ps
   * - output buffer
     - 0.011 ps
     - 0.011 ps
   * - DCO
     - 0.153 ps
     - 0.146 ps

On the schematic the measured spectra change rj far more. The model bench at tt reads rj_ps 2.595 ps, limit_cycle_ps 0.206 ps and bandwidth_mhz 0.97 MHz on the folded noise (signoff sim, commits f3c23b6 and d085245, with the same parameter set byte for byte), against 1.392 ps on the earlier noise. The output buffer is left out (four stages off their crossing). Those two runs still read the spurs by the earlier noiseless sweep, -61.5 dBc with pre-distortion and -51.3 dBc in fallback. The reference buffer's first stage has a white level that rolls off near 3.9 MHz, so its flicker at 10 kHz stands 150 times above its white level. The earlier rule, a corner read against the unfolded white density, understated the reference buffer's in-band flicker about 12 times and overstated the DTC's about 6 times. The table gives each share and its flicker corner as sampled, with the corner read against the unfolded white density in parentheses.

.. list-table::
   :header-rows: 1

   * - Source, tt schematic
     - Share of rj
     - Flicker corner as sampled
   * - reference buffer
     - 2.570 ps
     - 19.2 MHz (1.63 MHz)
   * - DTC
     - 0.853 ps
     - 0.81 MHz (4.70 MHz)
   * - detector
     - 0.147 ps
     - 1.36 MHz (37.9 MHz)
   * - divider
     - 0.110 ps
     - 0.93 kHz (227 kHz)
   * - DCO
     - 0.092 ps
     - 8.9 kHz (1/f^3 corner)

The shares do not add in quadrature. On the tt example (model, commit c4e214b) doubling the DTC's noise grows rj squared by 1.62 times its share squared, not 3, and narrows the loop from 5.30 to 3.15 MHz, because the bang-bang detector's gain falls as its input spread grows. The growth equals the share squared times (4 BW2 / BW1 - 1) within 30%. ``tests/test_model.py`` holds the plain rule as a listed miss and this one as a passing case.

Table training near an integer word
-----------------------------------

The table error δ reaches the detector through the loop's error response E(z) = 1 / (1 + L(z)), where L is the open loop from the decision through the PI filter and the DCO. With the tracking gear's integral share of 1/32 and a loop gain of about 0.17 a cycle, E has two real poles near 0.5 and 2.2 MHz and a double zero at DC, so its phase runs from 180° at low offsets to 0° above the bandwidth and its real part is negative below about 1.2 MHz. Sign LMS correlates the decision with the segment weights at the residue's sweep rate (frac(N) or 1 - frac(N) times the reference), so every mode of the table below 1.2 MHz grows. At 31.01 and 31.99 the sweep is 1 MHz, where Re E is largest in magnitude, and the table drifted without settling. At 31.001 and 30.5005 the sweep is 0.1 and 0.05 MHz, where the magnitude of E is small, so the drift was slow enough that the table held.

The lead rule filters the decisions by H(z) = -(32.5 - 31.5 z^-1) and pairs the result with the weights of the older edge. The cosine of the phase of H E stays above 0.31 from 1.5 kHz (the least sweep rate, one fraction LSB) to 50 MHz for a loop gain half and twice the typical one, against a negative value below 1.2 MHz for the sign rule. The typical loop gain here is that of the loop bench's tracking gear; the reset tracking gear of 4 codes doubles it, the upper end of that range (not analysed beyond it). The filter's DC gain is -1, and the decisions have zero mean in a type II loop, so the rule does not move the table's common mode. For two decisions s(m) and s(m+1), H gives -s(m+1) when they agree and 64 s(m) when they differ, so the update always opposes the newer decision and is 64 times larger after a change. No multiplier is needed.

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
