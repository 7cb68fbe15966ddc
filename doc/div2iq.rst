Quadrature divider by 2
=======================

In the 4 GHz mode the core runs at twice the LO, and ``div2iq`` divides its tank by 2 into two outputs a quarter of
a period apart, I and Q, for an image-reject mixer. It is a CML master-slave divider: two latches in a ring with one
inversion, each with res_high_po loads and a tail current mirrored from the bias cell's vbn diode, like lo_buffer's
tail. The master is transparent while inp is above inn and drives I, the slave is transparent in the other half of
the input cycle and drives Q, so Q takes each new value of I half an input period later and lags it by 90 degrees.
The input is AC-coupled to the tank, and the clock pair's gates have their own bias at 0.64 VDD, because the tank's
common mode (about 0.5 V) would leave the tail no room.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - inp, inn
     - Tank nodes of the 4 GHz core, outp and outn
   * - ip, in
     - I, from the master latch, to the I lo_buffer
   * - qp, qn
     - Q, from the slave latch, to the Q lo_buffer
   * - vbn
     - The bias cell's vbn diode, 50 uA a unit of 5/0.5 um
   * - vdd, vss
     - Supply

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Tails
     - nfet_01v8, 100/0.5 um each
     - 20 vbn units, 1 mA a latch, which keeps the divider near its 3.6 mW budget
   * - Clock pairs
     - nfet_01v8_lvt, 12/0.15 um
     - About 0.13 V of differential drive divides, while the tank sees about 25 fF a side
   * - Tracking pairs
     - nfet_01v8_lvt, 8/0.15 um
     - Steer the whole tail on the other latch's swing of about 0.85 V
   * - Latching pairs
     - nfet_01v8_lvt, 16/0.15 um
     - Twice the tracking pair, for a firm hold and a self-resonance near 3.9 GHz with the buffers, above the
       2.2 GHz that the outputs must reach
   * - Loads
     - res_high_po_1p41, 2 um long
     - About 740 Ohm, a swing of about 0.85 V a side on the core at tt (clock feedthrough included), and 1.41 um
       wide for the 1 mA that each carries
   * - Input coupling
     - cap_mim_m3_1, 7 x 7 um
     - About 105 fF, three times the clock pair's gate, so the gate keeps three quarters of the tank's swing
   * - Gate bias
     - res_high_po_0p35, 35 and 62 um, and res_xhigh_po_0p35, 6 um to each gate
     - 0.64 VDD leaves the tail about 0.3 V at tt. The gate resistors of about 35 kOhm give a 4 ns time constant,
       so the gates follow the tank's start-up within a few ns, and a corner near 45 MHz.

The lo_buffer's own 230 kOhm gate bias was tried first and left the clock 58 mV off balance 30 ns after start-up,
which moved Q by 5 degrees (see Design failures, Quadrature divider).

Running the bench
-----------------

``make div2iq`` runs the three benches of ``benches/div2iq/div2iq.toml`` through ``signoff sim`` at tt, ss_hot and
ff_cold, one run at a time, each in its own folder under ``build/div2iq``. The configuration includes the
synthesizer's configuration for its corners, and lives beside the bench, so CI does not run it. Set
``DIV2IQ_CORNERS`` or ``DIV2IQ_BENCHES`` to run fewer. A whole run takes about 11 minutes on a loaded machine.

``make div2iq-mismatch`` runs the bench ``iq`` under ``benches/div2iq/mismatch.toml`` with 16 seeded mismatch
samples at each corner of ``DIV2IQ_MISMATCH_CORNERS`` (tt, ss_hot and ff_cold unless you set it), three samples
at a time, each corner in its own folder under ``build/div2iq_mismatch``. Sample n uses seed n at every corner. The
configuration holds sampled copies of the quadrature_error and quadrature_duty rows with the same limits, which read
``phase_error_deg`` (the larger departure of lo_lag_deg and lo_lag_n_deg from 90 degrees) and ``duty_error_pct``
(the largest departure of the four CMOS duties from 50 %). One corner takes about 8 minutes.

The bench ``div2iq`` drives six dividers in one deck from ideal differential sines at 0.5 V common mode through their
own input coupling, at amplitudes of 10 to 320 mV (differential peak), at 3.4, 3.9 and 4.4 GHz. A divider divides
correctly when, from 8 to 20 ns, both I and Q rise once every two input periods, each period within 1 %. A second
deck at each frequency then splits the step between the last amplitude that failed and the first that divided into
six, and the least amplitude above every failure is the sensitivity. Each output carries 13 fF for a buffer's input,
which a small-signal run of lo_buffer gave as 12.8 fF at 2 GHz. A further deck runs one divider with its input
silent, and gives its free-running frequency and its supply current. Every divider is started by a 0.5 mA pulse of
100 ps on one output, because a matched divider under a balanced drive has nothing else to leave its symmetric state.

