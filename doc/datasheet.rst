Datasheet
=========

The synthesizer is an integer-N charge-pump PLL on SKY130 that locks a complementary LC oscillator to an 80 MHz
reference. It gives 1.920 GHz with ``chan`` low (N = 24) and 2.000 GHz with ``chan`` high (N = 25). Every figure
below comes from the schematic, with the drawn bank's extraction where the oscillator is simulated, or from the
loop model on that characterisation, says which, and names the run that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.8 V +/- 5 %
   * - Temperature
     - -40 to 85 C
   * - Reference
     - 80 MHz CMOS clock
   * - Corners simulated
     - tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, res and cap high), ff_cold (ff, 1.89 V, -40 C, res and cap low)
   * - LO load
     - 100 fF on each of lo_p and lo_n

Pins of ``synth``
-----------------

The coil is not inside ``synth``. Connect it across ``tank_p`` and ``tank_n``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - 80 MHz reference clock
   * - chan
     - in
     - Channel: 0 gives N = 24, 1 gives N = 25
   * - b0 to b3
     - in
     - Band code of the switched bank; a 1 adds capacitance, so the frequency falls as the code rises
   * - t0 to t4
     - in
     - Pump trim, 60 uA + 2.5 uA x code (100 uA at code 16), t4 is the MSB
   * - hold
     - in
     - 1 turns the pump off, ties vtune to vset and precharges C1 to vset past the filter resistor
   * - en
     - in
     - 1 turns the bias cell on
   * - vsel0, vsel1
     - in
     - vset level: 00 gives VDD/2, 01 gives 8/18 VDD (vmid - 0.1 V at 1.8 V), 10 gives 10/18 VDD
   * - fc_en, fc_clr
     - in
     - Enable and clear of the 14-bit oscillator cycle counter
   * - q0 to q13
     - out
     - Count of the oscillator cycle counter, static while fc_en is low
   * - tank_p, tank_n
     - inout
     - Tank nodes, for the external coil
   * - lo_p, lo_n
     - out
     - CMOS LO outputs
   * - div
     - out
     - Divided clock, for the logic's counters
   * - lead_ref, lead_div
     - out
     - Lock-window flags: high for a reference cycle in which that clock led the other by more than about 1 ns
   * - vt_hi, vt_lo
     - out
     - vtune monitor flags: vt_hi high while vtune is above about 3/4 VDD, vt_lo high while it is below about
       1/4 VDD, both low while en is low
   * - vtune
     - out
     - Tuning voltage, for test
   * - vdd, vss
     - supply
     - 1.8 V and ground

Logic ports
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - Reference clock, 80 MHz
   * - ``rst_n``
     - in
     - 1
     - Reset, active low
   * - ``div``
     - in
     - 1
     - Divided clock, asynchronous to ``clk``
   * - ``fc_q``
     - in
     - 14
     - fcounter count, read only while ``fc_en`` is low
   * - ``lead_ref``, ``lead_div``
     - in
     - 1 each
     - Lock-window flags, asynchronous to ``clk``
   * - ``vt_hi``, ``vt_lo``
     - in
     - 1 each
     - vtune monitor flags (vtune above VDD - 0.45 V, below 0.45 V), asynchronous to ``clk``
   * - ``fc_en``, ``fc_clr``
     - out
     - 1 each
     - fcounter gate and clear
   * - ``en``
     - out
     - 1
     - Bias and oscillator enable
   * - ``band``
     - out
     - 4
     - Bank code b3..b0; a set bit adds capacitance, so the frequency falls as the code rises
   * - ``trim``
     - out
     - 5
     - Pump code t4..t0, 60 + 2.5 x code uA (100 uA at 16)
   * - ``hold``
     - out
     - 1
     - Pump hold: both sources off, vtune tied to vset and C1 precharged to it. It also bypasses the bias cell's
       tail gate filter
   * - ``vsel``
     - out
     - 2
     - vset level: 0 vmid, 1 vlo, 2 or 3 vhi
   * - ``chan``
     - out
     - 1
     - 0 for N = 24 (1.920 GHz), 1 for N = 25 (2.000 GHz)
   * - ``addr``, ``wdata``, ``we``
     - in
     - 4, 8, 1
     - Host write port, taken on the rising edge of ``clk``
   * - ``rdata``
     - out
     - 8
     - Host read data, combinational from ``addr``

