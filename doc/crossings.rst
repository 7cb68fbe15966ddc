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
bias, vtmon, bank) or ``CROSSINGS_CORNERS`` to run fewer, for example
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
   * - crossings-6
     - ``python3 benches/crossings/crossings.py --blocks vtmon -j 2``, every crossing, started 2026-12-24 08:24 UTC
       on commit d2d9026, the vtune monitor alone, on its schematic. No other block was run.
   * - crossings-5
     - ``make crossings CROSSINGS_BLOCKS=bias,oscillator``, every crossing, started 2026-12-23 16:11 UTC on commit
       5954195, with the oscillator tail's own bias branch, C1 of 48 pF and the mended presets, beside the clean-clone
       rehearsal ci-7. The bank is the capacitance-only extraction. The pump, lock window, divider, fcounter and
       bank, whose circuits have not changed since, were not run again.
   * - crossings-4
     - The oscillator's two benches at ss_cold and ss_rc_low only, after the mend of the characterisation's
       presets (see below): ``make crossings CROSSINGS_BLOCKS=oscillator CROSSINGS_CORNERS=ss_cold``, started
       2026-12-23 15:15 UTC on commit b296ca4, and then ``... CROSSINGS_CORNERS=ss_rc_low``, started 15:32 UTC on
       commit 1465695, which changes only unit tests. The bank is the capacitance-only extraction, as in
       crossings-3. ff_hot_low and ff_rc_high were not run again, and no other block was run.
   * - crossings-3
     - The oscillator's two benches, ``make crossings CROSSINGS_BLOCKS=oscillator CROSSINGS_CORNERS=C`` for one
       crossing at a time in two chains (ss_cold then ff_hot_low, ff_rc_high then ss_rc_low), started 2026-12-23
       08:00 UTC on commit 1d8d3c4. The bank inside both benches is the capacitance-only extraction of the drawn
       bank, with the folded bias resistors, the merged switch fingers and KLU. Every other block is the
       schematic. The four curve runs at ss_cold that its failure cut short were run again at 08:55 UTC with
       ngspice alone, from the characterisation's own deck.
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

The tank bench gives the small-signal loop gain in band 15 at vmid. The oscillator bench gives the lowest and
highest frequency that the bands cover over the tuning window (0.35 V to VDD - 0.35 V), the least overlap of
adjacent bands and the tank swing, all from its own characterisation of that crossing. The swing has no row. In
crossings-3 the tank bench met its row at every crossing, and the oscillator bench ran to the end and met every row
at ff_hot_low and ff_rc_high. At ss_cold and ss_rc_low the characterisation stopped on one of its own settling
checks, so the bench printed no figure and signoff marked its rows not measured. After the characterisation's
presets were mended (below), crossings-4 ran both benches again at ss_cold and ss_rc_low, and the oscillator bench
ran to the end and met every row at both. crossings-5 ran both benches at all four crossings on the final circuits,
and every row was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain, band 15
     - Lowest and highest frequency (GHz)
     - Least overlap (%)
     - Tank swing (Vpp)
     - Result
     - Run
   * - ss_cold
     - 4.372
     - 1.718, 2.169
     - 79.2
     - 2.050
     - met
     - crossings-5
   * - ff_hot_low
     - 4.066
     - 1.763, 2.134
     - 84.7
     - 1.922
     - met
     - crossings-5
   * - ff_rc_high
     - 4.562
     - 1.682, 2.126
     - 82.5
     - 1.933
     - met
     - crossings-5
   * - ss_rc_low
     - 4.249
     - 1.785, 2.161
     - 84.3
     - 2.181
     - met
     - crossings-5
   * - ss_cold
     - 4.321
     - 1.718, 2.173
     - 79.2
     - 2.037
     - met
     - crossings-4
   * - ff_hot_low
     - 4.051
     - 1.763, 2.135
     - 84.7
     - 1.918
     - met
     - crossings-3
   * - ff_rc_high
     - 4.528
     - 1.683, 2.129
     - 82.5
     - 1.925
     - met
     - crossings-3
   * - ss_rc_low
     - 4.246
     - 1.785, 2.161
     - 84.3
     - 2.183
     - met
     - crossings-4
   * - ss_cold
     - 4.321
     - (1.718, 2.173)
     - (79.2)
     - 2.037
     - loop gain met; bench failed its own check, range and overlap not measured
     - crossings-3
   * - ss_rc_low
     - 4.246
     - not measured
     - not measured
     - 2.183
     - loop gain met; bench failed its own check, range and overlap not measured
     - crossings-3

The rows are ``range_low`` (at most 1.915 GHz), ``range_high`` (at least 2.005 GHz), ``band_overlap`` (at least 30
%) and ``tank_cold_gain`` (at least 2.5). At ff_hot_low and ff_rc_high the tuning gain in band 8 was 141.7 and
136.0 MHz/V, and the supply pushing -250 and -244 MHz/V at DC and 66 and 57 MHz/V for a 10 MHz tone. The whole
oscillator bench took 27 and 40 minutes, against its 150-minute time-out, with the rest of the machine loaded.

