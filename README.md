# boundbandlo

boundbandlo is an integer-N LC frequency synthesizer on SKY130. It is the first local oscillator of a
superheterodyne transceiver and gives 1.920 GHz (N = 24) or 2.000 GHz (N = 25) from an 80 MHz reference, on a
1.8 V supply from -40 to 85 C.

Its oscillator is a complementary cross-coupled LC pair (nfet_01v8_lvt and pfet_01v8_lvt under a pfet_01v8 tail)
across a 2.14 nH coil, tuned coarsely by a 4-bit binary MIM bank and finely by pfet_01v8 MOS varactors whose
channels sit on a bias node filtered at about 280 kHz. A TSPC 4/5 prescaler with program and swallow counters
closes the loop through a tri-state PFD, a replica-matched charge pump and a passive second-order filter. A bias
cell feeds the oscillator tail, the buffer and the pump, a CML buffer turns the tank swing into CMOS LO outputs and
the divider clock, and a lock window flags a reference cycle in which either clock led by more than about 1 ns.
Two comparators with hysteresis flag a tuning voltage that has drifted within about a quarter of VDD of either rail.
SystemVerilog logic on the reference clock starts the blocks, picks the band, trims the pump current to the
measured oscillator gain, closes the loop, watches lock and serves a small register block with a self-test.

```
 ref ──┬──────────►┌─────┐ up,dn ┌──────┐  vtune  ┌───────────────────────────┐     ┌───────────┐ lo_p, lo_n
       │   div ───►│ pfd ├──┬───►│ pump ├───┬────►│ vco_core, varactors,      ├────►│ lo_buffer ├──────────►
       │    ▲      └─────┘  │    └──────┘   │     │ capbank, coil across it   │     └─────┬─────┘
       │    │               └─► lockwin     loop_filter          ▲ b0..b3           │ dclk
       │    │                     │ lead_ref, lead_div ▲ t0..t4  │                  ├──► fcounter ──► q0..q13
       │    └── divider: prescaler 4/5, counters /6 and swallow ◄───────────────────┘
       │                          ▼                    │         │
       └──► logic (rtl/): start-up, band search, pump trim, lock detect, self-test, registers
```

## Status

Every analog block is a transistor subcircuit of kit devices (the coil is an equivalent-circuit model, because the
kit has no coil). The logic, its self-checking bench and the C++ loop model around the Verilated logic are built,
and the model sets bandwidth, phase margin, lock time and the self-test reading at every corner from
characterisation runs of the transistor blocks at that corner. The switched capacitor bank is drawn
(`layout/capbank.py`), passes DRC and LVS under `signoff/capbank.toml`, and every bench that holds the oscillator
simulates its extraction. The other blocks are schematics. The noise bench gives a random jitter estimate from
`.noise` of the blocks and the oscillator's impulse sensitivity (`doc/model.rst`), checked against Leeson's formula
from the tank's measured Q, swing and power. The logic goes through the kit's stock OpenROAD flow on sky130hd as the
`flow` bench (`flow/`, `doc/flow.rst`).

C1 is precharged to vset while hold is high, and every calibration, at enable and after a restart, passes through
Start, so the first count window sees C1 settled. The model starts C1 and vtune at 0 V at enable. The loop bench
judges the model on the loop's step responses, held and stepped runs from the same preset state, and the drift
bench runs every drift case in both directions with each corner's monitor trips. The oscillator tail's feed is
filtered below about 5 kHz and bypassed while the logic holds vtune, and the varactor wells sit behind their own RC,
so a 10 MHz supply tone pushes the oscillator by at most 0.22 of its tuning gain. The 4 GHz mode's core, bank and
quadrature divider are built as schematics, and its loop is not built yet. Every row that is not met yet, and every
part not built, is listed in `signoff/pending`.

