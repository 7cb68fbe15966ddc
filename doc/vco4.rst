4 GHz oscillator core
=====================

The 4 GHz mode runs a second LC core at twice the LO, 3.83 to 4.01 GHz, whose output a divider by 2 brings to the
LO in quadrature. This page covers the core and its coil, which were characterised first, and the schematic band
switch (capbank4) sized from their figures. The divider, buffers and loop of the mode are not built yet.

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
   * - capbank4
     - outp, outn
     - Across the tank
   * -
     - b0 to b3
     - Band code, high to add capacitance (band 15 is the lowest frequency)
   * -
     - vdd, vss
     - Supply of the bit inverters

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
   * - Fixed pair
     - two MIM plates of 12.2 um facing opposite ways
     - The fixed share of the tank that grew when the pfet pair shrank; puts band 0 at vmid about 50 MHz above
       4.01 GHz at ss_hot
   * - capbank4 units
     - 1, 2, 4 and 8 units a bit; a unit is two 5.7 um MIM plates with a 30/0.15 um nfet_01v8_lvt switch between
     - About 29 fF and 30 MHz a unit at tt, so that band 15 lies about 47 MHz under 3.83 GHz at ff_cold; the
       switch width gives Q 33 with every bit on at ss_hot
   * - coil4
     - 1.0 nH, 2.17 Ohm series, 106 and 83 fF of oxide over 152 and 225 Ohm of substrate
     - Q 10.0 across the ports at 4 GHz, 1.02 nH seen across the ports there

Running the bench
-----------------

``make vco4`` runs the bench ``vco4`` of ``benches/vco4/vco4.toml`` through ``signoff sim`` at tt, ss_cold and
ss_hot, and then the bench ``capbank4`` at the same corners and ff_cold, one at a time, each in its own folder under
``build/vco4``. The core runs take about 20 s each and the bank runs about 2 minutes each. The configuration
includes the synthesizer's configuration for its corners and adds ss_cold (ss, 1.71 V, -40 C, res and cap high). It
lives beside the bench rather than with the signed-off configurations, so CI does not run it. Set ``VCO4_CORNERS``
to run fewer, and ``VCO4_BANK_CORNERS`` for the bank.

At each corner the core bench runs nine copies of the core with coil4 and a centring pair, one at each vtune point
from 0.2 to 1.6 V, all fed from the bias cell with hold and enable high. The centring pair, two MIM plates of 8.03
um facing opposite ways, stands in for the bank at mid-range. Each transient runs 40 ns with trap and a 5 ps step,
and the frequency is read over the whole cycles from 30 ns. The same deck runs again at each end of the temperature
range that differs from the corner's own (-40 and 85 C), with the corner's header and only its temperature changed.
An AC deck at vmid (VDD/2) gives the small-signal loop gain at the corner's temperature, as the 2 GHz tank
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

The bank bench runs the core with coil4 and capbank4 at band 0 and band 15, each at the window's ends and at vmid,
and an AC deck that drives the bank alone at 4 GHz at each of the 16 codes, with its tank nodes at the core's
common mode of 0.5 V. It prints the six frequencies (f_bandB_low_ghz, f_bandB_vmid_ghz, f_bandB_high_ghz), how far
band 0 at vmid lies above 4.01 GHz and band 15 at vmid below 3.83 GHz (top_margin_mhz, bottom_margin_mhz), the
bank's capacitance at both ends and its least and largest step between adjacent codes, and its Q with every bit
on (q_band15) and at worst over the codes (q_min).

Results
-------

The figures below come from the schematic, in run vco4-3: ``make vco4`` on commit 4b80221, 2026-12-25 from
12:23:48 to 12:33:51 UTC. In the core runs the bank is replaced by the fixed centring pair, and no extraction,
mismatch or noise is included anywhere.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
     - ss_cold, 1.71 V, -40 C
     - ss_hot, 1.71 V, 85 C
   * - Frequency at 0.4 V (GHz)
     - 3.8010
     - 3.7741
     - 3.7032
   * - at 0.8 V
     - 3.8922
     - 3.8889
     - 3.7980
   * - at 0.9 V
     - 3.9205
     - 3.9164
     - 3.8265
   * - at 1.0 V
     - 3.9486
     - 3.9417
     - 3.8541
   * - at 1.4 V
     - 4.0452
     - 4.0063
     - 3.9382
   * - at vmid (VDD/2)
     - 3.9205
     - 3.9043
     - 3.8137
   * - Tuning gain near vmid (MHz/V)
     - 282.9
     - 274.1
     - 284.6
   * - Small-signal loop gain at vmid
     - 4.33
     - 4.01
     - 3.11
   * - Core current (mA)
     - 3.80
     - 3.31
     - 3.22

The tank totals about 1.61 pF at vmid at tt, from 3.92 GHz and the coil's 1.02 nH. The loop gain at ss, -40 C and
1.71 V is 4.0, against the 2.5 that the plan asks for.