The bench ``div2iq_core`` runs the 4 GHz core with coil4 and capbank4 at band 8, vtune at vmid, and the bias cell
driving vbp and vbn with hold tied to VDD. It drives the divider with the same 13 fF loads for 40 ns with a 2 ps
step. From 30 ns it checks that I and Q divide the tank correctly, and reads the lag of Q behind I from their
rising zero crossings and each output's duty from its differential voltage. The bench ``iq`` runs the same deck with
the I and Q lo_buffers on the outputs, each CMOS output at 100 fF and each dclk at 20 fF, and reads the same
figures at the CMOS outputs at VDD/2, lo_i_p against lo_q_p and lo_i_n against lo_q_n. It then runs the divider
and both buffers with the input silent, for the free-running frequency with the real load and the edges that reach
dclk4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - self_ghz, self_input_ghz
     - Free-running frequency of I with the input silent, and twice it
   * - div_ma, div_mw
     - Supply current and power of the silent divider (in ``div2iq``), or mean current while dividing the core
   * - sensitivity_3g4_mv, sensitivity_3g9_mv, sensitivity_4g4_mv
     - Least differential peak amplitude that divides at 3.4, 3.9 and 4.4 GHz
   * - tank_ghz, tank_amplitude_v
     - The core's frequency and differential peak amplitude
   * - div_lag_deg, div_quadrature_error_deg
     - Lag of Q behind I at the divider's outputs, and its difference from 90 degrees
   * - div_duty_i_pct, div_duty_q_pct
     - Duty of I and of Q at the divider's outputs
   * - lo_lag_deg, lo_lag_n_deg, quadrature_error_deg
     - Lag of lo_q_p behind lo_i_p and of lo_q_n behind lo_i_n, and the larger error from 90 degrees
   * - duty_i_p_pct ... duty_q_n_pct, duty_worst_pct
     - Duty of each CMOS output, and the one farthest from 50 %
   * - phase_error_deg, duty_error_pct
     - The larger of the two lags' departures from 90 degrees, and the worst duty's departure from 50 %, which the
       quadrature rows judge
   * - buffers_ma
     - Supply current of the two buffers
   * - self_buffered_ghz, dclk4_silent_ghz
     - With the input silent, the free-running frequency of I with both buffers on it, and the rising edges of
       dclk4 at VDD/2 from 8 to 20 ns over that time

Results
-------

The figures below come from the schematic, in run div2iq-2: ``make div2iq`` on commit 2279a63, 2026-12-25 from
13:09:47 to 13:20:16 UTC. The bias cell and lo_buffer are schematics too, and no extraction, mismatch or noise is
included anywhere.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
     - ss_hot, 1.71 V, 85 C
     - ff_cold, 1.89 V, -40 C
   * - Sensitivity at 3.4 GHz (mV, differential peak)
     - 133.3
     - 120.0
     - 146.7
   * - at 3.9 GHz
     - 120.0
     - 106.7
     - 133.3
   * - at 4.4 GHz
     - 106.7
     - 93.3
     - 120.0
   * - Self-resonance with 13 fF loads (GHz at I)
     - 3.719
     - 3.191
     - 4.426
   * - Self-resonance with both buffers (GHz at I)
     - 3.898
     - 3.327
     - 4.659
   * - dclk4 edges with the input silent (GHz)
     - 0.667
     - 0.167
     - 1.333
   * - Divider current, silent (mA)
     - 1.877
     - 1.547
     - 2.284
   * - Core at band 8 and vmid (GHz), and its differential peak (V)
     - 3.874, 0.996
     - 3.761, 0.868
     - 3.951, 1.133
   * - Divider current on the core (mA)
     - 1.931
     - 1.606
     - 2.349
   * - Lag of Q behind I at the divider (degrees)
     - 89.98
     - 89.85
     - 90.04
   * - Duty of I and of Q at the divider (%)
     - 50.00, 50.00
     - 50.00, 50.00
     - 50.00, 50.00
   * - Lag of lo_q_p behind lo_i_p, and of lo_q_n behind lo_i_n (degrees)
     - 89.88, 89.93
     - 89.72, 89.77
     - 89.98, 89.99
   * - Duty of lo_i_p, lo_i_n, lo_q_p, lo_q_n (%)
     - 48.53, 48.34, 48.54, 48.35
     - 49.67, 49.47, 49.67, 49.48
     - 47.40, 47.52, 47.41, 47.52
   * - Current of the two buffers (mA)
     - 3.891
     - 3.481
     - 4.318

The divider divides the ideal sine from 3.4 to 4.4 GHz at every corner run with at most 146.7 mV, and at each corner
the core gives it 7.2 to 7.7 times that corner's worst sensitivity. It draws 1.93 mA on the core at tt, 3.48 mW
against its 3.6 mW budget. At ss_hot the current falls to 1.61 mA, mostly because the tails have less headroom at
1.71 V (their drains sat at 0.22 V in a scratch operating point at ss and 85 C without the resistor corner), which
costs swing but not division. With nominal devices the quadrature error is under 0.3 degrees at every output and
corner, against the 1.5 degrees allowed under mismatch. The duty at the CMOS outputs is 47.40 to 49.67 %, so the
ff_cold corner leaves 0.4 points of the 3 % allowed before mismatch. Both outputs of each buffer sit low together
while the divider's own duty is 50.00 %, so the offset arises inside the buffer, whose output P/N ratio was trimmed
on the 2 GHz tank's sine, where it reads 48.2 to 51.6 % over its corners (see Design failures, LO buffer lost cycles
at slow and cold). Under mismatch both rows are missed, as the next section shows.

