Clock multiplexer and varactor switches
=======================================

In the 4 GHz mode the divider and fcounter take their clock from the I buffer's dclk (dclk4), and in the 2 GHz mode
from the 2 GHz core's buffer (dclk2). ``dclk_mux`` picks one of the two by the control register's core bit. Both
cores share vtune, so each core's varactor gates reach it through a ``varactor_switch``: the active core's switch
joins its gates to vtune, and the idle core's switch parks its gates at vmid. vtune then sees only the idle switch's
off capacitance, and none of the idle core's varactor load.

Clock multiplexer
-----------------

``dclk_mux`` is a NAND-NAND multiplexer. Each input NAND passes its clock, inverted, while its core is selected and
holds high otherwise, and the output NAND inverts the selected clock back onto dclk. A clock left running on the
idle input is therefore blocked by a gate, not by a pass gate, and cannot reach dclk. Every edge passes through one
series nfet pair and one single pfet, so the rise and fall delays match. The output NAND's pull-down is split into
two stacks of opposite order, so both inputs see the same circuit and give the same duty.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - dclk2
     - Divided clock of the 2 GHz core, from its lo_buffer's dclk
   * - dclk4
     - Divided clock of the 4 GHz core, from the I lo_buffer's dclk
   * - core
     - Core bit, low for the 2 GHz core and high for the 4 GHz core
   * - dclk
     - To the prescaler (through the divider) and the fcounter
   * - vdd, vss
     - Supply

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - Input NANDs
     - 1.5/0.15 um, nfet and pfet
     - An estimated 5 fF on lo_buffer's dclk driver, a quarter of the TSPC load that it drove alone
   * - Output NAND pfets
     - 4/0.15 um
     - Drive the prescaler, fcounter and about 5 fF of wire, 137 ps from input to dclk at ss_hot
   * - Output NAND nfets
     - Two stacks of two, 2/0.15 um
     - Each stack half as strong as one output pfet, in opposite order
   * - Select inverter
     - 0.84 and 0.42/0.15 um
     - core is static, so the smallest pair serves

Varactor switch
---------------

One ``varactor_switch`` sits beside each core, with the core's vtune port on the switch's gate port. The tuning gate
is a transmission gate of low-threshold devices, because body effect leaves a standard nfet little drive at vmid. The
parking gate is a minimum transmission gate, since it only holds a DC level. The switch makes its own complement of
sel. sw4 takes core, and sw2 must take core's complement (en2 serves while the synthesizer is enabled, and parks both
cores when it is not). vmid must come from the bias cell's ladder tap, which the bias cell does not bring out yet.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vtune
     - The loop filter's output, shared by both switches
   * - gate
     - The core's varactor gates (its own vtune port)
   * - vmid
     - Parking level, VDD/2
   * - sel
     - High joins gate to vtune, low parks gate at vmid
   * - vdd, vss
     - Supply

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Tuning nfet
     - nfet_01v8_lvt, 8/0.15 um
     - With the pfet, at most 720 Ohm over the tuning window at ss_hot, a pole above 150 MHz on 1.3 pF
   * - Tuning pfet
     - pfet_01v8_lvt, 16/0.35 um
     - Twice the nfet for its lower mobility, at the least length that the lvt pfet allows
   * - Parking gate
     - 0.42 and 0.84/0.15 um
     - Holds a DC level only
   * - Select inverter
     - 0.84 and 0.42/0.15 um
     - sel is static

The switch's resistance adds to the varactor load a pole at 1/(2 pi Ron C). At the worst 716 Ohm and 1.3 pF it sits at
171 MHz, a hundred times the loop bandwidth of about 1.7 MHz, so it costs the loop about 0.6 degrees of phase margin.
Ron is also 3.3 % of the loop filter's 21.9 kOhm.

Running the bench
-----------------

``make dclkmux`` runs the two benches of ``benches/dclkmux/dclkmux.toml`` through ``signoff sim``, the multiplexer at
ss_hot, tt and ff_cold and then the switch at tt, ss_hot and ff_cold, one run at a time, each in its own folder under
``build/dclkmux``. The configuration includes the synthesizer's configuration for its corners and lives beside the
bench, so CI does not run it. Set ``DCLKMUX_CORNERS`` or ``SWITCH_CORNERS`` to run fewer. A whole run takes about 4
minutes.

