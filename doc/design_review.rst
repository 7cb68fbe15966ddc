Design review
=============

The plan was reviewed before any circuit was designed, against the requirements alone. Each fault below was shown
with a failing case. The plan now carries every fix, and each fault has a test or run in the project, or a row in
``signoff/pending`` that stands for it until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A differential varactor swing of 0.11 pF puts at least 0.44 pF on vtune, against a planned C2 of 0.18 pF.
       With 0.5 pF the loop crossed at 1.79 MHz with 47 degrees of margin.
     - High
     - The varactors are C2 and no MIM is added. The oscillator gain is raised to about 70 MHz/V by placing the
       swing in about 0.6 V around vmid, with R about 46 kOhm and C1 about 12 pF.
     - The vco bench prints the vtune load at both ends of the window (``vtune_load_lo_pf``,
       ``vtune_load_hi_pf``), and the characterisation gives the model the load at five vtune points. The model
       bench's ``pm_deg`` and ``bw_mhz`` at every corner (rows phase_margin and bandwidth), with the margin over
       the vtune span as ``pm_deg_span``.
   * - 2
     - An 80 fF LSB against a 0.11 pF swing gives 27 % overlap at tt, and 10 to 20 % at ss_hot, where the small
       MIM units grow 14 % and the window shrinks to 1.01 V.
     - High
     - LSB about 65 fF and swing about 0.13 pF, with the swing inside the ss_hot window at least
       1.43 x 1.14 x LSB. Coverage is centred so that code 0 reaches 2.025 GHz at ss_hot and code 15 reaches
       1.895 GHz at ff_cold.
     - The vco bench's ``overlap_pct``, ``f_low_ghz`` and ``f_high_ghz`` at every corner (rows band_overlap,
       range_low, range_high).
   * - 3
     - Keeping a band bit while the divided count exceeds 320 ends up to a full step plus 6 MHz above the channel,
       so the loop needs vtune near 0 V and may never lock.
     - High
     - Each bit is decided on the fcounter count of oscillator cycles in the same 4 us window, against
       320 N less half a nominal step. The divided count must agree, which also checks the divider.
     - Logic bench cases ``slide_n24_*`` and ``slide_n25_*``, which slide the band curves across one step in small increments and
       checks that the final vtune stays within 0.35 V to VDD - 0.35 V, and the model bench's ``lock_us`` at
       every corner on both channels.
   * - 4
     - The pump trim took its vmid count from the last band trial, which is not the chosen band in about half of
       all searches, so the slope came out negative or 2.8 times too high.
     - High
     - A fresh vmid window is counted on the chosen band, then one at vmid +/- 0.2 V on the settling side.
     - Logic bench case ``bit0_rejected_trim``, with the trim code checked against the model's gain, and the model
       bench's ``bw_mhz`` at every corner.
   * - 5
     - Counting 256-cycle windows afresh shows a difference of 2 only above 3906 ppm, so a loop slipping a cycle
       every 8 us keeps its lock flag.
     - High
     - The lock detector keeps the running difference of divided and reference cycles since the loop closed.
     - Logic bench cases ``held_3MHz_*_after_lock`` (loss expected) and ``held_200ppm_no_lock``.
   * - 6
     - With both transistor runs started from the same 200 ps phase error, a model that dropped the frequency
       step still scored 16.6 %.
     - High
     - The N = 25 run starts with a 20 ps error and takes a +1000 ppm reference step at 50 ns.
     - The loop bench runs exactly these two transistor loops. The planted model fault that drops the step is
       caught by the model's unit test of the step response against the linear loop (``make model-test``).
   * - 7
     - Each trim count can be off by one in about 54, and with the other terms the bandwidth error reached 22.7 %
       of the 25 % limit. The 16-step trim table did not add up.
     - Medium
     - A 5-bit pump trim of 2.5 uA steps from 60 to 137.5 uA, 100 uA at code 16.
     - The pump has the 5-bit trim. The model bench's ``bw_mhz`` at every corner, and logic bench cases
       ``trim_errors_*`` with the trim counts given errors of opposite sign.
   * - 8
     - Characterisation and two transistor loops in series took 30 to 43 minutes a corner, over the 30-minute
       default of a bench run.
     - Medium
     - The two transistor loops run as their own ngspice processes beside each other, the loop bench sets
       45 minutes, and vtune is swept only on the bands that the channels use.
     - The whole ``signoff run`` on 8 cores, with its wall time recorded in the README.
   * - 9
     - In lock the divided and reference edges are tens of ps apart, so the reference flip-flops can sample the
       divided-clock count as it changes from 0111 to 1000 and read 1111 or 0000. The difference jumps by about 8
       and a good LO is flagged as lost.
     - High
     - The divided clock is counted in Gray code in its own domain, and the count passes through two reference
       flip-flops before it is decoded and subtracted.
     - Logic bench cases ``gray_crossing_random_matched`` and ``gray_crossing_random_mismatch_3pct``: every Gray bit that changes at a crossing is resolved at random
       (fixed seed) over many windows in lock, and no loss of lock may be reported.
   * - 10
     - With recalibration off, a 1 us reference stop leaves the running difference at about +79 after the loop
       reacquires, so lock is never reported again.
     - High
     - While unlocked, a failed 256-cycle window zeroes the difference and restarts the count of four good
       windows. Loss of lock is a sticky flag, apart from the live lock state.
     - Logic bench case ``reference_stop_1us``: lock is reported again within eight windows of reacquisition, and
       the sticky flag stays set until it is cleared.
   * - 11
     - Locked at 1.920 GHz with recalibration off, a change to 2.000 GHz leaves the band four steps away, so
       vtune rails and the LO stays near 1.94 GHz.
     - High
     - Every change of channel opens the loop and runs the band search and pump trim again, whatever the
       recalibration setting.
     - Logic bench case ``channel_switch_both_ways``: both directions with recalibration off, each within 1 ppm
       of the new channel within 40 us. The lock flag follows four clean windows later, 40.4 us after the change.
   * - 12
     - With out held at VDD - 0.35 V, the static-phase deck gave 98.7 ps at tt, because the dump node fell 90 mV
       below out and each up edge first recharged the source's drain.
     - High
     - The dump follower's input range reaches VDD - 0.35 V at ss_hot.
     - The pump bench measures the static phase at 0.35 V, vmid and VDD - 0.35 V under 16 mismatch samples at
       every corner (row static_phase), and the characterisation gives the model the pump current against vtune.
   * - 13
     - The varactor channels followed VDD, so supply pushing was -118 MHz/V against 71 MHz/V of tuning gain, and
       1 mV of ripple at 10 MHz gave -44.6 dBc sidebands.
     - High
     - The varactor channel bias comes from a node filtered well below the loop bandwidth and decoupled by MIM.
     - The vco bench prints the pushing at DC and for a 10 MHz supply tone (``pushing_dc_mhz_per_v``,
       ``pushing_tone_mhz_per_v``) at every corner, and the datasheet reports both.
   * - 14
     - At ss, -40 C, 1.71 V with passives high, the small-signal loop gain in band 15 was 1.94, with 40 mV left
       across the tail.
     - Medium
     - The stack is rebalanced so that the tail keeps about 0.2 V there, with loop gain at least 2.5.
     - The row ``tank_cold_gain`` of the project's own configuration runs the vco bench's loop gain at ss_hot
       with the temperature at -40 C.
   * - 15
     - vtune carries about 225 mV of ripple at twice the oscillator frequency, so curves taken from an ideal
       source are 5 to 10 MHz off what the loop sees, and the first filter gave 53 degrees with the measured load.
     - Medium
     - The oscillator is characterised through the loop's own vtune impedance, and the filter is re-set from the
       model with a MIM share of C2 at the varactor gates.
     - The characterisation prints the ripple on vtune, and the model bench's ``pm_deg`` at every corner.
   * - 16
     - The measure tool gave 145.9 ps on a synthetic record 2600 ppm off frequency, inside the 150 ps limit.
     - Medium
     - Divided and reference edges are paired one to one, and the frequency error over the last ten cycles is
       printed with a row of its own.
     - The 2600 ppm record is a unit test of the measure tool that must fail the lock figures, and the row
       ``lock_frequency`` of the project's own configuration holds ``loop.last_ppm``.
   * - 17
     - The N = 25 transistor run started about 1000 ppm off frequency, so its largest excursion came before the
       reference step.
     - Medium
     - The presets come from the characterisation through the loop's vtune impedance, and each run's measured
       starting state starts the model.
     - The loop bench prints ``start_error_ps`` and ``start_error_ppm`` for both runs at every corner.
   * - 18
     - At the first cut's loop gain (100 uA, 70 MHz/V) no filter reaches 55 degrees with 0.95 pF of varactor
       load at a 2 MHz crossover.
     - High
     - The varactor segments are packed into about 0.3 V around vmid, which doubles the oscillator gain, with
       R, C1, a MIM share of C2 and trim points at vmid -/+ 0.1 V to match.
     - The model bench's ``pm_deg`` and ``bw_mhz`` at every corner.
   * - 19
     - At 200 ppm off, the running difference drifts only 0.2 cycles over four windows, so lock is declared on a
       loop that slips cycles.
     - Medium
     - The lock window block flags a cycle in which either clock led by more than about 1 ns, and lock needs four
       windows free of such flags.
     - Logic bench cases ``held_200ppm_no_lock``, ``held_100ppm_*_after_lock`` and
       ``forced_reference_step_100ppm_drift_out``, and the lockwin bench at every corner.
   * - 20
     - With b0 stuck open at ss_hot on 2.000 GHz, calibration ends on a band 15 to 41 MHz above the channel and
       reports done.
     - Medium
     - The trim's fresh vmid count is compared with the channel, and more than 64 counts (16 MHz) stops
       calibration with the band out of range.
     - Logic bench cases ``stuck_b*``: each bank bit stuck open and closed on both channels, each ending locked
       or with the cause reported.
   * - 21
     - The self-test reading compared curves taken through the loop's vtune impedance with an oscillator bench
       driven from an ideal source, 0.52 % apart from that alone.
     - Medium
     - The oscillator bench drives vtune as the self-test does, and the model's curves come from the same runs.
     - The model bench's ``selftest_err_pct`` at every corner.
   * - 22
     - With noise or the pump's per-cycle ripple, the instantaneous frequency never stays within 1 ppm, so lock
       time cannot be read.
     - Medium
     - Lock time is read in a run without noise, from the divided-edge interval over whole reference periods.
     - A model unit test of the settling measure on a known exponential with a periodic ripple.
   * - 23
     - At ss, from -40 C to 85 C, the band edges fall by 41 to 63 MHz. A loop calibrated at one end of temperature
       and taken to the other needs vtune 0.30 to 0.46 V from where calibration left it, against a half-window of
       about 0.5 V at 1.71 V, and the logic has no vtune input to see it.
     - High
     - Calibration and varactor span keep the loop locked over the whole drift and over a 5 % supply move without
       recalibration. A vtune monitor (two comparators near the window's ends) reports a loop that drifts toward
       a rail, and the logic recalibrates on it when the control bit asks for it.
     - Built. The model bench calibrates at its corner, characterises the two calibrated bands again at the
       other end of temperature (and at tt at 1.71 and 1.89 V), moves the tables over 1 ms and counts losses of
       lock (row ``drift_losses``, every corner). The vtmon block has its own deck bench and rows, and the logic
       bench has cases for the monitor's flags, the sticky bit and the recalibration they start. The row
       drift_margin holds the least phase margin along every drift case at 55 degrees or more at every corner
       (55.10 at ss_hot in ci-15).
   * - 24
     - The bias cell's flicker noise reaches the 3.9 mA tail through a 40:1 mirror. A small gate resistor adds
       its own noise and carries the start-up step onto the gate, and a large RC returned to vss ramps the tail
       through the band search and passes supply ripple to the tail's Vsg.
     - High
     - The tail gate is filtered by a large res_high_po with its capacitor returned to VDD, and a switch bypasses
       the resistor while the logic holds vtune, so the gate settles before the first count window.
     - The filter sits at the gate of the tail branch's feed nfet, as case 29 gives. The startup bench runs
       the bias cell and oscillator from enable with hold high (row tail_startup, tail current within 0.1 % by
       1.25 us, every corner), the oscillator bench prints the 10 MHz tone pushing over the tuning gain (row
       tone_pushing, at most 0.25, every corner), and the noise bench's ``jitter_ps`` at tt meets the stretch
       row. The loop bench's rows at every corner run with the filter in.
   * - 25
     - Every transistor run's first divided edge after the counters' preset comes early, so a model started from
       edge 0 carries up to 20 ps through the run. The transistor loop also settles at a static phase
       (about -19 ps at tt from detector, pump, the real divided edge and the lock window's load, and about
       -10 ps from the deck's 10 ps step on the 2f0 ripple) that the model lacked.
     - High
     - A characterisation deck measures the static phase of detector, pump, filter and lock window with the real
       divider on an ideal clock, and the model can apply it as the pump's offset. The model is judged on the
       loop's response to a step, the stepped run less the held run from the same preset state, in which the
       early first edge and the static phase cancel (case 27), so the model runs from the preset state with no
       restart.
     - The loop bench's ``model_phase_pct`` and ``model_freq_pct`` at every corner (rows model_phase_step and
       model_frequency_step), with each run's settled phase and the model's static phase printed, and the planted
       model fault still caught. The static phase part is built but not run by the loop bench, because the
       paired comparison does not need it and its two runs would lengthen CI. The step control made the loops
       five times as long and is not used (``doc/failures.rst``).
   * - 26
     - The oscillator and pump characterisation drove vset from an ideal source, so the hold switch faced an AC
       ground at 2f0 that the chip's ladder tap does not give, and C1 settled through about 24 kOhm instead of
       31 kOhm.
     - Medium
     - vset is decoupled by about 2 pF of MIM in the bias cell, and the characterisation takes the held points
       from the bias cell's own vset.
     - The model bench at each corner, with the held vtune offsets and trim codes of the bias cell's vset set
       against an ideal-source run of the same corner, which is not kept in the project.
   * - 27
     - The loop bench moved the model's band curve through the judged transistor run's own last cycles, and its
       figure, the largest edge difference over the largest excursion, was set by the settled offsets. A sampled
       linear loop with the transistor side's static phase scored the exact model 13.7 and 56.9 % and a model
       with 1.6 times the pump current 18.5 and 18.6 %.
     - High
     - Each channel's transistor loop runs held and stepped from the same preset state and 20 ps start phase, and
       the model runs the same four cases from that state with nothing taken from the transistor runs. The
       figure compares the responses, stepped less held at each reference edge, as a share of the transistor
       response's largest excursion.
     - The loop bench's ``model_phase_pct`` and ``model_freq_pct`` at every corner (rows model_phase_step and
       model_frequency_step), with each run's settled phase and the absolute comparison printed without a row,
       and the unit test of the comparison on a sampled linear loop at the tt values, where the exact loop scores
       under 5 % and a loop with 1.6 times the pump current over 20 %.
   * - 28
     - Each process corner drifted in one direction only, so a loop calibrated cold at ss and warmed to 85 C, which
       moves vtune up by about 0.42 V toward the vt_hi trip, was never run.
     - Medium
     - Every drift case runs both ways on the two characterisations that the drift bench has. Temperature and
       supply are not moved together.
     - The drift bench's ``to_END`` and ``from_END`` cases at every corner, both channels, and the row
       drift_losses. The ss_hot warm case from -40 C stays locked but takes vtune past the characterised window
       end (item ``drift-reach`` in ``signoff/pending``).
   * - 29
     - The free-running oscillator's 1/f\ :sup:`3` noise comes mostly from the bias reference, which every mirror
       passes to the tail, and a filter on vbp itself carried the oscillator's start step onto the tail gate.
     - Medium
     - A large res_high_po at the gate of the tail branch's long nfets (node vbpn) with a capacitor to vss and the
       hold bypass, so vbp stays a diode and the start step reaches the filtered node only through a small
       gate-drain capacitance.
     - Built (4 MOhm and 7.7 pF, bypassed while hold is high). The noise bench at tt prints ``jitter_ps``, and
       its params file the white and 1/f\ :sup:`3` parts (``osc_white_rad2hz``, ``osc_flicker_rad2hz2``). The
       rows tone_pushing, tail_startup and lock_frequency answer the rest. The tail's share of the white part was
       not split out, and no capacitor from the tail node to VDD was added.
   * - 30
     - C1 is near 0 V at enable and up to 0.5 V from vmid when the vtune monitor restarts the calibration. While
       hold is high it settled through R and the tap (about 1.5 us), so the first count window read 20 to 24
       counts low against a keep margin of 40, and a band close above the floor lost bit 3. The model started C1
       at vmid, so neither case was simulated.
     - Medium
     - The loop filter ties C1 to vset past R through a transmission gate while hold is high. The model starts C1
       and vtune at 0 V at enable and where the loop left them at a restart, and takes the held network from the
       characterisation.
     - The logic bench's case ``vtune_monitor_recalibrates_from_c1_at_trip_n24`` (band 8 ten counts above the
       floor after a drift to the low trip, recalibrated to the band of a settled calibration), the model's
       lock time from 0 V at every corner, and the pump part's held network.
   * - 31
     - The model's vtune monitor had the typical corner's trips at every corner, where the transistor vt_lo trips
       at 0.399 V at ss_hot and 0.455 V at ff_cold.
     - Low
     - The drift bench runs the vtune monitor's deck at home and at each far end and gives the model those trips
       and hysteresis, blended along the path.
     - The drift bench prints the trips that the model used and, for each case, the vtune at which the phase
       margin first falls below 55 degrees, or that it never does.
   * - 32
     - A CI run of 766 CPU-minutes left no room for the 4 GHz mode's configuration beside the synthesizer's inside
       120 minutes.
     - High
     - The benches are laid out for the rows (range, overlap and the spur from the model bench's own runs, jitter
       from a noise bench at tt, drift on a bench of its own), the static phase deck is half as long, and each
       bench's wall and CPU time is recorded so that the 4 GHz configuration can be budgeted from them.
     - A clean-clone ``.ci/run`` with each bench's time in the README. The 4 GHz configuration is not built yet.
   * - 33
     - A sampled comparison hardly sees C2, so a model with 1.5 times too little varactor load passes both model
       rows while its phase margin at ss_hot reads 58.9 degrees against the loop's 51.2.
     - High
     - The loop bench measures the load that the transistor loop shows on vtune after the phase step, and a row
       of the project's own holds the model's load at that vtune within 10 % of it.
     - The row model_vtune_load at every corner and the unit test of the load measure on a waveform with a known
       load. The model counts the pump's own output (about 0.16 pF once its gates were cut) beside the
       varactors, and the row reads 4.05 % at tt (run lp1-tt). It has not been run at ss_hot or ff_cold on
       that design.
   * - 34
     - At ss the 4 GHz core's cross-coupled pair is about half its tank, so its temperature shift drifts vtune
       past the varactors' reach.
     - High
     - A first-cut 4 GHz core is characterised at ss at both ends of temperature before its bank is sized.
     - ``make vco4`` runs the core at tt and at ss at -40 and 85 C. With the 2 GHz core's 360 um pfet pair the
       vtune move reached 0.60 V, so the pair went to 100 um with fixed MIM in its place, which gives +0.384 and
       -0.317 V at ss against about 0.5 V of reach (run vco4-3, ``doc/vco4.rst``). synth4's drift cases are not
       built yet.
   * - 35
     - An AC-coupled CML divider free-runs near its self-resonance when its input is silent, so a dead 4 GHz band
       reads as live.
     - Medium
     - The self-test flags a band dead when its count at vhi exceeds its count at vmid by less than a quarter of
       the nominal slope.
     - The divider's side is measured by ``make div2iq``: with the input silent div2iq free-runs at 3.3 to 4.7 GHz
       with its buffers, and dclk4 carries sporadic edges at 0.17 to 1.33 GHz on average, below DEAD_COUNT's rate
       at ss_hot and above it at tt and ff_cold (run div2iq-2, schematic). The self-test by slope, its logic
       bench case and the transistor deck with the core disabled are not built yet.
   * - 36
     - C1 charges through vset's own source, about 0.43 us by hand calculation (the pump part later read 9.5 kOhm and about
       0.6 us at ss_hot), and a restart that went straight to the search still read 13 counts low at ss_hot.
     - Low
     - Every restart passes through Start, which lasts 160 cycles, so hold and the precharge last about 2.25 us
       before the first count.
     - The model unit test group ``precharge``: a restart at the ss_hot held network with C1 at 0.40 V reads bit 3
       within 2 counts of the same search from vmid, and 14 counts low without the precharge path.
