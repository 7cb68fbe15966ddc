Loop model
==========

The loop model is an event-driven C++17 simulator of the whole synthesizer around the Verilated logic. It gives
the bandwidth, phase margin, lock time and self-test reading of the datasheet, and the fixed-code step responses
that are compared with the transistor loop. It takes every analog figure from the characterisation file of one
corner, so a model figure belongs to that corner.

How it works
------------

The simulator advances from event to event. The events are reference edges, divided-clock edges, the end of each
pump pulse (the PFD reset), the lock-window samples and the clock falls that the logic needs. Between two events
the pump current, the pump code, the band and the hold state are constant, so the filter is advanced by its exact
solution and no time step is involved.

The filter has C1 in series with R from vtune to ground, and C2 on vtune. C2 is ``filter_c2_f`` plus the loads
``vtune_load_f`` (the varactors') and ``pump_load_f`` (the pump's own output) at the vtune of the interval's start.
With the pump current I on vtune, the total charge and the voltage across R are

.. math::

   C_1 v_1 + C_2 v_2 = Q_0 + I t, \qquad
   v_2 - v_1 = d_\infty + (d_0 - d_\infty)\, e^{-t/\tau}, \qquad
   \tau = R \frac{C_1 C_2}{C_1 + C_2}, \quad d_\infty = \frac{I R C_1}{C_1 + C_2}

so that vtune is :math:`v_2 = (Q_0 + I t + C_1 (v_2 - v_1)) / (C_1 + C_2)`. While ``hold`` is high the pump is off,
the hold switch ties vtune to vset and the filter's precharge switch ties C1 to vset past R. Both switches hang on
the same vset node behind the bias cell's tap, so the model takes the held network as a delta from the vset level:
``hold_r_ohm`` to vtune, ``precharge_r_ohm`` to C1 and ``bridge_r_ohm`` from vtune to C1 beside R. The bridge
carries the coupling through the shared source, which pulls vtune along with C1 while C1 charges. The two node
voltages then relax along the two eigenvalues of the network to vset plus the offset of the band in use, and the
model uses that solution in the same closed form. In run pc-model-tt (commit dd63bba, 2026-12-25 from 00:39 UTC,
schematic) the held network read 15.8, 15.8 and 1.9 kOhm at tt, so C1 settles with about 0.4 us, and vtune carries
about 90 % of C1's error while it does. The offset is interpolated linearly between the vtune points and held flat beyond them. It is left out
while the oscillator is off, since it comes from the tank's ripple.

The oscillator phase, in cycles, is the integral of the band curve along vtune:

.. math::

   \theta(t_1) - \theta(t_0) = \int_{t_0}^{t_1} f\bigl(\mathrm{band}, v_2(t)\bigr)\, dt

The integral is taken by eight-point Gauss-Legendre quadrature on pieces that start at half the fastest time
constant of the filter and double in length, so the fast settling through the hold switch is resolved. The
divider counts whole cycles of :math:`\theta`. When the count reaches N (24 with ``chan`` low, 25 with ``chan``
high), the crossing time is found by Newton iteration inside a bracket, and the divided edge rises
``divider_delay_s`` later. fcounter counts the cycles of :math:`\theta` while ``fc_en`` is high and clears on
``fc_clr``.

The PFD is tri-state. A reference edge turns up on, a divided edge turns dn on, and once both are on they stay on
for ``pfd_overlap_s`` before both reset. The pump drives ``pump_up_a`` while up is on and draws ``pump_dn_a`` while
dn is on, both taken at the trim code in use and at the vtune of the interval's start. The lock window samples up
``lockwin_s`` after each reference edge and dn ``lockwin_s`` after each divided edge. A clock that is still alone
at its sample has led by more than the window, and its flag (``lead_ref`` or ``lead_div``) is held until the next
sample of that clock. The window is 1 ns when the characterisation has no ``lockwin_s`` record.

The vtune monitor's two comparators are evaluated on the vtune node at every event, before the logic is. ``vt_hi``
rises above its trip and falls below the trip less its hysteresis, and ``vt_lo`` rises below its trip and falls
above the trip plus its hysteresis. The trips come from the characterisation's ``vtune_monitor_v`` record (vt_hi
trip, its hysteresis, vt_lo trip, its hysteresis, all in volts), which the drift bench writes from the monitor's own
deck at each end. Without the record the model takes vtmon's typical figures, a vt_hi trip 0.43 V below VDD, a
vt_lo trip at 0.43 V and 44 mV of hysteresis on each (``monitor_margin_v`` and ``monitor_hysteresis_v`` in
``model/logic.hpp``). Because the comparators see the node itself, the pump pulses through the filter resistor
reach them, which is what the logic must ride out after each close.

The transistor loop settles with a static phase that the PFD overlap and the pump mismatch alone do not give: the
detector and pump, the real divided edge and the lock window's load on ref and div leave the divided edge about
19 ps ahead of the reference at tt. The characterisation measures it as ``static_phase_s`` (divided edge minus
reference edge) with the real divider on an ideal clock, and the model applies it as a constant offset current on
vtune while the pump is enabled and not held. The offset is

.. math::

   I_{off} = -\frac{I_s \, \phi_s + t_{ov} (I_{up} - I_{dn})}{T_{ref}}

where :math:`\phi_s` is ``static_phase_s``, :math:`t_{ov}` is ``pfd_overlap_s``, :math:`I_{up}` and :math:`I_{dn}`
are the pump currents at the trim code and the present vtune, and :math:`I_s` is :math:`I_{up}` for a positive
phase and :math:`I_{dn}` for a negative one. The net charge per reference period is then zero exactly at the
measured phase, whatever the overlap's own share. Without the record there is no offset.

The logic sees the same pins as on the chip. It is clocked on each reference edge and evaluated again after every
input change, so the divided clock drives its own Gray counter inside the logic. Host writes are applied with
``we`` high across one reference edge.

Characterisation
----------------

The model reads the characterisation file written by the characterisation bench. The reader fails on a missing,
repeated, unknown or garbled record, and names the line. A file may hold only some bands, each with its curve and
its offsets, as the loop bench's file holds only the two bands that the search picks. The model then fails as soon as
it would use a band that the file lacks, and the calibration from enable (``run``) needs all 16 bands because its
search can visit any of them.

A band can also be given at vmid alone, as ``band_vmid CODE HZ OFFSET_V``: its frequency and the node's offset above
the held point there, both from a run held at vmid. The band search and the self-test hold every band at vmid while
the logic counts, so a file with the picked band in full and the others as ``band_vmid`` records serves the
calibration of that channel (``run --channel 24`` or ``--channel 25``). While the hold switch keeps such a band at
vmid, the model gives it its vmid frequency whatever the node's settling. Any other use of the band (a hold at vlo
or vhi for the trim, the closed loop, a step, the loop gain or the noise) fails at once and names the band, so a
search that ends on a band other than the picked one stops the run. The model bench and the noise bench calibrate
on such a file.

The hold switch rectifies the ripple on vtune, so while the curves are taken the node's mean sits above the held
point, by about 11 mV at vmid and under 1 mV at the window's ends at tt. The characterisation records that offset
for each band and point as ``vtune_offset_v``, and the model keys each band's curve to the node voltage, the vtune
points plus the band's offsets. The closed loop then reads the frequency at the filter's node voltage, and a held
loop settles on the node voltage that gave the curve's point, so calibration and the self-test see the frequencies
that were measured. The reader fails when the offsets leave a band's node voltages out of order. A curve keyed to
vset instead would read the gain near vmid about 10% low, because the offset falls from 11 mV to 1 mV between vmid
and vmid + 0.1 V.

The held points come from the bias cell. At vlo, vmid and vhi the oscillator runs take vset from the cell's ladder,
selected through its vsel inputs, with the cell's 2 pF of decoupling on the node, so the hold switch faces the
impedance that it has on the chip at twice the oscillator frequency. The window's ends lie outside the ladder, so
there vset comes from an ideal source behind the tap's output impedance (7.5 kOhm, its value at vmid at tt) and a
copy of the 2 pF. A loop held for microseconds leaves C1 with no current and vset at its level, which a 30 ns run
cannot reach through the tap, so a source at the held point pins vset through 1 uH and 450 Ohm. The pin acts below
a few MHz and leaves the tap and its capacitor to face the hold switch at twice the oscillator frequency. It also
takes up the ladder's own error (+1.0, -0.4 and -1.9 mV at vlo, vmid and vhi at tt), because the model adds the
recorded offset to the ladder's level ``vset_v``. The load runs step vset straight from the source. The pump deck
holds out and C1 on their own sources with the bias cell's vset on both switches, and reads the held network from
the two sources' currents at 10 mV either side of vmid on each node, with hold high and, for R alone, low.

Start state
-----------

A run from enable starts with vtune and C1 at 0 V, because the filter discharges while the chip is disabled. While
``en`` is low the filter floats, since the ladder and vset are off. A restart (a change of channel, a loss of lock
or a monitor flag) starts from wherever the loop left C1 and vtune, so a drift to the low threshold restarts the
search from about 0.43 V. A run with the logic bypassed starts at vmid unless the scenario gives the voltages.
The logic holds vtune and precharges C1 through Start and the first window's settling, about 2.25 us, before the
first count. The unit test group ``precharge`` restarts a search at ss_hot-like values (1.71 V, 54 pF, and the held
network that the pump part reads at ss_hot, a 9.5 kOhm source behind two 1.5 kOhm switches) with C1 at 0.40 V. Its
bit 3 window reads 2 counts below the same search from vmid, against 14 counts without the precharge path.

The load runs sense the varactors' charge alone, but the pump's own gates on its output (the replica amplifier and
the dump follower) sit on vtune too, about 0.16 pF at tt. The pump deck therefore reads the capacitance of the
pump's output pin at each vtune point, from a small-signal run at 2 MHz (the loop's crossover) with both switches
off at code 16, and the characterisation writes it as ``pump_load_f``, which the model adds to C2 point by point.
The deck senses the pump's pin through its own 0 V source, so the filter's shunt, which the filter part already
counts in C2, is not counted twice. ``vtune_load_f`` stays the varactors' load alone, because the spur's lock deck
puts it beside a real pump. The vtune monitor and the wire add about 15 fF more, which the model leaves out.

The band curves and the pump currents are given at five vtune points. They are interpolated with monotone piecewise
cubic Hermite polynomials (PCHIP), which never overshoot the measured values, so the oscillator gain never changes
sign between points. Beyond the window the band curve continues with its end slope, decaying over one segment width,
because the varactors flatten there. The load and the pump currents keep their end values beyond the window, and the
pump currents fall linearly to zero at the rails. The ripple on vtune (``vtune_ripple_v``) is read but not added,
because the band curves are characterised with the same ripple on the node.