The bench ``dclkmux`` runs two decks, one with core low and one with core high. The active input gets a 2.2 GHz clock
and the idle input a 1.7 GHz clock, each through a copy of lo_buffer's dclk driver (5 and 2/0.15 um) from a 40 ps
pulse. dclk drives the divider (prescaler and counters) at N = 24 and the fcounter, counting, with 5 fF of estimated
wire. The deck runs 12 ns with a 2 ps step, and every figure is read at VDD/2 from 4 ns on. The bench fails when any
output period departs from the active clock's by more than 3 %, which is how a leaking idle clock shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - muxN_duty_in_pct, muxN_duty_pct
     - Duty of the active input (after its driver) and of dclk, with core at N
   * - muxN_delay_rise_ps, muxN_delay_fall_ps
     - Mean delay from the active input's edge to dclk's edge in the same direction
   * - muxN_period_spread_pct, mux_period_spread_pct
     - Largest departure of any dclk period from the active clock's period, and the worse of the two decks
   * - muxN_ua
     - The multiplexer's own supply current, its load's charge included
   * - mux_duty_worst_pct
     - The dclk duty farther from 50 %

The bench ``varactor_switch`` sweeps vtune over the tuning window, 0.35 V to VDD - 0.35 V in 11 levels. A joined
switch has its gate side held 1 mV above vtune, and the current gives Ron. An idle switch, its gate side loaded by 1.3
pF for the varactors, gets 1 V of AC drive on vtune at 10 MHz, and the imaginary part of the current gives its off
capacitance. The same sweep gives the idle switch's DC leakage and how far its parked gate strays from vmid.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - switch_ron_ohm, switch_ron_mid_ohm
     - Largest on resistance over the window, and the on resistance at vmid
   * - switch_ron_share_pct
     - The largest as a share of 21.9 kOhm
   * - switch_pole_mhz
     - Pole of the largest on resistance with 1.3 pF
   * - switch_coff_ff
     - Largest off capacitance that vtune sees through an idle switch
   * - switch_leak_pa
     - Largest DC current from vtune into an idle switch
   * - switch_parked_mv
     - Largest departure of a parked gate from vmid

Results
-------

The figures below come from the schematic, in run dclkmux-1: ``make dclkmux`` on commit 8da4edc, 2026-12-25 from
14:26:20 to 14:30:14 UTC. The prescaler, counters and fcounter are schematics with the divider's estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Multiplexer at 2.2 GHz
     - ss_hot, 1.71 V, 85 C
     - tt, 1.8 V, 27 C
     - ff_cold, 1.89 V, -40 C
   * - dclk duty, core low (input duty) (%)
     - 49.94 (50.11)
     - 49.94 (49.71)
     - 50.04 (49.31)
   * - dclk duty, core high (input duty) (%)
     - 49.90 (50.11)
     - 49.92 (49.71)
     - 50.02 (49.31)
   * - Delay, rise and fall, core low (ps)
     - 138.0, 137.2
     - 109.7, 110.8
     - 88.6, 91.9
   * - Delay, rise and fall, core high (ps)
     - 138.1, 137.2
     - 109.8, 110.8
     - 88.6, 91.9
   * - Largest period departure, worse input (%)
     - 0.17
     - 0.28
     - 0.31
   * - Supply current, core low and high (uA)
     - 192.0, 191.9
     - 207.8, 207.7
     - 217.9, 217.8

The output follows the active clock within 0.31 % in every period, with the idle input running at 1.7 GHz, so nothing
of the idle clock reaches dclk.

.. list-table::
   :header-rows: 1

   * - Varactor switch
     - tt, 1.8 V, 27 C
     - ss_hot, 1.71 V, 85 C
     - ff_cold, 1.89 V, -40 C
   * - Largest on resistance (Ohm)
     - 509
     - 716
     - 351
   * - On resistance at vmid (Ohm)
     - 302
     - 530
     - 173
   * - Share of 21.9 kOhm (%)
     - 2.33
     - 3.27
     - 1.60
   * - Pole with 1.3 pF (MHz)
     - 240.4
     - 170.9
     - 349.1
   * - Off capacitance on vtune (fF)
     - 8.57
     - 9.17
     - 7.91
   * - Leakage from vtune (pA)
     - 1.2
     - 3.9
     - 1.2
   * - Parked gate from vmid (mV)
     - 0
     - 0
     - 0

The leakage figures lie near the floor that ngspice's gmin sets, so they say only that the leakage is a few pA at
most, far below the 1 nA in the spur budget.

What was not run
----------------

Neither block is in the synthesizer deck yet, and no loop has run with them. The multiplexer's inputs come from copies
of lo_buffer's dclk driver and not from the buffers themselves, and the idle switch's gate side is a 1.3 pF capacitor,
not the core's varactors. No mismatch, noise, layout or extraction is included, and the multiplexer was not run at
ss_cold.