Logic registers
---------------

Every register is eight bits wide, and unused bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - control
     - read, write
     - 0 enable, 1 channel, 2 recalibrate on loss of lock, 3 start the self-test sweep, 4 use the written band and
       trim, 5 measure the frequency once, 6 recalibrate when vtune nears a rail. Bits 3 and 5 clear themselves
       when the request is taken.
   * - 1
     - status
     - read; write 1 to bit 1 to clear it
     - 0 live lock, 1 sticky loss of lock, 2 calibration done, 3 calibration failed, 4 self-test done, 7:5 cause
   * - 2
     - band
     - read the code in use, write the forced code
     - 3:0
   * - 3
     - trim
     - read the code in use, write the forced code (16 after reset)
     - 4:0
   * - 4
     - frequency low
     - read
     - 7:0 of the last fcounter reading taken at vmid
   * - 5
     - frequency high
     - read
     - 5:0 hold bits 13:8 of that reading
   * - 6
     - frequency band
     - read
     - 3:0 band the reading was taken on
   * - 7
     - dead bands low
     - read
     - bands 7..0, 1 for a band that does not oscillate
   * - 8
     - dead bands high
     - read
     - bands 15..8
   * - 9
     - stuck bits
     - read
     - 3:0, 1 for a bank bit that moved the frequency by less than half a nominal step
   * - 10
     - vtune monitor
     - read; write 1 to bit 1 to clear it
     - 0 vtune near a rail, 1 sticky near a rail, 2 near the low rail, 3 near the high rail. Bits 0, 2 and 3 are
       live and read 0 while vtune is held or the loop is not locked. Bit 1 stays set while bit 0 is set.

.. list-table:: Causes in status bits 7:5
   :header-rows: 1

   * - Cause
     - Meaning
   * - 0
     - none
   * - 1
     - band out of range: the fresh vmid count on the chosen band is more than 64 counts (16 MHz) from 320 N
   * - 2
     - divider fault: N times the divided count differs from the fcounter count by more than 2 N
   * - 3
     - slope not positive
   * - 4
     - dead band found by the self-test sweep
   * - 5
     - stuck bank bit found by the self-test sweep
   * - 6
     - channel outside every band: the search ended on code 0 with the count at or below 320 N - 40, or on code 15
       with the count at or above 320 N + 40

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - coil
     - 2.14 nH pi model, Q of 10 at 2 GHz across the ports, after "A 2 GHz, Low Noise, Low Power CMOS
       Voltage-Controlled Oscillator Using an Optimized Spiral Inductor for Wireless Communications" (Korea
       University), section II, table 3
   * - vco_core
     - nfet_01v8_lvt and pfet_01v8_lvt cross-coupled pairs under a pfet_01v8 tail of 20 bias units, four
       inversion-mode pfet_01v8 varactors a side on vtune whose channels sit on a bias node filtered at about
       280 kHz and whose wells sit on VDD behind an RC near 500 kHz, and a fixed MIM that centres the bands
   * - capbank
     - 15 repeated units of MIM, nfet_01v8_lvt switch and MIM, binary-weighted to 4 bits
   * - lo_buffer
     - AC-coupled CML pair, then self-biased CMOS converters for lo_p, lo_n and dclk
   * - prescaler
     - TSPC 4/5 dual-modulus prescaler, divide by 5 while mc is high
   * - counters
     - TSPC Johnson program counter (divide by 6) and a one-flop swallow counter
   * - fcounter
     - 14-bit counter, TSPC first stage and C2MOS ripple stages, with the enable retimed to the clock
   * - pfd
     - Tri-state phase-frequency detector with 266 to 389 ps of reset overlap over the corners
   * - pump
     - Replica-matched charge pump with a 5-bit trim, current steering and a hold switch
   * - loop_filter
     - res_high_po R of 21.9 kOhm in series with a MIM C1 of 48 pF, and 0.1 pF of MIM from vtune to ground; the
       varactors add about 1.25 pF at vmid and the pump's own gates about 0.16 pF to C2. A transmission gate sized as the hold switch ties C1 to vset
       while hold is high
   * - lockwin
     - Two static master-slave flip-flops that sample up on the reference delayed about 1 ns, and dn on the
       divided clock delayed the same, with each delay a hvt pull-up ramp into a MIM
   * - bias
     - Pump reference of 4/18 VDD across res_high_po, so pump current times filter resistance is free of the
       resistor corner; vbn and the vset ladder; vbp from its own long-channel branch of the reference, for low
       flicker noise on the oscillator tail, whose feed gate is filtered by 4 MOhm of res_high_po and about
       7.7 pF of nfet gate (a corner near 5 kHz), with a transmission gate that bypasses the resistor while hold
       is high
   * - vtmon
     - Two comparators with cross-coupled loads on vtune, each behind a 370 kOhm res_xhigh_po filter, against the
       1/4 and 3/4 VDD taps of its own switched res_high_po ladder

