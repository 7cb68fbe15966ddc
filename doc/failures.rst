Design failures
===============

Each note gives what failed, its cause and the fix, grouped by block.

Oscillator, bank and buffer
---------------------------

Varactor channel biased at VDD drifted the frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first varactor bias put the channel of each inversion-mode pfet_01v8 at VDD, to centre its C-V step on vmid. At
a tank swing of 0.45 V a side the drain junctions to the VDD well forward-biased at every peak and pulled the bias
node down through its 20 kOhm resistor, so the frequency and the vtune charge were still moving 20 ns in. The bias
is now 0.97 VDD through 5 kOhm, which keeps the peaks below the junction knee and settles in about 6 ns.

Accumulation-mode varactor folded back into inversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the gate on the tank and source, drain and well on vtune, the pfet_01v8 has only about 1 V between its
accumulation step and its inversion onset. The tank swing reached both, and the band tuned 12 MHz with a reversal
near the top of the window. The core uses the inversion-mode connection (gate on vtune) instead.

Phase-point charge gave a wrong vtune load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Integrating the vtune current between two rising zero crossings measures the varactor charge at that phase of the
cycle, not its cycle average, and read 0.27 pF where the loop sees about 0.8 pF. The bench now averages the
integrated charge over one whole cycle at each end of a slow ramp, and was checked against a 1 pF capacitor.

Start-up from .ic stepped the common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An .ic of vdd/2 +/- 0.1 V on the tank put its common mode 0.4 V above its operating level. The step coupled into
the varactor bias nodes and took over 10 ns to relax. A 100 ps differential current kick now starts the tank at its
own common mode.

Loop gain at ss_hot fell short in the lowest band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 24 tail units and 80 um nfets the small-signal loop gain was 2.5 at tt in band 15 but 1.7 at ss_hot. The
coil's parallel loss grows as the frequency falls (band 15 runs near 1.65 GHz there), and at 1.71 V the tail sits
in triode, so the core current drops by a fifth. The core now has 36 tail units and 200 um nfets, which gives 2.7
at ss_hot in band 15 for about 1 mA more at tt.

ngspice reads gt as an operator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A control-block vector named gt (tank conductance) made ``let gain = -gc/gt`` a syntax error. The vectors are now
gactive and gloss.

LO buffer lost cycles at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.71 V and -40 C the first self-biased inverter (1 um / 2.5 um) could not pull its output across the next
stage's threshold at 1.7 GHz, so lo_p and lo_n skipped cycles. The first stage is now 2 um / 5 um with the keeper
kept at a quarter of it, and the second stage P/N was retrimmed to 2.9. The duty is 48.2 to 51.6 % over tt, ss_hot,
ff_cold, ss at -40 C and ff at 85 C and 1.71 V.

Shared varactor bias tap drifted the frequency for 100 ns after start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the closed loop at tt, band 8 and vtune 0.81 V, the frequency fell from 1.9200 to 1.9127 GHz over the first 100
ns. At start-up the tank common mode drops from 0.66 V to 0.51 V, and the 1.07 pF coupling plates carry the step
onto every varactor channel. The eight channels recovered through their 5 kOhm returns and the 1.2 kOhm source of
one shared 0.95 VDD tap, which counts eight times, so the time constant was near 30 ns. Each segment now has its
own divider (3.3 kOhm up, 63 kOhm down), and the frequency holds within 0.2 MHz from 10 ns on.

Varactor channel returned to VDD moved the tuning curve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Returning each channel straight to VDD through 3.2 kOhm also settled the start-up within 10 ns, but it moved the
C-V step 90 mV up the window. At tt the gain fell to 65 MHz/V, the bands moved 7 MHz down at a given vtune, and the
vtune load at vmid read 0.70 pF against 0.66 pF with the channel at 0.95 VDD. The channel stays at 0.95 VDD.

Varactor well on its own channel cut the tuning gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tying each varactor well to its channel removed the junction rectification, but it put the gate-to-well depletion
capacitance on the tank. At tt the gain fell from 68 to 43 MHz/V and the least band overlap from 62 % to 37 %. The
wells stay on VDD.

vtune load read low while the channels recovered
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench takes the vtune load from 14 to 28 ns. With the shared tap the varactor channels were still rising
then, so part of the gate charge came from the channel side and the load read 0.664 pF in band 0 at 0.35 V at tt,
against 0.847 pF for the same core measured from 70 to 84 ns. With a divider per segment the two windows read 0.878
and 0.947 pF, so the early window still reads about 7 % low.

Varactor legs counted as gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop-gain deck drove a copy of the whole core and took its conductance as the active part, so the varactor
segments' bias legs, which are loss, reduced the core's side instead of adding to the tank's. It read 4.50 in band
15 at tt. The tank bench now drives a third copy with its tail and pair off (tank nodes at 0 V, varactor channels
still at their bias), adds its conductance to the tank's and takes it from the core's, and reads 4.14 at tt.

Dynamic divider with no operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tank deck hung the real divider and fcounter on the clock output for its AC sweep. The TSPC stages have
no DC solution, so gmin and source stepping failed and the transient operating point ran for minutes. Their clock
input stands in the deck as the 22 fF that the characterisation measures at tt.

Drawn bank
----------

Contact arrays off the manufacturing grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing centred each contact array by halving the space left over, which put half of a 5 nm step on
each side. Single cuts in 0.17 um li strips then stood 5 nm outside their strip, and the KLayout deck (ct.4, m1.4,
m1.5, li.5) and Magic (licon.1, met1.4, met1.5, li.5) each flagged about 4,000 places. The script now rounds the
leftover down to the grid before it halves it.

Tap contacts too near the strip ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's licon.7 failed on the inverter row's tap strips, whose end contacts were 0.06 um from the ends. A tap must
reach 0.12 um past a contact in one direction, so the strips now keep that margin along their length.

Via4 over the MIM contact array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Filling the met4 and met5 output sheets with via4 put cuts over the plates' via3 arrays. Magic flagged via3.1 and
via3.4 there and extracted 13 top plates on each side as separate nets, so LVS failed. Via4 now sits only in the
gaps between plates and along the outer edge.

Bank Q set by the switch's contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the planned 32 um switch the bank's Q at ss_hot was 26.6 on the schematic and 25.5 extracted, against at
least 30. A 48 um switch gave 38.8 with capacitance alone, but 23.7 once wire resistance was extracted, because
Magic charges about 185 Ohm for each licon cut on diffusion and each finger's strip had only 11 of them. Shorting
groups of extracted resistors showed that the switch nodes cost 9 points of Q and the output wiring 3. Met4 and
met5 output sheets and a twelfth cut a strip brought it to 26.6, which was still short, so the switch is now
64 um in 16 fingers. The bank's Q is 47.4, 35.1 and 65.0 at tt, ss_hot and ff_cold with wire resistance
extracted, and its code 0 capacitance rose from 97 fF on the first schematic to 359 fF at ss_hot.

Oscillator bench past its time-out with the extracted bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitance-only extraction has a transistor for each of the 240 switch fingers and the wiring's
capacitors, so an oscillator deck with it runs about 2.3 times as long as with the schematic bank (28 s against
12 s for the operating point and 5 ns). Six characterisations side by side on 8 cores, two at the locked corners
and four at the crossings, were still in their curve decks when the oscillator bench's 60-minute time-out
stopped them. Merging the fingers into one device a unit gave 22 s and dropping the small capacitors nothing, so
the extraction stays whole and the time-outs of the oscillator, model, spur and loop benches were raised instead.

Most of the extra time was in the bias resistors. Each was drawn as six 5 um segments chained in li, so the extraction
held 180 xhigh_po devices, and every one evaluates the kit's voltage-coefficient expression at each Newton
iteration. Each resistor is now one body folded over the same six lanes, and one oscillator curve deck at tt runs
in 17.7 s instead of 53.3 s on the same loaded machine (12.2 s with the schematic bank, run speed-1 in
``README.md``).

The benches now also simulate each set of equal switch fingers on the same nets as one instance with a
multiplier (``benches/characterise/netlist.py``), 248 transistors of the bank becoming 38, and solve the
oscillator transients with KLU. On the six-segment extraction a curve deck at tt gave 1.9917120456 GHz with and
without the merge, and 1.9917120456 GHz with either solver, so both change only the run time. With the folded
resistors, the merge and KLU, the shared characterisation at tt took 9.2 minutes and the whole model bench 11
(``signoff sim signoff/synth.toml model --corner tt`` on commit de39e7f, 2026-12-23 from 07:33 UTC).

Folded bias resistor extracted short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first folded bias resistor was drawn to 30 um along its centre line (six lanes of 4.825 um and five fold
gaps of 0.21 um), and LVS failed with 28.25 um in the layout against 30 um in the schematic. Magic counts each
corner of a bent body as half a square, so the ten corners took 1.75 um off. The lanes are now 5.115 um, which
Magic reads as 29.99 um.

Filter fault patch left on the old resistor line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In rehearsal ci-15 the planted filter resistor fault did not apply (``1 out of 1 hunk FAILED``), so signoff ended
SIGNOFF FAIL with every row met. The filter's zero resistor had gone from l=22.65 to l=21.0 with new comment lines
above it, and the patch still held the old line. The patch now holds the present line (commit 78ffc4c), every
patch in ``tests/faults`` applies to a clean clone with ``patch --dry-run``, and on a patched copy the filter bench
reads 10.37 kOhm at tt against 18 to 30 kOhm. Run ci-15f (``signoff run signoff/synth.toml --only faults`` on a
clean clone of 78ffc4c, from 14:12 UTC) applied the patch and missed the row at all three corners (8.75 to
11.99 kOhm), but judged no fault, because the clean rows that the fault phase compares against, run afresh with
``--only``, did not finish within signoff's 60 minutes. A whole run after the fix was not made.

Filter fault past its 60 minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ci-3, the clean-clone run of efe4b8a, the specification rows ran as in ci-2, but the planted filter fault did
not end within the 60 minutes that signoff gives a fault run. The shared characterisation was keyed on every leaf
circuit, so the patched filter sent tt, ss_hot and ff_cold through the whole oscillator characterisation again
with the extracted bank (about 42 minutes a corner with other work on the machine). The characterisation now keeps
each ngspice job under a key of its own deck and the circuits it reaches, and the copy that signoff makes for a
fault carries the build, so the fault should run only the filter deck and the decks that depend on it. That
store has since been removed, because a figure must come from simulations that its own bench ran in its own run
folder. Run that way, the filter fault would rerun the model bench at the three corners in full, each with its own
characterisation, about 9000 CPU seconds. A deck bench (``benches/filter/filter.cir``) now reads the filter's zero
resistance and integrating capacitance at each corner in under a second, with rows of the project's own on both,
and the fault is aimed at the resistance row. On a patched copy, ``signoff sim signoff/synth.toml filter`` read
11.14 / 12.88 / 9.40 kOhm at tt / ss_hot / ff_cold against 23.38 / 26.56 / 20.07 kOhm on the clean tree
(2026-12-23 at 22:35 UTC), against the row's 18 to 30 kOhm.

Calibration outside every band at ss_hot with the extracted bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 01149e3 (2026-12-22 from 18:31 UTC) characterised the three corners with the
extracted bank. range_high was met (band 0 reaches 2.053 GHz at ss_hot), but band 0 at vmid gave only 1.988 GHz
at ss_hot, and the logic keeps a band for the 2.000 GHz channel only when its vmid count is within half a band
step (1.990 GHz). The model bench at ss_hot ended with "channel outside every band", so the model rows were not
measured there. At tt and ff_cold the model gave 1.745 and 1.729 MHz of bandwidth and 58.5 and 58.6 degrees of
phase margin. The cause is the bank's off state, about 0.25 pF more than the first schematic's, which moved every
band down by about 2 %, while the centring capacitor was still sized for the first bank. The two centring plates
went from 17.1 to 16 um square (0.6 to 0.52 pF each), which takes about 0.15 pF from the tank and should put band
0 at vmid near 2.04 GHz at ss_hot and the lowest frequency near 1.78 GHz at ff_cold, against at most 1.915 GHz.
The run was stopped during its transistor loops to start the next one.

Channel nodes still settling at the top of the window at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In crossings-3 (``doc/crossings.rst``) the characterisation at ss_cold stopped in its last curve deck, because in
band 15 at vtune 1.36 V the channel nodes sat 2.0006 mV below their settled level in the frequency window, against
the 2 mV that a curve run may leave. Each band's presets are found at vmid, and the start-up charge that the
channels take depends on the varactor capacitance, so the runs at the top of the window start further off. At
ss_cold they still relax through the window with a time constant of about 12 ns (-2.3 mV in its first half, -1.7 mV
in its second), and every run at 1.36 V sits 1.5 to 2.0 mV low (at most 1.02 mV at ff_hot_low and 1.11 mV at
ff_rc_high). The frequency error that 2 mV gives there is about 0.1 MHz.

Mended in the characterisation (``benches/characterise``): in the last three of its six preset passes each band also
runs at the two ends of the tuning window, starting from its vmid presets and from what the vmid passes learned of
how the nodes move each other (next note), and a curve or load run takes its presets straight between those found at
the nearest levels either side of its vtune. Each end then starts within 1 mV as vmid does. At ss_cold the top end
needs the channels about 4 mV higher than vmid in band 15 (227.3 against 222.9 mV above the quiet level) and the
bottom end about 12 mV lower. The 2 mV and 1 mV checks and the six passes are unchanged. In crossings-4 every start
offset at ss_cold was within 0.09 mV at all three levels, and the oscillator bench ran to the end and met every row.
The channels still move after the start window (3.5 to 5.5 ns): even at vmid, where every band starts within 0.01
mV, they sit 0.94 to 1.46 mV low in the frequency window. The runs at 1.36 V now sit 1.32 to 1.60 mV low (2.0006 mV
before), and the worst run is band 0 at vmid + 0.1 V, 1.80 mV low, whose presets lie between vmid's and the top
end's. The margin to the 2 mV check is
therefore about 10 % at ss_cold, and a later start window or presets at vmid + 0.1 V are the next steps if it
closes. The ends add 96 runs of 6 ns to the 96 at vmid, 21 decks in the last three passes instead of 9: at ss_cold
those passes took 2.7 minutes where three vmid passes take about 1.2, so about 1.5 minutes on a characterisation of
14.5 minutes, about 4 minutes of processor time. The noise bench's presets stay at vmid.

Quiet node preset overshot at ss_rc_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In crossings-3 (``doc/crossings.rst``) the characterisation at ss_rc_low failed after its six preset passes,
because the quiet node of band 3 started 1.06 mV from its settled level against 1 mV (band 0 reached 0.91 mV). In
the fifth pass the channel presets rose by 5.1 mV and the quiet preset fell by 0.15 mV. The channels' charge held
the quiet offset almost still, so the secant step read a quiet gain of 0.107. That is just above the 0.1 floor
below which the full offset is taken off, so the sixth pass moved the quiet preset by 1.15 mV and overshot. The
quiet node keeps most of its preset through a 6 ns run, so its own gain should be near 1, and the step must allow
for the channel presets that moved with it.

Mended in the characterisation: after the first pass, which takes each offset off in full, every pass solves all the
bias nodes of a band together (``presets.coupled_presets``). It keeps Broyden's estimate of how each node's offset
moves with every node's preset, starting from the identity and corrected along each step between passes, so a step
that moved the channels 5.1 mV and the quiet node 0.15 mV is put down mostly to the channels, and the quiet node's
own gain stays near 1 instead of being read as 0.107 (a unit test replays that pass on a linear system). On a linear
system of the quiet node and the channels this ends exactly in four steps, the fifth pass, and the fourth pass is
already within 0.02 mV (``tests/test_characterise_presets.py``). When the estimate is singular or asks for a step
more than ten times the largest offset, the offsets are taken off in full as before. The 1 mV check and the six
passes are unchanged. In crossings-4 (``doc/crossings.rst``) every band started within 0.11 mV at ss_rc_low at all
three levels, band 3's quiet node within 0.01 mV, and the oscillator bench ran to the end and met every row there
(1.785 and 2.161 GHz, 84.3 %); at ss_cold every band started within 0.09 mV.

