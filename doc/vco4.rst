4 GHz oscillator core
=====================

The 4 GHz mode runs a second LC core at twice the LO, 3.83 to 4.01 GHz, whose output a divider by 2 brings to the
LO in quadrature. This page covers the core and its coil, characterised before the core's band switch (capbank4)
is sized. The divider, buffers, bank and loop of the mode are not built yet.

The core, ``vco4_core``, is a complementary cross-coupled pair under a pfet tail mirrored from the bias cell's
vbp, like the 2 GHz core. Its varactors are inversion-mode pfet_01v8 devices with the gate on vtune and the
channel AC-coupled to the tank, biased from a quiet node at 0.97 VDD. Their wells sit on VDD behind the same RC as
in the 2 GHz core. The coil, ``coil4``, is the 2 GHz coil's equivalent circuit scaled to 1.0 nH, and like that
coil it stays outside any drawn cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Use
   * - vco4_core
     - outp, outn
     - Tank nodes, joined by coil4 and by the bank
   * -
     - vtune
     - Varactor gates, from the loop filter
   * -
     - vbp
     - Tail gate, from the bias cell's vbp diode
   * -
     - vdd, vss
     - Supply
   * - coil4
     - p, n
     - Across the tank, in the same order as coil

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Tail
     - pfet_01v8, 1600/0.5 um
     - 20 units of the 80.8 um vbp diode, 3.8 mA at tt
   * - pfet pair
     - pfet_01v8_lvt, 100/0.35 um each
     - Loop gain of 4.0 at ss, -40 C, 1.71 V with the least gate area (see the temperature drift below)
   * - nfet pair
     - nfet_01v8_lvt, 300/0.15 um each
     - As in the 2 GHz core, for gm at ss and 85 C; at 200 um the drift was no smaller
   * - Varactors
     - two segments a side, pfet_01v8 72/0.5 um, each behind two 23 um MIM plates and a 3.65 kOhm leg
     - About 280 MHz/V near vmid, twice the 2 GHz core's gain, so that the loop sees the same gain at the divided
       output
   * - Quiet bias and well RC
     - as in the 2 GHz core
     - Same start-up charge, supply rejection and tone pushing
   * - coil4
     - 1.0 nH, 2.17 Ohm series, 106 and 83 fF of oxide over 152 and 225 Ohm of substrate
     - Q 10.0 across the ports at 4 GHz, 1.02 nH seen across the ports there

Running the bench
-----------------

``make vco4`` runs the bench ``vco4`` of ``benches/vco4/vco4.toml`` through ``signoff sim`` at tt, ss_cold and
ss_hot in turn, each in its own folder ``build/vco4/CORNER``, in about 75 s in all. The configuration includes the
synthesizer's configuration for its corners and adds ss_cold (ss, 1.71 V, -40 C, res and cap high). It lives
beside the bench rather than with the signed-off configurations, so CI does not run it. Set ``VCO4_CORNERS`` to run
fewer.

At each corner the bench runs nine copies of the core with coil4 and a centring pair, one at each vtune point from
0.2 to 1.6 V, all fed from the bias cell with hold and enable high. The centring pair, two MIM plates of 14.65 um
facing opposite ways, stands in for the bank at mid-range. Each transient runs 40 ns with trap and a 5 ps step,
and the frequency is read over the whole cycles from 30 ns. The same deck runs again at each end of the temperature
range that differs from the corner's own (-40 and 85 C), with the corner's header and only its temperature
changed. An AC deck at vmid (VDD/2) gives the small-signal loop gain at the corner's temperature, as the 2 GHz tank
bench does. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_0v20_ghz ... f_1v60_ghz
     - Frequency at each vtune point
   * - f_vmid_ghz, gain_mhz_v
     - Frequency at vmid and the tuning gain over vmid +- 50 mV
   * - loop_gain
     - Small-signal loop gain at vmid
   * - core_ma
     - Supply current of the copy at 0.9 V
   * - shift_END_mhz
     - Frequency at vmid at that end less the frequency at vmid at the corner's own temperature
   * - vtune_move_END_v
     - How far vtune moves from vmid to hold the corner's frequency at vmid once the core is at that end; it is
       left out, with a note, where the end's curve does not reach that frequency between 0.2 and 1.6 V
   * - overlap_END_mhz, target_low_END_v, target_high_END_v
     - The frequencies that both curves reach inside the checked window (0.35 V from either rail), and the
       calibration targets at the corner's temperature that keep vtune inside the window at that end

Results
-------