The loop filter's ports follow, since its C1 node is brought out for the characterisation's held-network deck and
left unconnected elsewhere in ``synth``.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vtune
     - Tuning node, R to C1 and the 0.1 pF shunt
   * - c1
     - R to C1 node
   * - hold
     - 1 closes the precharge switch from vset to c1
   * - vset
     - Held level from the bias cell
   * - vdd, vss
     - Supply for the switch's inverter, and ground of C1 and the shunt

Start-up and calibration
------------------------

Setting the enable bit turns the bias cell, oscillator and dividers on and holds vtune at vmid for 160 reference
cycles (2.0 us). The band search then counts four windows (bits 3 to 0), the pump trim two more, and the loop is
closed on the chosen band and code. Every restart passes through the same Start, whether it follows a change of
channel or of forced codes, a loss of lock with recalibration enabled or a flag of the vtune monitor. While
``hold`` is high, C1 is charged to vset through the filter's precharge switch, so it settles with about 0.4 us at
tt and 0.6 us at ss_hot from 0 V at enable or from the monitor's threshold at a restart, and the first count starts
about 2.25 us after ``hold`` rises. ``doc/logic.rst`` gives the steps and their cycle counts.

``hold`` also bypasses the bias cell's tail gate filter, so the filter capacitor charges from the tail branch's
own 50 uA at enable and holds its level once the loop closes. The startup bench runs the bias cell and the
oscillator from enable with ``hold`` high and reads the tail current within 0.1 % of its final value 0.612 us
after enable at tt, 0.866 us at ss_hot and 0.428 us at ff_cold (ci-15, schematic), against the first count window
at 2.25 us and the project's row of 1.25 us (tail_startup).

The hold deck (``benches/pump/run.sh benches/pump/hold.cir tt``, commit 7502851, 2026-12-25 at 01:32 UTC,
schematic) takes C1 from 0 V to within 10 mV of its held level in 1.60 us at tt. In run pc-model-tt
(``signoff sim signoff/synth.toml model --corner tt`` on commit dd63bba, 2026-12-25 from 00:39 UTC), the model on
the schematic with the extracted bank, starting C1 and vtune at 0 V, locked to 1 ppm in 34.65 us at tt, with
1.848 MHz of bandwidth and 61.39 degrees of margin. That run had Start at 100 cycles. With Start at 124 cycles, run
pc-model-tt2 (the same command on commit bf8516a, 2026-12-25 from 02:14 UTC) locked in 35.11 us at tt, with
1.879 MHz of bandwidth, 60.79 degrees of margin (60.71 over the span) and no loss of lock in the drift cases. Both
runs' filter parts read R 23.50 kOhm and C1 48.01 pF with the precharge switch open. The open switch leaks at
most 1.8 pA from C1 held 0.5 V from vmid at ss_hot, and about 1 pA at tt and ff_cold, which is ngspice's own gmin
(``benches/pump/run.sh benches/pump/precharge_off.cir C`` for each corner C, commit 676b4ca, 2026-12-25 at 01:57
UTC, schematic). A pA into C1 moves the loop's static phase by far under 0.1 ps.