Lock window too long at ss, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing ss_cold (ss, 1.71 V, -40 C, cap high) the lock window reached 1.71 ns (reference ahead) and 1.73
ns (divided clock ahead) against at most 1.5 ns, because slow devices, the hvt pull-up's threshold in the cold,
the low supply and the larger MIM all slow its ramps (crossings-0 of the crossings notes). The four ramp
capacitors went from 12.3 to 11.45 um square, which gave 1.449 ns there and 0.746 ns at tt. The case is kept as
the rows lock_window_ref_cold and lock_window_div_cold, both met in the clean-clone run of 5b7dfd3.

Divider and frequency counter
-----------------------------

Ripple stages came out of clear at all ones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fcounter cut cleared both latches of each static ripple stage with a NOR, forcing the master output low.
A stage whose clock was high during clear then passed that low master output to the slave when clear was released,
and the slave inverted it to a 1, so the count in effect started at 16382 and a 200-count window read 198. The
master now clears through a NAND on clrb, so its output is high during clear and the slave keeps q = 0 after
release.

TSPC outputs dipped when they stayed high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A TSPC flop whose output stays high across a clock edge pulls it down until the precharged y node has discharged.
In the first prescaler at ss_hot this dip took q3b down to about 0.5 V, well through the threshold, and q1 in the
counters fell to 0.98 V, which left almost no margin against a false edge in the gates they drive. The output stack
now has the y nfet next to the output and the clock nfet at the bottom, and the evaluate pair is wider than the
output pull-down. At ss_hot the worst high levels are now 1.24 V (q1b, q3b) and 1.40 V (q2), and pclk and div stay
above 1.3 V.

A forced start counted one spurious edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fcounter preset testbench first set only the count latches with .ic and left the retiming flops at 0 V. The
retiming flops then produced one ensync pulse at ff_cold, the count started at 0 instead of 16383, and the result
was one high. The testbench now also sets the retiming and clock-gate nodes. In use the count is cleared before
every window, so a count at power-up does no harm.

Transmission-gate ripple stage raced at 1.3 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first static ripple stages were transmission-gate master-slave flops clocked by the previous stage's q and its
inverse. The inverter between them gave an overlap in which both latches conducted, and at ss_hot with a 2.6 GHz
input the second stage toggled twice on some edges (a 5 ns window read 9 instead of 13 counts, and a 100 ns window
lost bit 8). At 2 GHz every corner still passed, so the margin was small. The ripple stages are now C2MOS flops,
which tolerate either kind of clock overlap because only one pull direction is enabled in both latches during it.

PFD, pump, filter and bias
--------------------------

PFD complement output shorted to an internal node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first PFD netlist named the pass-gate node of the complement path ``upb`` (tag ``up`` plus ``b``), which is
also the port ``upb``. The pass gate and the output inverter then fought on one net, and the flip-flop state node
sat at 1.5 V instead of 1.8 V. Internal nodes are now named ``uptrue``/``uppass`` (and ``dn...``), never a tag plus
one letter.

Reset delay from a poly RC spread wider than the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An RC (res_high_po into a MIM) in the PFD reset path was meant to steady the overlap over the corners. Its share of
the delay moved from 152 ps (ff_cold) to 305 ps (ss_hot) against 219 ps at tt, more than the gates, because the res
and cap corners move with the transistor corner and the detecting inverter sees a slow edge. The RC was removed and
every pull-up in the PFD is an hvt pfet, which brought the overlap to 266/303/389 ps (ff_cold/tt/ss_hot).

Control-block measures lost after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.meas`` results and ``let`` vectors made after one ``run`` are not visible once ``reset`` and the next ``run``
have made a new plot, so the static phase search read empty values. The search now keeps each charge in a ``set``
variable.

Timestep too small in the overlap sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PFD plus pump transient stopped with "timestep too small" at two of nine skews under the default integration.
Adding ``.options method=trap`` and a 10 ps maximum step (the project's setting) cleared it.

Static phase spread under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump (1 um2 sink units, an 8-unit replica, amplifier and follower pairs of about 2 um2) gave static phase
errors from -38 to +4 ps over four tt mismatch samples, around a nominal -13.6 ps. Trial offsets showed that 5 mV
at the follower moves the result by only 1.5 ps and 5 mV at the replica amplifier by 0.4 ps, so the spread came
from the skew of the switch drive (the dn switch turned on 16 ps late) and from array-to-replica current mismatch.
The gating NOR was widened, the sink units grown to 2 by 2 um and the replica doubled, giving -7.7 to 18.3 ps over
eight tt samples.

Pump's gates on vtune set by a starved follower half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's own output loaded vtune by 0.418 pF at vmid and tt. An operating point of bias and pump alone showed
where it sat. Near vmid the pmos half of the dump follower runs out of headroom, since its 40 uA tail pfet sits in
triode with 6 mV across it and passes only 2.5 uA. Its tail node then stays put while out moves, so the whole gate
of the 80/1 input pfet (0.26 pF) loads out. The nmos half's tail follows out at 0.82 of its swing, which leaves
about 0.06 pF of its 40/1 gate, and the replica amplifier's inputs add about 0.07 pF.

The follower's input pairs are now 40/0.5 for both halves, and the replica amplifier's pmos pair 20/0.5. The gate
area on out falls to a half for the nmos pairs and to a quarter for the follower's pmos pair, while W/L stays at 80
and 40, so the follower's conductance holds (201 / 391 / 377 uS at 0.35 V, vmid and VDD - 0.35 V at ss, 85 C, 1.71 V
against 201 / 356 / 357 uS before). The output capacitance reads 0.157 / 0.163 / 0.177 pF at 0.35 V, vmid and
1.45 V at tt (a small-signal run of bias and pump alone at 2 MHz, outside the benches), and the pump part of run
mp1-ss_hot reads 0.146 to 0.168 pF at ss_hot. The pump's currents are unchanged (84.80 uA up and down at code 16
and vmid at ss_hot). The static phase row reads 38.28 ps at ss_hot, worst of 16 samples at three levels, against
37.5 ps before (run sp1-ss_hot, ``signoff sim signoff/synth.toml pump --corner ss_hot -j 3`` on commit a4c85c0,
2026-12-25 from 06:59 UTC, schematic, 422 CPU-seconds). With the lower filter R as well (commit 92e6da7, runs
sp2-ss_hot, sp2-tt and sp2-ff_cold from 08:42, 08:45 and 08:47 UTC, 2.6 to 2.8 minutes and 422 to 451 CPU-seconds
each) the row reads 34.94 / 38.22 / 27.89 ps at tt / ss_hot / ff_cold, against 34.6 / 37.5 / 28.0 ps before.

Pump's output counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump deck first read its output capacitance on the node that also holds the filter, so the reading held the
filter's 0.1 pF shunt, which the filter part already gives as C2 (0.266 against 0.163 pF at vmid and tt, in
small-signal runs with and without the filter). The deck now senses the pump's pin through its own 0 V source. The
first version of the change then added the reading to ``vtune_load_f``, which the spur's lock deck also takes as
the varactor load beside a real pump, so the pump stood there twice (a load of 1.417 pF in run mp1-ss_hot against
1.261 pF for the varactors alone in run mp2-ss_hot). The reading is now a record of its own, ``pump_load_f``, which
the model adds to C2.

Closed loop
-----------

Stand-in tank capacitance written as a current source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first behavioural varactor and bank were B sources of the form ``i = C(v)*ddt(v(outp,outn))``. With the tank
kicked by ``.ic``, every transient stopped within 2 ps with "timestep too small". The fix was to write them as
behavioural capacitors (``c = '...'``), which ngspice integrates with the same trap formula as a plain capacitor.

Divider output high at the start of the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The XSPICE divider stand-in first started with ``i_count = 0`` and rose on the first oscillator edge, 0.3 ns into
the run. With ``i_count = 1`` and 12 its output sat high at t = 0 instead. The transistor PFD, preset idle, saw div
already high and fired dn at once, and vtune fell by 0.7 V before the first reference edge. ``i_count = 13`` starts
div low with its first rise near 6 ns. The bench now stops when div starts above 10% of VDD or when vtune moves
more than 25 mV while the loop is still open.

Open-loop edge run that was not open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first-edge run and the loop run shared the same faulty start (the PFD powering up with up or dn high, or div
starting high), so the first divider edge was found with vtune already moving and the loop then began hundreds of
picoseconds away from the planned error (428 ps peak instead of 20 ps at N = 25). The fix was the drift check
above, together with a preset idle state for the PFD (upx, upy, dnx and dny at VDD).

Preset vtune taken from an oscillator that had not settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transistor loop (x2) started about 0.1 V below the vtune it settled at, so the oscillator ran about 7 MHz
(3500 ppm) away from the channel, and after 500 ns the error was still 113 ps at N = 24 and 184 ps at N = 25. The
tuning points had been measured 5 to 15 ns after start-up with vtune held by an ideal source. Two effects biased
them: the varactor bias tap recovers from start-up with a time constant of about 40 ns, and an ideal source removes
the second-harmonic ripple that the varactors put on vtune, which raises the frequency by 5 to 8 MHz at the same
average vtune. The characterisation now feeds vtune through 5 kOhm and measures the tuning points 115 to 150 ns
after start-up.

Aliased ripple read as a vtune oscillation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vtune sampled every 1 ns seemed to oscillate by 0.15 V with a 6.7 ns period. It was the 3.85 GHz ripple aliased by
the sampling (2 x 1.926 GHz against 2 GHz). Look at vtune at the solver's own points, or average it over whole
reference cycles, before you call it an instability.

Start-up lift of vtune read as a frequency error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the settled preset (x3) the first divided period still ran 18 MHz fast. As the oscillation builds up, the
varactors lift the average of vtune by 60 to 100 mV within 5 ns, and the lift decays through the 46 kOhm over about
30 ns, so the loop started with a frequency pulse and spent the run on the slow tail of the filter zero. The
characterisation now measures the lift with vtune fed through 46 kOhm, and the deck presets vtune below C1 by that
amount.

Device bypass gave a false static phase error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To cut run time, the loop decks were run with ``.options bypass=1 klu``. The N = 24 loop then settled to a steady
80 to 95 ps phase error at tt, and the N = 25 loop ended near 230 ps, although the pump's own static phase run gave
under 1 ps. The same decks without those options settled to 5 ps (N = 24) and 59 ps on the slow tail of the
frequency step (N = 25). Bypass skips the evaluation of a device whose terminal voltages moved little, which loses
charge in the pump and varactors over thousands of 10 ps steps. The loop decks run without bypass and with the
default solver, at about twice the run time.

Batch ngspice ran the transient twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deck with both a ``.tran`` card and a ``.control`` block that calls ``run`` simulates once in the control block
and again when the block ends, because batch mode then runs the deck's own analyses. Every loop took 41 min instead
of 20. The control blocks of the loop and static phase decks now end with ``quit``.

Phase margin falls below 55 degrees along the cold drift at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the model bench's first drift case at ss_hot (run model-ss, commit e53c1b6, 2026-12-24 from 07:55 UTC, model on
the schematic with the extracted bank), the loop calibrated at 85 C held lock while the tables moved to -40 C over
1 ms, but vtune fell from 0.860 to 0.436 V at N = 24, and the least phase margin along the path was 53.5 degrees
against 57.07 at the calibrated point. Band 5 rises about 67 MHz at vmid from 85 C to -40 C. Near 0.44 V the cold
band's slope is about 163 MHz/V against 143 MHz/V at the home point, and the varactor load is about 1.50 pF
against 1.26 pF. A hand calculation of the open-loop gain puts about 3 degrees of the loss on the larger load and
about 2.5 degrees on the steeper slope, while the 6% lower filter R at -40 C gives a little back. The fix is not
made, and the drift row, which counts losses of lock only, passes. The candidates are to move the calibration's
target point by the band's measured temperature coefficient, so that vtune starts higher at the hot end, or to
keep the varactor load flatter at the low end of vtune. Neither has been tried.

The drift bench's run drift-ss (commit a606d19, 2026-12-25 from 01:43 UTC), with the monitor trips of the ss_hot
deck and the varactor load on bands 2 and 8, gives 54.22 degrees at N = 24 and 54.02 at N = 25 on the same drift,
below 55 degrees from vtune 0.471 and 0.553 V. It is still not fixed.

The warm drift from -40 C at ss_hot runs past the characterised window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In run drift-ss the loop calibrated at ss, 1.71 V, -40 C picks band 8 at N = 24, trims to code 31 and locks at
0.889 V. Warmed to 85 C over 1 ms it holds lock in the model, but vtune rises to 1.477 V, 117 mV past the top
characterised point of 1.36 V, where the model extends the band curve and the pump currents beyond what was
simulated. At 85 C band 8 gives only 1.9117 GHz at 1.36 V, 8.3 MHz short of the channel, so the case does not hold
inside the checked window, although no loss is counted. The cause is the varactors' reach at the slow corner. The
warm drift needs 0.62 V above vmid from this start and the cold drift needs 0.42 V below it, against 0.505 V either
way to the window's ends at 1.71 V. Because the sum is larger than the window even with no band quantisation, no
fixed move of the calibration's target point serves both directions, and the logic has no measure of temperature to
choose the move by. Nothing has been tried on the circuit yet. The candidates are a wider varactor span at the cost
of gain, or a temperature input to the calibration. The drift figures now give ``drift_outside_mv``, the distance
that vtune went past the characterised points, so such a case shows in the figures.