The static phase part (``benches/characterise/static_phase.cir``) runs the bias cell, divider, fcounter, PFD, pump
at code 16, filter and lock window with their wire loads, the divider clocked by an ideal 1.92 GHz source through
100 Ohm and vtune held at vset for the first 20 ns. A short run with the reference held low finds the third divided
edge. Two runs then place the reference so that the divided edge comes about 0 and 40 ps ahead of it, and each
takes the mean divided-minus-reference phase and the net pump charge per cycle over three whole reference cycles
from 180 ns, since the pump's pulse charge settles for about 150 ns from its start state. The static phase is read
where the charge crosses zero between the two runs, and the part fails when the two do not bracket zero. The lead
runs take the static phase bench's step control (trap with trtol=1 and chgtol=1e-16). The part adds two 232 ns
runs with the divider at full speed, so it runs only when asked for (``--parts`` with ``static``). The loop, model
and noise benches leave it out. A file without ``static_phase_s`` gives no pump offset.

The model bench
~~~~~~~~~~~~~~~

The model bench (``benches/model/run``) runs the characterisation script once with ``--pick 24,25 --points
lo,mid,hi``. Every band runs at 0.35 V, vmid and VDD - 0.35 V, which gives the range and the overlap and, at vmid,
the band search and the self-test. The vmid decks run first, and as soon as they are done the script picks each
channel's band as the logic's search does and runs those bands at vmid ± 0.1 V, for the pump trim, and their
varactor load at all five points. The runs at the window's ends go on beside them. The script writes:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``params.txt``
     - The picked bands in full, with the pump, PFD, divider and filter, and the larger of the two bands' loads at
       each point
   * - ``calibration.txt``
     - ``params.txt`` with every other band as a ``band_vmid`` record, for ``model run``
   * - ``curves.txt``
     - Every curve run, from which the bench writes ``tuning_table.txt`` for ``measure bands``

The bench then runs ``model run`` on ``calibration.txt`` from enable, on both channels, and the detector, pump and
filter in lock (``benches/model/lock.cir``) at the band and trim code that the model's logic chose for N = 24. The
lock deck's varactor load and the spur's oscillator gain are read from ``params.txt`` at the lock vtune. Its lock
run settles for 12 reference cycles before the 8-cycle window in which the ripple is read. The lock window, which also
samples up and dn in the synthesizer, is not in this deck, so the figure leaves out the ripple that its load adds.
The bench prints ``f_low_ghz``, ``f_high_ghz`` and ``overlap_pct``, every figure of ``model run`` below, and
``spur_dbc`` with ``spur_ripple_uv``, ``spur_kvco_mhz_per_v``, ``spur_vtune_v``, ``spur_load_pf`` and
``spur_static_offset_ps``.
If the logic leaves the picked band in the model, the run fails at the first use of a band that is held at vmid
only.

The six bias preset passes run on bands 0, 5, 10 and 15 alone (``--bias-bands``). Every other band takes its
presets straight between the nearest two of those, since a preset moves by under 2 mV from one bank code to the
next and almost in a straight line. The error of that line is under 0.35 mV on the varactor channels, which moves a
band's frequency by about 2 ppm (1 mV of channel preset moves it by 7.5 ppm at ff_cold).

