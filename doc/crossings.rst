Crossing corners
================

The three locked corners pair slow devices with heat and a low supply, and fast devices with cold and a high
supply, with the resistors and capacitors moving the same way as the devices. A block can still fail where the
specification's ranges cross the other way. Before the corners count as closed, each block's shortest bench runs
once at the four crossings below, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - res and cap
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.71
     - 85
     - low
   * - ff_rc_high
     - ff
     - 1.89
     - -40
     - high
   * - ss_rc_low
     - ss
     - 1.71
     - 85
     - low

Running the crossings
---------------------

``make crossings`` runs every block at every crossing, three runs at a time, and prints one summary line per
block, bench and crossing, with the rows that signoff judged. It keeps going after a failure and exits non-zero at
the end if any run failed or missed a row. Set ``CROSSINGS_BLOCKS`` (oscillator, pump, lockwin, divider, fcounter,
bias, bank) or ``CROSSINGS_CORNERS`` to run fewer, for example
``make crossings CROSSINGS_BLOCKS=lockwin CROSSINGS_CORNERS=ss_cold``. Each run logs to
``build/crossings/BENCH_CROSSING.log``, and the summary is kept in ``build/crossings/summary.txt``.

The signoff benches run through ``signoff sim`` on ``benches/crossings/crossings.toml``, which includes
``signoff/synth.toml`` and the crossings of ``benches/crossings/corners.toml``, so every row of the synthesizer is
judged at each crossing. The bank runs from ``benches/crossings/capbank.toml``, which includes
``signoff/capbank.toml`` and so simulates the extracted bank. Neither file sits in ``signoff/``, because CI runs
every configuration there. Every synthesizer bench is held at the crossing's own temperature with ``--at``, since
the cold rows fix their benches at -40 C. The pump runs without mismatch samples and is judged by the nominal row
``static_phase_nominal`` of ``crossings.toml``. The divider and fcounter decks run through ``benches/divider/run``,
which swaps the kit's res and cap files as signoff does, and the runner judges what they print. The oscillator
bench runs alone after the others, because its characterisation already runs three decks at once.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - crossings-2
     - The oscillator's two benches on their own, started 2026-12-22 17:11 UTC on the circuits of this change:
       ``signoff sim benches/crossings/crossings.toml tank`` and then ``... vco``, each with ``--corner C --at
       temp=T -j 1``, the four crossings side by side. The bank is the capacitance-only extraction.
   * - crossings-1
     - ``make crossings``, started 2026-12-22 15:37 UTC on commit 4a6bab2 with the drawn bank and the lock window
       of this change. The bank is the extracted layout (C only inside the oscillator benches, R and C in the bank's
       own bench), with 5 fF of estimated tank wiring. Every other block is the schematic. Its oscillator runs did
       not finish before the machine they ran on was shut down, and its logs went with it; the figures below were
       written here from those logs before then.
   * - crossings-0
     - The first ``make crossings``, started 15:08 UTC on the same commit with the lock window's 12.3 um ramp
       capacitors. Only its lock window figures are kept here.
   * - locked-1
     - ``signoff sim signoff/synth.toml lockwin -j 3``, started 15:30 UTC, every row at its own corners, with the new
       ramp capacitors.

Oscillator
----------

The tank bench gives the small-signal loop gain in band 15 at vmid, on the extracted bank, and ran to the end at
every crossing (crossings-2). The oscillator bench, which would give the range, the least band overlap and the
swing, did not finish at any crossing. In crossings-2 the four ran side by side with the oscillator bench at tt
and ss_hot, eighteen ngspice runs on 8 cores. Three were stopped after 57 minutes to let the others on, and the
one at ss_cold reached the bench's 60-minute time-out during its characterisation, as did the two at the locked
corners. The only curve points they left are those of band 0, the highest band, read here with ``measure freq``
from the characterisation's own waveforms. Band 0 at the top of the tuning window is the highest frequency that
the oscillator covers, and the row ``range_high`` asks for at least 2.005 GHz.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain, band 15
     - Band 0 at vtune 0.35 V and at the highest vtune reached (GHz)
     - Rows
     - Result
     - Run
   * - ss_cold
     - 4.187
     - 1.976; 2.112 at 1.36 V
     - tank_cold_gain (at least 2.5); range_high, band_overlap and range_low not measured
     - loop gain met; band 0 reaches 2.112 GHz; range and overlap open
     - crossings-2
   * - ff_hot_low
     - 3.945
     - 1.954; 2.035 at 0.955 V (run stopped)
     - tank_cold_gain; range rows not measured
     - loop gain met; range and overlap open
     - crossings-2
   * - ff_rc_high
     - 4.386
     - none (run stopped before its first curve deck ended)
     - tank_cold_gain; range rows not measured
     - loop gain met; range and overlap open
     - crossings-2
   * - ss_rc_low
     - 4.139
     - 1.979; 2.032 at 0.755 V (run stopped)
     - tank_cold_gain; range rows not measured
     - loop gain met; range and overlap open
     - crossings-2