## Results

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors high) and ff_cold (ff,
1.89 V, -40 C, resistors and capacitors low). Every bench that holds the oscillator simulates the drawn bank's
capacitance-only extraction, and every other block is its schematic. Each bench characterises the blocks that its
figures need in its own run folder, and the model takes every parameter from the characterisation that its own
bench made at that corner.

Rehearsal ci-13 is a clean-clone `.ci/run` of commit 2299daa, started 2026-12-25 at 03:22 UTC with an empty HOME on
the 8-core development machine. It had not finished when this was written: the table gives the figures of the
benches that had ended by 04:40 UTC. The loop rows come from the loop bench's own runs on earlier commits with the
same comparison (`doc/model.rst`, Comparison with the transistor loop), and they are marked so. Since 2299daa the
self-test judges its stuck bits a cycle later and Start lasts 160 cycles, for the two failures that ci-13 showed
(`doc/failures.rst`), so the model figures below are from Start at 124 cycles. ci-13's loop benches ran their four
loops and then stopped, because the bench still saved C1 under the filter's old inner node name, which the precharge
had made a port; the bench now reads the synthesizer's c1 net, checked on a 0.3 ns run of the same deck. ci-13 was
stopped at 04:50 UTC, before its fault phase, with SIGNOFF FAIL on those three failures. Run loop-final-ss, the loop bench at ss_hot on
the final loop bench and circuits (`signoff sim signoff/synth.toml loop --corner ss_hot` on commit 6b35b92, 2026-12-25
from 04:50 UTC, alone on the machine, 17.9 minutes and 61.5 CPU-minutes, schematic with extracted bank), read 7.54 %
on the phase step, 19.17 % on the frequency step, lock_ps 38.60 ps, 61.2 ppm over the last ten cycles, and the model's
vtune load 28.46 % low (1.367 against 1.911 pF).

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Lowest frequency covered (GHz) | at most 1.915 | 1.732 | 1.678 | 1.771 | schematic with extracted bank, ci-13 |
| Highest frequency covered (GHz) | at least 2.005 | 2.144 | 2.111 | 2.155 | schematic with extracted bank, ci-13 |
| Least overlap of adjacent bands (%) | at least 30 | 83.6 | 80.6 | 86.0 | schematic with extracted bank, ci-13 |
| Loop bandwidth after trim, worse channel (MHz) | 1.5 to 2.5 | 1.848 | 1.890 | 1.773 | model, ci-13 |
| Phase margin after trim (deg) | at least 55 | 61.39 | 58.00 | 63.81 | model, ci-13 |
| Lock time, enable to 1 ppm (us) | at most 40 | 34.88 | 34.71 | 33.11 | model, ci-13 |
| Self-test reading against the oscillator bench (%) | at most 0.5 | 0.010 | 0.012 | 0.011 | model, ci-13 |
| Reference spur at 80 MHz (dBc) | at most -42 | -98.2 | -95.5 | -95.2 | schematic with extracted bank, ci-13 |
| Static phase error, worst of 16 samples at three vtune levels (ps) | at most 60 | 34.6 | 37.5 | 28.0 | schematic, ci-13 |
| Transistor loop holds lock, lock_ps (ps) | at most 150 | 40.46 | 38.96 | 79.78 | schematic with extracted bank, runs lt1-tt, ls1-ss_hot, lf1-ff_cold |
| Model against transistors, phase step (%) | at most 20 | 4.86 | 6.61 | 1.51 | model and schematic with extracted bank, runs lt1-tt, ls1-ss_hot, lf1-ff_cold |
| Model against transistors, frequency step (%) | at most 20 | 14.32 | 22.21 | 10.37 | model and schematic with extracted bank, runs lt1-tt, ls1-ss_hot, lf1-ff_cold |
| Supply power in lock, N = 24 (mW) | at most 36 | 12.21 |  |  | schematic with extracted bank, run lt1-tt |
| Failed cases of the logic bench, of 88 | 0 | 0 |  |  | register level, ci-13 |
| Outputs unknown after reset, Icarus | 0 | 0 |  |  | register level, ci-13 |
| Jitter, 10 kHz to 40 MHz, estimate without the reference source (ps) | at most 1.5 (stretch 1.2) | 0.981 |  |  | noise bench, model on the schematic with extracted bank, ci-13 |
| Routing and antenna violations of the logic after the stock flow | 0 | 0 |  |  | routed logic, ci-13 |
| Worst setup slack of the logic, slow and fast, 5 % derate (ns) | at least 0 | -1.568 |  |  | routed logic, ci-13, before the self-test change |
| Worst hold slack of the logic, slow and fast, 5 % derate (ns) | at least 0 | 0.091 |  |  | routed logic, ci-13 |