At ss_hot, run pc-model-ss_hot (``signoff sim signoff/synth.toml model --corner ss_hot`` on commit a53df6e, with
Start at 124 cycles, 2026-12-25 from 01:36 UTC) read the held network at 20.5, 20.5 and 3.3 kOhm, R 26.72 kOhm and
C1 54.04 pF, and the model from 0 V locked to 1 ppm in 35.41 us, with 2.133 MHz of bandwidth, 57.51 degrees of
margin (56.09 over the span) and no loss of lock in the drift cases. At ff_cold, run pc-model-ff_cold (the same
command with ``--corner ff_cold`` on commit 676b4ca, whose circuits, logic and model equal a53df6e's, 2026-12-25
from 01:57 UTC) read the held network at 12.0, 12.0 and 1.0 kOhm, R 20.16 kOhm and C1 42.32 pF, and the model
locked in 33.70 us, with 1.773 MHz of bandwidth, 63.80 degrees of margin (63.68 over the span) and no loss of lock.

Performance
-----------

The figures come from rehearsal ci-15, the clean-clone ``.ci/run`` of commit a452675 on 2026-12-25 from 12:20 UTC
named in the README. Every bench that holds the oscillator simulated the drawn bank's capacitance-only extraction,
and every other block its schematic. Each bench characterised the blocks that its figures need in its own run
folder, and model figures take every parameter from that characterisation at that corner. The jitter row is an
estimate from simulated sensitivities and device noise, with the reference source left out. The rows after the
hold slack are the project's own, and the items that are not met stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source, run
   * - Lowest frequency covered (GHz)
     - at most 1.915
     - 1.732
     - 1.678
     - 1.772
     - model bench on the schematic with extracted bank, ci-15
   * - Highest frequency covered (GHz)
     - at least 2.005
     - 2.145
     - 2.112
     - 2.155
     - model bench on the schematic with extracted bank, ci-15
   * - Least overlap of adjacent bands (%)
     - at least 30
     - 83.5
     - 80.6
     - 85.9
     - model bench on the schematic with extracted bank, ci-15
   * - Loop bandwidth after trim, open-loop unity-gain frequency, worse channel (MHz)
     - 1.5 to 2.5
     - 1.728
     - 1.817
     - 1.628
     - model, ci-15
   * - Phase margin after trim (deg)
     - at least 55
     - 61.53
     - 57.79
     - 61.69
     - model, ci-15
   * - Lock time, enable to 1 ppm (us)
     - at most 40
     - 34.91
     - 35.14
     - 33.79
     - model, ci-15
   * - Self-test reading against the oscillator bench (%)
     - at most 0.5
     - 0.011
     - 0.010
     - 0.010
     - model, ci-15
   * - Reference spur at 80 MHz, detector, pump and filter without the lock window (dBc)
     - at most -42
     - -93.2
     - -91.6
     - -92.4
     - schematic with extracted bank, ci-15
   * - Static phase error, worst of 16 samples at three vtune levels (ps)
     - at most 60
     - 41.6
     - 47.8
     - 33.6
     - schematic, ci-15
   * - Transistor loop holds lock, lock_ps (ps)
     - at most 150
     - 49.04
     - 50.33
     - 119.37
     - schematic with extracted bank, ci-15
   * - Model against transistors, phase step (%)
     - at most 20
     - 2.72
     - 6.06
     - 2.11
     - model and schematic with extracted bank, ci-15
   * - Model against transistors, frequency step (%)
     - at most 20
     - 11.48
     - 10.99
     - 5.44
     - model and schematic with extracted bank, ci-15
   * - Supply power in lock, N = 24 (mW)
     - at most 36
     - 12.23
     -
     -
     - schematic with extracted bank, ci-15
   * - Failed cases of the logic bench
     - 0
     - 0
     -
     -
     - register level, ci-15
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
     -
     -
     - register level, ci-15
   * - Jitter, 10 kHz to 40 MHz, estimate without the reference source (ps)
     - at most 1.5 (stretch 1.2)
     - 0.978
     -
     -
     - noise bench, model on the schematic with extracted bank, ci-15
   * - Routing and antenna violations of the logic after the stock flow
     - 0
     - 0
     -
     -
     - routed logic, ci-15
   * - Worst setup slack of the logic, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.490
     -
     -
     - routed logic, ci-15
   * - Worst hold slack of the logic, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.139
     -
     -
     - routed logic, ci-15
   * - Least phase margin over the vtune span that calibration can leave (deg)
     - at least 55
     - 61.53
     - 56.92
     - 60.13
     - model, ci-15
   * - Frequency error over the loop's last ten cycles, worse channel (ppm)
     - at most 160
     - 87.0
     - 74.3
     - 154.5
     - schematic with extracted bank, ci-15
   * - Model's vtune load against the transistor loop's (%)
     - at most 10
     - 4.27
     - 3.59
     - 4.23
     - model and schematic with extracted bank, ci-15
   * - Losses of lock in the drift cases, both channels and directions
     - 0
     - 0
     - 0
     - 0
     - model on the schematic with extracted bank, ci-15
   * - Least phase margin along the drift cases (deg)
     - at least 55
     - 59.55
     - 55.10
     - 60.49
     - model on the schematic with extracted bank, ci-15
   * - 10 MHz supply tone pushing over the tuning gain
     - at most 0.25
     - 0.051
     - 0.220
     - 0.157
     - schematic with extracted bank, ci-15
   * - Tail current within 0.1 % from enable, hold high (us)
     - at most 1.25
     - 0.612
     - 0.866
     - 0.428
     - schematic, ci-15
   * - Oscillator loop gain, band 15, at ss, 1.71 V, -40 C
     - at least 2.5
     -
     - 4.37
     -
     - schematic with extracted bank, ci-15
   * - Lock window, reference ahead and divided clock ahead (ns)
     - 0.7 to 1.5
     - 0.746 / 0.746
     - 1.098 / 1.098
     - 0.840 / 0.840
     - schematic, ci-15
   * - Lock window at ss, 1.71 V, -40 C (ns)
     - 0.7 to 1.5
     -
     - 1.449 / 1.449
     -
     - schematic, ci-15
   * - Loop filter zero resistance (kOhm)
     - 18 to 30
     - 21.75
     - 24.71
     - 18.67
     - schematic, ci-15
   * - Loop filter integrating capacitance (pF)
     - 38 to 60
     - 48.11
     - 54.16
     - 42.41
     - schematic, ci-15
   * - VDD minus the vtune at which vt_hi rises (V)
     - 0.38 to 0.52
     - 0.432
     - 0.406
     - 0.458
     - schematic, ci-15
   * - vtune at which vt_lo rises (V)
     - 0.38 to 0.52
     - 0.428
     - 0.399
     - 0.455
     - schematic, ci-15
   * - Hysteresis of vt_hi and vt_lo (mV)
     - 20 to 80
     - 42.7 / 45.8
     - 48.5 / 59.6
     - 36.2 / 35.2
     - schematic, ci-15
   * - Monitor flag toggles with vtune held
     - 0
     - 0
     - 0
     - 0
     - schematic, ci-15
   * - Monitor supply current (uA)
     - at most 30
     - 15.8
     - 12.8
     - 19.8
     - schematic, ci-15