For comparison, the same partial runs at the locked corners gave band 0 from 1.948 to 2.092 GHz at tt and from
1.918 to 2.053 GHz at ss_hot, at the ends of the tuning window. The oscillator bench at the crossings stays open
in ``signoff/pending``.

Pump and PFD
------------

The pump bench searches the static phase offset at 0.35 V, vmid and VDD - 0.35 V without mismatch. The locked row
``static_phase`` (60 ps) is judged under 16 mismatch samples, which were not run at the crossings. At the locked
corners the nominal figure is 15.9, 14.3 and 10.7 ps (tt, ss_hot, ff_cold).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static phase at 0.35 V, vmid, VDD - 0.35 V (ps)
     - Row
     - Result
     - Run
   * - ss_cold
     - 5.41, 4.34, 0.24
     - static_phase_nominal, at most 60 ps
     - met
     - crossings-1
   * - ff_hot_low
     - 2.82, 6.30, 15.26
     - static_phase_nominal, at most 60 ps
     - met
     - crossings-1
   * - ff_rc_high
     - 2.82, 5.82, 13.33
     - static_phase_nominal, at most 60 ps
     - met
     - crossings-1
   * - ss_rc_low
     - 1.37, 4.13, 8.06
     - static_phase_nominal, at most 60 ps
     - met
     - crossings-1

Lock window
-----------

The lock window bench finds the lead that each clock must have to be flagged. The rows are the project's
``lock_window_ref`` and ``lock_window_div`` (0.7 to 1.5 ns), ``lock_window_flagged`` (a 2 ns lead is flagged),
``lock_window_quiet`` (a 0.5 ns lead is not) and ``lock_window_false`` (no flag at zero lead or on the lagging
clock). In crossings-0 the window reached 1.71 and 1.73 ns at ss_cold, so the ramp capacitors were made smaller
(see below). Every row is met in crossings-1.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Window, reference and divided clock ahead (ns)
     - Smallest lead flagged, largest quiet (ns)
     - False flags
     - Result
     - Run
   * - ss_cold
     - 1.449, 1.449
     - 2, 1
     - 0
     - met
     - crossings-1
   * - ff_hot_low
     - 0.887, 0.887
     - 1, 0.5
     - 0
     - met
     - crossings-1
   * - ff_rc_high
     - 1.145, 1.168
     - 2, 1
     - 0
     - met
     - crossings-1
   * - ss_rc_low
     - 0.770, 0.793
     - 1, 0.5
     - 0
     - met
     - crossings-1
   * - ss_cold
     - 1.707, 1.730
     - 2, 1
     - 0
     - missed lock_window_ref and lock_window_div
     - crossings-0
   * - ff_hot_low
     - 1.051, 1.051
     - 2, 1
     - 0
     - met
     - crossings-0
   * - ff_rc_high
     - 1.355, 1.355
     - 2, 1
     - 0
     - met
     - crossings-0
   * - ss_rc_low
     - 0.934, 0.957
     - 1, 0.5
     - 0
     - met
     - crossings-0

The window search steps by 23 ps, so the figures are good to about that.

Divider and fcounter
--------------------

The divider deck runs the whole divider at 2 GHz through 120 ns at N = 24 and 120 ns at N = 25. The prescaler
deck runs the 4/5 prescaler alone at 2.6 GHz. The fcounter deck counts a 100 ns window of a 2 GHz clock, holds the
count and clears it. No row of the specification is on these decks, so the runner judges them: no divided period
may be wrong, and the divider must give at least 6 periods of each ratio and the prescaler at least 20 of 4 and 10
of 5 (about 8, 8, 25 and 12 fit in the decks). The fcounter must read exactly 200, hold it and clear to 0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Divider periods of 24, of 25, wrong; supply (uA)
     - Prescaler periods of 4, of 5, wrong
     - fcounter count, hold error, after clear
     - Result
     - Run
   * - ss_cold
     - 8, 9, 0; 90.8
     - 25, 12, 0
     - 200, 0, 0
     - met
     - crossings-1
   * - ff_hot_low
     - 8, 9, 0; 96.6
     - 25, 12, 0
     - 200, 0, 0
     - met
     - crossings-1
   * - ff_rc_high
     - 8, 9, 0; 100.0
     - 25, 12, 0
     - 200, 0, 0
     - met
     - crossings-1
   * - ss_rc_low
     - 8, 8, 0; 97.3
     - 25, 12, 0
     - 200, 0, 0
     - met
     - crossings-1