The runs lt1-tt (commit 0219df7, 2026-12-25 from 00:35 UTC), ls1-ss_hot (059b3fb, from 01:23 UTC) and lf1-ff_cold
(fcd193b, from 02:00 UTC) are `signoff sim signoff/synth.toml loop --corner C` before the precharge was merged. The
ss_hot and ff_cold runs had the pump's output capacitance in the model's load, which the model now leaves out: a
replay of the model alone on ls1-ss_hot's transistor records without it read 18.72 % on the frequency step. The
setup slack of ci-13 missed its row on a path from the self-test's pair counter to the calibration cause, which the
self-test now ends in a register. The flow bench on the final logic (run flow-fix2, `signoff sim signoff/synth.toml
flow` on commit 49ef271, 2026-12-25 from 04:35 UTC) gave 0 violations, 0.490 ns of setup slack and 0.139 ns of hold
slack.

The project adds rows of its own:

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Least phase margin over the vtune span that calibration can leave (deg) | at least 55 | 61.32 | 56.58 | 63.68 | model, ci-13 |
| Frequency error over the loop's last ten cycles, worse channel (ppm) | at most 160 | 54.6 | 63.8 | 98.9 | schematic with extracted bank, runs lt1-tt, ls1-ss_hot, lf1-ff_cold |
| Model's vtune load against the transistor loop's (%) | at most 10 | 28.43 |  |  | model and schematic with extracted bank, run lt1-tt |
| Losses of lock in the drift cases, both channels and directions | 0 | 0 |  | 0 | model on the schematic with extracted bank, ci-13 |
| Oscillator loop gain, band 15, at ss, 1.71 V, -40 C | at least 2.5 |  | 4.37 |  | schematic with extracted bank, ci-12 |
| Lock window, reference ahead and divided clock ahead (ns) | 0.7 to 1.5 | 0.746 / 0.746 | 1.098 / 1.098 | 0.840 / 0.840 | schematic, ci-13 |
| Loop filter zero resistance (kOhm) | 18 to 30 | 23.38 | 26.56 | 20.07 | schematic, ci-13 |
| Loop filter integrating capacitance (pF) | 38 to 60 | 48.11 | 54.16 | 42.41 | schematic, ci-13 |
| VDD minus the vtune at which vt_hi rises (V) | 0.38 to 0.52 | 0.432 | 0.406 | 0.458 | schematic, ci-13 |
| vtune at which vt_lo rises (V) | 0.38 to 0.52 | 0.428 | 0.399 | 0.455 | schematic, ci-13 |
| Hysteresis of vt_hi and vt_lo (mV) | 20 to 80 | 42.7 / 45.8 | 48.5 / 59.6 | 36.2 / 35.2 | schematic, ci-13 |
| Monitor flag toggles with vtune held | 0 | 0 | 0 | 0 | schematic, ci-13 |
| Monitor supply current (uA) | at most 30 | 15.8 | 12.8 | 19.8 | schematic, ci-13 |