Calibration at tt and -40 C trims N = 25 to the top code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In run drift-tt the loop calibrated at tt, 1.8 V, -40 C picks band 5 at N = 25 and trims to code 31. The band's
cold curve gives 16.2 MHz between 0.8 and 0.9 V but only 9.9 MHz between 0.9 and 1.0 V, and the trim's second count
is taken on that flat side of vmid, so it reads a low gain and sets the most current. At the lock point the local
slope is higher, and the bandwidth is 2.653 MHz at the start of the drift. The same flat step between vmid and
vmid + 0.1 V shows in band 9 at -40 C and leads to code 31 at ss, -40 C on band 8. The bandwidth row is judged at
the three corners, where it is met, so the drift does not fail a row, but the cause (a real kink in the cold curve or
an artefact of the vmid point's held level) has not been found.


The drift from the far end refused the bands that only home held in full
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the drift bench's first run at tt (run drift-tt, commit c807c58, 2026-12-25 from 00:32 UTC), the cold end
picked bands 9 and 5 against home's 7 and 3, so home held bands 2 to 9 in full and the cold end held bands 2, 4, 6
and 8 at vmid only. The model refused to blend a band that the two ends hold in different forms, so both cold cases failed
when the model was run on that run's files while its other ends were still being characterised. Such a band never
acts while the loop holds its calibrated band, which both ends hold in full, so it now stays at the start's tables.
The model binary was rebuilt at a606d19 before the bench reached its own model runs, and the run's figures come
from it.

Measurement tool
----------------

Rows with equal times in a synthetic waveform
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test waveform builder merged a fixed time grid with the corners of each PWL signal. Some grid and corner times
differed by less than the printed precision, so two rows carried the same time and the tool rejected the file as
non-increasing. The builder now rounds every time to 0.1 fs before merging. A long ngspice record written with the
default 8 digits can meet the same limit, so the error message suggests ``set numdgt=12``.

Interpolation across an unsampled corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the chatter test, only the divider corners were merged into the grid, so the reference ramp was sampled across
its corners and linear interpolation put its edge 0.08 ps late. Every signal's corners now go into the grid, and
the expected edge times are exact to the printed precision.

Lock window
-----------

Window collapsed at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first delays were long-channel inverter chains and a res_high_po into MIM. At ff_cold they fell to 0.70 to 0.75
of their tt delay, while the PFD's up pulse fell only to 0.93 of it, and the window is the delay less that pulse, so
it would have dropped to about 0.5 ns. Each delay is now two ramps, a w=4 l=0.15 pfet_01v8_hvt pull-up into a MIM,
which the models make slower at ff_cold than at tt. Narrow hvt devices do not do this.

Timestep too small with an ideal supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an ideal source straight on vdd, the lockwin deck stopped near a source breakpoint while a flip-flop resolved
a lead at the edge of the window. The bench now feeds vdd through 0.5 Ohm with 20 pF of decoupling, and ends with
an error when a run stops early.

Correct flag counted as false
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiet interval of the divided-clock flag was timed from reference edges, so with div 2 ns ahead it overlapped
the flag's own sample. Each flag is now judged from 3 ns after its own clock's edge to that clock's next edge.

Figure names with a plot prefix
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Printing several vectors from different plots on one ngspice ``print`` line gave names such as
``tran18.flag_smallest_ns``. Each figure is printed on its own line.

Logic
-----

Count errors read as a divider fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A count error above two divided cycles in any calibration window is a divider fault, and that check runs before the
range and slope checks. The first slope and range cases injected count errors of 60 and so read cause 2. Those cases
now use a reversed varactor curve and an uneven band step, which the counts see as they would on silicon.

Band search checked against a predicted band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench first required the band that its own rule predicted from the model's curves. Near the threshold the
count read by the logic differs by one, so the case failed on a sound search. Each decision is now checked against
the count actually read, and each count against the model within two.

Lock flag late after a channel change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock windows were aligned on the loop's close, so a lead flag early in the first window wasted the rest of it
and the flag came 42.4 us after a channel change. A window now ends at its first failed cycle and the count of four
starts on the next one. The 20-cycle wait at vmid before close also runs during the trim division now. The flag
comes 40.4 us after the change, with the frequency within 1 ppm at 30.7 us.

Trim target read on the held slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the model read each band's curve at the vtune node, the calibrated loop at tt crossed over at 2.24 MHz with
55.5 degrees at N = 24. The trim measures the slope with vtune held, where the hold switch lifts the node by about
11 mV at vmid and 1 mV at vmid + 0.1 V, so the held slope reads about a tenth below the gain that the closed loop
sees. ``SLOPE_NOMINAL`` went from 56 to 50 counts, which gives 2.02 and 1.80 MHz with 57.2 and 58.3 degrees at tt.

Stuck-bit check missed setup at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flow run kept the platform's full-adder map, which built the stuck-bit scan's 15-bit margin subtraction
as a ripple of fa, ha and maj3 cells behind the 16-way count multiplexer. From the pair counter to the cause
register the path took 16.4 ns at ss, 1.60 V, -40 C with the 5% derate, and the flow's repair left -4.55 ns.
With the adders left to ABC (``ADDER_MAP_FILE`` empty) the path is about 11 ns before placement, and the routed
logic meets setup at both corners. The RTL is unchanged.

Range limit tighter than the drawn bank's step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the bias resistors were redrawn as folded bodies, the model's calibration of 2.000 GHz at ss_hot failed with
the band out of range in the clean-clone rehearsal ci-4 (commit 191e967). The search had kept band 1, whose fresh
vmid count was 59.6 counts above 8000 against a limit of 59. The limit had been set to 0.7 of a nominal 80-count
step, but the search keeps any band whose count lies above the channel less HALF_STEP (40 counts), so a kept band
can sit a whole step less 40 counts above the channel, and the drawn bank's steps near 2 GHz reach 103 counts
(25.8 MHz, bands 0 to 1 at ss_hot). ci-3 had passed on the same rule with 59 counts by a fraction of a count.
RANGE_LIMIT is now 64 counts, and the model's margin span follows it. On ci-4's characterisations the model then
calibrates both channels at every corner, with the least margin over the span 55.57 deg at ss_hot (55.42 with the
old limit in ci-2) and the lowest bandwidth over the span 1.508 MHz at ff_cold, and the logic bench passes all 80
cases.

vtune monitor restarted the calibration after every close
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first monitor logic took the synchronised flags whenever vtune was not held. At each close the acquisition's
pump pulses pass through the 23.5 kOhm filter resistor, and on the logic bench's nominal set the vtune node fell
from 0.90 V to 0.41 V within 12 ns of the close and swung between 0.15 and 0.50 V over the next cycles, so
``vt_lo`` rose at once. Every
calibration set the sticky bit, and with control bit 6 set the rise restarted the calibration at once, over and
over (18 count windows where 6 were due). The flags now count only while lock is reported, and a rise is found
ahead of that gate, so a flag that is already high at lock, as from a comparator stuck high, starts no
calibration.

Loop model
----------

Divided edge scheduled behind the present time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A divider count completed while advancing the phase scheduled its divided edge before the point that the advance
had already reached. Time then went backwards at that edge, stretches of phase were integrated twice, and the counts
came out 17 % high. The advance now returns at each completion, so events stay in time order.

Verilator context of a freed model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With several Verilated models made one after another in one thread, Verilator's per-thread context still pointed at
a freed model, and VPI look-ups and destruction hung on its lock. The model now sets the thread's context to its own
before each VPI call and before destruction.

Oscillator held off from time zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A held oscillator offset applied from the start, so no bench case could lock first and then drift. The scenario has
a start time for the hold, applied at its own event so that the phase integral is split there.

Noise estimate
--------------

Kicks bunched in phase and a drift fit that swallowed them
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first impulse sensitivity run stepped its kicks by a twentieth of the assumed period each time and fitted the
crossings of that one run by a cubic drift plus a step at each kick. In a trial on the schematic bank the oscillator
ran 0.7 % below the assumed 2.00 GHz, which over six cycles between kicks cancelled most of the phase step, so all 20
kicks landed between 50 and 90 degrees. Steps of nearly equal size then looked like a frequency offset, the drift
absorbed them, and the sensitivity came out with the wrong sign. The kicks now step by the golden ratio of a cycle,
which stays spread for any small period error, and a second run with the same breakpoints and no charge gives the
reference crossings, so no drift is fitted.

Bias cell flicker noise on the tail set the jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first jitter estimate at tt (run noise-1 in ``doc/model.rst``) gave 2.04 ps against the 1.5 ps limit, and
clean-clone run ci-6 gave 2.05 ps. The bias cell's flicker noise reaches the 1600 um tail device through vbp
unfiltered below a few MHz, and the oscillator turns a slow tail current into frequency at about 23 MHz/mA through
its amplitude. That path alone put the oscillator at -95.6 dBc/Hz at 1 MHz, where the rest of the core and tank give
about -117 dBc/Hz, and without it the estimate was 0.84 ps.

Cause. An ngspice ``.noise`` deck of the bias cell loaded by the tail device (drain held at 1.4 V, tt) split the
tail current's noise by device. At 10 kHz, 100 kHz and 1 MHz the vbn diode mvbn (5/0.5 um nfet) gave 55, 54 and
45 %, and the 10/0.5 um nfet mvbpfeed that fed vbp from vbn gave 28, 27 and 22 %: small, short nfets whose flicker
noise the mirrors carry to the tail unchanged relative to the current. The reference amplifier's 2/1 um mirror loads
gave 12 %, the reference diode pref 3 % and the 40/0.5 um vbp diode under 1 %. The tail current noise was
9.8 nA/rtHz at 10 kHz, 2.7e-6 of the 3.65 mA, per rtHz.

Fix (commits 9e2a39f and cccaaaf). vbp now has its own branch from the reference diode: a 40/1 pfet (5:1, 50 uA,
matched to pref as the vbn feed is) into a 24/6 nfet diode, a 96/6 nfet sinking 200 uA from the vbp diode, which is
now 80.8/0.5 um, so the tail is 20 units instead of 40. The long nfets work at about 0.28 V overdrive with 60 and 115
times the area of the stages they replace. The vbp diode is 1 % wider than twice the old one to hold the old tail
current (3.666 mA at tt against 3.654 mA, -0.4 % at ss_hot and -0.2 % at ff_cold in the same deck), and vbp moves by
under 1 mV. The reference amplifier's mirror loads went from 2/1 to 4/2 um, a quarter of their flicker noise at the
same gate voltage; the reference current changes by 0.07 %. vbn, iref and the enable behaviour are as before (vbp at
VDD and the tail off when disabled, the new branch gate pulled to vss). The tail current noise at 10 kHz fell to
2.9 nA/rtHz, 10.4 dB less, and what remains is the reference itself: pref 35 %, the amplifier loads 38 %, the new
nfet diode 8 %. The bias cell draws about 150 uA more (0.27 mW). After enable the tail current settles to 0.1 % in
321 ns (322 ns before), set by the reference amplifier.

Result. Run noise-2, the model bench at tt on commit cccaaaf from 15:42 UTC with the impulse sensitivity's settling
limit raised in a local copy (next note), gave 0.996 / 0.987 ps for N = 24 / N = 25. Run noise-3 (``doc/model.rst``,
Figures at tt), the committed bench after the check's repair and with C1 of 48 pF, gives 0.986 / 0.982 ps, the
free-running oscillator at -105.8 dBc/Hz at 1 MHz and a figure of merit of -163.4 dBc/Hz, an estimate from simulated
sensitivities and device noise with the reference source left out. The oscillator bench on commit cccaaaf
gives 1.732 / 2.144 GHz and 83.5 % overlap at tt and 1.678 / 2.111 GHz and 80.6 % at ss_hot (ci-6: 1.732 / 2.145,
83.5 %, and 1.677 / 2.110, 80.6 %); ff_cold was not run. The tank bench gives 4.37 for the loop gain in band 15 at
ss_hot, -40 C (4.32 in ci-6). At tt the oscillator bench's supply pushing for a 10 MHz tone rose from 65.1 to
84.4 MHz/V, while the DC pushing went from -241.6 to -228.3 MHz/V (99.6 and -185.0 MHz/V at ss_hot). The cause is not traced; the 96/6 nfet's drain adds capacitance from vbp to ground, which lets a fast
supply step move the tail's gate-source voltage more than before.

Impulse sensitivity check at tt with the new tail bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench on commit cccaaaf (and on 9e2a39f before it) stops at the impulse sensitivity's settling check, as it
did at ss_hot in ci-4. After each kick the phase shift settles by a factor of about 0.58 a cycle, as with the old
bias, but the eighth kick lands where the sensitivity is small: its lasting step is about 30 fs, and its shift
still has about 36 fs to go at the last crossing before the next kick, 186 % of the step against a limit of 25 %. With the old bias in the same transient the seventh kick settled sooner and the eighth stepped by
about 320 fs (largest share 0.17). Run noise-2 takes the same two transients with the limit raised to 2.5 in a local,
uncommitted copy of ``benches/noise/noise.py``; :math:`\Gamma_{rms}` comes out 1.20 against 1.22 before. The check
judges each kick against its own step, so a kick near a zero of the sensitivity fails it whatever the residual's
size. The check now judges each kick's remaining shift against the rms step of all kicks (commit d1d22c3), with the
same limit of a quarter, and a unit test puts a kick near a zero of a known sensitivity with a passing shift of its
own that the old check read as 40 % and the new one as 4 %. In run noise-3 the largest remaining shift was 7.3 % of
the rms step.

Oscillator repairs
------------------

Packing the varactor offsets could not double the gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every segment already shared one channel offset, and a tank swing of about 0.5 V a side spreads each C-V step over
more than 0.6 V of vtune, so spreading or packing offsets only reshapes a curve that is already one step wide. The
gain was doubled with larger 70/0.5 um varactors and the channel at 0.97 VDD, which gives 136 to 139 MHz/V over
vmid +/- 0.15 V at every corner. The cost is a vtune load of about 1.25 pF at vmid, against the 0.95 pF planned.

Halving the tail current lost loop gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A smaller tank swing would narrow the C-V step, but half the tail current gave only 107 MHz/V and a loop gain of
1.58 at ss_hot, and wider pairs did not recover it. It was rejected.

pfet_01v8 pair left the tail no room at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C and 1.71 V a pfet_01v8 pair needs about 0.96 V of Vsg even at 960 um, so the tail kept 40 to 60 mV
and the loop gain was 1.94. A pfet_01v8_lvt pair needs about 0.65 V, which leaves the tail 0.24 V and a loop gain
of 4.47 in band 15 there.

Filtered channel bias takes the start-up charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tank common mode falls from about 0.66 V to 0.50 V at start-up, which pulls the eight channel nodes about
85 mV low. They recover through their legs in about 9 ns and take the charge from the filtered bias node, which dips
5.6 mV and recovers over microseconds at its 280 kHz corner. The node has 331 pF of decoupling to keep the dip
small, and every bench now starts the oscillator from measured presets of the bias node and the channel nodes.

Filtering the tail gate drifted the frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 23 kOhm resistor into the tail gate cut the 10 MHz supply pushing to 33 MHz/V, but the gate-drain capacitance
carried the start-up step onto the gate, and the frequency drifted 5 MHz over 350 ns. It was removed. The pushing
at 10 MHz is 57 MHz/V at tt, and most of what is left comes from the tail current, which follows VDD through the
bias cell's VDD-proportional reference.

Tone pushing through the oscillator's wells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tail feed's gate filtered, the oscillator bench still read 64.93 MHz/V for a 10 mV, 10 MHz supply tone at
tt, 0.498 of the 130.4 MHz/V tuning gain near vmid (run vco-tt, ``signoff sim signoff/synth.toml vco --corner tt``
on the bias change over eb4b60b, 2026-12-25 from 11:12 UTC, schematic with the extracted bank). The filter had
removed the path through the reference, so the tone reached the oscillator elsewhere.

Cause. Copies of that run's tone deck, each with one part moved onto a clean supply (run tone-split, from
11:16 UTC), read 4.71 MHz/V with the varactor wells clean, 63.6 with the quiet divider clean, 65.6 with the bank
clean and 64.9 with the buffer clean. The varactor bodies sat on VDD, so the tone moved their threshold and their
channel-to-well junctions against vtune.

Fix (commit 08e2285). The varactor wells sit on their own node behind about 5 kOhm and 64 pF of nfet gate to vss,
a corner near 500 kHz. A first RC of 20 kOhm and 32 pF read 5.61 MHz/V in a copy of the deck, but the well rose by
up to 5 mV over the 0.2 us run, lifted by the junctions' rectified current at the channel peaks, which moved the
frequency by 0.29 MHz, so the resistor went down by four. The bench then read 6.91 MHz/V at tt (0.053 of
130.4 MHz/V, run vco-tt2 from 11:23 UTC), 30.35 MHz/V at ss_hot (0.220 of 137.9) and 18.59 MHz/V at ff_cold (0.157
of 118.7, run vco-corners from 11:26 UTC), against the project's row of 0.25.

The pfet pair's wells were then put on the same node (commit 0759dde), since at ss_hot they carried about 22 MHz/V
of the rest (tone-split at ss_hot, from 11:30 UTC). The bench read 23.81, 7.54 and 44.39 MHz/V at tt, ss_hot and
ff_cold (run vco3 from 11:38 UTC), 0.375 of the gain at ff_cold. With the pair off the supply, the tail's own share
showed. In copies of vco3's ff_cold tone deck (run tone-tail, from 11:48 UTC), the tail and bias cell on a clean
supply read 3.25 MHz/V, and the tail's gate driven exactly VDD minus its bias still read 29.7 MHz/V, so most of it
comes through the tail's drain conductance, and 20 pF from vbp to VDD changed nothing (44.65 MHz/V). The pair's
wells went back to VDD (commit 1f55fcc), where their share partly cancels the tail's. A longer tail or a cascode
would remove that path, at the cost of the headroom that the slow cold corner needs, and was not tried.

Fast vtune ramp read the varactor load low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The varactor channel legs settle in about 9 ns, so a ramp a few ns long, or one that starts during start-up, reads
the load low (0.90 to 0.99 pF at vmid against 1.25 pF). The characterisation holds flat vset levels of +50, -50 and
+50 mV for 30 ns each after start-up and averages the two high levels to cancel linear drift.

Hold switch rectifies the vtune ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's hold switch is 902 Ohm at vmid, not the 400 Ohm its comment gave, and with 0.2 V of ripple on vtune it
rectifies, so vtune averages 8 to 15 mV above vset near vmid, about 1000 ppm. The curves are taken through the
real held pump and keyed to vset, and the characterisation writes the offset of the node for the loop bench.

Pump and bias
-------------

Tail gate filter slowed the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter capacitor at the feed's gate charges from the 50 uA branch while the bypass is on, where the bias cell
alone had settled in 0.32 us. The start-up bench (``benches/startup``, the bias cell and the oscillator on band 8
from enable with hold high) gave 0.611 us at tt (run startup-tt, 11:12 UTC) and 0.871 us at ss_hot (run
startup-ss, 11:19 UTC), both on the bias change before the well change, and 0.428 us at ff_cold (run startup-ff on
commit 08e2285, 11:26 UTC), against 1.25 us before the first count window. The bypass is a transmission gate,
because vbpf sits near 0.85 V where a lone nfet has little overdrive at ss_hot. A larger capacitor, for a lower
corner, would slow the charge in proportion, so the corner stays near 5 kHz.

