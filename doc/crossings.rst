Corner crossings
================

The sign-off corners tie each transistor corner to one supply, one temperature and one passive corner (ss with 1.71 V, 125 C and high resistors and capacitors, ff with 1.89 V, -40 C and low ones), and several rows add the other temperature end. The specification's ranges allow other combinations. Each block's shortest testbench is run once at four of them, outside CI, by ``make crossings``. Every figure here comes from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Stands for
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - slow and cold
   * - fast_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
     - fast and hot at low supply
   * - ss_passives_low
     - ss
     - 1.71 V
     - 125 C
     - low
     - passives against slow transistors
   * - ff_passives_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - passives against fast transistors

Running
-------

``benches/crossings.py`` writes a model header for each crossing in the form that ``signoff`` writes for its own corners: the kit's continuous parameter files for the transistor, resistor and capacitor corners, the model files, the transistor corner file and its specialised cells, the matching rescap files, ``.temp`` and ``.param vdd``. It concatenates the cells that the configuration lists for the bench and runs the bench's own command from the configuration with ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, ``SIGNOFF_CORNER``, ``SIGNOFF_PROCESS``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP`` and ``SIGNOFF_SEED`` (1) set. Each bench runs as its own process in ``build/crossings/<crossing>/<bench>/``.

``SIGNOFF_CORNER`` carries the crossing's name and ``SIGNOFF_PROCESS`` its transistor corner. The benches take temperature and supply from the header and use the corner name only to name folders, so a name that no configured corner has runs unchanged.

The benches are dtc, detector, div (its count), divspeed (its frequency sweep), dco, edges (the reference and output buffers) and bias, longest first. At most two ngspice processes run at once, and the dtc bench counts as two because it runs two of its own. ``--jobs 1`` runs one bench at a time on a loaded machine (the dtc bench still runs its own two), ``--crossing`` and ``--bench`` select a part, and ``--commit`` runs a clean copy of a commit instead of the working tree.

A bench that exits non-zero, prints no figure or prints a figure that is not a finite number is reported as failed with its last message, and never dropped. Every figure that a row of the configuration or of the locked limits holds is judged against that row's limit, including rows bound to one corner, which the table marks. The records go to ``build/crossings/results.json`` and the judged table to ``build/crossings/table.rst``, and a rerun replaces only the records of the benches it runs. The command exits 1 when any line failed or missed its row. ``--judge`` judges the stored records again without running a bench.

Results
-------

The table below comes from the schematic, in runs of a clean copy of commit a605603 on 2026-12-20.