Run bm-tt (``signoff sim signoff/synth.toml model --corner tt --out build/signoff/bm-tt`` on commit 9a89425,
2026-12-25 from 01:08 UTC, schematic with the extracted bank, with three other benches' runs on the machine) is
checked below against the old model and spur benches on bc46b69 at tt: base-model (00:31 UTC, stopped after its
characterisation, whose params file ``model run`` then read) and base-spur (00:56 UTC). The old oscillator bench's
range and overlap are read here from base-model's curves at the same three points, through the same tuning table
and ``measure bands``, since its runs at those points are the same decks with the same presets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old benches, bc46b69
     - bm-tt
     - Tolerance, and why it moved
   * - f_low_ghz, f_high_ghz, overlap_pct
     - 1.7320, 2.1438, 83.55
     - 1.7320, 2.1438, 83.55
     - equal
   * - bw_mhz, pm_deg
     - 1.924, 60.84
     - 1.924, 60.84
     - equal
   * - pm_deg_span, bw_mhz_span_low, bw_mhz_span_high
     - 60.77, 1.691, 1.954
     - 60.76, 1.692, 1.954
     - 0.1 %, from the load of the picked bands against bands 0 and 15 (within 2 % at each point)
   * - lock_us (N = 24 / N = 25)
     - 32.413 / 31.500
     - 32.825 / 32.388
     - 3 %, because the bands that the search only visits hold their vmid frequency at once (below)
   * - selftest_err_pct
     - 0.0189 (band 0)
     - 0.0113 (band 9)
     - 0.01 points, for the same reason
   * - spur_dbc, with its gain, lock vtune and static offset
     - -96.97, 138.38 MHz/V, 0.8768 V, -6.417 ps
     - -96.97, 138.38 MHz/V, 0.8768 V, -6.417 ps
     - equal, at band 7 and trim code 14 in both

A band given at vmid alone holds its vmid frequency from the moment the logic selects it, where a band with a whole
curve follows the vtune node as it settles through the hold switch. So the search's count windows and band 0's
self-test count no longer see that settling, and the lock time moves by up to 0.9 us. At the other corners the bench ran on commit
5823df1, whose benches equal 9a89425's: bm-ss (ss_hot, 01:46 UTC, 10.4 minutes, 1266 CPU-seconds) and bm-ff
(ff_cold, 01:58 UTC, 10.5 minutes, 1405 CPU-seconds). They are set against rehearsal ci-12 (a3fbc52), whose
circuits and benches the old benches on bc46b69 still were.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, ci-12
     - bm-ss
     - ff_cold, ci-12
     - bm-ff
   * - f_low_ghz, f_high_ghz, overlap_pct
     - 1.678, 2.111, 80.6
     - 1.678, 2.111, 80.6
     - 1.771, 2.154, 86.0
     - 1.771, 2.155, 86.0
   * - bw_mhz, pm_deg
     - 2.132, 57.07
     - 2.176, 57.07
     - 1.819, 63.42
     - 1.819, 63.41
   * - pm_deg_span
     - 56.11
     - 55.65
     - 63.34
     - 63.33
   * - lock_us
     - 34.98
     - 34.06
     - 31.45
     - 31.63
   * - selftest_err_pct
     - 0.010
     - 0.0094
     - 0.013
     - 0.0097
   * - spur_dbc
     - -94.1
     - -94.11
     - -96.0
     - -95.96

At ss_hot the N = 25 channel trims to code 20 (44 units of pump current) and its bandwidth is 2.176 MHz, 2.1 % above
ci-12's 2.132 MHz, about the 2.3 % of one code, and the least margin over the span falls from 56.11 to 55.65
degrees, 0.65 degree above the row's 55. The trim reads the count difference of two 4 us windows, about 50 counts,
and each count can move by one with the oscillator's phase at the start of its window, which the visited bands
now reach by another path. The two codes are both outcomes that the logic can give, so the row's margin at ss_hot
is about half a degree on one code either way, and not the 1.1 degrees that ci-12 showed. ci-12 printed no trim
codes, so this reading of the move rests on the bandwidth's step alone. The model bench took 14.4
minutes and 1364 CPU-seconds, against 24.3 minutes for base-model's characterisation alone and 11.8 minutes for
base-spur, on the same loaded machine.

Bench cost
~~~~~~~~~~

A whole sign-off run must end within 45 minutes, and a planted fault on a model row reruns this bench at all three
corners after the rows, so its processor time counts twice. The runs below are ``signoff sim signoff/synth.toml
model --corner C --out build/signoff/NAME`` on the schematic with the extracted bank, 2026-12-25. Wall and CPU time
are those of ``/usr/bin/time`` for the whole command, CPU as the user and system time of the command and its
children. The machine was shared with other work. While its running tasks filled the cores, the characterisation
ran one deck at a time, which set lean-tt's wall time.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Commit
     - Start (UTC)
     - Wall (min)
     - CPU (min)
   * - base-tt
     - tt
     - 8c4ab0f
     - 06:56
     - 11.8
     - 22.2
   * - lean-tt
     - tt
     - d59e88a
     - 07:09
     - 16.3
     - 16.1
   * - ffc
     - ff_cold
     - 8c4ab0f
     - 06:50
     - 9.6
     - about 24, from its decks' own times
   * - lean-ffc
     - ff_cold
     - fdf3a0c
     - 07:26
     - 6.6
     - 17.1
   * - base-ss
     - ss_hot
     - 8c4ab0f
     - 08:23
     - 15.0
     - 22.9
   * - lean-ss
     - ss_hot
     - fdf3a0c
     - 07:34
     - 9.7
     - 16.0

In lean-tt the bias passes took 115 CPU-seconds against 433 in base-tt, and the lock deck 1.1 minutes against 1.7.
The other decks are the same runs in both. In lean-tt the 52 curve runs took 415 CPU-seconds, the 10 load runs 243
and the pump, divider, PFD and clock load decks 133. Those runs alone exceed 13 CPU-minutes, so a bench of 12
CPU-minutes needs fewer or shorter oscillator runs than the range and the picked bands are given here.

The figures are compared with base-tt, ffc and base-ss, all on 8c4ab0f.

.. list-table::
   :header-rows: 1

   * - Figure
     - base-tt
     - lean-tt
     - ffc
     - lean-ffc
     - base-ss
     - lean-ss
   * - f_low_ghz, f_high_ghz, overlap_pct
     - 1.7319, 2.1439, 83.561
     - 1.7319, 2.1439, 83.561
     - 1.7707, 2.1545, 86.021
     - 1.7707, 2.1545, 86.021
     - 1.6777, 2.1111, 80.586
     - 1.6777, 2.1111, 80.586
   * - bw_mhz, pm_deg
     - 1.926, 60.79
     - 1.879, 60.79
     - 1.726, 63.81
     - 1.726, 63.81
     - 2.093, 57.57
     - 2.093, 57.57
   * - trim codes, N = 24 / N = 25
     - 14 / 12
     - 14 / 11
     - 10 / 9
     - 10 / 9
     - 19 / 18
     - 19 / 18
   * - pm_deg_span
     - 60.72
     - 60.72
     - 63.77
     - 63.77
     - 56.58
     - 56.59
   * - lock_us
     - 35.562
     - 35.550
     - 34.112
     - 34.112
     - 35.587
     - 35.575
   * - selftest_err_pct
     - 0.0096
     - 0.0116
     - 0.0114
     - 0.0123
     - 0.0122
     - 0.0129
   * - spur_dbc
     - -97.56
     - -97.55
     - -96.24
     - -96.23
     - -93.49
     - -93.47

The band curves of lean-tt lie within 2.6 ppm of base-tt's, the loads within 0.01 % and the node offsets within 3
uV. At tt the N = 25 channel trimmed to code 11 where base-tt gave 12, so its bandwidth fell from 1.926 to 1.879
MHz, and the worse channel's bandwidth with it. The trim reads a count difference of about 50 counts, and a count
can move by one with a change of a few ppm, as four of the self-test's 16 counts did. Both codes are outcomes that
the logic can give, and the move is 12 % of the bandwidth's margin to its 1.5 MHz limit. The phase margin and the
margin over the span did not move, the lock time moved by 0.012 us and the self-test reading by 0.002 points. At
ff_cold every figure but the self-test reading and the spur is equal to ffc's. The spur moved by 0.01 to 0.02 dB
with the shorter lock run, whose tone had settled to 0.005 dB after 12 cycles on ffc's own lock record. At ss_hot
the trim codes held, and the margin over the span moved from 56.58 to 56.59 degrees, 1.59 above the row, and the
lock time by 0.012 us.

Figures
-------

``model run PARAMS [--trace DIR]`` enables each channel from reset, runs start-up, band search, pump trim and lock
without noise, and runs the self-test sweep on the N = 24 channel after lock. It exits non-zero if a channel fails
to calibrate or lock. Progress goes to stderr and the figures to stdout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - bw_mhz
     - Open-loop unity-gain frequency after trim, of the channel further from 2.0 MHz
   * - pm_deg
     - Phase margin after trim, the smaller of the two channels
   * - bw_mhz_n24, bw_mhz_n25, pm_deg_n24, pm_deg_n25
     - The same for each channel
   * - lock_us, lock_us_n24, lock_us_n25
     - Time from the enable write to the first time after which the frequency stays within 1 ppm, the slower
       channel
   * - band_n24, band_n25, trim_n24, trim_n25, vtune_n24, vtune_n25
     - Band and pump code in use after calibration, and the vtune node voltage at which the band gives the channel
   * - pm_deg_span, bw_mhz_span_low, bw_mhz_span_high
     - Smallest margin and the bandwidth's extremes, with the codes in use, over the vtune span in which the band
       runs within 64 counts (16 MHz) of its vmid frequency, the logic's range limit, which is where calibration
       can leave the loop settling
   * - selftest_err_pct, selftest_band
     - Largest error of the logic's fcounter reading of a band at vmid against the band curve at the node voltage
       that the vmid level holds, and the band that gave it

The open-loop gain is read at the trimmed operating point, the vtune at which the chosen band gives the channel.
There the pump current is the mean of the up and down currents at the code in use, the oscillator gain is the
slope of the band curve, and C2 includes the load of the varactors and the pump's output:

.. math::

   G(s) = \frac{I_{cp} K_{vco}}{N s} \cdot \frac{1 + s R C_1}{s (C_1 + C_2)(1 + s R C_s)} \cdot e^{-s T_{ref}/2},
   \qquad C_s = \frac{C_1 C_2}{C_1 + C_2}

The bandwidth is the frequency where :math:`|G| = 1`, and the phase margin is :math:`180^\circ + \arg G` there,
with half a reference period of delay for the sampling of the PFD.

The lock time reads the frequency as N over the interval between successive divided edges. Each interval spans a
whole reference period, so the pump's ripple, which repeats every reference period, averages out of it. The run
continues 20 us after the logic reports lock, and the lock time is the end of the last interval outside 1 ppm,
which must leave at least 10 us of record inside it. With ``--trace DIR`` the frequency from enable to 2 us past
that time is written to ``frequency_n24.csv`` and ``frequency_n25.csv`` for a plot.

The self-test reading is the 14-bit count of registers 4 and 5 for the band of register 6, as the logic shows it
during the sweep, converted to frequency over 320 reference periods.

Step runs
---------

``model step`` closes the loop on fixed codes with the logic bypassed, for the comparison with the transistor
loop.

::

   model step PARAMS --modulus 24|25 --band B --trim T --vtune V --start-phase-ps P [--start-ppm F]
              --step-ppm S --step-at-ns T --stop-ns T --out FILE [--first-edge-ns T] [--vtune-c1 V1]
              [--step-ps D]
   model load PARAMS --vtune V

The vtune node starts at V and C1 at V1, or at V without ``--vtune-c1``. The oscillator starts on its band's curve
at V. With ``--start-ppm`` the band curve is slid so that the oscillator runs F ppm from N times the reference at V
instead, which keeps the loop's gain, load and pump current those of V. The run prints the start error as
``start_ppm``. The first divided edge is placed so that the first reference edge minus it is P, with no divided edge
before it, and the first reference edge is at 6.25 ns unless ``--first-edge-ns`` moves it. At the step time the
reference takes a step of S ppm with its phase kept, and every reference edge after that time comes D ps earlier.
FILE gets ``cycle,t_ref_ns,error_ps`` for each reference edge up to the stop, where the error is the reference edge
minus its divided edge. Each reference edge must have exactly one divided edge within half a period, so a missing or
extra divided edge stops the run with an error instead of shifting the pairing. The run prints the static phase that
it applies as ``static_phase_ps``.

``model load`` prints the capacitance that the model puts on vtune at node voltage V: the filter's own share
(``filter_c2_pf``), the varactors' load read as the loop reads it (``varactor_pf``) and their sum (``c2_pf``).

Comparison with the transistor loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench judges the model on the loop's response to a step, not on the absolute phase of one run. Each
channel's transistor loop runs twice from the same preset state (the band, the vtune node and C1, and the bias
nodes that the bench's open-loop passes settle), with the reference 20 ps ahead of the first divided edge: once
held, and once stepped at 50 ns. N = 24 takes a 200 ps reference phase step and N = 25 a +1000 ppm reference
frequency step. The model runs the same four cases from the same preset state, with the first reference edge where
the deck puts it, and takes nothing from the transistor runs.

The decks hold every block of the synthesizer as transistors but the fcounter's counter stages. The deck ties fc_en
low, so the counter's clock gate stays shut, and the bench writes a copy of the synthesizer whose fcounter is its
clock front end alone: the clear and clock inverters, both retiming flip-flops, and the gate with its driver, 30 of
its 382 transistors, which load dclk as the whole block does. The bench fails if the deck does not tie fc_en low, if a
transistor that it leaves out sits on the clock, or if a kept gate has no kept driver.

The open-loop passes start the bias nodes from the presets that the bench's own characterisation settled on for the
channel's band, taken straight between its vtune levels at the channel's vtune, and vtune at the value that the
band's curve gives for the channel. Each pass runs both channels to their first divider edge with the reference held
low, and the passes end once vtune is within 3 mV and every bias node within 0.5 mV of its level over the last
1.5 ns before that edge.

The response is the stepped run less the held run at each reference edge. The start transient, the early first
divided edge after the counters' preset, the static phase and the deck's own trap error on the pump's ripple are the
same in both runs of a pair, so they cancel, and what is left is the loop's gain and dynamics. The figure is the
largest difference between the model's response and the transistors' as a share of the transistor response's
largest excursion (``measure compare STEPPED --held HELD --model M_STEPPED --model-held M_HELD``). On a sampled
linear loop at the typical values (23.5 kOhm, 48 pF, 1.3 pF, 100 uA, 135 MHz/V), with 25 ps of static phase on the
transistor side alone, the exact loop scores 0.0 % on both steps and a loop with 1.6 times the pump current scores
25.8 % on the phase step and 40.5 % on the frequency step (``tests/test_measure.py``).

The bench prints each run's settled phase (the mean over its last ten cycles), the static phase that the model
applies, and the absolute comparison of each stepped run as ``absolute_phase_pct`` and ``absolute_freq_pct``, which
no row judges.

The paired phase hardly sees the load on vtune, which sets the phase margin, because a pulse's charge reaches the
next edges through R whatever C2 is. The same runs therefore give the load that the transistor loop shows on vtune.
The decks save the pump's charge on vtune (the integral of the output switches' drain currents), vtune and the C1
node. The N = 24 stepped run less the held run leaves the extra charge of the first pulse after the phase step and
the step of vtune, each averaged over whole tank cycles in a window that ends 0.2 ns before the stepped reference
edge and in one from 1 to 5 ns after its divided edge. The charge that has left through R by the second window is
taken off, with R from the bench's characterisation, and the rest over the step of vtune is the load
(``load_pf``). ``model load`` gives the model's at the held run's vtune before the step (``model_load_pf``), and the
project's row ``model_vtune_load`` holds the two within 10 %. The bench's load runs take the N = 24 band alone, so
the model's load is that band's. The transistor side includes everything on the node
besides the pump's output switches: the filter's MIM share, the varactors, the pump's own gates, the monitor and the
wire.

Comparison runs
~~~~~~~~~~~~~~~

The table gives the loop bench's runs of the paired comparison, each ``signoff sim signoff/synth.toml loop --corner C
--out build/signoff/NAME`` on the schematic with the drawn bank's capacitance-only extraction. Run lt1-tt is on
commit 0219df7 (2026-12-25 from 00:35 UTC), before the pump's output capacitance entered the model's load. Runs
ls1-ss_hot (from 01:23 UTC) and lf1-ff_cold (from 02:00 UTC) are on commit 059b3fb, with it. The model applies no
static phase, since the loop bench does not run the static phase part.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, lt1
     - ss_hot, ls1
     - ff_cold, lf1
   * - Phase step, response difference (%)
     - 4.86
     - 6.61
     - 1.51
   * - Frequency step, response difference (%)
     - 14.32
     - 22.21
     - 10.37
   * - Transistor response's excursion, phase / frequency step (ps)
     - 200.02 / 72.02
     - 199.98 / 73.01
     - 199.44 / 70.39
   * - Absolute comparison of the stepped runs, phase / frequency (%)
     - 11.80 / 25.84
     - 10.03 / 31.11
     - 18.35 / 36.54
   * - Settled phase, N = 24 held / stepped (ps)
     - -17.16 / -24.55
     - -2.79 / -7.52
     - 26.24 / 13.67
   * - Settled phase, N = 25 held / stepped (ps)
     - -7.44 / 37.27
     - -13.11 / 35.29
     - 29.77 / 73.74
   * - Model's settled phase, N = 24 held / stepped (ps)
     - 0.57 / -10.91
     - -0.79 / -12.38
     - -1.75 / -17.22
   * - Model's settled phase, N = 25 held / stepped (ps)
     - 0.65 / 54.71
     - -5.63 / 54.65
     - 0.15 / 50.53
   * - Static phase that the model applies (ps)
     - 0.00
     - 0.00
     - 0.00
   * - Load on vtune, transistors / model (pF)
     - 1.8857 / 1.3496
     - 1.9135 / 1.7763
     - 1.7710 / 1.6835
   * - Load difference (%)
     - 28.43
     - 7.17
     - 4.94
   * - First pulse's charge (fC), vtune step (mV), at vtune (V)
     - 20.09 / 9.974 / 0.8853
     - 17.02 / 8.434 / 0.8631
     - 24.14 / 12.603 / 0.9605
   * - First pulse's current, transistors / model's pump (uA)
     - not printed on that commit
     - 85.08 / 84.81
     - 120.70 / 123.20
   * - lock_ps (ps), last_ppm (ppm), worst of four runs
     - 40.46 / 54.6
     - 38.96 / 63.8
     - 79.78 / 98.9
   * - Power, N = 24 held (mW)
     - 12.211
     - 10.111
     - 14.907