.. list-table::
   :header-rows: 1

   * - Bank figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Band 0 at 0.35 V, vmid, VDD - 0.35 V (GHz)
     - 3.998, 4.146, 4.298
     - 4.001, 4.169, 4.286
     - 3.923, 4.062, 4.201
     - 4.041, 4.194, 4.364
   * - Band 15 at 0.35 V, vmid, VDD - 0.35 V (GHz)
     - 3.571, 3.685, 3.795
     - 3.508, 3.639, 3.709
     - 3.446, 3.552, 3.652
     - 3.663, 3.783, 3.907
   * - Band 0 at vmid above 4.01 GHz (MHz)
     - 135.9
     - 159.1
     - 51.9
     - 183.9
   * - Band 15 at vmid below 3.83 GHz (MHz)
     - 145.2
     - 191.5
     - 278.1
     - 46.9
   * - Bank capacitance, band 0 and band 15 (fF)
     - 82.1, 513.1
     - 87.5, 590.8
     - 88.3, 590.4
     - 75.8, 442.1
   * - Step between adjacent codes (fF)
     - 28.72 to 28.77
     - 33.54 to 33.59
     - 33.46 to 33.51
     - 24.40 to 24.45
   * - Bank Q at 4 GHz, every bit on
     - 51.7
     - 48.9
     - 33.0
     - 82.6

At every corner run, band 0 and band 15 at vmid lie outside 3.83 to 4.01 GHz, so the channels calibrate near vmid
and keep the varactors' reach for drift. A band spans about 300 MHz over the window and the bands step by 24 to
34 MHz, so adjacent bands overlap by far more than 30%. The bank's least Q with every bit on is 33.0 at ss_hot,
against the 20 asked for. With 22 um switches it was 23.6 (run vco4-2, ``make vco4`` on commit 01c3719,
2026-12-25 from 12:06:45 to 12:16:16 UTC), which would have left little for the extraction.

Temperature drift
-----------------

At ss the core runs 90.6 MHz faster at -40 C than at 85 C at vmid. Calibrated at vmid at -40 C, it needs vtune at
vmid + 0.384 V once at 85 C (run vco4-3, ss_cold). Calibrated at vmid at 85 C, it needs vmid - 0.317 V once at
-40 C (ss_hot). Both lie inside the varactors' reach of about +-0.5 V (0.35 to 1.36 V at 1.71 V). At tt the moves
are -0.168 V to -40 C and +0.124 V to 85 C. A calibration target of 0.654 to 0.952 V would hold either end inside
the window at ss, so vmid (0.855 V) keeps 0.1 V to spare above and 0.2 V below.

With the 2 GHz core's pair (360 um pfets) the same bench gave a shift of 173.5 MHz and a move of 0.604 V from 85 to
-40 C at ss, and from -40 to 85 C the 85 C curve did not reach the cold frequency at all below 1.6 V. The plan's
third remedy, a smaller coil with more fixed MIM, was tried first and bought little. Removing the varactors showed
why: the frequency still moved by 148 MHz at 4.39 GHz between the ends (run nv), so most of the drift comes from
the cross-coupled pair. In the pair it comes from the pfets' gate area: at ss the shift fell from 173 MHz with
360 um pfets to 118, 90 and 76 MHz with 200, 120 and 80 um (runs p200, p120 and p80), while 200 um nfets in place of
300 um changed it by 3 MHz (run p200n200). The remedy taken is therefore the third one applied to the pair instead of
the coil: the coil stays at 1.0 nH, the pfets shrink to 100 um, and a fixed MIM pair in the core takes the place of
their capacitance. It costs loop gain at 85 C (3.62 to 3.11 at ss_hot). capbank4 was sized afterwards from run
vco4-1 and from the same bench at ff_cold (run ff-1, commit 6902e7a, 2026-12-25 11:39 UTC), which put the core at
3.995 GHz at vmid.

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
   * - vco4-3
     - 1.0
     - 100
     - 90.6
     - -0.317
     - +0.384
     - 4.01, 3.11

Run vco4-1 (``make vco4`` on commit c21f890, 2026-12-25 from 11:33:18 to 11:34:31 UTC) had the whole fixed pair in
the bench rather than in the core, and read the same vtune moves within a millivolt. base360 and coil07 ran the
bench of commit c21f890 with the core (and for coil07 the coil, the varactor width and the centring pair) edited in
place and not committed, 2026-12-25 from 11:35 to 11:37 UTC. a06, a05, nv, p200, p120, p80 and p200n200 ran the same
way from 11:20 to 11:28 UTC, before the bias cell's hold port and the varactor well RC were merged from main (nv
with the varactors taken out). The merge hardly moves these figures: base360 gives 173.5 MHz where the same core
gave 173.4 MHz before it. The smaller coils had their varactors widened to hold about 280 MHz/V. All are schematic
runs.

What was not run
----------------

The core bench ran at ff_cold only in ff-1, before the fixed pair moved into the core, and at no crossing other than
ss_cold. It ran under no mismatch, and the core's supply pushing, phase noise and start-up from enable were not
measured. The drift figures are static: each end is a separate operating point, and the loop and the vtune monitor
are not in them. In the core runs the bank is a fixed MIM pair, so the switches' capacitance and loss are missing
from the tuning and drift figures. The bank is a schematic: it has not been drawn or extracted, only bands 0 and 15
were run with the core, and its bands have not been characterised by the model bench.