Note that slow_cold is the ss corner's -40 C point, which the rows that name both temperature ends (``at``) already reach in sign-off. It is new for every other row. The other three crossings are new for every row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Block
     - Row
     - Figure
     - Limit
     - Result
   * - slow_cold
     - velspur_dtc
     - dtc_inl
     - 0.8509
     - <= 1.5 ps
     - met
   * - slow_cold
     - velspur_dtc
     - dtc_inl_harmonic
     - 0.5324
     - <= 1.2 ps
     - met
   * - slow_cold
     - velspur_dtc
     - dtc_lsb
     - 0.7182
     - 0.16 to 1.04 ps
     - met
   * - slow_cold
     - velspur_dtc
     - dtc_range
     - 1470
     - >= 360 ps
     - met (row binds at ff only)
   * - slow_cold
     - velspur_bbpd
     - bbpd_offset
     - 1.256
     - -3 to 3 ps
     - met
   * - slow_cold
     - velspur_bbpd
     - bbpd_offset_shift
     - 0.148
     - <= 0.5 ps
     - met
   * - slow_cold
     - velspur_divcell
     - div_count
     - 0
     - <= 0
     - met
   * - slow_cold
     - velspur_divcell
     - div_delay
     - 0.1113
     - <= 0.5 ps
     - met
   * - slow_cold
     - velspur_divcell
     - div_fmax
     - 3.609
     - >= 3.6 GHz
     - met (row binds at ss only)
   * - slow_cold
     - velspur_dco
     - dco_fine_step
     - 32.98
     - >= 0 kHz
     - met
   * - slow_cold
     - velspur_dco
     - dco_toggle
     - 0.256
     - <= 0.5 ps
     - met
   * - slow_cold
     - velspur_dco
     - dco_low
     - 2.734
     - <= 3.05 GHz
     - met
   * - slow_cold
     - velspur_dco
     - dco_high
     - 3.484
     - >= 3.2 GHz
     - met
   * - slow_cold
     - velspur_dco
     - dco_overlap
     - 52.5
     - >= 30 %
     - met
   * - slow_cold
     - velspur_refbuf
     - refbuf_duty
     - 47.42
     - 45 to 55 %
     - met
   * - slow_cold
     - velspur_outbuf
     - outbuf_duty
     - 50.41
     - 48 to 52 %
     - met
   * - slow_cold
     - velspur_bias
     - bias_start
     - 0
     - <= 0
     - met
   * - fast_hot_low
     - velspur_dtc
     - dtc_inl
     - 0.5489
     - <= 1.5 ps
     - met
   * - fast_hot_low
     - velspur_dtc
     - dtc_inl_harmonic
     - 0.2866
     - <= 1.2 ps
     - met
   * - fast_hot_low
     - velspur_dtc
     - dtc_lsb
     - 0.2017
     - 0.16 to 1.04 ps
     - met
   * - fast_hot_low
     - velspur_dtc
     - dtc_range
     - 412.9
     - >= 360 ps
     - met (row binds at ff only)
   * - fast_hot_low
     - velspur_bbpd
     - bbpd_offset
     - -0.1983
     - -3 to 3 ps
     - met
   * - fast_hot_low
     - velspur_bbpd
     - bbpd_offset_shift
     - 0.03519
     - <= 0.5 ps
     - met
   * - fast_hot_low
     - velspur_divcell
     - div_count
     - 0
     - <= 0
     - met
   * - fast_hot_low
     - velspur_divcell
     - div_delay
     - 0.03207
     - <= 0.5 ps
     - met
   * - fast_hot_low
     - velspur_divcell
     - div_fmax
     - 4.397
     - >= 3.6 GHz
     - met (row binds at ss only)
   * - fast_hot_low
     - velspur_dco
     - dco_fine_step
     - 20.07
     - >= 0 kHz
     - met
   * - fast_hot_low
     - velspur_dco
     - dco_toggle
     - 0.1517
     - <= 0.5 ps
     - met
   * - fast_hot_low
     - velspur_dco
     - dco_low
     - 2.889
     - <= 3.05 GHz
     - met
   * - fast_hot_low
     - velspur_dco
     - dco_high
     - 3.53
     - >= 3.2 GHz
     - met
   * - fast_hot_low
     - velspur_dco
     - dco_overlap
     - 48.36
     - >= 30 %
     - met
   * - fast_hot_low
     - velspur_refbuf
     - refbuf_duty
     - 49.17
     - 45 to 55 %
     - met
   * - fast_hot_low
     - velspur_outbuf
     - outbuf_duty
     - 50.54
     - 48 to 52 %
     - met
   * - fast_hot_low
     - velspur_bias
     - bias_start
     - 0
     - <= 0
     - met
   * - ss_passives_low
     - velspur_dtc
     - dtc_inl
     - 1.143
     - <= 1.5 ps
     - met
   * - ss_passives_low
     - velspur_dtc
     - dtc_inl_harmonic
     - 0.6554
     - <= 1.2 ps
     - met
   * - ss_passives_low
     - velspur_dtc
     - dtc_lsb
     - 0.1948
     - 0.16 to 1.04 ps
     - met
   * - ss_passives_low
     - velspur_dtc
     - dtc_range
     - 398.8
     - >= 360 ps
     - met (row binds at ff only)
   * - ss_passives_low
     - velspur_bbpd
     - bbpd_offset
     - -0.09874
     - -3 to 3 ps
     - met
   * - ss_passives_low
     - velspur_bbpd
     - bbpd_offset_shift
     - 0.06727
     - <= 0.5 ps
     - met
   * - ss_passives_low
     - velspur_divcell
     - div_count
     - 0
     - <= 0
     - met
   * - ss_passives_low
     - velspur_divcell
     - div_delay
     - 0.1287
     - <= 0.5 ps
     - met
   * - ss_passives_low
     - velspur_divcell
     - div_fmax
     - 3.608
     - >= 3.6 GHz
     - met (row binds at ss only)
   * - ss_passives_low
     - velspur_dco
     - dco_fine_step
     - 19.25
     - >= 0 kHz
     - met
   * - ss_passives_low
     - velspur_dco
     - dco_toggle
     - 0.0483
     - <= 0.5 ps
     - met
   * - ss_passives_low
     - velspur_dco
     - dco_low
     - 2.937
     - <= 3.05 GHz
     - met
   * - ss_passives_low
     - velspur_dco
     - dco_high
     - 3.602
     - >= 3.2 GHz
     - met
   * - ss_passives_low
     - velspur_dco
     - dco_overlap
     - 48.26
     - >= 30 %
     - met
   * - ss_passives_low
     - velspur_refbuf
     - refbuf_duty
     - 48.31
     - 45 to 55 %
     - met
   * - ss_passives_low
     - velspur_outbuf
     - outbuf_duty
     - 50.37
     - 48 to 52 %
     - met
   * - ss_passives_low
     - velspur_bias
     - bias_start
     - 0
     - <= 0
     - met
   * - ff_passives_high
     - velspur_dtc
     - dtc_inl
     - 0.2412
     - <= 1.5 ps
     - met
   * - ff_passives_high
     - velspur_dtc
     - dtc_inl_harmonic
     - 0.1322
     - <= 1.2 ps
     - met
   * - ff_passives_high
     - velspur_dtc
     - dtc_lsb
     - 0.6591
     - 0.16 to 1.04 ps
     - met
   * - ff_passives_high
     - velspur_dtc
     - dtc_range
     - 1349
     - >= 360 ps
     - met (row binds at ff only)
   * - ff_passives_high
     - velspur_bbpd
     - bbpd_offset
     - -0.141
     - -3 to 3 ps
     - met
   * - ff_passives_high
     - velspur_bbpd
     - bbpd_offset_shift
     - 0.02945
     - <= 0.5 ps
     - met
   * - ff_passives_high
     - velspur_divcell
     - div_count
     - 0
     - <= 0
     - met
   * - ff_passives_high
     - velspur_divcell
     - div_delay
     - 0.02602
     - <= 0.5 ps
     - met
   * - ff_passives_high
     - velspur_divcell
     - div_fmax
     - 4.397
     - >= 3.6 GHz
     - met (row binds at ss only)
   * - ff_passives_high
     - velspur_dco
     - dco_fine_step
     - 34.04
     - >= 0 kHz
     - met
   * - ff_passives_high
     - velspur_dco
     - dco_toggle
     - 0.0004541
     - <= 0.5 ps
     - met
   * - ff_passives_high
     - velspur_dco
     - dco_low
     - 2.681
     - <= 3.05 GHz
     - met
   * - ff_passives_high
     - velspur_dco
     - dco_high
     - 3.383
     - >= 3.2 GHz
     - met
   * - ff_passives_high
     - velspur_dco
     - dco_overlap
     - 52.53
     - >= 30 %
     - met
   * - ff_passives_high
     - velspur_refbuf
     - refbuf_duty
     - 48.56
     - 45 to 55 %
     - met
   * - ff_passives_high
     - velspur_outbuf
     - outbuf_duty
     - 48.88
     - 48 to 52 %
     - met
   * - ff_passives_high
     - velspur_bias
     - bias_start
     - 0
     - <= 0
     - met