Supply pushing from the oscillator bench in ci-15 is -225.8 / -183.3 / -259.9 MHz/V at DC and 6.91 / 30.35 /
18.59 MHz/V for a 10 mV, 10 MHz supply tone with the tail gate filter in (tt / ss_hot / ff_cold, schematic with the
extracted bank). The tone part is 0.051 / 0.220 / 0.157 of the tuning gain on the same band near vmid (134.8 /
137.9 / 118.7 MHz/V), against the project's row of 0.25. The loop removes the DC part. The tail gate filter keeps
the reference's share of VDD off the tail, and the varactor wells sit behind their own RC. What is left comes
mostly from the tail's drain conductance, partly cancelled by the pfet pair's wells on VDD.

Tuning voltage monitor
----------------------

``vtmon`` flags a vtune that has drifted toward a rail since calibration, and the logic reports it in register 10. vt_hi rises when vtune climbs past
about VDD - 0.45 V, and vt_lo rises when it falls below about 0.45 V. Both trip before vtune leaves the window of
0.35 V to VDD - 0.35 V over which the oscillator and loop are characterised, and both release well away from the
span around vmid where calibration leaves the loop. Each comparator sees vtune through its own series resistor into
its input gate. That pole removes most of the ripple that the varactors leave on vtune at twice the oscillator
frequency, and vtune carries only gate and resistor capacitance, with no DC current. The flags are low and the
cell draws only leakage while ``en`` is low, and both flags start low at enable.