Bias
----

The bias deck (``benches/pump/bias_levels.cir``) loads the bias cell with the pump at code 16 and one unit of
each oscillator and buffer bias device. It has no row. The architecture sets vset at VDD/2, vlo and vhi one
eighteenth of VDD either side (about 0.1 V), and iref at 4/18 VDD across a res_high_po (10 uA at tt), so iref
follows the res corner and the pump trim takes it up. At tt the deck gives iref 10.07 uA, vset 0.8996 V and steps
of 98.6 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - iref (uA)
     - vset mid, lo, hi (V)
     - vbp and vbn unit currents (uA)
     - Supply on, off (uA)
     - Result
     - Run
   * - ss_cold
     - 8.86
     - 0.8534, 0.7597, 0.9471
     - 82.2, 47.4
     - 489, 0.0003
     - as designed
     - crossings-1
   * - ff_hot_low
     - 10.54
     - 0.8555, 0.7621, 0.9489
     - 100.8, 56.4
     - 597, 0.13
     - as designed
     - crossings-1
   * - ff_rc_high
     - 9.19
     - 0.9438, 0.8398, 1.0478
     - 87.4, 50.7
     - 518, 0.0005
     - as designed
     - crossings-1
   * - ss_rc_low
     - 11.32
     - 0.8558, 0.7628, 0.9488
     - 108.8, 59.7
     - 635, 0.004
     - as designed
     - crossings-1

vset stays within 1.7 mV of VDD/2 and the steps stay within 2 % of VDD/18 at every crossing. iref moves from
8.86 to 11.32 uA, 12 % below and 12 % above tt, with the res corner and VDD as designed.

Switched bank
-------------

The bank bench gives the least differential Q at 2 GHz over the 16 codes, on the extracted layout with R and C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least Q
     - Row
     - Result
     - Run
   * - ss_cold
     - 31.38
     - bank_q, at least 30
     - met
     - crossings-1
   * - ff_hot_low
     - 37.03
     - bank_q, at least 30
     - met
     - crossings-1
   * - ff_rc_high
     - 34.76
     - bank_q, at least 30
     - met
     - crossings-1
   * - ss_rc_low
     - 30.36
     - bank_q, at least 30
     - met, 1.2 % above the limit
     - crossings-1

Mended at the crossings
-----------------------

Lock window too long at ss, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each delay of the lock window is two ramps of a w=4 pfet_01v8_hvt pull-up into a MIM capacitor. At ss, 1.71 V
and -40 C with cap high, everything that slows the ramp adds up: slow devices, the hvt threshold rising in the
cold, the low supply and the larger MIM. The window reached 1.71 ns against the 1.5 ns row. The shortest window is
at tt, so the four ramp capacitors went from 12.3 to 11.45 um square (about 0.30 to 0.26 pF), which centres the
window between tt and ss_cold with about 50 ps to spare at each end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window at 12.3 um (ns)
     - Window at 11.45 um (ns)
     - Run
   * - tt
     - 0.91
     - 0.746
     - locked-1
   * - ss_hot
     - 1.31
     - 1.098
     - locked-1
   * - ff_cold
     - 1.00
     - 0.840
     - locked-1
   * - ss_hot at -40 C (ss_cold)
     - 1.707
     - 1.449
     - locked-1

The case is kept as the rows ``lock_window_ref_cold`` and ``lock_window_div_cold`` of ``signoff/synth.toml``:
the ss_hot corner at -40 C, which is exactly ss_cold.

What is not covered
-------------------

ff_rc_high and ss_rc_low pair the devices with the other passive corner, which a row of ``signoff/synth.toml``
cannot reach, because ``at`` moves only supply, temperature and parameters. A block that misses at one of them is
listed in ``signoff/pending`` instead. The pump's static phase under mismatch, the spur, the model and the whole
transistor loop were not run at the crossings.
