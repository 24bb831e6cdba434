Model
=====

The model steps the loop once a reference cycle, edge by edge. The logic is a bit-exact mirror of the RTL, and the analog blocks are curves and noise figures measured at one corner. It lives in the Python package ``velspur`` under ``model/``, and a bench calls ``velspur.loop``, ``velspur.jitter`` and ``velspur.spur`` with a parameter set (``velspur.params.Parameters``, saved as JSON).

Logic mirror
------------

``velspur.logic`` has one class a module: ``Modulator``, ``Dpd``, ``LoopFilter``, and ``Logic`` for the reset synchroniser, restart, the decision capture and the falling-edge output registers of ``velspur_logic``. Each keeps its module's registers with the RTL's word widths, saturation, rounding and reset values, and each latency is a named constant. ``rise()`` evaluates every register from the values held before the edge, as the nonblocking assignments do, and ``fall(late)`` captures the decision and re-times the DTC code and the ratio. The test ``tests/test_model_logic.py`` drives the RTL in Icarus and the mirror with the same seeded decisions at N = 31.25, 30.72 and 31.01, with pre-distortion and fallback and the gain guard at both limits, and compares the DTC code, the ratio, the fine code and ``gain_limit`` every cycle.

Loop equations
--------------

Cycle 0 is the reference edge at which restart falls. At reference edge k the logic's rising edge runs first, and the fine code it gives reaches the DCO after ``fine_lag_s``. The edges of cycle k are then

* ckref at t_ref(k) = k T + n_ref(k),
* ckdtc at t_dtc(k) = t_ref(k) + D(c(k)) + n_dtc(k), with c(k) the code set at the falling edge before,
* ckdiv at t_div(k) = t(Φ(k)) + d(R(k)) + n_div(k), where Φ(k) = Φ(k-1) + R(k) counts DCO periods, R(k) is the ratio that the divider loaded at its previous edge, t(Φ) is the instant at which the DCO's phase reaches Φ, and d(R) is the divider's delay after ratio R.

The DCO's phase is integrated in closed form between changes of its frequency

    f(k) = F(coarse, medium, fine(k)) + S (T(k) - T0) + δf(k),

where F is the fitted tuning law, S the temperature slope and δf the DCO's frequency noise. The detector decides late when t_div(k) - t_dtc(k) + n_det(k) exceeds its offset, and the decision goes to the logic's falling edge, so the loop filter uses it one edge later and the table two edges later, as in the RTL. The analog part starts at cycle 4, the first divider edge to meet a code from a full pipeline, with the divider's edge placed at the given start error from the DTC's.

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

The presets follow the loop bench. The bands are the codes that put the fine code nearest its middle at N times the reference, the table is read from the DTC curve with entry 0 at code 32, so that the LMS can move it down, and the gears move the phase by 1.2 ps a cycle in the fast gear and the frequency by 50 kHz in the tracking gear.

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
     - the worst in-band tone over the sweep of words, every noise source on. Each word runs in blocks of 4096 cycles until no entry of the table moved more than 2 codes over a block, at most 12 blocks, and its tones are then read over 16384 cycles. In-band means offsets up to the loop bandwidth and never below 2 MHz.
   * - trajectory
     - ``velspur.loop.trajectory``: t(ckdiv) - t(ckdtc) at each cycle from presets and a start error, noiseless, for the comparison with the transistor run

The bandwidth is that of the tracking gear linearised about the detector's input spread σ. The detector's gain is (2/π)^(1/2) / σ and a decision moves the time by β K T / f for one cycle, where K is the fine gain, so the loop gain a cycle is their product and the bandwidth is that gain times the reference rate over 2π.

Lock time from enable is not modelled, because the sequencer, band search and lock detector are not in the RTL that the mirror follows.

Spur finder
-----------

``python3 -m velspur.spur EDGES --carrier-hz F`` reads edge times in seconds, one a line, and prints each tone above the floor as its offset in Hz and its level in dBc at F, worst first. It needs at least 256 edges and exits non-zero on a missing, short or garbled file. The time error is the edge times less their least-squares line, and its spectrum is taken with a four-term Blackman-Harris window. A tone's amplitude A comes from the power of its whole main lobe, so that it does not depend on where the tone falls between bins, and its level is 20 log10(π F A). The floor is 20 dB over the median bin, 80 dB under the largest bin, and never below a tone of 1 as, the resolution of the edge files. ``velspur.spur.tones`` does the same for a list of edges in a program.

Results at the typical corner
-----------------------------

These figures come from the model with the typical parameter set in ``tests/cases/model/tt.json``, whose curves are typed in from the schematic results of the sign-off run and whose noise figures are the block budgets of the architecture, because no noise bench has run yet. They were made by ``python3 -m velspur.figures tests/cases/model/tt.json --sweep`` on commit 30e1743, in 18 CPU seconds. They are no sign-off figures. Random jitter and phase noise from the model are estimates from simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - rj_ps, all sources
     - 0.41 ps
   * - reference buffer share
     - 0.28 ps
   * - DTC share
     - 0.19 ps
   * - detector share
     - 0.14 ps
   * - divider share
     - 0.13 ps
   * - DCO share
     - 0.14 ps
   * - output buffer share
     - 0.01 ps
   * - limit cycle with no noise
     - 0.19 ps
   * - loop bandwidth
     - 2.69 MHz
   * - spur_dpd_dbc
     - -57.8 dBc at N = 31.62
   * - spur_fallback_dbc
     - -45.2 dBc at N = 31.99

