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
       ``vtune_load_hi_pf``). On the schematic it reads 0.80 to 0.95 pF at 0.35 V and 0.50 to 0.55 pF at
       VDD - 0.35 V, above the planned 0.15 to 0.5 pF, so the filter must be set for it once the model exists.
       The margin itself waits for the model bench (``pm_deg``, ``bw_mhz`` at ss_hot and ff_cold), listed in
       ``signoff/pending``.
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
     - A logic bench case that slides the band curves across one step, and the model bench's ``lock_us`` at
       ss_hot on both channels. Both wait for the logic and the model (pending).
   * - 4
     - The pump trim took its vmid count from the last band trial, which is not the chosen band in about half of
       all searches, so the slope came out negative or 2.8 times too high.
     - High
     - A fresh vmid window is counted on the chosen band, then one at vmid +/- 0.2 V on the settling side.
     - A logic bench case in which bit 0 is rejected, and the model bench's ``bw_mhz`` at tt (pending).
   * - 5
     - Counting 256-cycle windows afresh shows a difference of 2 only above 3906 ppm, so a loop slipping a cycle
       every 8 us keeps its lock flag.
     - High
     - The lock detector keeps the running difference of divided and reference cycles since the loop closed.
     - Logic bench cases with the oscillator held 3 MHz off and 200 ppm off (pending).
   * - 6
     - With both transistor runs started from the same 200 ps phase error, a model that dropped the frequency
       step still scored 16.6 %.
     - High
     - The N = 25 run starts with a 20 ps error and takes a +1000 ppm reference step at 50 ns.
     - The loop bench runs exactly these two transistor loops. The planted model fault that drops the step waits
       for the model (pending).
   * - 7
     - Each trim count can be off by one in about 54, and with the other terms the bandwidth error reached 22.7 %
       of the 25 % limit. The 16-step trim table did not add up.
     - Medium
     - A 5-bit pump trim of 2.5 uA steps from 60 to 137.5 uA, 100 uA at code 16.
     - The pump has the 5-bit trim. The model bench at ss_hot and ff_cold, with trim counts given errors of
       opposite sign in a logic bench case, waits for the model and the logic (pending).
   * - 8
     - Characterisation and two transistor loops in series took 30 to 43 minutes a corner, over the 30-minute
       default of a bench run.
     - Medium
     - The two transistor loops run as their own ngspice processes beside each other, the loop bench sets
       45 minutes, and vtune is swept only on the bands that the channels use.
     - The whole ``signoff run`` on 8 cores, with its wall time recorded in the README.