Dump follower clipped at the top of the vtune window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The standard pfet diode loads of the follower's nmos half needed about 1.2 V of gate drive, so the input device
went into triode above about 1.25 V. The dump node then sat 115 mV below out at VDD - 0.35 V, each up edge first
recharged the source's drain, and the static phase error there was 98.6 ps at tt. pfet_01v8_lvt loads bring dump
within 5 to 7 mV of out at every corner, and the nominal static phase at VDD - 0.35 V falls to 8.6 ps.

Static phase at the bottom of the window under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the pump bench held out at both ends of the window, the nominal static phase at ss_hot drifted from +16 ps at
0.35 V to -6 ps at VDD - 0.35 V, and one mismatch sample reached 60.1 ps. Narrowing the dn gating nor pull-ups from
4 to 3 um moves the static phase by about -10 ps and centres the drift. The worst of 16 samples is 54.3 ps at ss_hot.

Up and down currents differ in long pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With pulses extended by 100 and 300 ps, the effective up and down currents differ by 3.8 % at tt and by 5.4 to
10.7 % at ss_hot, against the 3 % of the plan, because the current ramps up over most of each pulse. Four times the
dump capacitance, lvt steering switches and two to three times faster gating did not close the gap, and the
faster gating made the static phase worse. The item is open in ``signoff/pending``.

Static-phase figures carried step error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The static-phase deck ran at a fixed 10 ps maximum step, which leaves the net charge per cycle about 0.03 fC off
and moved the figure by up to 1.35 ps (ff_cold, high level) against a fixed 5 ps step. The deck now steps by
truncation error with trtol=1 and chgtol=1e-16, which stays within 0.005 fC of a 2.5 ps step and takes 70 s a run
against 176 s. Releasing the hold at 2 ns instead of 20 ns was tried and moved the low-level figure by 0.9 ps,
because the pump's nor series nodes start above VDD while the detector leaves its metastable operating point.

Static phase deck read a stale detector pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's DC operating point has up or dn asserted, which one depending on the mismatch sample. The deck
released the hold at 20 ns, before the first edge pair at 22.5 ns, so that stale pulse reached out for about 2.5
ns. In tt sample 1 at VDD - 0.35 V it pulled vtune from 1.450 to 1.224 V, and in tt sample 7 at vmid it pushed
vtune to 1.081 V. The filter and the pump's replica loop then took some 300 ns to settle, and the window from 100
to 150 ns read the zero up to 5 ps off. In 400 ns reference runs (sp-ref, from 01:08 UTC), tt sample 7 at vmid read
-37.0, -21.2, -16.0 and -14.3 ps over two-cycle windows from 75, 100, 125 and 150 ns and settled at -13.5 ps, where
the deck had given -18.58 ps. tt sample 16 at VDD - 0.35 V settled at -12.2 ps against the deck's -16.86 ps. A
sample that met the pulse is easy to spot, because the out level that the deck printed sits 5 to 8 mV off its held
level.

The hold is now released at 24 ns, after the detector's first reset. The same 400 ns runs then read -13.2 to -13.4
ps (sample 7) and -12.5 to -12.3 ps (sample 16) from 75 ns on. The pump still settles from the hold with a time
constant of about 20 ns, because the filter resistor charges the vtune load and the replica loop follows.

Shorter static phase deck
~~~~~~~~~~~~~~~~~~~~~~~~~

The deck ran nine 150 ns transients a sample (two bracketing offsets and a refining run at each of three levels),
about 60 CPU-seconds a sample on one thread, 48 times in a CI run. It now runs two a level, vmid first. The first
run stops at 87.5 ns, 10 ps from the guess (0 ps at vmid, then vmid's zero). It sits below the guess at vmid and
0.35 V and above it at VDD - 0.35 V, whose zero falls 5 to 15 ps below vmid's. A Newton step from its charge places
the second run, which goes to 125 ns. The slope comes from both runs over the same window from 62.5 to 87.5 ns,
where they settle alike, and a last Newton step from the second run's charge between 100 and 125 ns gives the zero.
Every window is two cycles long.

The following were tried on decks built from the bench's own sample decks (tree of commit bc46b69, or of
the commit named, on 2026-12-25, schematic), and checked against 400 ns runs with two offsets 6 ps apart:

- Reading the two-run search over windows from 50 to 125 ns (sp-windows, from 00:45 UTC). At VDD - 0.35 V the zero
  moved from -26.2 to -23.5 ps (tt sample 1), from -37.1 to -34.3 ps (tt sample 3) and from -27.7 to -24.6 ps
  (ss_hot sample 1), and ss_hot sample 1 at 0.35 V moved from -13.0 to -17.5 ps. A window from 100 ns stays within
  about 0.5 ps of a 400 ns run.
- Taking the slope from the first run's early window and the second run's late window (sp-mixed, from 00:54 UTC).
  The slope then read 47 to 58 uA at 0.35 V, and the figure moved 0.4 ps (tt sample 3) and 1.0 ps (ss_hot sample
  1).
- Placing the first run 10 ps below the guess at every level (sp_new_tt, sp_new_ss_hot and sp_new_ff_cold,
  commits 3604d3d and be81317, from 00:58 UTC). At VDD - 0.35 V the two runs of ss_hot sample 14 then fell 6 ps
  apart and read -36.72 ps, where the 400 ns run settles at -36.0 ps.
- Placing it above the guess at vmid as well (sp-above, from 01:20 UTC). That puts it across the gain step at zero
  offset, and ss_hot sample 3 read -19.51 ps at vmid, where the 400 ns run settles at -20.3 ps.
- Choosing the side of the first run with ``sign()`` (commit eec81bb). ngspice's control language has no such
  function, so every run logged an error, which voids it in sign-off, while the search went on from the last
  offset. The deck uses an ``if``, and its tests fail on any ngspice error.
- Moving the offset within one transient (stop, alter and resume) to share the settling (sp-switch, from 00:38
  UTC). A step from -17 to +3 ps at VDD - 0.35 V left the charge 0.85 fC short in the first cycle and 0.08 fC short
  after five, so every offset still needs its own run from the hold.

Each deck was then run on the 16 locked samples at every corner with ``signoff sim signoff/synth.toml pump --corner
C --out build/signoff/NAME``, on the schematic. The old deck ran as sp_old_tt, sp_old_ss_hot and sp_old_ff_cold
(commit bc46b69, ``-j 2``, 2026-12-25 from 00:31, 00:47 and 00:58 UTC), and the new one as sp_fin_tt, sp_fin_ss_hot
and sp_fin_ff_cold (commit 7aff833, ``-j 3``, from 01:26, 01:29 and 01:33 UTC). The CPU time is the whole command's
over its 16 samples, and a sample counts as moved when its figure moved by more than 1 ps.

======= =========================== =========================== =============== =========================
Corner  Worst of 16, old deck (ps)  Worst of 16, new deck (ps)  Samples moved   CPU a sample, old / new (s)
======= =========================== =========================== =============== =========================
tt      34.29                       34.44                       2 of 16         63.7 / 28.8
ss_hot  37.49                       37.59                       1 of 16         57.7 / 28.7
ff_cold 27.56                       27.69                       5 of 16         61.6 / 30.2
======= =========================== =========================== =============== =========================

The new deck simulates 47% of the old one's time and took 45 to 50% of its CPU time. The same run lengths took 25.4
to 27.6 s a sample in sp_new_tt, sp_new_ss_hot and sp_new_ff_cold, so the CPU time moves by about 10% with the
machine's load. The worst of 16 moved by 0.10 to 0.15 ps, but single samples moved by up to 4.4 ps (tt sample 16,
16.86 to 12.47 ps), and single levels by up to 5.5 ps. Every level that moved by more than 1 ps had met the stale
pulse in the old deck, whose printed out sat 5 to 8 mV off the held level, while the new deck holds out within 1.9
mV. The old search with only the hold moved to 24 ns (run sp-old24, the same hand-built decks, from 01:13 UTC) gave
the new deck's figures within 0.65 ps at the moved levels of tt samples 7, 10, 11 and 16 and ss_hot samples 3, 8,
12 and 14, so the moves come from the release and not from the shorter search. Against 400 ns runs the new deck
reads within 0.25 ps at every level checked (tt samples 7 and 16, ss_hot samples 3, 12 and 14), where the two-cycle
windows of those runs scatter by about 0.2 ps at ss_hot.

Characterisation held vset from an ideal source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator and pump characterisation decks drove vset from an ideal source, while on the chip vset is the ladder
tap behind a transmission gate (6.5, 7.5 and 8.2 kOhm at vlo, vmid and vhi at tt) with nothing on the node. The hold
switch then faced an AC ground at twice the oscillator frequency in the decks but not on the chip, and the recorded
hold resistance (902 Ohm at tt) left out the tap, so the model's C1 settled through about 24.4 kOhm instead of about
31.9 kOhm. The bias cell now decouples vset with 2 pF of MIM, the oscillator runs take vset from the cell's ladder
at vlo, vmid and vhi, and the pump deck reads the hold resistance through the tap (8366 Ohm at tt).

Taking vset through the tap in a 30 ns run left vset 15 to 20 mV above its level in the frequency window, from the
start-up charge and C1's current through the tap, and the vmid offset read about 30 mV instead of about 12 mV. A
damped inductive pin at the held point now holds vset below a few MHz, as a loop held for microseconds does. A
first run pinned vset at the ladder's own level, whose error (+1.0, -0.4 and -1.9 mV at vlo, vmid and vhi at tt)
then entered the recorded offsets as well as ``vset_v``, so the pin now sits at the point. The held offsets then
differ from the ideal-source run by -0.4 to +0.1 mV at tt, while the slower settling of C1 through the tap moves the
model's trim codes from 12 and 9 to 14 and 13 (N = 24 and 25) and the bandwidth from 1.81 to 1.93 MHz.

Loop bench and measurement
--------------------------

Nearest-edge pairing passed an off-frequency loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each reference edge took its nearest divider edge and only the phase was judged, so a record with the divider
2600 ppm fast read 145.9 ps, and a missing edge would have shifted the pairing without notice. Edges are now paired
one to one with slips reported, and the frequency error over the last ten reference periods is a figure.

First divider edge during tank start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counters were preset at 000, so div rose 0.87 ns after the kick and the first divided cycle ran about 120 ps
short, and both runs began thousands of ppm off. The counter ring is now preset at 011, so div first rises at 4.7
to 4.9 ns.

Model start fitted to a start-up transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench searched a starting frequency offset until the model's first three cycles drifted like the transistors'.
The drift was the start-up of the varactor bias, so at N = 25 the fitted offset nearly cancelled the +1000 ppm step
and the model rows read 85 % and 97 %. The model now starts from the measured phase error and the offset read from
the band's curve at the preset state, with no fit to the transistor run, and the transistor runs start from
settled bias presets. The rows then read 20.24 % and 20.82 % at tt.

Model rows after three attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model rows stay open after three attempts. Fitting the model's start to the first cycles read 85 and 97 %.
Starting it from the measured phase and the curve's offset at the preset read 20.24 and 20.82 % at tt. Keying the
curves to the vtune node and starting the model from the node voltage measured before the first divider edge read
14.99 / 21.98 / 22.66 % on the phase step and 40.40 / 40.08 / 44.72 % on the frequency step (tt / ss_hot /
ff_cold, loop bench runs of 2026-12-22 from 06:46 UTC). With presets on the node's curve, the N = 25 run starts
within about 500 ppm, so its excursion shrank from 134 to 62 ps at tt and the same differences weigh twice as much.

Three causes were found in short transistor runs at tt, band 8, and none is in the model yet. The first divided
cycle of every transistor run is about 20 ps longer than the model's, in both channels and at both start errors,
because the first divided edge leaves the counters' preset state earlier than a steady edge. The transistor loop
settles with a static phase error of about -19 ps that the model lacks: -6.4 ps from the detector and pump, -7.3 ps
from the real divided-clock edge and -5.1 ps from the lock window's load on ref and div. The loop deck's 10 ps step
adds about -10 ps more, because trap integration of the 83 mV vtune ripple at 3.84 GHz leaves a false charge at the
pump output, which shrinks to about -3 ps at a 1.25 ps step. The next step is a characterisation part for the static
offset (detector, pump, filter and lock window with the real divider on an ideal clock, which reads -18.7 ps at a
5 ps and a 2.5 ps step alike), a loop start after the first divided edge, and a finer step in the loop decks.

Static phase part measured on an unsettled pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first static phase part held vtune at vset for 12 ns and measured the pump charge over three reference cycles
from 20 ns. At ff_cold its first run read -28 fC a cycle at a phase of -2.6 ps, where a settled pump gives well
under 1 fC. A 250 ns run at ff_cold with the divided edge 22.6 ps ahead (commit cbbb449's deck, 12 ns hold, with the stop
moved to 250 ns, run in build/static_ff on 2026-12-23 from 21:05 UTC) shows why: the pulse charge a cycle is +14.0, +4.5, +1.9,
+0.1, -0.43, -0.57 and -0.61 fC at 31, 56, 81, 106, 144, 181 and 231 ns, and the quiet current between pulses falls
from -4 uA to -24 nA over the same time. The pump leaves its start state (op with the hold on) over about 150 ns.
The lead runs now measure over whole cycles from 180 ns to 232 ns. Over the three cycles from 180 ns that run read
-1.04 fC a cycle at -22.6 ps, and a second run with the divided edge 52.6 ps ahead read -4.74 fC, which puts the
static phase at ff_cold near -14.2 ps on a slope of 123 uA (both points lie on the same side of zero, so the value
is extrapolated, and the window three cycles earlier gave -1.40 and -5.10 fC). The part costs two runs of about
13 minutes each on the loaded machine, so it runs only when asked for, and no bench has run it yet.

Model restarted at the second edge pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model now runs from the transistor run's first edge pair to just before the second, keeps the filter state
there, and restarts at the second pair with the measured phase and the band curve moved so that the third pair
falls where the transistors put it. The comparison starts at the second pair, with the excursion still taken over
the whole transistor run. The loop decks take the static phase bench's step control (trtol=1, chgtol=1e-16). In
run loop_ff2 (``signoff sim signoff/synth.toml loop --corner ff_cold -j 4`` on commit cbbb449, 2026-12-23 from
21:04 UTC), which ran without the static phase part, each open-loop edge pass took 2.7 to 3.1 minutes for its
20 ns runs, and the per-node preset rule moved the vtune offset from +116 mV to -10 / -20 mV and then to
-29 / -28 mV at N = 24 / 25 in its first three passes, as the corrections of the varactor channel nodes pulled vtune
along, and then swung between +2.1 / +2.5 mV and -3.5 / -2.2 mV while the channel nodes went from -1.0 to +2.1 mV
against their 0.5 mV limit, and it settled on the sixth pass. Presetting all the nodes together with the
characterisation's rule (Broyden's estimate of how each offset moves with every preset) was written but had not
been run in any bench when the whole CI run had to start, so the loop bench keeps the per-node rule. The two 500 ns
loops of loop_ff2 reached 36 ns in 4.4 minutes, about 60 minutes for the whole run against 10 to 13 minutes at the
fixed 10 ps step, so the step control costs about five times the loop time, and the run was still going when this
note was written. That would put the loop bench alone past 90 minutes a corner
and a whole CI run past its 120-minute limit, so the loop decks are back on the fixed 10 ps step, and the -10 ps of
false charge stays in the transistor runs against the model.