The drift bench at ss_hot stopped in ci-13 in its case that calibrates at -40 C, where Start at 124 cycles left the
first count window too low from 0 V. With Start at 160 cycles the model on that run's files calibrates and holds
lock in both directions (`doc/failures.rst`). At tt the four ends (-40 C, 85 C, 1.71 V and 1.89 V) lost no lock in
either direction, with 56.16 degrees of least margin, vtune at most 294 mV from vmid and the bandwidth between 1.42
and 2.65 MHz along the paths. At ff_cold, drift to and from 85 C lost no lock, with 59.71 degrees of least margin
and vtune at most 425 mV from vmid.

The rows that are not met, and the parts not built, stand in `signoff/pending`. The loop bench judges the model
on the loop's response to a step. Each channel's transistor loop runs held and stepped from the same preset state,
the model runs the same four cases from that state, and each row compares the stepped run less the held one. The
same runs give the load that the transistor loop shows on vtune. The pump's own gates on its output once added
about 0.42 pF there, which the model left out. The dump follower and replica amplifier now have shorter input
pairs, which leave about 0.16 pF at tt, and the model adds the pump's output capacitance to C2 at every vtune point.
With that load the filter resistor came down from 23.5 to 21.9 kOhm at tt to keep the phase margin at ss_hot
(`doc/failures.rst`).

Other figures from the oscillator bench in ci-12: oscillator gain 135.1 / 134.0 / 131.2 MHz/V near vmid on band 8
(tt / ss_hot / ff_cold), vtune load 1.87 pF at 0.35 V and 0.83 pF at VDD - 0.35 V at tt, vtune ripple
189 / 139 / 262 mV peak to peak, and tank swing 2.04 / 1.84 / 2.28 V peak to peak. The oscillator bench now runs
band 8 alone for the supply pushing and its own tuning gain there. With the tail gate filter in and the varactor
wells behind their RC, a 10 mV, 10 MHz supply tone pushes by 6.91 / 30.35 / 18.59 MHz/V, 0.053 / 0.220 / 0.157 of
the tuning gain, where it was 61 to 72 % before, and the DC pushing is -225.9 / -183.3 / -259.9 MHz/V, which the
loop removes (runs vco-tt2 and vco-corners, commit 08e2285, `doc/failures.rst`).

![Tuning curves](doc/img/tuning.png)

The solid tuning curves above are the oscillator bench's at tt in ci-3 (the clean-clone run of efe4b8a), on the
extracted bank. The dashed ones are the same bench on the schematic bank, run on
2026-12-23 at 03:23 UTC on d302ea9, whose oscillator circuits equal efe4b8a's. The schematic bank covers 1.749 to
2.211 GHz with 82.0 % least overlap at tt, against 1.732 to 2.145 GHz and 83.5 % with the extracted bank: the
extracted wiring and switch loads lower the top band most, by 66 MHz, and the bottom band by 17 MHz.

The plot below is the model bench at tt in run ci-12 (commit a3fbc52), the model on the characterisation of the
schematic with the extracted bank that the bench made: frequency from enable through start-up, band search, pump
trim and close, to within 1 ppm on both channels. `python3 scripts/plots.py acquisition` draws it from the
bench's trace folder.

![Acquisition from enable](doc/img/lock_model.png)

![Lock transient](doc/img/lock_n24.png)

The lock transient above is the loop bench's N = 24 transistor loop at tt in run ci-12 (commit a3fbc52), on the
schematic with the extracted bank, started 200 ps from lock. It settles at -24.4 ps of static phase.
`python3 scripts/plots.py lock` draws it from the bench's lock_n24.csv.

## Running it

