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

These figures come from the model with the typical parameter set in ``tests/cases/model/tt.json``, whose curves are typed in from the schematic results of the sign-off run and whose noise figures are the block budgets of the architecture, because no noise bench has run yet. They were made by ``python3 -m velspur.figures tests/cases/model/tt.json --sweep`` on commit 653ea5d, in 20 CPU seconds. They are no sign-off figures. Random jitter and phase noise from the model are estimates from simulated sensitivities and device noise.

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
     - -28.9 dBc at N = 31.99, table not settled
   * - spur_fallback_dbc
     - -41.4 dBc at N = 31.99

The sweep, worst in-band tone at each word in dBc:

.. list-table::
   :header-rows: 1

   * - N
     - pre-distortion
     - settled
     - fallback
     - settled
   * - 30.5005
     - -57.34 at 0.10 MHz
     - yes
     - -58.04 at 0.10 MHz
     - yes
   * - 30.5500
     - -59.08 at 1.64 MHz
     - yes
     - -59.13 at 1.66 MHz
     - yes
   * - 30.6300
     - -60.20 at 2.23 MHz
     - yes
     - -60.88 at 2.23 MHz
     - yes
   * - 30.7200
     - -60.21 at 2.23 MHz
     - yes
     - -60.36 at 1.64 MHz
     - yes
   * - 30.8100
     - -59.18 at 2.23 MHz
     - yes
     - -59.09 at 1.86 MHz
     - yes
   * - 30.9000
     - -59.23 at 0.55 MHz
     - yes
     - -59.18 at 1.86 MHz
     - yes
   * - 30.9900
     - -45.89 at 0.99 MHz
     - yes
     - -42.59 at 1.00 MHz
     - yes
   * - 31.0010
     - -51.96 at 0.50 MHz
     - yes
     - -45.73 at 0.10 MHz
     - yes
   * - 31.0100
     - -30.78 at 0.99 MHz
     - no
     - -41.70 at 1.00 MHz
     - yes
   * - 31.1300
     - -60.22 at 2.23 MHz
     - yes
     - -59.57 at 0.54 MHz
     - yes
   * - 31.2500
     - -60.46 at 0.55 MHz
     - yes
     - -59.25 at 2.34 MHz
     - yes
   * - 31.3700
     - -60.29 at 2.23 MHz
     - yes
     - -60.59 at 1.66 MHz
     - yes
   * - 31.5000
     - -60.94 at 1.66 MHz
     - yes
     - -60.49 at 1.64 MHz
     - yes
   * - 31.6200
     - -59.72 at 1.86 MHz
     - yes
     - -58.00 at 1.86 MHz
     - yes
   * - 31.7500
     - -58.78 at 2.50 MHz
     - yes
     - -60.53 at 1.64 MHz
     - yes
   * - 31.8700
     - -59.66 at 2.23 MHz
     - yes
     - -59.95 at 2.21 MHz
     - yes
   * - 31.9900
     - -28.88 at 0.99 MHz
     - no
     - -41.37 at 1.00 MHz
     - yes

With pre-distortion the table does not settle at 31.01 and 31.99, where the fractional tone lies at 1 MHz inside the loop bandwidth, and the shape of the table drifts away from the DTC's curve. Plain sign LMS there trains on the error after the loop's error response, as the architecture's Logic section warns. The test of that case stays in ``tests/test_model_loop.py`` as an expected failure.