The restarted model was then run against the transistor loops at every corner, on the fixed 10 ps step, with the
per-node presets and without the static phase offset (runs loop13-tt, loop13-ss_hot and loop13-ff_cold,
``signoff sim signoff/synth.toml loop --corner C -j 3`` on the tree of commit 8077118, 2026-12-23 from 22:57 UTC,
schematic with the extracted bank). This is the first attempt of the model against the transistors after the
restart. The phase step differed by 31.41 / 30.63 / 4.01 % and the frequency step by 45.79 / 54.82 / 17.10 % at
tt / ss_hot / ff_cold, against 12.87 / 19.11 / 33.73 % and 22.39 / 38.16 / 56.34 % in ci-7. The restart mends
ff_cold, where the early first edge had set the difference, and both rows are met there. At tt and ss_hot the
settled phases now decide the rows: at tt the N = 24 transistor loop settles at -22.0 ps and the model at +27.0 ps,
and at N = 25 the transistors settle at +42.8 ps and the model at +75.2 ps (ss_hot: -5.8 against +38.1 ps, and
+42.9 against +78.0 ps). The model settles about 30 to 50 ps above the transistors with no offset applied, so its
own static phase, from the pump's up and down currents at the trim code and the detector's overlap, is larger than
the transistors' and of the other sign. The next attempt must find that source in the model before the static
phase part's offset is applied, or the offset would only add to it. The same runs met the lock frequency row at
every corner (65.8 / 70.1 / 124.3 ppm), and it has left the pending list.

The model has no settled phase of its own. Started from loop13-tt's restart at N = 24 and run for 12 us, it ends
with the divided edge 0.085 ps ahead of the reference, where the closed form :math:`t_{ov} (I_{dn} - I_{up}) /
I_{up}` gives 0.082 ps (300.8 ps of overlap, 101.054 and 101.027 uA at trim 16 and 0.884 V). At 500 ns it was still
26 ps up the slow tail of the filter zero, whose time constant R C1 is 1.13 us. That tail came from the restart.
Each reference cycle's mean vtune against the frequency of its divided edges puts the transistor oscillator at tt
on a curve 5.28 mV above the characterised one from the sixth cycle on, but 8.8 mV above it at the second edge pair,
because the oscillator is still leaving its start over the first 30 to 50 ns (at N = 25, 5.9 mV settled and about
2.9 mV more at the second pair). The bench had taken the second pair's frequency as a lasting move of the band
curve, so the model kept the curve about 3.5 mV too low for the whole run and had to charge C1 about 4.4 mV further
than the transistors did (to 0.8843 V against 0.8799 V at N = 24). A millivolt of C1 left over holds the tail
about 5.3 ps up, through the pump current and R, so the model ended about 30 ps above the transistors at 500 ns.
The restart's second attempt moves the curve through the node voltage and frequency of the transistor loop's own
last ten cycles (the mean of vtune over those whole reference cycles and the frequency that their divided edges
give) and takes the frequency that the second and third pairs give as a state of the vtune node, solved at the
restart, which then decays through the filter (commit 986d22a).