On lt1-tt's records the model with the pump's output capacitance, replayed alone from the same preset state (not a
bench run), reads 3.49 % on the phase step and 14.36 % on the frequency step, and its load is 1.769 pF against the
transistors' 1.886 pF (6.2 %). The frequency step's difference comes from the transistors' tail, which falls faster
than the model's at tt and ss_hot. ``doc/failures.rst`` keeps the trace.

Loop bench cost
~~~~~~~~~~~~~~~

Before its loops the bench runs three stages, each timed in its log with the CPU time of its finished processes:

#. the band search, every band that either channel's search can try at vmid with four bias passes, two bits of
   both searches a stage (nine bands at tt);
#. the picked bands at every point with the pump, PFD, divider and filter, with four bias passes, the load runs
   on the N = 24 band alone, the PFD and divider decks at 10 ps (``--timing-step 10p``), and the bias presets
   written for the next stage (``--bias-levels``);
#. the open-loop passes, two decks a pass, from the characterisation's bias presets.

The runs below are ``signoff sim signoff/synth.toml loop --corner C --out build/signoff/NAME`` on the schematic with
the drawn bank's capacitance-only extraction, one at a time, while other runs held the machine at a load of 8 to
10. Wall and CPU time of the whole run are those that ``time`` gave for the signoff command, CPU as
user and system time. Run base-tt is the bench as it was (commit 8c4ab0f, 2026-12-25 from 06:55 UTC), whose log
gives no CPU time by stage. Runs cut2-tt (from 07:28 UTC) and cut2-ff (ff_cold, from 07:51 UTC) are on commit
287df74. The bench as it was has no run at ff_cold on these circuits.

.. list-table::
   :header-rows: 1

   * - Stage
     - base-tt, wall (min)
     - cut2-tt, wall / CPU (min)
     - cut2-ff, wall / CPU (min)
   * - Band search
     - 2.8
     - 2.0 / 3.2
     - 2.8 / 3.5
   * - Picked bands' characterisation
     - 4.6
     - 2.4 / 5.8
     - 3.5 / 6.5
   * - Open-loop passes
     - 2.5 (six passes)
     - 0.5 / 1.0 (two passes)
     - 1.7 / 3.1 (four passes)
   * - Four loops side by side
     - 19.5
     - 16.8 / 56.5
     - 18.7 / 66.4
   * - Whole run
     - 29.5 / 71.5 CPU
     - 21.7 / 66.6 CPU
     - 26.7 / 79.6 CPU

.. list-table::
   :header-rows: 1

   * - Figure
     - base-tt
     - cut2-tt
     - cut2-ff
   * - Bands, N = 24 / N = 25
     - 7 / 3
     - 7 / 3
     - 9 / 4
   * - lock_ps (ps), last_ppm (ppm)
     - 40.08 / 56.7
     - 40.39 / 54.0
     - 81.66 / 107.9
   * - Phase step, response difference (%)
     - 4.80
     - 4.77
     - 6.07
   * - Frequency step, response difference (%)
     - 14.02
     - 14.03
     - 12.26
   * - Load on vtune, transistors / model (pF)
     - 1.8850 / 1.3503
     - 1.8855 / 1.3492
     - 1.7776 / 1.2998
   * - Load difference (%)
     - 28.37
     - 28.45
     - 26.88
   * - Power, N = 24 held (mW)
     - 12.211
     - 12.211
     - 14.907
   * - Start presets of vtune, N = 24 / N = 25 (mV)
     - -5.0 / -16.0
     - -6.7 / -18.7
     - -67.8 / -74.3

Both runs picked bands 7 and 3 with the same counts and the same vtune (0.8769 and 0.8777 V), and the two
characterisations gave the same curves to 10 kHz. vtune starts a few millivolts apart, inside the 3 mV that the
passes allow on their last offset, and every settled phase moved by less than 0.2 ps. The loops themselves were
not changed, and under this load they cost 56.5 CPU-minutes at tt and 66.4 at ff_cold, over the 48 that the
45-minute CI budget gives them. The stages before them come to 10.0 CPU-minutes at tt and 13.1 at ff_cold, against
an aim of 4 (``doc/failures.rst``).

At ff_cold the varactors lift vtune by about 70 mV as the oscillation builds, against 7 to 19 mV at tt. The first
pass starts vtune with no lift, and that offset pulls the bias nodes 1.5 to 1.8 mV from their levels, so the passes
took four rounds there. Each node's preset follows its own secant, so the pass after vtune's large correction reads
the bias nodes' response to vtune as their own gain and overshoots (+1.15 mV, then -1.66 mV, then within 0.05 mV).
A solve of all nodes together, as the characterisation's own passes make, would likely save one pass at ff_cold.
It was not tried.

A 20 ns copy of the N = 24 held deck at tt shows where the loops spend their time. It took 2035 time points at the
fixed 10 ps with none rejected, 3.9 Newton iterations a point, and 78 % of the transient's time in the device load,
against 6 % in factorisation. With KLU it took 39.9 CPU-seconds and with the default sparse solver 50.2, so KLU
stays. The operating point under the ``.ic`` presets takes about 900 iterations (about 7 s of each deck), and
``noopiter`` saved 0.3 s of it, so it was left out. No option that keeps trap, the step and the tolerances
shortens the device load, and the held and stepped decks share their first 50 ns, but ngspice cannot continue two
runs from one saved state, and an ``.ic`` of every node at 50 ns would drop the integrator's history and so change
what is simulated.

Scenarios
---------

The logic bench drives the model through ``model::Loop`` and ``model::Scenario`` in ``model/loop.hpp``. A scenario
holds the faults and actions below, and the loop gives the register values, vtune, band, trim, lock state, the
edge lists, the fcounter windows and the frequency history.

.. list-table::
   :header-rows: 1

   * - Field
     - Effect
   * - band_offset_hz
     - Every band curve slid by this frequency
   * - band_drift
     - Every band curve slid further along a path of times and offsets, linear between the points and held before
       the first and after the last. The offset is taken at the start of each interval between events.
   * - held_offset_hz, held_from_s
     - Oscillator held this far from the channel, whatever vtune and band, from the given time on (from the start
       when it is zero), so that a loop can lock first and then be held off
   * - bank_bits
     - Each bank bit free, stuck open (0) or stuck closed (1)
   * - dead_bands
     - Bands, as set in the bank, that do not oscillate
   * - forced_modulus
     - Divider stuck at this modulus whatever ``chan``
   * - vt_hi_stuck, vt_lo_stuck
     - vtune monitor comparator output stuck high
   * - step_at_s, step_ppm
     - Reference frequency step with its phase kept
   * - stop_at_s, stop_length_s
     - Reference stopped for this long, the logic clock with it
   * - fcounter_errors
     - Counts added to the fcounter, element k to the k-th window of the run
   * - writes
     - Register writes, each on the first reference edge at or after its time
   * - crossing
     - Random resolution, with a fixed seed, of the Gray bits that change when a divided edge falls within the
       window of a reference edge, a divided edge at the same instant included. The first synchroniser stage is
       overwritten through VPI after the edge.
   * - start_vtune, start_c1
     - Start voltage of the vtune node (0 V from enable and vmid with the logic bypassed, when empty) and of C1
       (the node's when empty)
   * - bypass
     - Fixed codes and start phase with the logic left out, as in ``model step``

Drift after calibration
-----------------------

``model drift HOME FAR [--from home|far] [--modulus 24|25] [--ms L] [--trace PREFIX]`` calibrates on HOME from
enable as ``model run`` does, waits for lock and 20 us more, and then moves the tables linearly from HOME to FAR
over L ms (1 ms unless given). It holds the FAR tables for 50 us more, and the Verilated logic watches throughout.
The band curves of the bands that FAR holds, their node offsets, the bands that both hold at vmid only, the varactor
load, the pump currents of every code, the filter's R, C1 and C2, the held network, the vset levels, the vtune
points, the supply and the monitor's trips move. The divider delay, the PFD overlap, the lock window and the static
phase stay at HOME, so FAR may leave them out. The tables are stepped on every reference edge.

With ``--from far`` the run calibrates on FAR, with HOME's divider delay, PFD overlap, lock window and static phase,
and drifts to HOME. The file that calibration runs on must hold, at least at vmid, band 0, which the logic holds
through start-up, and every band that the band search visits. A file may leave out the other bands, and a run
fails with the band's name only when the logic visits a band that the file lacks. While the tables move, a band
that only one end holds stays as the starting end holds it. The end that the drift reaches must hold the band
that calibration chose, or the run fails. Both ends give
the monitor's trips, or neither does. Both channels run unless ``--modulus`` picks one, and ``--trace PREFIX``
writes ``PREFIX_n24.csv`` and ``PREFIX_n25.csv`` with vtune and the divided frequency every microsecond from the
start of the drift. The trips used at each end are printed as ``drift_trip_hi_start_v``, ``drift_trip_lo_end_v``
and so on.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - drift_losses
     - Losses of lock that the logic reports from the start of the drift to the end of the hold, summed over the
       channels, either a fall of the locked bit or the sticky loss bit
   * - drift_slips
     - Largest count of reference cycles gained or lost against the divided clock, read in the middle of each
       reference period, the worse channel
   * - drift_vtune_mv
     - Furthest excursion of vtune from vmid at the start, with its sign, the larger channel
   * - drift_pm_min_deg, drift_bw_min_mhz, drift_bw_max_mhz
     - Least phase margin and the bandwidth's extremes at the operating point of the drifting tables, sampled
       every 10 us and at the end, over both channels
   * - drift_pm_below_floor, drift_pm_floor_vtune_v_nN
     - Channels whose margin fell below 55 degrees, and each such channel's vtune at the first sample below it
   * - drift_unreachable
     - Margin samples at which the drifting band could not give the channel between 0 V and VDD
   * - the same with _n24 and _n25
     - Each channel's own figures

Drift bench
~~~~~~~~~~~

The drift bench (``benches/drift/run``) makes its own characterisations in its own run folder. Home is the
corner's header. Each far end is a copy of it with only ``.temp`` or the vdd parameter changed: at ss_hot the far
end is -40 C, at ff_cold it is 85 C, and at tt the far ends are -40 C, 85 C, 1.71 V and 1.89 V. Temperature and
supply are never moved together.

At home and at each far end the bench runs, in this order:

#. the vtune monitor's own deck (``benches/vtmon/vtmon.cir``, the vtmon bench's deck) on that end's header, whose
   trips and hysteresis go into the end's file as the ``vtune_monitor_v`` record;
#. band 0 and the bands that each channel's band search tries, at vmid, in stages that each cover the next two bits
   of both searches (bands 0, 4, 8 and 12 first, then up to six more);
#. its own picks and home's at five vtune points, with pump and filter (at home, every end's picks, the divider
   and the PFD), and the varactor load at the five points on the lowest of home's picks, the same band at every
   end, so only temperature or supply moves the load.