The project needs the `signoff` command on PATH, ngspice 45, Verilator 5, Icarus Verilog, g++, Magic, Netgen,
KLayout with its Python module (under `$PYTHON_EXE`, or `python3`), Yosys and OpenROAD with the stock OpenROAD
flow under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every row of the
specification is met, the run ends SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the tools, the model and the bank's layout, then runs the loop bench at the typical corner through `signoff sim`, on the extracted bank as CI does: its characterisation, the four whole transistor loops (each channel held and stepped) and the model comparison. |
| `make check` | Builds the measurement tool, the model and the logic bench, runs their unit tests under pytest, and runs `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make gds` draws the bank into `build/gds/capbank.gds` and `make layout-png` redraws its picture. The other
targets each run one bench or sweep:

| Command | What it runs |
|---|---|
| `make model-bench` | The model bench at tt: range, overlap, the loop model's figures and the reference spur |
| `make noise-bench` | The noise bench at tt, the jitter estimate and its breakdown |
| `make noise-corners` | The noise bench at ss_hot and ff_cold, outside CI, into `build/noise_corners/` |
| `make vco` | The oscillator bench at tt: supply pushing at DC and for a 10 MHz tone, and the tuning gain on the same band |
| `make model-schematic` | The model bench at tt on the schematic bank, for the tuning plot's comparison |
| `make vtmon-mismatch` | Ten seeded mismatch samples of the vtune monitor's deck at tt, outside CI (`benches/vtmon/mismatch.toml`) |
| `make crossings` | Each block's shortest bench once at the crossing corners, outside CI (`doc/crossings.rst`) |
| `make vco4` | The 4 GHz core with its coil and a centring pair at tt, ss_cold and ss_hot (tuning, loop gain, temperature drift), and the 4 GHz bank's end bands and Q at those corners and ff_cold, outside CI |
| `make div2iq` | The 4 GHz mode's divider by 2 at tt, ss_hot and ff_cold: input sensitivity and self-resonance, and the quadrature and duty on the 4 GHz core at its outputs and at the I and Q buffers' outputs, outside CI |
| `make logic` | The logic bench |
| `make plots` | The plots in `doc/img/` from the last runs of the targets above (it needs matplotlib, which the tests do not install) |

While you design, `signoff sim signoff/synth.toml BENCH --corner tt` runs one bench at one corner. `signoff run`
runs only the benches that some row reads.

## Run time

Each bench characterises the blocks that its figures need in its own run folder, and nothing is kept between
benches or runs. `make check` gives `signoff run` twice as many bench runs at a time as the machine has cores, in
the order of the rows, so the loop, model and noise benches start first and the static phase samples and the drift
benches do not queue behind them. A characterisation runs up to three decks at once and starts its second and third
only while the machine has a free core, the loop bench runs its four 500 ns loops at once, and every deck runs
ngspice on one thread.

Rehearsal ci-13 (commit 2299daa, clean clone, empty HOME, 8 cores, from 03:22 UTC) ran with 12 bench runs at a time,
the loop bench's loops three at a time and the drift bench's ends on three decks in all. The model benches ended
about 25 minutes in, the noise bench after 49.3 minutes and the drift bench at ff_cold after about 70. The load
average stayed between 14 and 19. The loop benches' characterisations and open-loop passes took about 38 minutes,
and their first three loops about 35 more, so with the fourth loop the rows ended about 90 minutes in, before a
fault phase that still held the model bench's fault. ci-13 was stopped at 04:50 UTC, after its rows, so no whole
wall or CPU time is given for it. The 45 minutes that a whole run must take are not met, and the item ci-time in
`signoff/pending` stays open. Since ci-13 the loops run four at a time, the drift bench gives each end a deck, and
the model bench's fault is left out of the fault phase.

On a machine with 2 cores, expect about three times as long.

The model bench now characterises once for the range, the overlap, the loop model and the spur, the noise bench runs
at tt alone, and `signoff run` no longer runs the spur or oscillator benches. The benches were run one at a time on
the 8-core machine, with other work on it (load average about 9), each through `/usr/bin/time -v signoff sim
signoff/synth.toml BENCH --corner C --out build/signoff/RUN`, on 2026-12-25. Every run was on the schematic with the
extracted bank, and the benches of commits 9a89425 and 5823df1 are the same. base-model and base-spur are the old
benches on bc46b69, for the check in `doc/model.rst`.