Runs of the loop bench at tt (``signoff sim signoff/synth.toml loop --corner tt -j 3 --out build/signoff/NAME``,
schematic with the extracted bank) give the following. m2-tt, on commit b45c219 from 01:50 UTC on 2026-12-24, gave
back the first attempt's 31.44 / 45.82 %. m2a2-tt, the second attempt on commit 986d22a from 02:19 UTC, gave
21.35 % on the phase step and 44.66 % on the frequency step, so both rows are still missed at tt. The curve moved
by -0.695 / -0.749 MHz (N = 24 / 25), and the model now settles at +10.65 ps against -22.04 ps on transistors at
N = 24, and at +74.42 ps against +42.77 ps at N = 25. The transistor loops are the same as in m2-tt. With the
curve's start error gone, what is left is a near-constant 32 ps at both N, which matches the transistor loop's
static phase (about -19 ps from detector, pump, the real divided edge and the lock window's load, and about
-10 ps from the loop deck's 10 ps step). The same model, replayed on the transistor records of loop13-ss_hot and
loop13-ff_cold (tree of 8077118, the model alone, not a bench run), gives 7.10 / 13.80 % and 2.00 / 4.94 %.

The third attempt (commit 24d5154) has the loop bench ask its second characterisation stage for the static phase
part, in its own run folder, so the model applies the transistor loop's static phase as the pump's offset. In run
m2a3-tt (same command, from 02:52 UTC) the part read -20.30 ps (the two lead runs gave +2.166 fC a cycle at
+0.80 ps and -1.935 fC at -39.15 ps), and the model rows read 10.66 % on the phase step and 14.85 % on the frequency
step, so both rows are met at tt. The model settles at -10.72 ps against -22.04 ps at N = 24 and at +53.06 ps
against +42.77 ps at N = 25; the 10 ps left is about the loop deck's own step error, which the part does not see.
The characterisation stage took 17.4 minutes and the whole bench about 50 minutes, against about 32 minutes
without the part. ss_hot and ff_cold have not been run with either change.

The static phase part is not kept in the loop bench. The loop benches end last in a whole CI run, where
stop 16's CI took 5689 s of its 7200, and the part's two 13-minute runs, slowed by the other benches, would put the
run past its limit. The loop bench therefore applies no pump offset, and the item stays in ``signoff/pending``. With
the stronger dump follower in the pump, the tt transistor loops settle at -23.81 and +36.88 ps (N = 24 / 25, run
loop-f8-tt, ``signoff sim signoff/synth.toml loop --corner tt -j 3`` on 79b6d67, 2026-12-24 from 03:25 UTC,
schematic with the extracted bank), and the second attempt's model, replayed on that run's transistor records,
reads 23.73 % on the phase step and 54.98 % on the frequency step, settling at +9.01 and +73.09 ps.

The third attempt's part was then run at the other corners, on the code of a3fbc52 with the part asked for
(``signoff sim signoff/synth.toml loop --corner C -j 1 --out build/signoff/sp-C``, runs sp-ss_hot and sp-ff_cold,
2026-12-24 from 19:02 UTC, schematic with the extracted bank). The model rows read 11.24 % and 35.24 % at ss_hot and
7.56 % and 14.63 % at ff_cold, against 10.23 / 24.51 % and 4.25 / 7.07 % without the part in ci-12. So the pump
offset meets both rows at tt but leaves the ss_hot frequency step missed and further off. The characterisation
stage took 20 to 21.5 minutes against 10 to 12 without the part, which would add about 10 minutes to a whole run.
The part stays out of the loop bench.

Model fitted to the run that it judged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The restarted model took its band curve from the judged transistor run's own last ten cycles and solved its restart
against that run's edges, and the figure was the largest absolute difference of the two phase records. R C1 is
1.13 us against a 500 ns run, so the settled offsets (the transistor loop's static phase and the deck's trap error
on the pump's ripple, 30 to 36 ps at tt) decided both rows, and a sampled linear loop showed that the figure could
pass a model with 1.6 times the pump current and fail the exact one. The restart and the curve point are gone. Each
channel's loop now runs held and stepped from the same preset state, the model runs the same four cases from that
state, and the figure compares the responses, stepped less held (``doc/model.rst``, Comparison with the transistor
loop). In run lt1-tt the rows read 4.86 % on the phase step and 14.32 % on the frequency step, where the absolute
comparison of the same stepped runs read 11.80 % and 25.84 %.

vtune load read low a third time, without the pump's gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench's load measure read 1.886 pF on vtune at 0.885 V in run lt1-tt (20.09 fC in the first pulse after
the phase step, 1.29 fC of it gone through R, over a 9.97 mV step), against 1.350 pF in the model (28.43 %). The
model's load comes from the oscillator part's load runs, which sense the varactors' charge alone. The pump's replica
amplifier and dump follower put their gates on the pump's output, which is vtune. A small-signal run of bias, pump,
monitor and filter alone at 0.885 V, tt, reads 0.42 pF for the pump at 1 to 5 MHz and 0.51 pF at 100 MHz, and 5 fF for
the monitor, which with the 10 fF of wire accounts for the difference. The pump deck now reads its output
capacitance at every vtune point at 2 MHz (0.319, 0.415, 0.418, 0.373 and 0.360 pF at 0.35, 0.8, 0.9, 1.0 and
1.45 V at tt). The characterisation added it to ``vtune_load_f`` in the runs ls1-ss_hot and lf1-ff_cold below.

This lowers the model's phase margin. On lt1-tt's characterisation the model's margin function gives 61.72 degrees
for band 7 at code 12 without the pump's load and 57.31 degrees with it, and 60.96 against 56.47 degrees for band 3
(a calculation on the loop bench's file, not a model bench run). The model bench read 57.07 degrees at ss_hot in
ci-12, so the margin row is likely to be missed there once the pump's gates are counted.

The capacitance is therefore logged but left out of the model's load for now, which keeps the phase margin figures
about 4.5 degrees above what the model gives with it. The fix is in the pump: halving the dump follower's input
pairs (nfets 40/1 to 20/1, pfets 80/1 to 40/1) lowers the output capacitance from 0.418 to 0.260 pF at vmid and tt
(a small-signal run of bias and pump alone, 2026-12-25 at 03:05 UTC), which would win back about 1.7 degrees, and the
replica amplifier's inputs hold most of the rest. Neither change has been run in the loop or against the static phase
row yet, so the load row stands in ``signoff/pending``.

The pump's gates were then cut to about 0.16 pF and the model counts them (Pump's gates on vtune set by a starved
follower half, and Margin at ss_hot once the pump's output is in the load). The loop bench at tt then reads
1.590 pF on transistors at 0.877 V (19.87 fC over an 11.48 mV step) against 1.526 pF in the model, of which
1.259 pF are the varactors', so the row is met at 4.05 % (run lp1-tt, ``signoff sim signoff/synth.toml loop --corner
tt -j 3`` on commit a793ea7, 2026-12-25 from 08:16 UTC, 24.2 minutes and 4661 CPU-seconds, schematic with the
extracted bank). Every other row of the bench is met there too.

.. list-table::
   :header-rows: 1

   * - Figure
     - lp1-tt
     - lt1-tt
   * - Model's vtune load against the transistor loop's (%), at most 10
     - 4.05
     - 28.43
   * - Phase step, response difference (%), at most 20
     - 2.69
     - 4.86
   * - Frequency step, response difference (%), at most 20
     - 11.64
     - 14.32
   * - Frequency error over the last ten cycles (ppm), at most 160
     - 85.4
     - 54.6

lock_ps reads 49.24 ps (at most 150) and the power 12.229 mW (at most 36). The frequency error at the end of the
run rose from 54.6 to 85.4 ppm, with the N = 25 stepped run the worst. Its cause was not traced, and both the lower
R and the pump's lighter load change the step's tail. The loop bench was not run at ss_hot or ff_cold, where ci-13
read 63.8 and 98.9 ppm, so the load row and this row are shown at tt alone.

Frequency-step tail faster on transistors than in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In run lt1-tt the N = 25 responses agree within 3 ps up to their peak (71.6 against 70.2 ps at edge 15), but the
transistors' tail falls faster (42.6 against 51.2 ps at edge 39), and that sets the 14.32 %. The records were traced
cycle by cycle (stepped less held, vtune and the C1 node averaged over each reference cycle, and the pump's charge).
C1 is not the cause: on transistors the pump's charge equals C1 times the C1 node's step plus C2 times vtune's to 1 %
with C1 at 48 pF, and the C1 node's step follows the model's within 0.03 mV all along (3.71 against 3.73 mV at edge
37). The transistor oscillator's gain there is about 2 % above the model's curve (13.21 mV for about 2.085 MHz,
against 13.54 mV for 2.092 MHz). What differs is the charge per picosecond of phase. The first pulse after the phase
step gives 100.4 uA (20.09 fC over 200 ps), the pump's DC current at the lock point is 101.1 uA, and the static phase
part's two lead runs gave a slope of 102.7 uA in run m2a3-tt. Over the closed loop's own responses the transistors
put 104.4 uA a picosecond on vtune up to edge 15 at N = 24, and about 114 uA up to edge 37 at N = 25, where the model
puts 101 to 102 uA. The same charge with less phase gives the faster tail. The source of the extra charge was not
found. Two candidates are the 190 mV ripple at twice the oscillator frequency at the pump output, which the pulse edges
sample at a phase that moves with the loop's phase and which the deck's 10 ps trap step also turns into false
charge, and the dump follower's lag behind out while vtune moves. Neither is in the model, and the next step is the
static phase deck's charge against phase with that ripple on vtune.

Frequency step at ss_hot after the paired comparison
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ls1-ss_hot (``signoff sim signoff/synth.toml loop --corner ss_hot --out build/signoff/ls1-ss_hot`` on commit
059b3fb, 2026-12-25 from 01:23 UTC, schematic with the extracted bank, with the pump's output capacitance in the
model's load) met the phase step at 6.61 % and the load row at 7.17 % (1.914 pF on transistors, 1.776 pF in the
model), and missed the frequency step at 22.21 %. The responses agree up to edge 8, and from there the transistors'
falls faster, 73.0 against 80.5 ps at the peak and 58.4 against 74.6 ps at edge 22, the worst. The trace is the one
at tt (Frequency-step tail faster on transistors than in the model): the first pulse after the phase step gives
85.08 uA against the model's 84.81 uA, but over the responses the transistors put about 89.5 uA a picosecond on vtune
up to edge 15 at N = 24 and about 95 uA up to edge 37 at N = 25.

The model alone, replayed on ls1-ss_hot's transistor records and preset state without the pump's output capacitance
(a replay, not a bench run), reads 7.41 % and 18.72 %. The lighter load meets the frequency row only by giving the
loop a stronger proportional kick, which hides part of the missing charge, and it misses the load row by about as
much as at tt, so the pump's capacitance stays in. No further attempt was run at ss_hot, because the extra charge
per picosecond is not found yet and a pump gain scaled to close the gap would be fitted to the judged runs.

Averages over part of a tank cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vtune lift was first averaged over a 1 ns window with 0.2 V of ripple, which is not a whole number of cycles,
and the two plates of one segment read up to 33 mV apart. Every bias and vtune level is now averaged over whole
tank cycles, and each plate pair is taken as its mean.

Operating point found only by the transient fallback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot the divider deck's operating point fails gmin and source stepping and is found by ngspice's transient
operating point. The characterisation refused the source-stepping warning and stopped. It now accepts that warning
only when the log also shows the transient operating point finished.

Spur bench's trim rule behind the logic's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The spur bench picks its own pump code from the characterised curves, and at ff_cold in ci-2 it reached code 31,
the top, where the logic in the model bench chose 23 and 19. The bench still used the first trim rule, 56 nominal
counts and no factor for the modulus, after the logic moved to 50 counts scaled by N / 24. The bench now follows the
sequencer's rounded division. On the characterisations of ci-3 it gives codes 10, 12 and 25 at N = 24 (tt, ss_hot,
ff_cold) against the model's 10, 14 and 23. The remaining two codes come from the held slope, which the logic reads
with the hold switch lifting the node and the bench reads from the curves at the nominal points.

In ci-7 the rule still gave 10, 9 and 14 against the model's 12, 12 and 13. On ci-7's characterisation at tt the
logic keeps band 7 for N = 24. The rule reads the held slope from the curve at 0.9 and 0.8 V, 1.92525 and
1.91059 GHz, or 58.6 counts of the 320-cycle window. The model holds the node at the pump's vset ladder, 0.8996 and
0.8010 V, where its frequency history shows 1.92518 and about 1.9108 GHz after the node settles, or about 57.5
counts, and the logic's whole counts of that window then gave code 12, which needs a counted slope of 56.3 counts
or less. At this slope one count moves the code by 0.6, so the ladder levels, the node's settling at the start
of the side window and the counter's whole counts together move it by two codes. The last 1.2 counts have not been
traced to one of them. The spur bench therefore no longer applies the rule for its code. It runs the model's
calibration, the Verilated logic, on its own characterisation and takes the band and trim code that the logic
chose there. It still prints the rule's code in its log for comparison. Run at tt on commit 21f10bb
(``signoff sim signoff/synth.toml spur --corner tt -j 3``, 2026-12-23 from 20:53 UTC, schematic with the extracted
bank), it took band 7 and code 12 from the logic, where the rule gives code 10, and gave -98.9 dBc.

Loop filter
-----------

Margin over the vtune span short of 55 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the filter at 23.5 kOhm, 24 pF and a 0.1 pF MIM shunt, the model gives 55.1 to 57.9 degrees at the trimmed
point of every corner, but 53.2 to 54.7 degrees at the worst point of the vtune span that calibration can leave.
Three attempts fell short. The filter was first sized on the oscillator bench's 0.95 pF load, which a fast vtune
ramp had read low. R of 23 kOhm with C1 of 33.6 pF and a 0.05 pF shunt held 55.1 degrees up to a 1.45 pF load in
the hand calculation, but a linear lock model scaled to the transistor run put lock_ps near 159 ps, so it was
reverted. Half the tail current narrowed the varactor curve only to 107 MHz/V and cost loop gain (1.58 at ss_hot).
The cause is that the trim fixes Icp Kvco, while the tank swing fixes how much gain each pF of varactor load buys,
and that rose only 1.2 times (70 MHz/V at 0.89 pF to 140 MHz/V at 1.25 pF). A larger pump current at the trim
target, or a smaller tank swing with its loop gain recovered elsewhere, is the next step.

Frequency error on the slow tail of the reference step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With C1 at 24 pF the N = 25 transistor loop ended 188.9 ppm off over its last ten cycles at ff_cold, against the
lock window's 160 ppm. The figure comes from run lf-ff-1, ``signoff sim signoff/synth.toml loop --corner ff_cold -j 3``
on commit 75aff16, started 2026-12-23 at 13:45 UTC (schematic with the extracted bank), and equals ci-6's.

Its phase record is the linear loop's slow tail, loaded by a start error. The closed loop has a slow pole just
above the filter zero (R C1 is 0.43 us at ff_cold), and the phase error decays on it with a fitted time constant
of 365 ns and no static offset to speak of (the N = 24 loop ends within 1.6 ps). The model on the same
characterisation, started as the bench starts it, gives 115 ppm from the +1000 ppm step alone. The transistor loop
also starts off. Its first divided cycle comes out 20 ps long, and the oscillator then falls behind by 4 and 2 ps a
cycle before the step, about 700 ppm slow, which has the sign of the step. The model started 35 ps late and 700 ppm
slow follows the transistor record within 3.8 ps rms and gives 202 ppm, so the start error adds about 80 ppm on
the same tail. The N = 24 loop shows the same 700 ppm against the model's band curve at its preset, so the start
error lies in the preset state, not in this channel.

The tail's frequency error starts in proportion to the zero over the crossover and decays at about the zero, so
near 450 ns after the step it falls as the zero moves down, while the phase left on the tail grows. C1 was doubled to 48 pF (sixty plates), which puts the
zero near 140 kHz at tt and also adds phase margin. The model on lf-ff-1's characterisation with C1 doubled
predicted 127 ppm from the fitted start. The loop bench was then run with the same command at each corner, and the
model bench (``signoff sim signoff/synth.toml model --corner C``) on each corner's new characterisation. The loop
rows below come from the schematic with the extracted bank, and the rest from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Frequency error over the last ten cycles (ppm), at most 160
     - 60.2 (104.5)
     - 9.8 (52.0)
     - 125.7 (188.9)
   * - lock_ps (ps), at most 150
     - 42.4 (35.6)
     - 55.0 (43.7)
     - 97.9 (71.2)
   * - Model against transistors, phase step (%)
     - 15.86 (15.96)
     - 20.91 (21.07)
     - 17.60 (15.69)
   * - Model against transistors, frequency step (%)
     - 36.68 (37.61)
     - 41.54 (42.68)
     - 47.53 (48.17)
   * - Phase margin after trim, model (deg)
     - 61.50 (58.24)
     - 58.99 (56.49)
     - 61.75 (57.72)
   * - Least phase margin over the vtune span, model (deg)
     - 61.48 (58.20)
     - 57.97 (55.57)
     - 60.69 (56.78)
   * - Bandwidth after trim, model (MHz)
     - 1.785 (1.761)
     - 1.712 (1.688)
     - 1.721 (1.705)
   * - Lock time, model (us), at most 40
     - 31.58 (30.39)
     - 35.09 (32.33)
     - 32.35 (30.18)

The figures in brackets are ci-6's, with C1 at 24 pF. The loop bench runs were lf-tt-2 (commit 5afb801, from
14:45 UTC), lf-ss-2 (commit f067b80, whose circuits equal 5afb801's, from 15:10 UTC) and lf-ff-2 (commit 5afb801,
from 14:17 UTC), all on 2026-12-23. The model bench ran on f067b80 from 15:11 UTC at ff_cold and from 15:40 UTC at
tt and ss_hot. In those runs the row was met at every corner. The cost is the phase held at the end of the run, which rises by
7 to 27 ps, and the model's phase-step row at ff_cold, which moves from 15.69 to 17.6 %. The lock time at ss_hot
keeps 4.9 us to its limit. The jitter estimate at tt rises from 2.05 to 2.12 ps (model bench at tt, 15:40 UTC),
because the lower zero leaves the loop less gain against the oscillator's flicker noise below about 300 kHz. In the
model, a tenth more R with C1 at 42 pF gives 2.03 ps and about 118 ppm at ff_cold, but takes the least margin over
the vtune span at ss_hot to 54.3 degrees, so R was left alone. The static phase bench without mismatch gave
14.12 ps at ss_hot against 14.3 ps at 24 pF (``signoff sim signoff/synth.toml pump --corner ss_hot --samples 0`` on
6f26822, 15:43 UTC). Its mismatch samples, the other corners, and the spur and oscillator benches, which also hold
the filter, were not run on 48 pF. The start error itself is not mended, and it still takes about 80 ppm
of the ff_cold figure.

In the clean-clone rehearsal ci-7 (commit 5954195, from 16:10 UTC), which also holds the oscillator tail's own bias
branch and the characterisation's presets at the window ends, the row reads 64.5 / 74.4 / 161.1 ppm at tt / ss_hot /
ff_cold, so it misses again at ff_cold by 1.1 ppm. The N = 25 run there starts 985 ppm slow (start_error_ppm_n25),
against about 700 ppm in lf-ff-2, and the larger start error rides the same slow tail. Two attempts are recorded,
C1 doubled (kept) and a tenth more R with C1 at 42 pF (model only, rejected for the margin). The start error is the
remaining cause, and it is the same preset state that the model rows miss on, so the row stays open until the loop
starts where its bench says.

Margin at ss_hot once the pump's output is in the load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump's 0.15 to 0.17 pF in the model's load and R at 23.5 kOhm, the model bench at ss_hot read 55.27
degrees after trim and 54.36 degrees over the vtune span, with the bandwidth at 2.102 MHz (run mp1-ss_hot,
``signoff sim signoff/synth.toml model --corner ss_hot -j 3`` on commit 66e7e82, 2026-12-25 from 07:05 UTC, 20.8
minutes and 1252 CPU-seconds, model on the schematic with the extracted bank). The span row was missed by 0.64
degrees.

The model was then rerun on that run's own calibration file with the filter's values changed in the file (a
calculation, not a bench run). R lowered by 5, 7 and 10 % gave 56.21, 56.96 and 58.07 degrees over the span, and
the bandwidth fell to 1.842, 1.814 and 1.770 MHz. The 0.11 pF MIM shunt taken out gave 55.66 degrees, too little
margin alone, and the shunt stays against the ripple at twice the oscillator frequency. C1 a quarter larger gave
53.78 degrees with the bandwidth at 2.188 MHz. R is now 7 % lower, 21.9 kOhm
at tt (res_high_po at L = 21 um), and the bench at ss_hot reads 57.82 degrees after trim and 56.95 degrees over the
span, with the bandwidth at 1.814 MHz and lock in 35.28 us (run mp2-ss_hot, the same command on commit 45c17d1,
2026-12-25 from 07:28 UTC, 9.8 minutes and 1296 CPU-seconds). Without the pump's output the same file gives 59.73
and 58.72 degrees, so the pump's gates now cost about 1.8 degrees.

The model bench was then run at tt and ff_cold with the same command (run mp2-tt on commit 45c17d1 from 07:42
UTC, 15.3 minutes and 1415 CPU-seconds, and run mp2-ff_cold on commit a793ea7, whose circuits are 45c17d1's, from
07:59 UTC, 15.3 minutes and 1489 CPU-seconds). Every row of the bench is met at all three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Pump output capacitance, 0.35 V to VDD - 0.35 V (pF)
     - 0.156 to 0.175
     - 0.146 to 0.168
     - 0.143 to 0.190
   * - Filter R (kOhm)
     - 21.86
     - 24.85
     - 18.76
   * - Bandwidth after trim, worse channel (MHz), 1.5 to 2.5
     - 1.699
     - 1.814
     - 1.626
   * - Phase margin after trim (deg), at least 55
     - 61.72
     - 57.82
     - 61.80
   * - Least phase margin over the vtune span (deg), at least 55
     - 61.73
     - 56.95
     - 60.13
   * - Bandwidth over the vtune span (MHz)
     - 1.479 to 1.755
     - 1.657 to 2.024
     - 1.377 to 2.117
   * - Lock time (us), at most 40
     - 35.05
     - 35.28
     - 34.10
   * - Reference spur (dBc), at most -42
     - -93.86
     - -91.95
     - -92.42

The cost is bandwidth. After trim it stays inside the specification's 1.5 to 2.5 MHz at every corner, but over the
vtune span that calibration can leave it falls to 1.479 MHz at tt and 1.377 MHz at ff_cold, which no row judges.
The filter's R at ff_cold is 18.76 kOhm against the filter row's 18 kOhm floor (filter bench not rerun).

Start window held a single tank cycle at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench averaged vtune and the bias nodes over the 1 ns before the first divider edge. At about 1.9 GHz that
window holds one or two rising tank crossings depending on its phase, and at ss_hot it held one, so the bench
stopped before the transistor loops. The window is now 1.5 ns, two periods of the slowest band at ss_hot.

CI past its time limit with benches that share nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the characterisation store was removed, the oscillator, model, spur and loop benches each characterised the
blocks at every corner, where ci-7 had characterised each corner once. Rehearsal ci-9 (commit 61eda8d, 2026-12-23
from 21:53 UTC, clean clone, empty HOME, 8 cores) ran eight benches at a time with three decks each, so about 24
ngspice runs shared 8 cores. The oscillator benches ended 43 to 49 minutes in, the model and spur characterisations
at tt and ss_hot took 60 to 62 minutes, and the loop benches, which queue behind the 48 static phase samples in the
order of the locked rows, had not started when the run was stopped at 64 minutes. The run would have taken well over
two hours. The loop bench now characterises every band at vmid alone and then only its two picked bands in full,
and the planted filter fault is aimed at a loop filter deck bench instead of the model bench at three corners. The
spur bench characterises in the same two stages, and the model calibrates channel 24 on its file with the other
bands at vmid alone, so that the Verilated logic still chooses the trim code (about 1040 CPU seconds for both stages
at tt against about 3000 for the whole). No whole run has been made with these changes.

The next whole run, stop 16's CI on commit b45c219, ended in 5689 s, inside the 120-minute limit.

Logic bench without bands after the partial-file change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stop 16's CI failed all 80 logic bench cases with "band 0 is not in the characterisation file". The model had
learned to read files that hold only some bands, and marks a band present only when it is read, but the logic
bench builds its nominal parameter set in code and never marked its bands. The logic bench was not rerun after that
change. Its nominal set now marks every band as read in full, and the bench passes its 80 cases again.

Static phase under mismatch set by the dump follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vset capacitors changed the bias cell's netlist and so the mismatch draws, and stop 16's CI read 70.8 ps at
ss_hot sample 14, with 3 of the 16 ss_hot samples over 60 ps (``signoff sim signoff/synth.toml pump --corner
ss_hot --samples 16`` on b45c219 gives the same figures). The earlier pass at 54.3 to 58 ps was a kinder draw of
the same spread. Runs of the bench deck with mismatch kept on one group of devices at a time (eight seeds at ss_hot,
other devices on copies of the kit's models with the mismatch term at zero, outside the project) put almost all
of the spread in the source and sink arrays and their replica. The detector alone moved the phase by about 4 ps
and the gating and switches by about 6 ps, against up to 90 ps for the arrays. The arrays' DC currents in the worst
seed differ by only 0.54 uA (0.7 %), but that difference flows into dump between pulses, and the dump follower's
output conductance was only 36 to 44 uS, so dump sat 11 to 13 mV below out. Each switch edge then shares that step
with out through the array drains, about 8 ps a mV. Four times the follower current halved the spread, and eight
times, with the input pairs at L = 1 um so that their gate area on out stays the same, raised the conductance to
180 to 330 uS and cut the worst seed from -99 to -42 ps.
With the follower at 40 uA a half, the static phase row reads 34.3 / 37.5 / 27.6 ps, worst of 16 samples at three
vtune levels, at tt / ss_hot / ff_cold (``signoff sim signoff/synth.toml pump --corner C --samples 16`` on 8e0b28c,
schematic, 2026-12-24 from 02:40 UTC at ss_hot and 02:48 UTC at tt and ff_cold). The follower adds about 70 uA,
about 0.13 mW.

CI past its time limit again with the slower loop decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rehearsal ci-10 (commit 2500e4e, clean clone, empty HOME, 8 cores, from 2026-12-24 at 04:00 UTC) met every row
outside the pending list, but it took 125.5 minutes whole (7068 s for the synthesizer's rows), past its 120-minute
limit, where stop 16's CI had taken 5689 s. The 500 ns loop decks of one corner now take about 18 minutes against
12, which was first seen in run loop-f8-tt, after the pump's dump follower was made eight times as strong. The loop
benches start only after the static phase samples, about an hour in, so their decks set the end of the run. A 40 ns copy of ci-10's
tt N = 24 loop deck, run side by side with the same deck on the old follower (2026-12-24 at 06:09 UTC, outside
the project), took 131 s against 115 s, so the follower explains about a seventh more time, not half. The rest of
the slowdown, seen in runs made while the machine was loaded, has not been traced. The item ci-time is back in
``signoff/pending``.

Calibration started from a discharged or drifted C1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

C1 discharges while the chip is disabled and is left up to 0.5 V from vmid when the vtune monitor restarts the
calibration. With only the pump's hold switch on vtune, C1 charged through R and the ladder's tap, about 31 kOhm and
1.5 us, and vtune followed about a quarter of C1's error, so the first count window read 20 to 24 counts low
against a keep margin of 40 and a band close above the floor lost bit 3. The model started C1 at vmid and could not
show it. The loop filter now has a transmission gate from vset to C1 that is closed while hold is high, every
restart passes through Start, and the model starts from 0 V at enable and from the loop's own state at a restart.

Precharge switch too narrow beside the tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first precharge switch (nfet 4 um, pfet 8 um) read 1.8 kOhm at vmid at tt in the pump part of run pc-model-tt
(commit 80b0cbf, 2026-12-25 from 00:36 UTC, stopped after that part), against 7.4 kOhm for the tap and 0.9 kOhm for
the hold switch. C1 then charged with about 0.44 us, and because both switches share the tap, vtune carried 80 % of
C1's error while it did. The switch now has the hold switch's size (0.9 kOhm at tt in run pc-model-tt on dd63bba).
The pump part of the first ss_hot run (commit 7502851, 2026-12-25 from 01:32 UTC, stopped after that part) then read
the tap at 9.5 kOhm and each switch at 1.5 kOhm, so C1 settles with about 0.6 us there. On that held network the
model's restart from C1 at 0.40 V read bit 3 3 counts low with Start at 100 cycles, and 2 counts low with Start at
124 cycles (1.8 us before the first count).

Calibration from 0 V at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In rehearsal ci-13 (a clean-clone ``.ci/run`` of commit 2299daa, 2026-12-25 from 03:22 UTC) the drift bench at
ss_hot stopped in its case that calibrates at the cold end (ss, 1.71 V, -40 C) and drifts home: the model's
calibration from enable, with C1 and vtune at 0 V and Start at 124 cycles, stopped with the band out of range at
N = 24, where the drift bench's own prediction from the vmid runs picked band 8. The precharge through vset's source
is slower at the cold end, and the first count window still read low enough to drop bit 3. Rerunning the model on
that run's two characterisation files with Start at 140, 160 and 200 cycles calibrated band 8 at code 31 (N = 24) and
band 4 at code 26 (N = 25) each time, with no loss of lock. Start is now 160 cycles (2.0 us, about 2.25 us before the
first count) on an 8-bit timer. The same reruns of the model on ci-13's model bench characterisations gave lock times
of 35.56 / 35.59 / 34.11 us at tt / ss_hot / ff_cold, against the 40 us limit; no whole bench has run with 160 cycles
yet.

Drift bench characterised a pick that the model's calibration dropped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench at tt on commit 8c4ab0f (run ref-tt, 2026-12-25 from 06:55 UTC, the first whole drift bench with
Start at 160 cycles) stopped in its case that calibrates at 1.89 V. Band 7 read 0.9 counts above the search's
threshold at vmid at N = 24, so the bench's prediction kept it and characterised band 7 in full. The model's count
window, which sees the held node settle, dropped it, and the trim then needed band 6, which that end held at vmid
only. Band 3 at N = 25 lay 4.5 counts below its threshold in the same run.

The bench now follows the search both ways at every trial band within 10 counts of its threshold and characterises
every band that the search may end on. At 1.89 V that adds band 6 at N = 24 and band 3 at N = 25. No other end of
that run had a trial closer than 15 counts.

Shortened curve window ended past its record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drift bench at tt with curve windows from 12 to 22.5 ns (run cut2-tt, commit e92fec9, 2026-12-25 from
08:07 UTC) stopped in its first search stage. The window's end, 22.5 times 1e-9 in floating point, came out one
part in 1e16 past the run's last time point, 2.25e-8 s as ngspice wrote it, and the window average refused it. The
shortened windows are now rounded to the femtosecond.

Tuning voltage monitor
----------------------

One-sided output stage gave hysteresis only above the tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first high comparator compared a mirror of one diode load against a fixed sink of half the tail. vt_hi rose
25 mV above the tap but fell at the tap itself (scratch run at tt, 2026-12-24), because that diode load carries
the input transistor's current continuously until the latch flips, so the stage tripped at the balance point on the
way down. Both comparators now compare mirrors of both diode loads, which only change when the latch flips, and
vt_hi trips 21 mV either side of the tap.

Low flag rose for 10 ns at enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first low comparator drove its output from a fixed source on the pmos bias against a mirror of the pair. At
enable the bias came up before the pair's tail had charged its source node, so the source won and vt_lo was high
for about 10 ns with vtune at vmid, which the bench counted as two false toggles. The output is now held high while
off and its sink follows the input side of the pair, so the stage starts from no flag.

Pmos pair gave three times the hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the same ratio of two between cross-coupled and diode loads as the nmos comparator, the low comparator's
w=0.84 l=0.5 pmos pair, in moderate inversion at 1 uA a side, gave 132 mV of hysteresis at tt against 43 mV for the
high one (scratch runs, 2026-12-24). A wider and shorter pair (w=2 l=0.25, the same gate area) brought it to 100 mV,
and a load ratio of 1.35 to 46 mV.

Bias switch leaked while off at ff, 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With en low the bias resistor's switch, a w=0.84 l=0.15 pfet, holds the whole supply, because the node below the
resistor is pulled to vss. At the ff_hot_low crossing it leaked 22 nA and the cell drew 25.5 nA, past the 10 nA
off-current row (first crossing pass on the circuit of commit 05195c3, 2026-12-24). The switch is now l=1, and the cell draws
3.0 nA there (crossings-6).

Bench run time
--------------

Decks that no figure read
~~~~~~~~~~~~~~~~~~~~~~~~~

Three kinds of deck in the loop and spur benches did work that no figure read. The loop bench characterised all 16
bands at vmid to pick one band a channel, where its two searches try at most nine. The band searches of both benches
ran two 94 ns load decks that nothing reads. The open-loop edge runs went on to 20 ns, where the offsets are read
before the first divider edge near 5 ns. The loop bench now runs only the bands that its searches can try, two bits
a stage, the searches leave out the load runs and refine their bias presets in four passes instead of six, and the
edge runs stop at 8 ns. At tt the loop bench's search costs about 5 CPU-minutes against 11, and an edge run 23.5
CPU-seconds against 42.2. The loop bench at tt (``signoff sim signoff/synth.toml loop --corner tt -j 2 --out
build/signoff/loop-tt``, 2026-12-24 from 07:55 UTC, six search passes, schematic with extracted bank) printed every
figure exactly as ci-10 did at tt. Four search passes leave the bias nodes within 0.035 mV of their levels at tt and
0.02 mV at ss_hot, and move the ss_hot vmid frequencies of bands 4, 8 and 12 by 1 kHz. The spur bench at tt (``signoff sim
signoff/synth.toml spur --corner tt -j 2 --out build/signoff/spur-tt`` on 271bb25, 2026-12-24 from 09:14 UTC)
printed every figure as ci-10 did, with its search at 484.5 CPU-seconds against 659.0. The estimated saving is
about 38 CPU-minutes a whole run (12 edge runs, 18 loop search, 9 spur search), from tt costs only; no whole run
has been made.

Loop bench slow ahead of its loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run base-tt (the loop bench on commit 8c4ab0f at tt, 2026-12-25 from 06:55 UTC, schematic with the extracted bank,
on a machine that other runs held at a load of 8 to 10) spent 9.9 minutes and about 16 CPU-minutes before its four
loops started (its 71.5 CPU-minutes less about 55.6 in the loops, as ps read them at their end). The open-loop passes started the core's bias nodes at their operating point, about 89 mV below the
level that they settle at once the tank swings, and needed six passes of two 8 ns decks to bring them within
0.5 mV. The picked bands' characterisation ran its 94 ns load decks on both bands, although their loads differ by
at most 0.2 % between 0.8 and 1.0 V (1.313 / 1.312 pF at 0.8 V and 1.235 / 1.237 pF at vmid, bands 7 and 3), and
ran the PFD and divider decks at a 2 ps step.

The open-loop passes now start the bias nodes from the presets that the characterisation's own oscillator runs of
the same band settled on, taken straight between its vtune levels at the channel's vtune (``--bias-levels``). The
core's settled level is the same in the oscillator fixture and in the loop deck to 1 uV at tt (1.749267 V), and the
first pass lands within 0.6 mV on the bias nodes, so two passes do where six did. A pass after the first stops
1 ns after the divider edge that the pass before found, where it stopped at 8 ns. The load runs take the N = 24
band alone, the picked bands take four bias passes instead of six (one at vmid, then three with the window's ends,
the least that the script allows), and the PFD and divider decks run at the loop decks' 10 ps. At tt the 10 ps
step moves the PFD overlap from 300.8 to 301.7 ps and the divider delay from 371.78 to 371.84 ps, and the four
passes leave every start offset within 0.07 mV and give the same curves to 10 kHz as six did.

A first try with two bias passes in the band search as well stopped the bench (run cut1-tt, commit 9577000,
2026-12-25 from 07:26 UTC): band 4 ended its last pass with xn0 33.49 mV from its level, against the script's 1 mV
check. The band search keeps its four passes.

Run cut2-tt (commit 287df74, from 07:28 UTC, the same machine load) spent 4.9 minutes and 10.0 CPU-minutes before
its loops: 3.2 in the band search, 5.8 in the picked bands' characterisation and 1.0 in two open-loop passes. Every
loop figure moved by far less than its margin (``doc/model.rst``, Loop bench cost). Run cut2-ff (the same commit
at ff_cold, from 07:51 UTC) spent 8.0 minutes and 13.1 CPU-minutes before its loops, 6.5 of them in the picked
bands' characterisation and 3.1 in four open-loop passes, since vtune's 70 mV lift there disturbs the bias nodes'
first correction. Every row that it judges is met. The aim of 4 CPU-minutes is not reached. What is left is set by what the model's file must hold: two whole curves, the load at five points and
the pump at every trim code, which the characterisation cannot give in fewer runs, and the band search's nine bands
with four bias passes each.

Drift bench over its time with every band at vmid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench took 66.3 minutes and 88.3 CPU-minutes at tt (run drift-tt), because it ran its five ends one
after another and each end ran all 16 bands at vmid. The model's calibration from enable refused a file without
every band, although the logic sweeps all 16 only for the self-test. The first attempt to accept a file with only
the searched bands failed in the unit tests, since the logic holds band 0 through start-up, before its search, and
the model settles the held node on that band. The model now fails only when the logic visits a band that the file
lacks, naming the band, and the bench runs band 0 and the searched bands at vmid at every end, with the ends side
by side. The figures of the runs that followed are in the drift results of ``doc/model.rst``.

CI past its time limit with the deck benches on two threads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stop 17's CI on commit 1225fdf was stopped at its 7200 s limit while the planted faults ran, after the
synthesizer's rows. Two causes were found on this machine (2026-12-24):

- The decks that signoff itself runs (the 48 static phase samples, the lock window, monitor and filter decks) set
  no thread count, so ngspice ran two threads. A static phase sample of ci-11, run alone, took 205 CPU-seconds in
  110 s, and 112 CPU-seconds with one thread, with the same figure (22.50 ps). Every deck bench now sets
  ``num_threads=1`` in its control block, as the benches' own decks always did.
- signoff runs eight benches at a time and each ran up to three decks, so about 24 ngspice runs shared 8 cores.
  Twenty-four copies of one bias deck side by side took 37.5 CPU-seconds each against 30.8 for eight copies, and
  in ci-11 the spur bench's 16-band search took 23.6 to 41.4 minutes against 3.9 minutes alone at tt. A bench now
  starts its second and third decks only while the machine's running tasks are fewer than its cores.

The spur bench at tt then printed every figure as ci-10 did (``signoff sim signoff/synth.toml spur --corner tt
--out build/signoff/spur-tt3`` on a3fbc52, 2026-12-24 from 16:41 UTC, 10 minutes alone). A first attempt to run
only the bands that the spur's search tries, as the loop bench does, stopped the bench: the model's calibration
from enable starts with the self-test sweep, which needs every band at vmid, so the spur bench keeps all 16.

Rehearsal ci-12 (commit a3fbc52, clean clone, empty HOME, 8 cores, 2026-12-24 from 16:51 UTC) then took 112.1
minutes whole and 766 CPU-minutes, against 125.3 minutes and 912 CPU-minutes for ci-11, with every row met that was
met before. That is inside the limit but over the 90 minutes aimed at, so ci-time stays in ``signoff/pending``.
The planted faults took 500 s against 366 s, because the lock window deck on one thread now sets the end of that
phase.

Model, spur and oscillator benches each characterising every band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the last clean-clone run the model bench at tt ran 64.6 minutes: its characterisation of every band at five
points (about 32 minutes under CI load), then four drift ends with their own characterisations, then the noise
decks. The spur bench (24 to 28.5 minutes a corner) searched the bands again and characterised its picked band, and
the oscillator bench (19 to 22.5) characterised every band again for the range. A planted circuit fault on a model
row would rerun all of the model bench at three corners.

The locked limits now read the range, the overlap and the spur from the model bench and jitter from a noise bench,
so the model bench characterises once for all of them (``doc/model.rst``, The model bench): every band at 0.35 V,
vmid and VDD - 0.35 V, and only the two picked bands at vmid ± 0.1 V and with load runs, 52 curve runs and 10 load
runs where the old bench ran 80 and 10. It then runs the spur's lock deck at the model's band and trim code. The
drift cases leave it for a bench of their own, the noise decks go to the noise bench at tt, the spur bench is gone,
and the oscillator bench keeps only its pushing runs, which no row reads, so ``signoff run`` leaves it out.

Against the old benches at tt on bc46b69 (runs base-model and base-spur below) the new bench gave the same range,
overlap, bandwidth, margin and spur to the printed digit, and the margin over the span moved by 0.01 degree. The
lock time rose from 32.413 to 32.825 us (N = 24) and from 31.500 to 32.388 us (N = 25), and the self-test reading
fell from 0.0189 % (band 0) to 0.0113 % (band 9). Both move because the bands that the search only visits are now
given at vmid alone: the model holds such a band at its vmid frequency from the first instant, where a band with a
whole curve follows the node as it settles through the hold switch, so the search's windows and band 0's
self-test count no longer see that settling. The varactor load now comes from the picked bands 7 and 3 and not from
bands 0 and 15, and it agrees within 2 % at every point (1.833 against 1.867 pF at 0.35 V, 0.817 against 0.826 pF
at 1.45 V, within 0.4 % between), which leaves the margin unchanged at the lock point. The recorded ripple, which
the model reads but does not add, fell from 194.6 to 188.7 mV, since its largest run is no longer simulated.

The six serial preset passes were kept. Read offline from base-model's own preset runs, the window ends start
6.4 mV from their settled level in their first pass, 0.73 mV in their second and 0.10 mV in their third, against a
1 mV check, so two end passes would leave under 30 % of margin at tt, and the vmid passes are 16 runs each and cost
about 15 s of wall time a pass.

Model bench past its time-out at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the last whole run the model bench at ff_cold had not ended after its 90-minute time-out, with every bench
loaded about two to one. Alone on the machine the same bench on 8c4ab0f ended normally (run ffc, 2026-12-25 from
06:50 UTC, 9.6 minutes, every figure printed). None of its 47 characterisation decks or its lock deck ran long.
The bias passes took 3.8 minutes, the curve and load decks 4.4 and the spur's lock run 1.4, and the decks' own run
times add up to about 24 minutes. While the running tasks fill the machine's cores, a characterisation starts one
deck at a time, so under a heavy load the bench runs its decks one after another, each slowed by the load. No deck
was found that crawls or hangs, so the mend is the bench's own cost, which the next note gives.

Model and noise benches over their share of a 45-minute run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench took 23 to 26 CPU-minutes a corner, a third of them in the six bias preset passes, which ran all
16 bands at vmid and at both window ends. The passes now run on bands 0, 5, 10 and 15, and the other bands take
their presets straight between the nearest two (``doc/model.rst``, The model bench). The spur's lock run settles
for 12 reference cycles in place of 28. The noise bench's band search takes its presets the same way, and its
picked characterisation runs the load decks on the 2.00 GHz channel's band alone. At tt the model bench fell from
22.2 to 16.1 CPU-minutes and the noise bench from 17.3 to 12.8, with the same figures but one trim code. Both stay
above the 12 and 10 CPU-minutes aimed at, because the runs that their figures need, the oscillator runs above all,
cost more than that by themselves. The runs and their figures are in ``doc/model.rst`` (Bench cost and Figures at
tt).

Whole run still over 45 minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rehearsal ci-15 (commit a452675, clean clone, empty HOME, 8 cores, 2026-12-25 from 12:20 UTC) took 109.2 minutes
and 733 CPU-minutes, after the cuts of the notes above and with the oscillator and start-up benches back in the
rows. The synthesizer's rows took 88.6 minutes and were set by the three loop benches, which ended 86.6 to 88.6
minutes in after 88 to 92 CPU-minutes each. With about 20 runnable tasks on 8 cores, each loop bench's
characterisation started its decks one at a time, and its four 500 ns loops shared the cores with eleven others.
The fault phase added 18.5 minutes, most of it the pump reference fault's model bench at three corners.

Cause. The CPU time alone, 733 minutes, needs 92 minutes of 8 cores, twice the 45 minutes, before any ordering.
The loop decks hold every block of the synthesizer for 500 ns at a 10 ps step, four decks a corner, and they
are about 40 % of the total. Three recorded attempts (this note and the two above) cut the bench costs, and no
further cut that keeps the plan's runs was found. The item ci-time stays in ``signoff/pending`` with these figures.

Static phase deck at 29 CPU-seconds a sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The static phase row runs its deck on 48 samples, about 29 CPU-seconds each. Before each of its six runs the deck
reset the circuit, which sets up the netlist and its models again, about 0.5 s of a 5 s run.
The deck now moves the held level and the divider edge by altering their sources and saves only the three vectors
that it measures. Each run's operating point then starts from the last run's end. On tt sample 3, run side by side
on the same machine, a sample took 26.7 s against 29.5 s, and its transients alone 25.9 s, so the deck cannot reach
20 s a sample by its overheads. The search itself was kept, since these were tried on tt sample 3 and moved it:

- A step limit of 500 ps in place of 200 ps moved the vmid level by 0.8 to 1.0 ps.
- KLU gave no speed-up and moved a level by 0.04 ps.
- Placing runs that stop at 75 ns, with their window from 50 ns, save 6 % of the simulated time and moved the vmid
  level by 0.14 ps, but were not run on the other samples.

Run sp-lean (``signoff sim signoff/synth.toml pump --corner tt,ss_hot,ff_cold -j 3 --out build/signoff/sp-lean`` on
fdf3a0c, 2026-12-25 from 07:56 UTC, schematic) gave 34.52, 37.66 and 28.01 ps as the worst of 16 at tt, ss_hot and
ff_cold, against 34.6, 37.5 and 28.0 ps of rehearsal ci-13. Samples 1 to 4 at tt moved by at most 0.08 ps against
the old deck's (run sp-base-tt, 8c4ab0f, from 07:15 UTC). sp-lean took 8.2 minutes and 1332 CPU-seconds, 27.7 s a
sample, with the machine's running tasks above its cores.

Whole run past CI's two hours
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rehearsal ci-16 (commit e04e513) took 125.3 minutes, and the CI run of that commit was stopped at its limit of
7200 seconds, in the synthesizer's rows. The rows took 97.1 minutes with about 20 runnable tasks on 8 cores, and the
fault phase 26.4 minutes.

Cause. Two costs that no figure needs. Every loop deck held the whole fcounter, 382 of the synthesizer's 1126
transistors, though the deck ties fc_en low, so the counter's clock gate stays shut and its fourteen stages never
switch: the twelve 500 ns decks took about 23 CPU-minutes each. In the fault phase signoff splits its bench slots
evenly among the seven planted faults, so with twice the cores (16 slots) the pump reference fault had two, and its
model bench ran two corners and then the third, 26 minutes with the machine mostly idle.

Fix. The loop bench cuts the fcounter in its decks to its clock front end (clear and clock inverters, both
retiming flip-flops, the clock gate and its driver, 30 transistors), which loads dclk as the whole block does; it
fails if the deck does not tie fc_en low, if a device that it leaves out sits on the clock, or if a kept gate has
no kept driver. ``make check`` gives ``signoff run`` three times the cores, so each fault has three slots. The
first 60 ns of ci-16's tt N = 24 held deck took 108 CPU-seconds with the cut (2026-12-26 from 06:31 UTC) against 173
without it (from 06:26 UTC), each run beside one to three others on the 8-core machine, and every saved wave agreed
within 2.3 uV. The ff_cold N = 25 stepped deck of ci-16, run again with the front end alone (2026-12-26 from 06:30
UTC, schematic with the extracted bank), took 722 CPU-seconds against about 23 CPU-minutes, and its 40 divider edges
stayed within 0.0002 ps of ci-16's (lock 119.37 ps, 154.50 ppm, as ci-16). Run loop-front-tt (``signoff sim signoff/synth.toml
loop --corner tt --out build/w/loop-front-tt``, from 06:33 UTC, alone on the machine) took 20.1 minutes and 65.6
CPU-minutes, its four loops 46.6 CPU-minutes, and printed lock 49.03 ps, 87.1 ppm, 12.229 mW, model rows 2.72 and
11.47 % and load error 4.27 %, against ci-16's 49.04 ps, 87.0 ppm, 12.229 mW, 2.72, 11.48 and 4.27 %.

The three slots a core then starved a short bench. Rehearsal ci-17 (commit 83a1aa2, clean clone, empty HOME,
2026-12-26 from 07:03 UTC) took 101.5 minutes and 773 CPU-minutes, its rows 86.7 and its fault phase 12.7 minutes,
with a one-minute load average of 24 to 30 over its first 40 minutes. The start-up deck at ff_cold, about 6 minutes alone, had not
finished after signoff's 30, so tail_startup had no value there and the run ended SIGNOFF FAIL; every other row was
met and all seven faults were caught. The start-up and lock window benches now have 60 minutes (commit 5bd8194), and
rehearsal ci-18 of that commit (from 08:48 UTC) ended SIGNOFF PASS in 87.6 minutes and 666 CPU-minutes, its rows 71.6
and its fault phase 14.3 minutes, the start-up decks 24 to 27 minutes each. No run separates the causes of the 15
minutes between ci-17 and ci-18, and a whole run still takes about twice the 45 minutes (item ci-time).

Pump up and down currents apart in the long-pulse transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transient matching deck extends the up or the down pulse by 50 and 150 ps and takes each current from the
difference of the net charge. On 09dbb00 (schematic, 2026-12-24 from 07:58 UTC, ``benches/pump/run.sh
benches/pump/transient_matching.cir C``) the up current is larger than the down current by 3.89 / 3.30 / 3.74 % at
ss_hot at 0.35 V, vmid and 1.36 V, against 3 % in the plan. At tt the worst level gives 2.72 % and at ff_cold
2.46 %, so only ss_hot misses. Both currents also fall 2 to 9 % below their DC values at the window ends.

The dump node leaves out by up to 12 mV after a 150 ps single-sided pulse and has not come back by the next
reference edge, so the step between dump and out at the switch edges follows the pulse length. Three copies of the
pump were run at ss_hot to find what sets the difference, none kept:

- Three and four times the dump capacitance (2.4 and 3.2 pF) gave 6.1 and 6.6 % at 0.35 V and 0.9 and 0.4 % at
  1.36 V, with vmid unchanged at 3.3 %, because the follower then takes longer to pull dump back.
- Follower mirrors at half the length and width, to move their poles out, left all three levels within 0.2 % of
  the design (4.08 / 3.31 / 3.61 %).
- The sink array's gate driven from iref through an ideal buffer, so that the array's drain steps cannot move it,
  gave 3.48 / 3.04 / 3.55 %.

So neither the dump follower's settling nor the sink gate's coupling sets the vmid difference, and the cause is
still open. The row stays in ``signoff/pending`` with these figures. The static phase bench was not rerun, because
no change was kept.

The cut in the pump's gates on out (Pump's gates on vtune set by a starved follower half) widens the difference.
``benches/pump/run.sh benches/pump/transient_matching.cir C`` gives 3.53 / 4.73 / 3.23 % at tt / ss_hot / ff_cold
on the circuits of 45c17d1, against 2.47 / 3.93 / 2.35 % on the circuits of 8c4ab0f (2026-12-25 from 08:50 and 08:59 UTC,
about 3.2 minutes each, schematic). The worst level is VDD - 0.35 V at every corner. The new pump with the old
filter R gives 3.33 / 4.53 / 3.03 %, and the circuits of 45c17d1 with the replica amplifier's pmos pair back at
20/1 give 3.56 / 4.74 / 3.32 % (09:03 and 09:06 UTC), so the change comes from the dump follower's shorter input pairs.
With the follower's pmos pair back at 80/1 alone, ss_hot reads 4.13 %, so most of the loss is that pair's gate on
dump, which had held dump's charge while the pair was starved. dump now has 0.26 pF more MIM in its place, which
leaves out's load alone (0.163 pF at vmid and tt, as before). The matching reads 2.20 / 3.92 / 1.91 % (the circuits
of c3ccfda, from 09:14 UTC), and the static phase row 39.19 / 44.20 / 32.26 ps at tt / ss_hot / ff_cold (runs sp3-tt,
sp3-ss_hot and sp3-ff_cold, ``signoff sim signoff/synth.toml pump --corner C -j 3``, from 09:20, 09:17 and 09:23
UTC, 2.6 to 2.8 minutes and 429 to 451 CPU-seconds each, schematic), 4 to 6 ps above the runs without it. The
model and loop benches were not rerun on this commit.