At ss_cold the characterisation stopped in its last curve deck, because in band 15 at vtune 1.36 V the channel
nodes sat 2.0006 mV from their settled level in the frequency window, against the 2 mV that a curve run may leave
(``doc/failures.rst``, Channel nodes still settling at the top of the window at ss_cold). The figures in
parentheses are not the bench's. They were read with the characterisation's own curve and band measures from its 76
finished curve runs and from the four runs of the deck that the failure cut short, run again on their own from the same
deck. They include the run that failed the check, whose 2 mV moves its frequency by about 0.1 MHz. At ss_rc_low the
characterisation failed before its curve runs, because after six preset passes the quiet node of band 3 still
started 1.06 mV from its settled level, against 1 mV (``doc/failures.rst``, Quiet node preset overshot at
ss_rc_low). The swing at both comes from the bench's own pushing runs in band 8 at vmid, which finished before the
characterisation, read as the bench reads them.

Both failures were in the characterisation's presets of the varactor bias nodes, not in the oscillator. The
characterisation now finds each band's presets at both ends of the tuning window as well as at vmid, and solves
the quiet node and the channels together at each step (``doc/failures.rst``, both notes), with the 1 mV and 2 mV
checks and the six passes unchanged. In crossings-4 every band started within 0.09 mV of its settled level at
ss_cold and within 0.11 mV at ss_rc_low, at all three levels (band 3's quiet node, 1.06 mV in crossings-3, started
within 0.01 mV). In the frequency windows the channels sat at most 1.80 mV low at ss_cold (band 0 at 0.955 V; at
1.36 V 1.32 to 1.60 mV, against 2.0006 mV before) and 0.81 mV at ss_rc_low, against 2 mV. The ss_cold margin is
thin, about 10 %. The tank bench's loop gain and the swing in crossings-4 are the same as in crossings-3, and the
range and overlap at ss_cold are those read from crossings-3's runs. The tuning gain in band 8 was 130.9
and 134.7 MHz/V, and the supply pushing -223 and -238 MHz/V at DC and 46 and 71 MHz/V for a 10 MHz tone. The
oscillator bench took 16.1 and 14.2 minutes, its characterisation 14.5 and 12.4.

The mend changes the characterisation, and so every oscillator figure at the locked corners. crossings-5
and ci-7 ran it at the four crossings and the three locked corners with the final circuits. In crossings-5 the
channels sat at most 0.87 mV from their settled level in the frequency windows (ss_cold), against the 2 mV check,
and 0.18 to 0.52 mV at the other three crossings. The supply pushing was -210, -237, -227 and -227 MHz/V at DC and
72, 85, 76 and 91 MHz/V for a 10 MHz tone (ss_cold, ff_hot_low, ff_rc_high, ss_rc_low). The oscillator bench took
19.3, 22.2, 17.7 and 13.8 minutes beside the rehearsal.

In crossings-2, before the speed-up, the oscillator bench finished at no crossing. The run at ss_cold reached the
bench's time-out, then 60 minutes, and the other three were stopped.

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

In crossings-5, with the oscillator tail's own bias branch, the deck gave iref 8.86, 10.55, 9.19 and 11.33 uA, vbp
unit currents of 83.7, 101.3, 88.4 and 108.9 uA and supply currents of 625, 756, 657 and 805 uA (ss_cold,
ff_hot_low, ff_rc_high, ss_rc_low), with vset and its steps as in crossings-1. The supply rose by 135 to 210 uA with
the new branch. Its vbp unit device is still the old 40/0.5 um one, so that column reads about half the new diode's
200 uA share of the tail.

vset stays within 1.7 mV of VDD/2 and the steps stay within 2 % of VDD/18 at every crossing. iref moves from
8.86 to 11.32 uA, 12 % below and 12 % above tt, with the res corner and VDD as designed.

vtune monitor
-------------

The vtmon bench ramps vtune across each comparator's threshold, up and then down, with 190 mV of ripple at 4 GHz
on it. In crossings-6 every one of its rows was met at every crossing, with no false toggle.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VDD minus the vt_hi trip (V)
     - vt_lo trip (V)
     - Hysteresis, vt_hi / vt_lo (mV)
     - Current on (uA)
     - Current off (nA)
     - Load on vtune (fF)
   * - ss_cold
     - 0.413
     - 0.406
     - 37.0 / 45.1
     - 12.6
     - 0.08
     - 6.32
   * - ff_hot_low
     - 0.409
     - 0.408
     - 42.8 / 42.1
     - 17.4
     - 3.04
     - 5.43
   * - ff_rc_high
     - 0.457
     - 0.454
     - 36.8 / 36.9
     - 15.0
     - 0.07
     - 6.27
   * - ss_rc_low
     - 0.407
     - 0.401
     - 49.4 / 56.4
     - 16.8
     - 0.20
     - 5.37

An earlier pass on the circuit of commit 05195c3 missed the off-current row at ff_hot_low with 25.5 nA, almost all of it leakage
through the bias switch, a w=0.84 l=0.15 pfet with the whole supply across it while off. With the switch at l=1 the
whole cell draws 3.0 nA there.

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