The divider loads each tank node with about 25 fF (a small-signal run at 4 GHz), which the core bench's centring
pair and capbank4's margins leave out. Across a 1.6 pF tank that should lower the core by about 15 MHz, which was not
measured.

Mismatch
--------

The figures below come from the schematic with the kit's mismatch models switched on for every device of the core,
the bias cell, the divider and both buffers, 16 samples at each corner (seeds 1 to 16). Run iqmm-tt was
``signoff sim benches/div2iq/mismatch.toml iq --corner tt -j 3`` on commit 60684a1, 2026-12-25 from 14:21:09 to
14:29:16 UTC. Run iqmm-ff was the same at ff_cold, from 14:29:27 to 14:36:46 UTC, and run iqmm-ss the same at
ss_hot with two samples at a time, from 14:36:51 to 14:45:32 UTC. The spread is the sample standard deviation.

.. list-table::
   :header-rows: 1

   * - Figure over 16 samples
     - tt (iqmm-tt)
     - ss_hot (iqmm-ss)
     - ff_cold (iqmm-ff)
   * - phase_error_deg, least to worst (limit 1.5)
     - 0.375 to 4.945
     - 0.259 to 4.492
     - 0.418 to 4.032
   * - phase_error_deg, spread
     - 1.52
     - 1.51
     - 1.17
   * - Samples over 1.5 degrees
     - 11
     - 11
     - 9
   * - duty_error_pct, least to worst (limit 3)
     - 1.707 to 2.477
     - 0.595 to 1.522
     - 2.655 to 3.155
   * - duty_error_pct, spread
     - 0.215
     - 0.254
     - 0.140
   * - Samples over 3 %
     - 0
     - 0
     - 4
   * - Lag of Q behind I at the divider (degrees)
     - 89.07 to 90.99
     - 88.87 to 91.06
     - 89.26 to 90.86
   * - Lag at the CMOS outputs, lo_i_p to lo_q_p and lo_i_n to lo_q_n (degrees)
     - 85.58 to 91.71, 85.06 to 94.30
     - 86.11 to 91.50, 85.51 to 94.14
     - 86.64 to 91.29, 85.97 to 93.35

The quadrature_error row is missed at every corner, in 9 to 11 samples of 16, worst in sample 16 at tt (4.945
degrees) and ff_cold (4.032) and in sample 11 at ss_hot (4.492). The quadrature_duty row is met at tt and ss_hot and
missed at ff_cold in samples 3, 9, 11 and 12 (worst 3.155 % in sample 3, lo_q_n at 46.85 %). The divider itself
stays within 1.13 degrees of quadrature in every sample, so most of the phase error arises in the two lo_buffers.
The duty error is the buffer's nominal offset (47.40 % at ff_cold) widened by mismatch. See Design failures,
Quadrature divider, for the cause found. No circuit was changed.

Dead-band check
---------------

With the input silent the divider runs as a ring at its self-resonance, 3.3 to 4.7 GHz at I with the buffers on it.
That is above what lo_buffer can pass, so dclk4 carries sporadic edges, 0.17 to 1.33 GHz on average over 12 ns at the
three corners: at tt eight edges between 0.19 and 2.9 ns apart, at ss_hot two, and at ff_cold a repeating pattern of
about 0.18 and 1.1 ns. Over a 4 us window these rates would read about 670 to 5300 counts, below DEAD_COUNT (1024) at
ss_hot and above it at tt and ff_cold, not the steady 6800 to 8800 counts that the plan expected. Whether the
prescaler and fcounter count edges 0.18 ns apart was not run. A dead 4 GHz band can therefore read dead or live by
count alone, which supports the plan's dead-band test by slope, since none of these edges follows vtune.

What was not run
----------------

The mismatch samples ran on the schematic only, on the core at band 8 and vmid, with seeds 1 to 16 and no other draw.
The quadrature rows are judged there by ``make div2iq-mismatch`` outside CI, because the 4 GHz mode has no
configuration that includes its locked limits yet. Every block is sampled at once, so the shares of the divider and
of the buffers come from the lags at their outputs, and only one sample (16 at tt) was probed inside the buffers. The
core ran at band 8 and vmid alone, and the divider was not run on the core's end bands. The sensitivity decks load
each output with a fixed 13 fF, and the divider was not run from the tank with the 2 GHz core's idle path, dclk_mux
or the prescaler on dclk4. Nothing was run at ss_cold, the crossing corners, a supply other than each corner's own,
or with noise, and the divider's phase noise is not estimated. The divider is a schematic and has not been drawn.