The figures below come from run vtmon-3, ``signoff sim signoff/synth.toml vtmon --corner C -j 1`` for each
corner C, on commit d2d9026 on 2026-12-24 from 08:21 UTC, on the schematic. The bench ramps vtune at 0.16 mV/ns
across each threshold, up and then down, with a 4 GHz ripple of 190 mV peak to peak on it, and reads the ramp's
level at each flag edge.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - vtune at which vt_hi rises (V)
     -
     - 1.368
     - 1.304
     - 1.432
   * - VDD minus that level (V)
     - 0.38 to 0.52
     - 0.432
     - 0.406
     - 0.458
   * - vtune at which vt_hi falls (V)
     -
     - 1.325
     - 1.255
     - 1.396
   * - vtune at which vt_lo rises (V)
     - 0.38 to 0.52
     - 0.428
     - 0.399
     - 0.455
   * - vtune at which vt_lo falls (V)
     -
     - 0.474
     - 0.459
     - 0.491
   * - Hysteresis of vt_hi and vt_lo (mV)
     - 20 to 80
     - 42.7 / 45.8
     - 48.5 / 59.6
     - 36.2 / 35.2
   * - False toggles
     - 0
     - 0
     - 0
     - 0
   * - Supply current, enabled (uA)
     - at most 30
     - 15.8
     - 12.8
     - 19.8
   * - Supply current, en low (nA)
     - at most 10
     - 0.08
     - 0.18
     - 0.09
   * - Load on vtune at 1 MHz, enabled, at vmid (fF)
     - at most 10
     - 5.78
     - 6.52
     - 5.06

The thresholds follow VDD, because the taps are fractions of it. Every row was also met at the four crossings
(``doc/crossings.rst``, run crossings-6).

Mismatch is not judged in CI. ``make vtmon-mismatch`` runs ten seeded mismatch samples of the same deck at tt,
three at a time, under ``benches/vtmon/mismatch.toml``, which adds sampled copies of the threshold, hysteresis and
toggle rows and prints the sigma of each trip. Run vtmon-mm (commit 5823df1, 2026-12-25 from 01:42 UTC, 3.2
minutes and 428 CPU-seconds) spread the vt_hi trip by a sigma of 11.5 mV and the vt_lo trip by 14.8 mV, as the
earlier run vtmon-mc on 288bfdc did. Every sample met the rows, with no false toggle, the least VDD minus the vt_hi
trip being 0.406 V and the lowest vt_lo trip 0.403 V, and the hysteresis ran from 38.2 to 60.5 mV (vt_hi) and from
35.5 to 61.6 mV (vt_lo). At ss_hot, where both trips sit closest to the 0.38 V bound, three sigma of that spread
would cross it, though not the 0.35 V window margin.

Drift after calibration
~~~~~~~~~~~~~~~~~~~~~~~

The loop stays locked when the temperature drifts across the whole range after calibration, in the model on the
schematic with the extracted bank. In run model-ss (``signoff sim signoff/synth.toml model --corner ss_hot -j 2``
on commit e53c1b6, 2026-12-24 from 07:55 UTC) the bench calibrated at ss, 1.71 V, 85 C, characterised bands 5 and
2 again at -40 C, and moved the tables from one end to the other over 1 ms. Neither channel lost lock or slipped a
cycle. vtune fell from 0.860 to 0.436 V at N = 24 and from 0.923 to 0.496 V at N = 25, so the varactors' reach
below the calibrated point is nearly used up at the slow corner. The least phase margin along the path was
53.5 degrees, below the 55 degrees that the loop keeps after calibration, and the bandwidth stayed within 1.983
to 2.194 MHz.

At tt (run model-tt, the same command with ``--corner tt`` on commit d05169f, 2026-12-24 from 08:26 UTC) the bench
calibrated at 1.8 V, 27 C on bands 7 and 3 and drifted to -40 C, 85 C, 1.71 V and 1.89 V. No case lost lock or
slipped a cycle.