Loop decks off frequency with the filtered tail gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tail gate filtered (0.8 MOhm and 18 pF to VDD, bypassed while hold is high), rehearsal ci-11 (commit
b3dbde5, 2026-12-24 from 10:43 UTC, schematic with the extracted bank) gave lock_frequency 196.6 ppm at ff_cold
against 160, and lock_ps rose to 74.7 / 58.9 / 136.4 ps from 40.1 / 38.6 / 79.2 ps in ci-10. The loop decks start
the oscillator with hold low, so the step that the starting oscillation couples onto vbp decays through the
filter's 14 us instead of through the diode, and the frequency is still moving when the last ten cycles are read.
On the chip the oscillator runs for about 30 us with the bypass on before the loop closes. The filter was taken out
of the product again.

Fix (commit 08e2285). The filter now sits at the gate of the tail branch's long feed nfet (vbpf), with 4 MOhm of
res_high_po and 7.7 pF, so vbp stays a 200 uA diode and the start step reaches the filtered node only through the
feed's gate-drain overlap. Two copies of the ff_cold N = 25 held loop deck, run for 120 ns from the same preset state
with the filter in and with it bypassed (run tail-ab, 2026-12-25 from 12:13 UTC), gave the same frequency within
5 kHz over the whole run, and vbpf stayed at 0.86737 V within 10 uV. The loop bench with the filter in (runs loop-tt
and loop-ff_cold, ``signoff sim signoff/synth.toml loop --corner C`` on commit 08e2285, 2026-12-25 from 11:26 UTC,
schematic with the extracted bank) read lock_ps 49.04 and 119.37 ps and lock_frequency 87 and 154.5 ppm at tt and
ff_cold, the worst of each in the N = 25 stepped run. No run of the loop bench at ff_cold on the pump of commit
eb4b60b without the filter was made, so the thin margin at ff_cold is not traced.