The figures below come from the schematic, in run vco4-1: ``make vco4`` on commit c21f890, 2026-12-25 from
11:33:18 to 11:34:31 UTC. The bank is replaced by the fixed centring pair, and no extraction, mismatch or noise is
included.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
     - ss_cold, 1.71 V, -40 C
     - ss_hot, 1.71 V, 85 C
   * - Frequency at 0.4 V (GHz)
     - 3.8026
     - 3.7808
     - 3.7097
   * - at 0.8 V
     - 3.8939
     - 3.8961
     - 3.8050
   * - at 0.9 V
     - 3.9222
     - 3.9238
     - 3.8336
   * - at 1.0 V
     - 3.9504
     - 3.9491
     - 3.8613
   * - at 1.4 V
     - 4.0472
     - 4.0141
     - 3.9459
   * - at vmid (VDD/2)
     - 3.9222
     - 3.9116
     - 3.8207
   * - Tuning gain near vmid (MHz/V)
     - 283.2
     - 275.3
     - 285.9
   * - Small-signal loop gain at vmid
     - 4.33
     - 4.03
     - 3.12
   * - Core current (mA)
     - 3.80
     - 3.31
     - 3.22

The tank totals about 1.61 pF at vmid at tt, from 3.92 GHz and the coil's 1.02 nH. The loop gain at ss, -40 C and
1.71 V is 4.0, against the 2.5 that the plan asks for.

Temperature drift
-----------------

At ss the core runs 90.8 MHz faster at -40 C than at 85 C at vmid. Calibrated at vmid at -40 C, it needs vtune at
vmid + 0.383 V once at 85 C (run vco4-1, ss_cold). Calibrated at vmid at 85 C, it needs vmid - 0.317 V once at
-40 C (ss_hot). Both lie inside the varactors' reach of about +-0.5 V (0.35 to 1.36 V at 1.71 V). At tt the moves
are -0.168 V to -40 C and +0.124 V to 85 C. A calibration target of 0.654 to 0.953 V would hold either end inside
the window at ss, so vmid (0.855 V) keeps 0.1 V to spare above and 0.2 V below.

With the 2 GHz core's pair (360 um pfets) the same bench gave a shift of 173.5 MHz and a move of 0.604 V from 85 to
-40 C at ss, and from -40 to 85 C the 85 C curve did not reach the cold frequency at all below 1.6 V. The plan's
third remedy, a smaller coil with more fixed MIM, was tried first and bought little. Removing the varactors showed
why: the frequency still moved by 148 MHz at 4.39 GHz between the ends (run nv), so most of the drift comes from
the cross-coupled pair. In the pair it comes from the pfets' gate area: at ss the shift fell from 173 MHz with
360 um pfets to 118, 90 and 76 MHz with 200, 120 and 80 um (runs p200, p120 and p80), while 200 um nfets in place of
300 um changed it by 3 MHz (run p200n200). The remedy
taken is therefore the third one applied to the pair instead of the coil: the coil stays at 1.0 nH, the pfets shrink
to 100 um, and the fixed capacitance that the bank and the centring pair carry grows to hold the frequency. It
costs loop gain at 85 C (3.62 to 3.12 at ss_hot). The bank is to be sized from these numbers.

.. list-table::
   :header-rows: 1

   * - Run
     - Coil (nH)
     - pfet pair (um)
     - Shift at ss (MHz)
     - Move 85 to -40 C (V)
     - Move -40 to 85 C (V)
     - Loop gain at ss, -40 C and 85 C
   * - base360
     - 1.0
     - 360
     - 173.5
     - -0.604
     - past 1.6 V
     - 5.15, 3.62
   * - coil07
     - 0.7
     - 360
     - 150.9
     - -0.507
     - past 1.6 V
     - 3.72, 2.63
   * - a06
     - 0.6
     - 360
     - 146.7
     - -0.435
     - past 1.6 V
     - 3.21, 2.27
   * - a05
     - 0.5
     - 360
     - 139.9
     - -0.382
     - past 1.6 V
     - 2.65, 1.88
   * - vco4-1
     - 1.0
     - 100
     - 90.8
     - -0.317
     - +0.383
     - 4.03, 3.12

base360 and coil07 ran the bench of commit c21f890 with the core (and for coil07 the coil, the varactor width and
the centring pair) edited in place and not committed, 2026-12-25 from 11:35 to 11:37 UTC. a06, a05, nv, p200,
p120, p80 and p200n200 ran the same way from 11:20 to 11:28 UTC, before the bias cell's hold port and the varactor
well RC were merged from main (nv with the varactors taken out). The merge hardly moves these figures: base360
gives 173.5 MHz where the same core gave 173.4 MHz before it. The smaller coils had their varactors widened to hold about 280 MHz/V. All are schematic runs.

What was not run
----------------

The core was not run at ff_cold or at the crossings other than ss_cold, nor under mismatch, and its supply pushing,
phase noise and start-up from enable were not measured. The drift figures are static: each end is a separate
operating point, and the loop, the bank's own temperature shift and the vtune monitor are not in them. The bank is
a fixed MIM pair, so its switches' capacitance and loss are missing from every figure here.