| Run | Bench, corner | Commit | Start (UTC) | Wall (min) | CPU (s) |
|---|---|---|---|---|---|
| base-model | old model, tt, stopped after its characterisation | bc46b69 | 00:31 | 25.0 | 1574 |
| base-spur | old spur, tt | bc46b69 | 00:56 | 11.8 | 701 |
| bm-tt | model, tt | 9a89425 | 01:08 | 14.4 | 1364 |
| nb-tt | noise, tt | 9a89425 | 01:24 | 13.5 | 1094 |
| vco-tt | vco, tt | 9a89425 | 01:40 | 1.2 | 90 |
| vtmon-mm | `make vtmon-mismatch`, ten samples at tt | 5823df1 | 01:42 | 3.2 | 428 |
| bm-ss | model, ss_hot | 5823df1 | 01:46 | 10.4 | 1266 |
| bm-ff | model, ff_cold | 5823df1 | 01:58 | 10.5 | 1405 |
| nc-1 | `make noise-corners`, noise at ss_hot then ff_cold | 695ef44 | 02:09 | 21.9 (13.3 and 8.5) | 2146 |

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and the parents `divider` and `synth` |
| `layout/` | `capbank.py`, the klayout.db script that draws the switched bank |
| `rtl/` | The logic, one SystemVerilog module a file, top `synth_logic` |
| `model/` | The event-driven C++17 loop model around the Verilated logic, and its unit tests |
| `benches/characterise/` | The characterisation script, which the model, noise and loop benches each run in their own run folder for the blocks, bands and vtune points that they need |
| `benches/model/` | Model bench: range and overlap from its own characterisation, the loop model from enable, and the detector, pump and filter in lock for the reference spur |
| `benches/lockwin/`, `benches/filter/`, `benches/logic/` | Lock window, loop filter and logic benches |
| `benches/drift/` | Drift bench: the monitor's deck and a characterisation at home and at each far end, then the model's drift cases in both directions |
| `flow/` | The logic's stock OpenROAD flow on sky130hd, its constraints and the script that prints violations and slack |
| `benches/noise/` | Noise bench for the jitter estimate: its own characterisation at the lock point, impulse sensitivity, device noise at the cycle's bias points, pump, filter and edges |
| `benches/vco/` | Oscillator bench: supply pushing at DC and for a tone on one band at vmid, and the tuning gain there |
| `benches/startup/` | Start-up bench: the bias cell and oscillator from enable with hold high, for the tail current's settling |
| `benches/vtmon/` | The vtune monitor's deck, and the configuration of its mismatch sweep |
| `benches/tank/` | Small-signal loop gain of the oscillator in band 15, for the cold corner |
| `benches/loop/` | Loop bench: the two transistor loops from the characterisation's presets, and the model on the same two cases |
| `benches/bank/` | The bank's Q and capacitance at 2 GHz over the 16 codes, on its extraction |
| `benches/crossings/` | The crossing corners and the runner of `make crossings` |
| `benches/vco4/` | The 4 GHz core and bank benches, run by `make vco4` |
| `benches/div2iq/` | The quadrature divider's benches, run by `make div2iq` |
| `benches/divider/`, `benches/pump/` | Block benches used while designing |
| `benches/behavioural/` | Behavioural stand-ins used to close the loop first; never part of the IP |
| `tools/measure/` | C++ measurement tool (phase error, frequency, band coverage) |
| `tests/` | pytest unit tests with known answers of every measurement the project writes, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the synthesizer and the drawn bank, the locked limits and the list of open items |
| `mk/` | The Makefile's parts: logic, model, layout, crossings and the sweeps outside CI |
| `doc/` | Datasheet, logic and model notes, design review, design failures, bring-up notes and plots |