The bench takes as a pick every band that a channel's search may end on. The model's count windows see the held
node settle, so a trial band whose count at vmid lies within 10 counts of the threshold may be kept or dropped, and
the bench follows the search both ways there. A stage runs further trial bands at vmid when a close count needs
them.

Only the lowest and highest band of each characterisation take the bias passes (four at vmid in a search stage,
six with the window's ends for the picked bands). The presets move evenly with the band code, about 2 mV a code
on the channel nodes, so every other band takes its presets straight between those two (``--bias-bands``), and
its curve runs still check the bias nodes in their frequency window. The first search stage of an end measures
the divider and fcounter clock load, which the end's later stages take as given (``--dclk-load``).

Two runs are shorter than in the other benches. A curve run's frequency window starts at 12 ns and ends at
22.5 ns (``--curve-window``) instead of 20 to 30.5 ns, and a load run holds each of its three levels 24 ns instead
of 32 ns (``--load-hold``). With the bias nodes preset, the earlier window read 40 to 101 kHz below the later one on
bands 3 and 7 at tt, at 0.35 V, vmid and 1.45 V, which is under 1 mV of vtune and under half a count of the search.
The shorter load levels read band 7's load at tt within 0.6 % of the longer ones at all five points. Both
comparisons come from two characterisations at tt on commit aa5d2e6 with the schematic blocks and the extracted
bank, on the corner files of run cut1-tt (runs window-tt and hold-tt, 2026-12-25 from 07:46 UTC). Run window-tt
saved bands 3 and 7 from 4.5 ns, so both windows were read from the same runs, and run hold-tt set the shorter
levels against band 7's load in cut1-tt itself.

Every stage runs in a process of its own with the end's corner in its environment, as soon as the stages that it
needs are done. A far end's picked bands wait for its own search and home's, and home's for every search. All
stages take their decks from one pool of three lock files in the run folder (``--deck-pool``), so the bench never
runs more than three ngspice decks at once and no deck waits while another end has work.

Each far end then gives two cases of both channels: ``to_END`` calibrates at home and drifts to the far end, and
``from_END`` calibrates at the far end and drifts home (``model drift --from far``). The bench prints every case's
figures as ``drift_CASE_NAME``, their sum or worst under the command's names, and the monitor figures of each end as
``vtmon_END_NAME``. Its log gives, for each case and channel, the vtune at which the margin first falls below
55 degrees (or that it never does), the least margin, the furthest vtune from vmid, the losses and the bandwidth
range. The row ``drift_losses`` holds the sum to 0.

Drift results
~~~~~~~~~~~~~

Every figure below comes from the model on the characterisations of the schematic blocks with the extracted bank,
which each drift bench run made at its own corner. Three runs were made, one at a time, with
``signoff sim signoff/synth.toml drift --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Commit
     - Start (UTC)
     - Wall (min)
     - CPU (min)
   * - drift-tt
     - tt
     - c807c58, model a606d19
     - 2026-12-25 00:32
     - 66.3
     - 88.3
   * - drift-ss
     - ss_hot
     - a606d19
     - 2026-12-25 01:43
     - 15.3
     - 31.9
   * - drift-ff
     - ff_cold
     - 22c3b38, model 2862bf6
     - 2026-12-25 02:02
     - 21.3
     - 36.3

In drift-tt the scripts were those of c807c58 and the model binary was rebuilt at a606d19 before the bench reached
its model runs (see the note on refused mixed bands in ``doc/failures.rst``). In drift-ff the binary was rebuilt at
2862bf6, which adds the ``drift_outside_mv`` figure and changes nothing else. No run lost lock or slipped a cycle in
either direction, so ``drift_losses`` is 0 at every corner.

The monitor trips that the model used came from each end's own monitor deck:

.. list-table::
   :header-rows: 1

   * - End
     - vt_hi trip (V)
     - vt_hi hysteresis (mV)
     - vt_lo trip (V)
     - vt_lo hysteresis (mV)
   * - tt, 1.8 V, 27 C
     - 1.3681
     - 42.7
     - 0.4281
     - 45.8
   * - tt, -40 C
     - 1.3650
     - 36.9
     - 0.4307
     - 39.8
   * - tt, 85 C
     - 1.3704
     - 46.8
     - 0.4264
     - 49.9
   * - tt, 1.71 V
     - 1.2997
     - 40.9
     - 0.4053
     - 46.5
   * - tt, 1.89 V
     - 1.4363
     - 44.0
     - 0.4509
     - 45.1
   * - ss, 1.71 V, 85 C
     - 1.3044
     - 49.7
     - 0.4001
     - 58.0
   * - ss, 1.71 V, -40 C
     - 1.2984
     - 38.9
     - 0.4062
     - 44.1
   * - ff, 1.89 V, -40 C
     - 1.4312
     - 34.7
     - 0.4550
     - 35.8
   * - ff, 1.89 V, 85 C
     - 1.4367
     - 44.8
     - 0.4524
     - 42.4

Each case gives the band and trim code that calibration chose, vtune where the drift starts and ends, the furthest
excursion from vmid, the least phase margin along the path, the vtune at the first 10 us sample with less than 55
degrees, the bandwidth range and the losses of lock.

.. list-table::
   :header-rows: 1

   * - Case
     - Band / trim
     - vtune (V)
     - Furthest from vmid (mV)
     - Least margin (deg)
     - Below 55 deg from vtune (V)
     - Bandwidth (MHz)
     - Losses
   * - tt, to cold, N = 24
     - 7 / 14
     - 0.8772 to 0.6448
     - -254.8
     - 60.83
     - never
     - 1.785 to 1.935
     - 0
   * - tt, to cold, N = 25
     - 3 / 12
     - 0.8780 to 0.6500
     - -249.6
     - 60.95
     - never
     - 1.782 to 1.923
     - 0
   * - tt, from cold, N = 24
     - 9 / 14
     - 0.9244 to 1.1818
     - +283.4
     - 63.47
     - never
     - 1.493 to 1.845
     - 0
   * - tt, from cold, N = 25
     - 5 / 31
     - 0.9408 to 1.1927
     - +294.3
     - 56.13
     - never
     - 2.210 to 2.653
     - 0
   * - tt, to hot, N = 24
     - 7 / 14
     - 0.8772 to 1.0710
     - +171.4
     - 60.83
     - never
     - 1.743 to 1.950
     - 0
   * - tt, to hot, N = 25
     - 3 / 12
     - 0.8780 to 1.0671
     - +167.6
     - 60.93
     - never
     - 1.754 to 1.941
     - 0
   * - tt, from hot, N = 24
     - 6 / 15
     - 0.9294 to 0.7379
     - -162.7
     - 59.04
     - never
     - 1.795 to 2.015
     - 0
   * - tt, from hot, N = 25
     - 2 / 14
     - 0.9234 to 0.7351
     - -165.5
     - 58.55
     - never
     - 1.841 to 2.050
     - 0
   * - tt, to low, N = 24
     - 7 / 14
     - 0.8772 to 0.7233
     - -176.3
     - 60.83
     - never
     - 1.752 to 1.935
     - 0
   * - tt, to low, N = 25
     - 3 / 12
     - 0.8780 to 0.7202
     - -179.4
     - 60.95
     - never
     - 1.748 to 1.923
     - 0
   * - tt, from low, N = 24
     - 8 / 19
     - 0.8618 to 1.0148
     - +160.3
     - 60.73
     - never
     - 1.849 to 2.051
     - 0
   * - tt, from low, N = 25
     - 4 / 16
     - 0.8657 to 1.0228
     - +168.3
     - 61.26
     - never
     - 1.827 to 1.999
     - 0
   * - tt, to high, N = 24
     - 7 / 14
     - 0.8772 to 1.0220
     - +122.4
     - 60.11
     - never
     - 1.934 to 2.042
     - 0
   * - tt, to high, N = 25
     - 3 / 12
     - 0.8780 to 1.0258
     - +126.3
     - 60.24
     - never
     - 1.923 to 2.031
     - 0
   * - tt, from high, N = 24
     - 7 / 15
     - 1.0220 to 0.8772
     - +77.3
     - 59.65
     - never
     - 1.978 to 2.089
     - 0
   * - tt, from high, N = 25
     - 2 / 10
     - 0.8945 to 0.7351
     - -209.5
     - 59.72
     - never
     - 1.676 to 1.970
     - 0
   * - ss_hot, to cold, N = 24
     - 5 / 19
     - 0.8599 to 0.4359
     - -419.7
     - 54.22
     - 0.4709
     - 1.946 to 2.158
     - 0
   * - ss_hot, to cold, N = 25
     - 2 / 20
     - 0.9228 to 0.4960
     - -359.7
     - 54.02
     - 0.5527
     - 2.080 to 2.239
     - 0
   * - ss_hot, from cold, N = 24
     - 8 / 31
     - 0.8890 to 1.4769
     - +623.6
     - 58.25
     - never
     - 1.216 to 2.400
     - 0
   * - ss_hot, from cold, N = 25
     - 4 / 27
     - 0.8059 to 1.3136
     - +460.2
     - 57.60
     - never
     - 1.771 to 2.393
     - 0
   * - ff_cold, to hot, N = 24
     - 9 / 12
     - 0.9548 to 1.3484
     - +405.0
     - 63.71
     - never
     - 1.530 to 1.839
     - 0
   * - ff_cold, to hot, N = 25
     - 4 / 10
     - 0.9267 to 1.2973
     - +353.9
     - 63.41
     - never
     - 1.594 to 1.844
     - 0
   * - ff_cold, from hot, N = 24
     - 6 / 13
     - 0.9514 to 0.5688
     - -376.8
     - 59.72
     - never
     - 1.587 to 2.024
     - 0
   * - ff_cold, from hot, N = 25
     - 1 / 10
     - 0.9033 to 0.5215
     - -424.1
     - 59.73
     - never
     - 1.509 to 1.976
     - 0

At ss_hot the cold drift still takes the margin below 55 degrees, to 54.22 and 54.02 degrees, as vtune falls
below about 0.47 V at N = 24 and 0.55 V at N = 25. The warm drift from -40 C holds lock, but at N = 24 it takes
vtune from 0.889 to 1.477 V, 117 mV past the top characterised point (1.36 V). There the model extends the band
curve and pump tables beyond what was simulated, and at 85 C band 8 reaches only 1.9117 GHz at 1.36 V, 8.3 MHz
short of the channel, so this case is not shown to hold within the checked window (``doc/failures.rst``). At tt the
loop calibrated at -40 C trims N = 25 to code 31, the top code, and its bandwidth then spans 2.210 to 2.653 MHz,
above the 2.5 MHz that the specification sets at the corners. At ff_cold both directions stay inside the
characterised points, and the bandwidth falls to 1.509 MHz at N = 25 on the way from 85 C to -40 C.

Drift bench cost
~~~~~~~~~~~~~~~~

The bench was then made leaner and rerun, one corner at a time, with ``signoff sim signoff/synth.toml drift
--corner CORNER --out build/signoff/RUN``. Its scripts were those of 3632f28 in every run (6e05064 adds only unit
tests). Wall and CPU time are those that ``time`` gave for the whole signoff command, CPU as user and system time.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Commit
     - Start (UTC)
     - Wall (min)
     - CPU (min)
     - Against
   * - drift2-ss
     - ss_hot
     - 3632f28
     - 2026-12-25 02:31
     - 14.4
     - 29.6
     - 15.3 / 31.9 in drift-ss
   * - drift2-tt
     - tt
     - 6e05064
     - 2026-12-25 02:46
     - 32.8
     - 80.6
     - 66.3 / 88.3 in drift-tt

Every figure that drift2-ss printed equals that of drift-ss, which lacked only the ``drift_outside_mv`` figures
(117 mV in both). The band searches picked the same bands at every end, and the least margin (54.02 degrees), the
bandwidth range (1.216 to 2.400 MHz), the furthest vtune (623.6 mV) and ``drift_losses`` (0) are unchanged.
Every figure that drift2-tt printed equals that of drift-tt in the same way (least margin 56.13 degrees, bandwidth
1.493 to 2.653 MHz, furthest vtune 294.3 mV, ``drift_outside_mv`` 0). The bench was not rerun at ff_cold, so
drift-ff still gives that corner's figures and cost.

Each end now runs 10 bands at vmid instead of 16. The ends run side by side, but the picked bands of home, which at
tt are every end's picks, run only once all searches are done, and a stage keeps the decks that it started with.
At ss_hot the far end's picked bands ran on one deck for 10.4 minutes, while home's took 6.0 minutes on two, so
the wall time stays near that of the old run, and the CPU time fell by 2.3 minutes only. At tt each search took
4.6 to 5.3 minutes on one deck, and home's eight picked bands took 16.7 minutes on one deck, which set the wall
time. The CPU time fell by 7.7 minutes, and both runs remain well over the aim of about 30 CPU-minutes at tt and
12 to 15 at ss_hot and ff_cold. Most of the cost is in the picked bands' curves, their six bias passes and the
varactor load runs, which this change does not touch.

Leaner drift bench
~~~~~~~~~~~~~~~~~~

The bench now runs the stages of every end on one pool of three decks, presets the bias on two bands of each
characterisation, takes the load on one band, runs shorter curve and load windows, and takes as a pick every band
that a close count can make the model's search end on (see Drift bench above). The runs below were made with
``signoff sim signoff/synth.toml drift --corner CORNER --out build/signoff/RUN``, one bench at a time, on the
schematic blocks with the extracted bank, while other benches of about the same load ran on the machine (load
average 5 to 9). CPU time is user and system time of the whole command from ``time``.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Commit
     - Start (UTC)
     - Wall (min)
     - CPU (min)
     - Note
   * - ref-tt
     - tt
     - 8c4ab0f
     - 2026-12-25 06:55
     - 34.1
     - 79.1
     - the bench before these changes, limited to three decks, stopped in from_high
   * - cut1-tt
     - tt
     - aa5d2e6
     - 2026-12-25 07:38
     - 24.9
     - 56.1
     - pool, two preset bands, one load band (band 7), close counts. Runs window-tt, hold-tt and pump-tt took
       decks from its pool, so its wall time is long
   * - cut3-tt
     - tt
     - 65a8012
     - 2026-12-25 08:22
     - 17.9
     - 49.2
     - with the shorter windows and the load on band 3
   * - cut-ss
     - ss_hot
     - 65a8012
     - 2026-12-25 08:42
     - 6.7
     - 19.1
     - the same bench at ss_hot
   * - cut-ff
     - ff_cold
     - e754d69
     - 2026-12-25 08:52
     - 7.6
     - 21.4
     - the same bench at ff_cold

ref-tt is the reference for the figures. It stopped in the case that calibrates at 1.89 V, because the model's
calibration dropped a band that lay 0.9 counts above its threshold (``doc/failures.rst``), so that case has no
reference. In cut3-tt every case of ref-tt keeps its bands and trim codes except from_cold at N = 24, whose trim
code moved from 13 to 12. vtune's furthest excursion moved by at most 0.4 mV, and the least margin by at most
0.06 degrees, except 0.37 degrees in from_cold at N = 24, where the trim code moved. The bandwidth moved by at most
0.014 MHz at either end of its range, except from_cold at N = 24, which runs 0.037 MHz lower (1.420 to 1.767 MHz)
with the lower trim code. ``drift_losses`` is 0 in both runs, and no case left the characterised points.

.. list-table::
   :header-rows: 1

   * - Case
     - Band / trim, ref-tt
     - Band / trim, cut3-tt
     - Furthest from vmid, ref-tt (mV)
     - Furthest from vmid, cut3-tt (mV)
     - Least margin, ref-tt (deg)
     - Least margin, cut3-tt (deg)
     - Bandwidth, ref-tt (MHz)
     - Bandwidth, cut3-tt (MHz)
   * - to_cold, N = 24
     - 7 / 14
     - 7 / 14
     - -254.7
     - -254.5
     - 60.79
     - 60.82
     - 1.785 to 1.939
     - 1.785 to 1.940
   * - to_cold, N = 25
     - 3 / 11
     - 3 / 11
     - -249.6
     - -249.5
     - 61.39
     - 61.43
     - 1.737 to 1.879
     - 1.738 to 1.879
   * - from_cold, N = 24
     - 9 / 13
     - 9 / 12
     - +283.3
     - +283.4
     - 63.87
     - 64.24
     - 1.457 to 1.803
     - 1.420 to 1.767
   * - from_cold, N = 25
     - 5 / 31
     - 5 / 31
     - +294.2
     - +294.1
     - 56.16
     - 56.10
     - 2.210 to 2.654
     - 2.209 to 2.668
   * - to_hot, N = 24
     - 7 / 14
     - 7 / 14
     - +171.4
     - +171.6
     - 60.79
     - 60.81
     - 1.743 to 1.952
     - 1.745 to 1.958
   * - to_hot, N = 25
     - 3 / 11
     - 3 / 11
     - +167.5
     - +167.6
     - 61.37
     - 61.36
     - 1.710 to 1.896
     - 1.712 to 1.902
   * - from_hot, N = 24
     - 6 / 14
     - 6 / 14
     - -162.5
     - -162.1
     - 59.46
     - 59.51
     - 1.755 to 1.973
     - 1.757 to 1.978
   * - from_hot, N = 25
     - 2 / 13
     - 2 / 13
     - -165.3
     - -165.0
     - 59.00
     - 59.06
     - 1.798 to 2.006
     - 1.801 to 2.011
   * - to_low, N = 24
     - 7 / 14
     - 7 / 14
     - -176.1
     - -175.7
     - 60.79
     - 60.82
     - 1.752 to 1.939
     - 1.753 to 1.940
   * - to_low, N = 25
     - 3 / 11
     - 3 / 11
     - -179.2
     - -178.8
     - 61.39
     - 61.43
     - 1.704 to 1.879
     - 1.706 to 1.879
   * - from_low, N = 24
     - 8 / 18
     - 8 / 18
     - +160.2
     - +160.3
     - 61.12
     - 61.11
     - 1.811 to 2.010
     - 1.813 to 2.018
   * - from_low, N = 25
     - 4 / 15
     - 4 / 15
     - +168.3
     - +168.3
     - 61.66
     - 61.65
     - 1.787 to 1.956
     - 1.789 to 1.964
   * - to_high, N = 24
     - 7 / 14
     - 7 / 14
     - +122.3
     - +122.4
     - 60.09
     - 60.08
     - 1.936 to 2.045
     - 1.939 to 2.051
   * - to_high, N = 25
     - 3 / 11
     - 3 / 11
     - +126.2
     - +126.2
     - 60.71
     - 60.69
     - 1.879 to 1.984
     - 1.879 to 1.991
   * - from_high, N = 24
     - stopped
     - 7 / 14
     - 
     - +77.3
     - 
     - 60.08
     - 
     - 1.939 to 2.051
   * - from_high, N = 25
     - stopped
     - 2 / 8
     - 
     - -209.0
     - 
     - 60.79
     - 
     - 1.589 to 1.874

At ss_hot (cut-ss) ``drift_losses`` is 0, the first whole ss_hot drift bench with Start at 160 cycles. Home's search
at N = 25 had a close count, so band 1 joined bands 5 and 2 as a pick, and the cold end picked bands 8 and 4. The
figures below compare with drift2-ss, which ran with Start at 124 cycles and the older bench, so they are not a
like-for-like reference.

.. list-table::
   :header-rows: 1

   * - Case
     - Band / trim
     - vtune (V)
     - Furthest from vmid (mV)
     - Least margin (deg)
     - Below 55 deg from vtune (V)
     - Bandwidth (MHz)
     - Least margin in drift2-ss (deg)
   * - to_cold, N = 24
     - 5 / 19
     - 0.8605 to 0.4361
     - -419.6
     - 54.58
     - 0.4568
     - 1.949 to 2.160
     - 54.22
   * - to_cold, N = 25
     - 2 / 18
     - 0.9233 to 0.4964
     - -359.2
     - 55.25
     - never
     - 2.003 to 2.158
     - 54.02
   * - from_cold, N = 24
     - 8 / 31
     - 0.8897 to 1.4791
     - +625.8
     - 58.29
     - never
     - 1.205 to 2.405
     - 58.25
   * - from_cold, N = 25
     - 4 / 26
     - 0.8066 to 1.3144
     - +461.1
     - 57.97
     - never
     - 1.731 to 2.354
     - 57.60

The warm drift at N = 24 still ends 119.2 mV past the top characterised point (117 mV in drift2-ss), and the cold
drift at N = 24 still takes the margin below 55 degrees.

At ff_cold (cut-ff) ``drift_losses`` is also 0. Home's searches had close counts at both channels, so bands 4 and 5
joined band 9 as picks, and bands 1 and 2 joined band 6 at 85 C. Calibrated at -40 C, the loop drifts to 85 C on
band 9 with trim code 10 (0.9546 to 1.3481 V, least margin 64.45 degrees) at N = 24 and on band 4 with code 9
(0.9262 to 1.2969 V, 63.89 degrees) at N = 25. Calibrated at 85 C, it drifts back on band 6 with code 11 (0.9516
to 0.5678 V, 60.65 degrees) and on band 1 with code 10 (0.9034 to 0.5205 V, 59.80 degrees). No case left the
characterised points. The bandwidth spans 1.448 to 1.981 MHz, where drift-ff gave 1.509 to 1.976 MHz, because
the warm drift's trim codes are two and one steps lower (10 and 9 against 12 and 10). drift-ff ran with Start at
124 cycles and the older bench, and no run separates the two causes. The drift rows do not judge the bandwidth
along a drift.

The earlier windows shift every band by about the same 0.1 MHz, which moves a count by under half a count, so a
trim code that lay near its boundary can move by one step, as in from_cold at N = 24. With the load on band 7
(cut1-tt), the margins rose by up to 0.20 degrees. The same load taken from band 9 alone on ref-tt's files moved
them by up to 0.26 degrees, and from band 2 alone by at most 0.04 degrees, so the bench takes the lowest of home's
picks.

In cut3-tt the decks took about 21 minutes in curve runs (43 decks), 10 in bias passes, 10 in load runs, 5 in the
pump decks, 3 in the monitor decks and 2 in the clock load, divider and PFD decks. The aim of 25 CPU-minutes at tt
and 10 at ss_hot and ff_cold is not met. The curve runs of the picked bands at every end, their bias passes at the
window's ends, the five load runs and the pump's 320 operating points are the cost that is left at each end.
The pump deck of cut1-tt's cold end rerun with ``option noopiter`` (run pump-tt, 2026-12-25 from 07:53 UTC) took
the same 59 CPU-seconds and gave the same currents, so the pump deck is as it was.

Building and testing
--------------------

``make model`` verilates ``rtl/`` under ``build/model/logic``, with VPI access to the inner signals and every
Verilator warning fatal, and builds ``build/bin/model`` and the unit-test program ``build/model/model_tests``. The
logic bench links the same library and Verilated logic. ``python3 -m pytest tests/test_model.py`` runs every unit-test group and the
command-line cases with known answers. ``make model-test`` runs the frequency-step response alone. It compares the
model's phase error after a +1000 ppm reference step at N = 25 with the continuous linear loop, solved exactly by
the matrix exponential, and fails when they differ by more than 15% of the linear peak. On the test
characterisation they differ by 0.7 ps against a 59 ps peak. The response to a 200 ps phase step at N = 24
differs from the linear loop by 5.1 ps at most.

Random jitter
-------------

The jitter figure is an estimate from simulated device noise and sensitivities, because ngspice has no periodic
noise analysis and its devices are silent in transient. The reference source's own noise is left out of it, and of
every phase noise figure below. The noise bench (``benches/noise/run``) makes its own characterisation at the lock
point: every band at vmid alone for the band search, then the two bands that the search keeps in full with the
pump, PFD, divider and filter (the loop bench's stages in ``benches/characterise/stages.py``). The band search
runs its bias passes on bands 0, 5, 10 and 15 and takes the other bands' presets between them, as the model bench
does, and the picked bands' load runs are made on the 2.00 GHz channel's band alone. That band's load is within
0.1 % of the larger of the two from 0.8 V to 1.45 V and 1 % at 0.35 V in run base-tt. ``model run`` on that
file, with the other bands at vmid, calibrates both channels, and the bench runs the noise decks of
``benches/noise/`` at each channel's band, trim code and lock vtune and writes their densities to ``noise.txt``.
``model noise PARAMS NOISE [--table FILE]`` then takes them through the closed loop. The locked jitter rows read the
bench at tt alone, where the specification sets random jitter, and ``make noise-corners`` runs it at ss_hot and
ff_cold outside CI.

.. list-table::
   :header-rows: 1

   * - Source
     - Deck
     - Record in ``noise.txt``
     - Path to the output
   * - Oscillator core and tank
     - ``isf.cir``, ``core_noise.cir``, ``tank_noise.cir``
     - ``osc_white_rad2hz`` (a), ``osc_flicker_rad2hz2`` (b): :math:`S_\phi = a/f^2 + b/f^3`
     - :math:`|1 - H|^2`
   * - Varactor bias
     - ``tank_noise.cir``
     - ``varactor_bias_v2hz``, the mean of the varactor channels against vtune
     - :math:`K_{vco}^2 / f^2 \cdot |1 - H|^2`
   * - Pump
     - ``pump_noise.cir``
     - ``pump_on_a2hz``, ``pump_off_a2hz`` at each channel's trim code
     - :math:`(2\pi / I_{cp})^2 \, |N H|^2`
   * - Filter resistor
     - ``filter_noise.cir``
     - ``filter_a2hz``, the filter's short-circuit current into vtune
     - :math:`(2\pi / I_{cp})^2 \, |N H|^2`
   * - PFD and divider
     - ``edge_noise.cir`` and the PFD deck of the characterisation
     - ``pfd_edge_s``, ``divider_edge_s``, rms timing noise of one edge
     - :math:`8 \pi^2 f_{ref} \sigma^2 \, |N H|^2`

Here :math:`H = G/(1+G)` with the open-loop gain :math:`G` of the margin figures, at the trimmed operating point.
All densities are one-sided and the phase noise is :math:`\mathcal{L} = S_\phi / 2`. The model integrates the sum of
the sources from 10 kHz to 40 MHz on a logarithmic grid and gives :math:`\sigma_t = \sqrt{\int S_\phi\,df}\,/\,(2\pi
N f_{ref})`.

In lock both pump sources are on only for the PFD's reset pulse, so the pump's density with up and down on is
weighted by the overlap's share of the reference period, :math:`d = t_{overlap} f_{ref}`, and the density with both
off by :math:`1 - d`. This is exact for white noise and errs high for flicker, whose low-frequency part a pulsed
source passes with :math:`d^2`. The filter's noise current lands on the same node as the pump's, so it is referred
through the same pump gain. The PFD counts twice, once for each input path.

The timing noise of a PFD or divider edge comes from its output pull-up, switched fully on with its output at half
the supply. Every stage of the path moves its node with about that current, and its white noise charge over its own
transition shifts the edge, so :math:`\sigma^2 = S_i \, t_d / (2 I^2)` over the path's delay :math:`t_d` (reference
edge to up for the PFD, clock edge to divided edge for the divider).

Oscillator
~~~~~~~~~~

Two transients of the oscillator fixture, at the 2.00 GHz channel's band and lock vtune with the bias nodes preset
as the characterisation does, run side by side at 200 steps a cycle with trap. After 5 ns one of them takes 20
differential charge kicks of 30 fC (about 1 % of the tank's largest charge), about six cycles apart at golden-ratio
steps of the cycle phase, so the phases stay spread even if the oscillator runs a little off 2.00 GHz. The other
carries the same breakpoints with no charge. The difference between their rising zero crossings holds the kicks
alone and no drift. It is averaged over the crossings between kicks, leaving out the three after each kick while the
amplitude settles, and each step of that average gives the phase shift per unit charge :math:`h(\theta)` at the
kick's phase. A Fourier series up to the third harmonic is fitted through them. With :math:`q_{max} = C A`
(:math:`C` from the coil's inductance at the carrier, :math:`A` the differential amplitude),
:math:`\Gamma = h \, q_{max}`. The bench fails when a kick's shift still has more than a quarter of the rms step
of all kicks to go at the last crossing before the next kick. The rms step is the scale, because a kick that lands
near a zero of the sensitivity has almost no step of its own.

The settled cycle before the first kick gives 16 bias points. At each, ``core_noise.cir`` holds the tank nodes at
their voltages and sets the tail node and tail gate at theirs through large inductors, so they float at the noise
frequencies. ``.noise`` then gives each device's share of the differential current :math:`(i_p - i_n)/2` into the
held nodes: the tail, the four cross-coupled devices and, as the remainder, the bias cell. Each share is split into
its white level at the carrier and a flicker constant from its excess at 10 kHz. The tank's own noise (coil, bank,
varactors and their legs, buffer load) comes from ``tank_noise.cir``, the core without its tail and pair at the
cycle's common mode, and is stationary. Following Hajimiri and Lee with the cyclostationary weighting inside the
cycle average,

.. math::

   a = \frac{1}{4\pi^2}\Bigl(h_{rms}^2 S_{tank} + \sum_{dev} \bigl\langle h(\theta)^2 S_{dev}(\theta) \bigr\rangle\Bigr),
   \qquad
   b = \frac{1}{4\pi^2}\Bigl(h_{dc}^2 K_{tank} + \sum_{dev} \bigl\langle h(\theta)\, s_{dev}(\theta) \sqrt{K_{dev}(\theta)}
   \bigr\rangle^2\Bigr)

which is :math:`\mathcal{L}(\Delta f) = \Gamma_{rms}^2 \, \overline{i_n^2}/\Delta f \,/\, (2 q_{max}^2 \Delta\omega^2)`
for a stationary source. The sign :math:`s` is the sign with which a slow current of that device reaches the tank. It
is +1 for the cross-coupled devices, and for the tail and bias cell it is the sign of the AC transfer from a current
into the tail node, which flips each half cycle as the pair steers it.

The varactors tune on their gate-to-channel voltage, so noise on their channels (the quiet divider, the decoupling
and each segment's leg) moves the frequency as vtune would. ``tank_noise.cir`` gives the density of the mean of the
eight channels with vtune held, and the model multiplies it by the oscillator gain at the operating point. The
filter's noise on vtune itself is the filter row above. The N = 24 channel uses the densities of the 2.00 GHz
operating point, which errs high by about 0.4 dB (Leeson's :math:`f_0^2`).

The bench checks the result against Leeson's formula with the tank's Q, :math:`Q = 1/(\omega_0 L G)` from the tank's
loss conductance :math:`G` at the carrier, and the power in that loss, :math:`A^2 G / 2`, with a noise factor of 1.
The difference is the core's excess noise. The figure of merit is
:math:`\mathrm{FoM} = \mathcal{L}(\Delta f) - 20 \log(f_0/\Delta f) + 10 \log(P / 1\,\mathrm{mW})` with P the core's
supply power, VDD times the tail current.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - jitter_ps, jitter_ps_n24, jitter_ps_n25, jitter_modulus
     - Integrated random jitter from 10 kHz to 40 MHz, the worse channel, each channel, and the worse one's modulus
   * - pn_1mhz_dbc
     - Output phase noise of the worse channel at 1 MHz
   * - osc_pn_1mhz_dbc, osc_fom_dbc
     - Free-running oscillator at 1 MHz, with the varactor bias, and its figure of merit
   * - osc_isf_pn_1mhz_dbc, osc_leeson_pn_1mhz_dbc, osc_excess_noise_db, osc_tank_q, osc_gamma_rms, osc_gamma_dc,
       osc_power_mw, osc_isf_fom_dbc
     - The bench's oscillator figures without the varactor bias: the impulse sensitivity result, Leeson with F = 1,
       their difference, the tank's Q, :math:`\Gamma_{rms}` and :math:`\Gamma_{dc}`, the core's power and its figure
       of merit

Figures at tt
~~~~~~~~~~~~~

Run noise-3 is ``signoff sim signoff/synth.toml model --corner tt -j 3 --out build/signoff/main_model_tt`` on commit
53a083c, 2026-12-23 from 15:54 UTC, on the schematic with the drawn bank's capacitance-only extraction, with the
oscillator tail's own bias branch and C1 of 48 pF. It characterised the corner in 13.1 minutes. The loop model
calibrated band 7, trim 12 for N = 24 and band 3, trim 9 for N = 25 (lock vtune 0.876 V), with 1.808 MHz of
bandwidth and 61.43 degrees of margin on the worse channel. Every figure below is an estimate from simulated
sensitivities and device noise, with the reference source left out. The earlier run noise-1 (commit e986e5a,
02:59 UTC, the old bias and C1 of 24 pF) is in the right-hand column.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, noise-3
     - tt, noise-1
   * - Random jitter, 10 kHz to 40 MHz, N = 24 / N = 25 (ps)
     - 0.986 / 0.982
     - 2.04 / 1.96
   * - Output phase noise at 1 MHz, N = 24 (dBc/Hz)
     - -107.0
     - -99.3
   * - Free-running oscillator at 1 MHz, with the varactor bias (dBc/Hz)
     - -105.8
     - -95.6
   * - Its white part alone, from the core's and tank's thermal noise (dBc/Hz)
     - -118.1
     - -118.0
   * - Its 1/f\ :sup:`3` part alone (dBc/Hz)
     - -106.1
     - -95.6
   * - Leeson with F = 1 from the tank's Q and the differential amplitude (dBc/Hz)
     - -133.5 (Q 8.99, 1.05 V)
     - -133.5 (Q 8.97, 1.06 V)
   * - :math:`\Gamma_{rms}`, :math:`\Gamma_{dc}`
     - 1.20, -0.004
     - 1.22, -0.005
   * - Core power (mW), figure of merit at 1 MHz (dBc/Hz)
     - 6.90, -163.4
     - 6.96, -153.2
   * - Timing noise of one edge, PFD / divider (fs)
     - 58 / 208
     - 58 / 208

The noise bench gives the same figures from its own characterisation. Run nb-tt (``signoff sim signoff/synth.toml
noise --corner tt --out build/signoff/nb-tt`` on commit 9a89425, 2026-12-25 from 01:24 UTC, schematic with the
extracted bank) picked bands 7 and 3, as the model did, and gave 0.974 / 0.969 ps of jitter, -107.2 dBc/Hz at
1 MHz at the output, -105.8 dBc/Hz free-running, tank Q 8.99, :math:`\Gamma_{rms}` 1.20 and 6.90 mW in the core, all
within 0.2 dB or 1.3 % of noise-3 and equal to ci-12's 0.974 ps. It took 13.5 minutes and 1094 CPU-seconds: 4.0
minutes for the 16 vmid runs, 7.1 for the picked bands in full, and 2.3 for the noise decks.

With its bias passes on four bands and one band's load runs, the bench gave 0.974 / 0.970 ps in run noise-lean
(``signoff sim signoff/synth.toml noise --corner tt --out build/signoff/noise-lean`` on commit fdf3a0c, 2026-12-25
from 07:44 UTC, schematic with the extracted bank), with the same bands 7 and 3, -107.19 dBc/Hz at 1 MHz at the
output, -105.78 dBc/Hz free-running, tank Q 8.99, :math:`\Gamma_{rms}` 1.20 and 6.90 mW in the core. It took 10.3
minutes and 12.8 CPU-minutes on a machine whose running tasks filled its cores, so every stage ran one deck at a
time: 3.1 minutes for the band search, 4.7 for the picked bands and 2.4 for the noise decks. The same bench on
8c4ab0f (run noise-base, from 08:08 UTC) took 9.4 minutes and 17.3 CPU-minutes and printed the same figures, but
for the N = 25 channel. That channel trimmed to code 12 there and to code 11 in noise-lean, as in the model
bench's runs at tt, and its jitter moved from 0.9685 to 0.9699 ps. The picked bands' curves are equal in both, so
the count flipped on the other bands' vmid frequencies, which moved by a few ppm, or on the load at 0.35 V and
0.8 V, which fell by 1 % and 0.07 %.

The jitter estimate meets the 1.5 ps limit and the 1.2 ps stretch. In noise-1 the largest contributor was the
oscillator's 1/f\ :sup:`3` noise from the bias cell's flicker noise on the tail gate (vbp). A slow change of the tail
current is steered by the pair in step with the tank voltage, and the sensitivity measured here is about 32 degrees
away from quadrature with it, because the amplitude moves the frequency. So a slow tail current moves the frequency
by about 23 MHz/mA. The bias cell now feeds vbp through its own long-channel branch (``ip/bias.spice``, oscillator
tail bias), which cuts the tail current's noise at 10 kHz by 10.4 dB in the cell's own noise deck, and the
oscillator's 1/f\ :sup:`3` part at 1 MHz falls by about 10 dB, to -106.1 dBc/Hz. It still sets the free-running
figure, 12 dB above the white part. Its remaining sources are the bias reference itself: the reference diode and the
reference amplifier's mirror loads give over 70 % of the tail current's noise at 10 kHz.

The tail branch's feed gate is now filtered by 4 MOhm and 7.7 pF, a corner near 5 kHz, bypassed while hold is high.
With the filter in, run noise-tt (``signoff sim signoff/synth.toml noise --corner tt --out build/w/noise-tt`` on
commit 08e2285, 2026-12-25 from 11:26 UTC, schematic with the extracted bank) and rehearsal ci-15 both gave
0.978 / 0.969 ps, -106.78 dBc/Hz at 1 MHz at the output and -105.86 dBc/Hz free-running, with a white part of
3.06 rad\ :sup:`2` Hz and a flicker constant of 4.86e7 rad\ :sup:`2` Hz\ :sup:`2` (``noise.txt`` of the run). The
filter moved the estimate by under 0.5 %. The bench takes each source's flicker constant from its excess at
10 kHz and extends it as 1/f, so it sees the filter only at 10 kHz, where about half of the reference's noise
amplitude still passes, and not the fall above it. The estimate therefore errs high for the reference's share.

In the closed loop the pump and the oscillator now share the output. The pump leads below about 140 kHz (-98.3 dBc/Hz
at 10 kHz, with its flicker noise raising the lowest decade) and from about 500 kHz to 28 MHz (-109.6 against
-111.2 dBc/Hz at 1 MHz), and the two are within 0.3 dB between. The white part of the oscillator matches the plan's
-118 dBc/Hz budget. It stands about 15 dB above Leeson's floor because the kicks show a :math:`\Gamma_{rms}` of 1.20
rather than the 0.71 of an ideal tank, and the NMOS pair adds its channel noise while it conducts. The free-running
oscillator, with its flicker part, is 27.7 dB above Leeson's floor with F = 1.

.. image:: img/phase_noise.png

Noise at the extreme corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make noise-corners`` runs the noise bench at ss_hot and then at ff_cold, outside CI. Run nc-1 (commit 695ef44,
2026-12-25 from 02:09 UTC, schematic with the extracted bank, 21.9 minutes and 2146 CPU-seconds for both corners)
ran the impulse sensitivity decks to the end at both corners, with their settling check passed, where the filter
fault's copy of rehearsal ci-4 had failed that check at ss_hot. Every figure is an estimate from simulated
sensitivities and device noise, with the reference source left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, nb-tt
     - ss_hot, nc-1
     - ff_cold, nc-1
   * - Bands for N = 24 / N = 25
     - 7 / 3
     - 5 / 2
     - 9 / 4
   * - Random jitter, 10 kHz to 40 MHz, N = 24 / N = 25 (ps)
     - 0.974 / 0.969
     - 1.183 / 1.198
     - 0.997 / 0.976
   * - Output phase noise at 1 MHz, worse channel (dBc/Hz)
     - -107.2
     - -105.6
     - -106.5
   * - Free-running oscillator at 1 MHz, with the varactor bias (dBc/Hz)
     - -105.8
     - -108.3
     - -103.5
   * - Leeson with F = 1 (dBc/Hz), tank Q
     - -133.5, 8.99
     - -132.1, 9.06
     - -135.4, 8.86
   * - :math:`\Gamma_{rms}`, core power (mW)
     - 1.20, 6.90
     - 0.98, 5.54
     - 1.38, 8.70
   * - Bench wall time (min)
     - 13.5
     - 13.3
     - 8.5

Every corner meets the 1.5 ps limit that the specification sets at tt, and ss_hot comes within 2 fs of the 1.2 ps
stretch. ss_hot is the worst because the free-running oscillator is quieter there but the loop's bandwidth is higher
(2.18 MHz on N = 25), so more of the pump's noise reaches the output. At ff_cold the oscillator is 2.3 dB noisier
than at tt, from a :math:`\Gamma_{rms}` of 1.38, and the jitter rises by 23 fs.

Limits
------

The jitter estimate leaves out the reference source, supply noise, the buffer's own timing noise on the divider
clock, and the bias cell's and tail's low-frequency noise reaching the frequency through the tank's amplitude and the
varactors. The 1/f up-conversion is only the part that the impulse sensitivity's average carries. The pump current and C2 are taken at the vtune of each
interval's start, which is exact for the short pulses in lock and close during acquisition, when vtune moves a few
millivolts in a reference period.