.. list-table::
   :header-rows: 1

   * - Case, tt
     - vtune furthest from vmid (mV)
     - Least phase margin (deg)
     - Bandwidth (MHz)
   * - to -40 C
     - -254.8
     - 60.84
     - 1.781 to 1.935
   * - to 85 C
     - +171.4
     - 60.81
     - 1.743 to 1.950
   * - to 1.71 V
     - -179.4
     - 60.84
     - 1.748 to 1.935
   * - to 1.89 V
     - +126.3
     - 60.10
     - 1.924 to 2.042

At ff_cold (run model-ff, ``--corner ff_cold`` on commit af54736, 2026-12-24 from 09:17 UTC) the bench calibrated
at 1.89 V, -40 C on bands 9 and 4 and drifted to 85 C without a loss or a slip. vtune rose from 0.955 to 1.348 V at
N = 24, 405 mV above vmid and 0.54 V below VDD, the least phase margin was 63.42 degrees, and the bandwidth fell to
1.53 MHz, just inside its 1.5 MHz limit.

The drift bench now runs every case in both directions, calibrating at home and at the far end, with each end's
own monitor trips (``doc/model.rst``, Drift results). None of its cases at tt, ss_hot or ff_cold lost lock or
slipped a cycle. At ss_hot the loop calibrated at -40 C and warmed to 85 C takes vtune 117 mV past the top
characterised point at N = 24, so that case is not shown to hold inside the checked window
(``doc/failures.rst``). The plot below is the cold drift at ss_hot, N = 24, from the drift bench's run drift-ss
(commit a606d19, 2026-12-25 from 01:43 UTC), model on the schematic with the extracted bank.

.. image:: img/drift_ss_hot.png

Routed logic
------------

The logic goes through the kit's stock OpenROAD flow on sky130hd (``doc/flow.rst``). Run flow-2,
``signoff sim signoff/synth.toml flow --corner tt`` on commit 65945f6 on 2026-12-23 from 03:03 UTC, routed it with
no routing or antenna violation, 0.345 ns of setup slack at the slow corner and 0.140 ns of hold slack at the fast
one, timed on the flow's own extraction with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Die
     - 299.2 x 299.2 um (0.0895 mm2)
   * - Standard cell area, without fill
     - 42,060 um2 in 5,248 cells, 48 % of the core
   * - Flip-flops
     - 565

Drawn bank
----------

The switched bank is the one drawn block, because its parasitics set the range and its share of the tank's loss.
``layout/capbank.py`` draws it with klayout.db (``make gds``) and, with ``--png``, the picture below. The 15 units
sit in one row in the order 3 2 3 3 2 3 1 0 1 3 2 3 3 2 3, so that every bit's centroid is the row's centre, with the
outp plates above the switches and the outn plates mirrored below. Each unit's switch is an nfet_01v8_lvt of 16
fingers of 4 um between the two bottom plates, and the top plates join in a met4 and met5 sheet a side. Each
switch node is biased through one xhigh_po body folded over six lanes beside the switch, with a contacted head at
each end, so the extraction holds one kit resistor for each of the schematic's 30.

.. image:: img/capbank_layout.png

The figures below come from run bias-1, ``signoff run signoff/capbank.toml`` on commit 704fa12 on 2026-12-23 at
07:31 UTC, on the extracted layout with wire resistance. The bank passes Magic's full DRC rules and the kit's
KLayout deck, and matches its schematic in netgen LVS. The clean-clone run ci-1 (commit 01149e3), whose bias
resistors were each drawn as six segments in series, gave figures within 0.9 fF and 0.02 of Q of these.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Least differential Q at 2 GHz over the 16 codes
     - at least 30
     - 47.4
     - 35.1
     - 65.1
   * - Differential capacitance, code 0 (fF)
     -
     - 342.2
     - 358.9
     - 324.8
   * - Differential capacitance, code 15 (fF)
     -
     - 1398.4
     - 1579.4
     - 1230.3

The bank measures 171.8 by 35.8 um (6149 um2) and carries 1053 fF of extracted wiring capacitance, summed over
its nets. Its code 0 capacitance is 342 fF at tt, against 97 fF for the first schematic with a 32 um switch, so
the bands sit lower than the first plan's. The synthesizer's benches simulate the bank's capacitance-only extraction (``parasitics = "c"`` in
``signoff/synth.toml``), because the 2,700 wire resistors made each oscillator run about seven times slower. The
bank's Q is judged with them.