Self-test path past the slow corner's setup
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In rehearsal ci-13 (commit 2299daa, 2026-12-25 from 03:22 UTC) the flow bench read -1.568 ns of setup slack at the
slow corner, on a path from the self-test's pair counter through the count mux, the margin subtraction and the
stuck-bit flags into the calibration cause register. The same flow had read 0.484 ns with Start at 100 cycles
(run pc-flow, commit 8aefb8e), so a change of one constant moved synthesis enough to expose a path with no margin.
The self-test now judges its stuck bits in a state of its own, a cycle after the last pair, so the comparison ends
in the ``moved`` register. Run flow-fix2 (commit 49ef271, from 04:35 UTC) read 0.490 ns of setup and 0.139 ns of
hold slack, with no violation. The logic bench passes all 88 cases on the change.

C1 probed under the filter's old node name
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ci-13's loop benches ran their four 500 ns loops and then stopped with ngspice's "no such vector
xsynth.xfilter.zero", because the load measure saved C1 under the filter's inner node, which the precharge had made
the filter's port ``c1``. The bench now saves the synthesizer's ``c1`` net. A 0.3 ns run of ci-13's own N = 24 deck
with that name wrote the column, but no loop bench has run whole since.

4 GHz core
----------

The 2 GHz pair drifted the 4 GHz core past the varactors' reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first vco4_core kept the 2 GHz core's pair (360 um lvt pfets, 300 um lvt nfets) with coil4 at 1.0 nH. At ss it
ran 173.5 MHz faster at -40 C than at 85 C at vmid, so a core calibrated at vmid at 85 C needed 0.604 V less vtune
at -40 C, and one calibrated at -40 C could not reach its frequency at 85 C below 1.6 V (run base360, schematic,
2026-12-25 11:35 UTC). A smaller coil with more fixed MIM cut the move only to 0.507 V at 0.7 nH, for a loop gain of
2.63 at ss and 85 C. With the varactors removed the core still moved 148 MHz, and nearly all of it followed the
pfets' gate area. The pfets are now 100 um, which leaves a move of +0.383 and -0.317 V at ss with a loop gain of
4.03 at -40 C and 3.12 at 85 C (run vco4-1, commit c21f890, 2026-12-25 11:33 UTC).

Quadrature divider
------------------

Equal pairs and light loads free-ran at 11 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An early div2iq had equal 8 um tracking and latching pairs, 510 Ohm loads and no load on its outputs. With the input
silent it ran as a ring at 11.0 GHz, and driven at 3.4 and 4.4 GHz it still ran near 10.4 GHz at 160 mV of
differential drive, because the band lay far below its self-resonance (scratch deck at tt, plain kit library,
2026-12-25 about 12:40 UTC, not committed). The latching pair is now twice the tracking pair, the loads are about
740 Ohm, and the benches load each output with 13 fF for the buffer's input, which brings the self-resonance to
about 3.7 GHz (3.9 GHz with the buffers themselves) and the sensitivity to 0.11 to 0.13 V at tt.

Slow gate bias skewed the quadrature by 5 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock gates were first biased through 230 kOhm, as in lo_buffer, which with the 105 fF coupling gave a 24 ns
time constant. The tank's start-up step and the slow fall of its common mode were still on the gates 30 ns in, 58 mV
apart, so the clock's duty was 47.6 % and Q lagged I by 84.86 degrees on the 4 GHz core at tt (run core-tt-1,
uncommitted tree of commit ca12d87, 2026-12-25 12:42 UTC). The gate resistors are now about 35 kOhm, a 4 ns time
constant with the corner still near 45 MHz, and the same run reads 89.99 degrees (run core-tt-2, 12:44 UTC).

A balanced divider under a balanced drive never left its symmetric state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first sensitivity deck the dividers driven hardest sat with both outputs equal for the whole run, since a
perfectly matched circuit from a balanced operating point has nothing to break its symmetry, while the weakly driven
ones were pushed off it by their free-running mode. The run read those amplitudes as failures. Every divider in the
benches now gets a 100 ps current pulse of 0.5 mA on one output at 0.2 ns.

Buffer mismatch skewed the quadrature by up to 5 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 16 seeded mismatch samples of the iq bench on the schematic, the I to Q phase at the CMOS outputs departed from
90 degrees by up to 4.945 degrees at tt (run iqmm-tt, commit 60684a1, 2026-12-25 14:21 UTC) and 4.032 at ff_cold
(run iqmm-ff, 14:29 UTC) and 4.492 at ss_hot (run iqmm-ss, 14:36 UTC), against the 1.5 degrees of
quadrature_error, while the divider's own outputs stayed within 1.13 degrees. Sample 16 at tt was rerun from its own deck and seed with the buffers' inner nodes written out (run
iqmm-diag16, 14:37 UTC, a scratch copy of the deck that was not committed), and it gave the same 85.58 and 85.06
degrees. The lag of Q behind I was 90.01 degrees at the divider, 90.19 at the CML outputs and 90.87 at the inputs of
the first inverters, then 86.97 after the self-biased first inverters with their keeper and 84.74 after the second
stage. The skew therefore comes from the delay mismatch of the buffers' CMOS stages, whose devices are all 0.15 um
long, on the slow edge that the 34 fF coupling gives the first inverter. At 1.94 GHz a degree is 1.43 ps, so the
two buffers differ by about 7 ps.

No circuit was changed, because lo_buffer also serves the 2 GHz mode, where its sizes and P/N trim are judged at
every corner. By the square-root area rule, cutting the spread threefold needs about ten times the area in those
stages, which would be a separate buffer for I and Q with its own trim. Note that the divider alone spreads the
phase by a sigma of 0.49 degrees at tt, so it needs a share of the budget too. At ff_cold the same runs miss
quadrature_duty in four samples (worst 3.155 %, lo_q_n at 46.85 %), because the buffer's nominal duty there is
already 47.40 % and mismatch adds about 0.14 points of spread, so that buffer also needs its P/N retrimmed on the
4 GHz outputs.

Clock multiplexer and varactor switches
---------------------------------------

One pull-down stack gave the two inputs different duties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first dclk_mux had one series nfet pair in its output NAND, 4/0.15 um each, with the dclk2 gate's output on the
top device. At ss_hot and 2.2 GHz dclk's duty was 51.53 % with core low and 49.08 % with core high, from the same
50.11 % input, and the rise delay 128.1 against 143.4 ps, most likely because the selected clock switched the top
device in one mode and the bottom one in the other, where the output must also charge the node between the two
(scratch run try_mux_ss_hot, uncommitted tree before commit 8da4edc, 2026-12-25 about 14:24 UTC). The pull-down is now
two stacks of 2 um devices in opposite order, and the duties read 49.94 and 49.90 % (run dclkmux-1).

Standard-threshold switches left 3.3 kOhm at vmid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first varactor_switch had a transmission gate of a 4/0.15 um nfet_01v8 and an 8/0.15 um pfet_01v8. It read 3306
Ohm at vmid at ss_hot and 2030 Ohm at tt, since body effect raises both thresholds with the channel at VDD/2 and
leaves each device little drive there (scratch runs try_switch, uncommitted tree before commit 8da4edc, 2026-12-25
about 14:21 UTC). Three times the width read 1043 Ohm at ss_hot. Low-threshold devices, an 8/0.15 um nfet_01v8_lvt and
a 16/0.35 um pfet_01v8_lvt, read at most 716 Ohm over the window at ss_hot with 9.2 fF off (run dclkmux-1).