Every row met at every crossing. The divider, whose fifth-cell latch failed at slow_cold in an earlier run, now counts every cycle there, and the DCO's toggle costs at most 0.256 ps. The detector's offset stays within -0.20 to +1.26 ps and its shift with the ratio within 0.15 ps. The divider's speed at ss_passives_low is 3.608 GHz against the 3.6 GHz of its row, which leaves little margin. The DTC's LSB at ss_passives_low is 0.195 ps against the 0.16 ps floor, and its range 399 ps.

Figures that no row holds are compared with the architecture's budgets below. The bias outputs leave the 0.8 to 1.3 times nominal (40 to 65 uA) of the architecture where resistors and transistors pull the same way.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias output (uA)
     - Bias power (mW)
     - DTC bit error (LSB)
     - DCO amplitude (V)
     - DCO power (mW)
     - Divider power (mW)
     - Output buffer power (mW)
     - Detector decision (ns)
   * - slow_cold
     - 41.0
     - 0.34
     - 0.34
     - 0.964
     - 6.62
     - 2.49
     - 2.30
     - 0.61
   * - fast_hot_low
     - 63.9
     - 0.55
     - 2.19
     - 1.209
     - 11.42
     - 2.92
     - 2.88
     - 0.45
   * - ss_passives_low
     - 70.5
     - 0.60
     - 2.33
     - 1.251
     - 10.18
     - 2.74
     - 2.56
     - 0.64
   * - ff_passives_high
     - 38.9
     - 0.37
     - 0.47
     - 1.042
     - 9.28
     - 3.29
     - 3.22
     - 0.35

The four bias outputs are equal at every crossing. Both bias cores give more current as the resistance falls, and the threshold core also at the slow corner's higher threshold, so slow transistors with low resistors give the most and fast transistors with high resistors the least. The configured corners pair each transistor corner with the passive corner that offsets it. The DCO's amplitude at slow_cold, 0.964 V, is under the 1.0 V that the architecture asks at ss, as at the ss corner's -40 C point. The power budgets are set at tt and are not judged here.

Cost
----

CPU seconds of each bench, its own and its simulators', from the same runs. The whole set took 4379 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dtc
     - div
     - divspeed
     - edges
     - bias
     - dco
     - detector
   * - slow_cold
     - 215
     - 155
     - 107
     - 5
     - 1
     - 210
     - 343
   * - fast_hot_low
     - 381
     - 144
     - 100
     - 5
     - 1
     - 196
     - 311
   * - ss_passives_low
     - 404
     - 119
     - 92
     - 4
     - 1
     - 186
     - 326
   * - ff_passives_high
     - 234
     - 155
     - 110
     - 7
     - 1
     - 221
     - 344