The sweep, worst in-band tone at each word in dBc, on the typical example and on its two variants with the DTC's delay curve scaled to 0.45 and 2 times the typical codes a DCO period (``dtc_gain_0p45.json`` and ``dtc_gain_2.json``, like the slow and fast corners). Every word settled within 8192 cycles. The variants took 18 CPU seconds each.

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
     - -60.2
     - -56.8
     - -57.4
     - -59.6
     - -60.5
     - -51.2
   * - 30.5500
     - -59.6
     - -59.0
     - -58.8
     - -59.0
     - -59.0
     - -59.1
   * - 30.6300
     - -61.8
     - -59.5
     - -60.6
     - -59.6
     - -61.3
     - -58.4
   * - 30.7200
     - -60.9
     - -61.2
     - -59.8
     - -60.5
     - -61.9
     - -59.1
   * - 30.8100
     - -58.2
     - -57.7
     - -59.1
     - -58.5
     - -58.5
     - -58.3
   * - 30.9000
     - -59.5
     - -58.5
     - -58.7
     - -59.3
     - -59.6
     - -56.7
   * - 30.9900
     - -61.8
     - -45.8
     - -61.7
     - -52.1
     - -60.8
     - -40.1
   * - 31.0010
     - -58.6
     - -45.8
     - -55.2
     - -51.9
     - -59.7
     - -40.2
   * - 31.0100
     - -59.7
     - -45.3
     - -59.4
     - -51.7
     - -60.5
     - -39.5
   * - 31.1300
     - -60.0
     - -60.3
     - -60.2
     - -60.7
     - -60.1
     - -59.2
   * - 31.2500
     - -59.4
     - -56.4
     - -58.2
     - -60.1
     - -58.7
     - -58.8
   * - 31.3700
     - -61.9
     - -59.3
     - -60.6
     - -61.9
     - -60.6
     - -58.5
   * - 31.5000
     - -60.5
     - -59.8
     - -58.6
     - -59.0
     - -59.4
     - -59.2
   * - 31.6200
     - -57.8
     - -58.8
     - -56.4
     - -59.2
     - -58.1
     - -56.9
   * - 31.7500
     - -57.8
     - -57.8
     - -58.4
     - -58.4
     - -58.4
     - -57.3
   * - 31.8700
     - -59.7
     - -60.0
     - -58.7
     - -58.6
     - -58.4
     - -57.6
   * - 31.9900
     - -58.7
     - -45.2
     - -59.0
     - -50.6
     - -58.9
     - -39.5

Table training near an integer word
-----------------------------------

The table error δ reaches the detector through the loop's error response E(z) = 1 / (1 + L(z)), where L is the open loop from the decision through the PI filter and the DCO. With the tracking gear's integral share of 1/32 and a loop gain of about 0.17 a cycle, E has two real poles near 0.5 and 2.2 MHz and a double zero at DC, so its phase runs from 180° at low offsets to 0° above the bandwidth and its real part is negative below about 1.2 MHz. Sign LMS correlates the decision with the segment weights at the residue's sweep rate (frac(N) or 1 - frac(N) times the reference), so every mode of the table below 1.2 MHz grows. At 31.01 and 31.99 the sweep is 1 MHz, where Re E is largest in magnitude, and the table drifted without settling. At 31.001 and 30.5005 the sweep is 0.1 and 0.05 MHz, where the magnitude of E is small, so the drift was slow enough that the table held.

The lead rule filters the decisions by H(z) = -(32.5 - 31.5 z^-1) and pairs the result with the weights of the older edge. The cosine of the phase of H E stays above 0.31 from 1.5 kHz (the least sweep rate, one fraction LSB) to 50 MHz for a loop gain half and twice the typical one, against a negative value below 1.2 MHz for the sign rule. The filter's DC gain is -1, and the decisions have zero mean in a type II loop, so the rule does not move the table's common mode. For two decisions s(m) and s(m+1), H gives -s(m+1) when they agree and 64 s(m) when they differ, so the update always opposes the newer decision and is 64 times larger after a change. No multiplier is needed.

The rule is ``Dpd(rule=LEAD_RULE)`` in ``velspur.logic``. ``Dpd`` and ``Settings`` keep the sign rule as their default while the RTL has it, so that the mirror test holds against the RTL. ``velspur.loop.Loop``, the sweep and the figures use the lead rule with the gain range of 300 to 2000 codes that the architecture gives.

.. list-table::
   :header-rows: 1

   * - Item
     - Lead rule, as the RTL must copy it
   * - entries
     - 24 bits, 12 fraction bits. The code path reads the upper 18 bits (6 fraction bits) as before, and presets load into bits 23 to 12.
   * - index and weight delay
     - four stages instead of three, so the read stage holds edge m when the decision on edge m + 1 arrives
   * - decision register
     - one flop holding the decision used at the previous edge, s(m)
   * - step
     - step_upper = weight >> (16 - mu) and step_lower = 2^mu - step_upper as before, now in units of 2^-12 code, each shifted left by 6 when s(m+1) differs from s(m)
   * - direction
     - raise both entries when s(m+1) is early, lower them when it is late, saturating at 0 and 2^24 - 1
   * - gain guard
     - on the upper 18 bits, with the direction above in place of the decision
   * - cost
     - 102 table flops for the fraction bits, 12 flops of delay, one decision flop, 6 bits more in the two write adders and a two-way shift select. No multiplier.

The step sizes are those of the sign rule for a changed decision (1/16 code in tracking, 1/2 code in the fast gear) and 64 times smaller for a repeated one.

The lead rule does not pull in a table gain 10% low at 31.01 in the tracking gear. The resulting 10 ps sawtooth saturates the detector, so the linear response above no longer holds. Gain acquisition must therefore run with the sign rule before the lead rule takes over in tracking. The case stays in ``tests/test_model_loop.py`` as an expected failure.
