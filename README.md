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
simulates its extraction. The other blocks are schematics. The model gives a random jitter estimate from `.noise`
of the blocks and the oscillator's impulse sensitivity (`doc/model.rst`). The logic goes through the kit's stock
OpenROAD flow on sky130hd as the `flow` bench (`flow/`, `doc/flow.rst`). Every row that is not met yet is listed in
`signoff/pending`.

## Results

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors high) and ff_cold (ff,
1.89 V, -40 C, resistors and capacitors low). Each figure names its run and says whether it comes from the
schematic or from the model. The model takes every parameter from the characterisation of the schematic blocks
that the same bench runs at that corner.

Run ci-2 is the clean-clone `.ci/run` of commit 5b7dfd3, started 2026-12-22 at 19:48 UTC with an empty HOME.
It ran `signoff run` on `signoff/capbank.toml` and `signoff/synth.toml`, and every figure below with a tt, ss_hot
and ff_cold column comes from it. Every bench that holds the oscillator simulated the drawn bank's
capacitance-only extraction; every other block is its schematic. The model takes every parameter from the
characterisation that the same run made at that corner. The nominal static phase row alone comes from an earlier
run, pump: `signoff sim signoff/synth.toml pump --corner C --samples 0` on 2026-12-22 on commit 6f4162c, whose
pump and detector are unchanged. The jitter row comes from run noise-1, `signoff sim signoff/synth.toml model --corner
tt` on commit e986e5a, 2026-12-23 from 02:59 UTC, with the extracted bank, and is an estimate from simulated
sensitivities and device noise with the reference source left out. It misses, mostly through the bias cell's flicker
noise on the oscillator's tail (`doc/model.rst`, Random jitter).
The logic's flow rows come from run flow-2, `signoff sim signoff/synth.toml flow --corner tt` on commit 65945f6
from 2026-12-23 at 03:03 UTC (`doc/flow.rst`). They stand in the tt column, but the flow times its own slow and fast
corners.

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Lowest frequency covered (GHz) | at most 1.915 | 1.732 | 1.677 | 1.773 | schematic with extracted bank, ci-2 |
| Highest frequency covered (GHz) | at least 2.005 | 2.145 | 2.111 | 2.159 | schematic with extracted bank, ci-2 |
| Least overlap of adjacent bands (%) | at least 30 | 83.5 | 80.5 | 85.9 | schematic with extracted bank, ci-2 |
| Loop bandwidth after trim, worse channel (MHz) | 1.5 to 2.5 | 1.763 | 1.900 | 1.944 | model, ci-2 |
| Phase margin after trim (deg) | at least 55 | 58.21 | 56.49 | 57.88 | model, ci-2 |
| Lock time, enable to 1 ppm (us) | at most 40 | 30.40 | 31.70 | 30.31 | model, ci-2 |
| Self-test reading against the oscillator bench (%) | at most 0.5 | 0.012 | 0.011 | 0.011 | model, ci-2 |
| Reference spur at 80 MHz (dBc) | at most -42 | -98.2 | -94.1 | -89.1 | schematic with extracted bank, ci-2 |
| Static phase error, worst of 16 samples at three vtune levels (ps) | at most 60 | 42.3 | 51.8 | 32.2 | schematic, ci-2 |
| Static phase error, nominal, worst of three vtune levels (ps) | | 15.9 | 14.3 | 10.7 | schematic, pump |
| Transistor loop holds lock, lock_ps (ps) | at most 150 | 35.8 | 39.0 | 70.3 | schematic with extracted bank, ci-2 |
| Model against transistors, phase step (%) | at most 20 | 15.99 | 21.02 | 15.61 | model and schematic with extracted bank, ci-2 |
| Model against transistors, frequency step (%) | at most 20 | 37.64 | 44.46 | 48.40 | model and schematic with extracted bank, ci-2 |
| Supply power in lock, N = 24 (mW) | at most 36 | 11.81 |  |  | schematic with extracted bank, ci-2 |
| Failed cases of the logic bench, of 80 | 0 | 0 | | | register level |
| Outputs unknown after reset, Icarus | 0 | 0 | | | register level |
| Jitter, 10 kHz to 40 MHz, estimate without the reference source (ps) | at most 1.5 | 2.04 | | | model on the schematic with extracted bank, noise-1 |
| Routing and antenna violations of the logic after the stock flow | 0 | 0 | | | routed logic, flow-2 |
| Worst setup slack of the logic, slow and fast, 5 % derate (ns) | at least 0 | 0.345 | | | routed logic, flow-2 |
| Worst hold slack of the logic, slow and fast, 5 % derate (ns) | at least 0 | 0.140 | | | routed logic, flow-2 |

The project adds rows of its own:

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Least phase margin over the vtune span that calibration can leave (deg) | at least 55 | 58.19 | 55.42 | 56.58 | model, ci-2 |
| Frequency error over the loop's last ten cycles, worse channel (ppm) | at most 160 | 102.7 | 70.9 | 186.4 | schematic with extracted bank, ci-2 |
| Oscillator loop gain, band 15, at ss, 1.71 V, -40 C | at least 2.5 |  | 4.32 |  | schematic with extracted bank, ci-2 |
| Lock window, reference ahead and divided clock ahead (ns) | 0.7 to 1.5 | 0.746 / 0.746 | 1.098 / 1.098 | 0.840 / 0.840 | schematic, ci-2 |

The rows that are not met, and the parts not built, stand in `signoff/pending`. The model rows miss for three
causes found in short transistor runs and not yet in the model: the first divided edge after the counters' preset
comes about 20 ps early, the transistor loop settles with a static phase error of about -19 ps (detector and pump,
the real divided-clock edge, and the lock window's load), and the loop deck's 10 ps step adds about -10 ps more.
`doc/failures.rst` keeps the three attempts. The frequency error over the last ten cycles misses at ff_cold (186.4 ppm in ci-2), where
the N = 25 loop is still on the slow tail of the reference step at 500 ns.

Other figures from ci-2: oscillator gain 137.6 MHz/V near vmid on band 8 at tt, vtune load 1.87 pF at 0.35 V and
0.83 pF at VDD - 0.35 V at tt, vtune ripple 200 / 151 / 269 mV peak to peak (tt / ss_hot / ff_cold), tank swing
2.04 / 1.84 / 2.27 V peak to peak, and supply pushing of -242 MHz/V at DC and 65 MHz/V for a 10 MHz tone at tt.
The loop removes the DC pushing.
The tone pushing is still about half the tuning gain, because the tail current follows VDD through the bias cell's
VDD-proportional reference.

![Tuning curves](doc/img/tuning.png)

The solid tuning curves above are the oscillator bench's at tt in ci-3 (the clean-clone run of efe4b8a), on the
extracted bank. The dashed ones are the same bench on the schematic bank, run by `make vco-schematic` on
2026-12-23 at 03:23 UTC on d302ea9, whose oscillator circuits equal efe4b8a's. The schematic bank covers 1.749 to
2.211 GHz with 82.0 % least overlap at tt, against 1.732 to 2.145 GHz and 83.5 % with the extracted bank: the
extracted wiring and switch loads lower the top band most, by 66 MHz, and the bottom band by 17 MHz. The plot below comes from the model bench at tt in the clean-clone run of 2026-12-22 02:53 UTC, before the
trim target changed and before the bank was drawn: frequency from enable through start-up, band search, pump
trim and close, to within 1 ppm on both channels.

![Acquisition from enable](doc/img/lock_model.png)

![Lock transient](doc/img/lock_n24.png)

The lock transient above is the first cut's N = 24 transistor loop at tt, and has not been redrawn either.

## Running it

The project needs the `signoff` command on PATH, ngspice 45, Verilator 5, Icarus Verilog, g++, Magic, Netgen,
KLayout with its Python module (under `$PYTHON_EXE`, or `python3`), Yosys and OpenROAD with the stock OpenROAD
flow under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every row of the
specification is met, the run ends SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the model, then runs the characterisation and the two whole transistor loops at the typical corner, with the model comparison. |
| `make check` | Builds the measurement tool, the model and the logic bench, runs their unit tests under pytest, and runs `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make gds` draws the bank into `build/gds/capbank.gds` and `make layout-png` redraws its picture.
`make crossings` runs each block's shortest bench once at the crossing corners, outside CI (`doc/crossings.rst`).
`make vco` runs the oscillator bench alone at the typical corner, `make logic` runs the logic bench, and
`make plots` remakes the plots in `doc/img/` from the last standalone runs (it needs matplotlib, which the tests do
not install). While you design, `signoff sim signoff/synth.toml BENCH --corner tt` runs one bench at one corner.

## Run time

The last clean-clone run, ci-3, ran `.ci/run` on commit efe4b8a from 2026-12-22 at 23:55 UTC, with
an empty HOME on 8 cores that other simulations shared for most of the run. It took 3 hours 11 minutes and ended
SIGNOFF FAIL. The tests and `signoff run signoff/capbank.toml` (SIGNOFF PASS) took about a minute, and the
specification rows of `signoff/synth.toml` took 7776 s (130 minutes), with the same figures as ci-2 and no miss
outside `signoff/pending`. Three of the four planted faults were caught. The filter fault was not: its run had
not ended after the 60 minutes that signoff gives a fault, because the characterisation was then keyed on every
leaf circuit, so a patched filter re-ran the whole oscillator characterisation at each corner. The characterisation
now keeps each ngspice job under its own key, so that fault should run only the decks that reach the filter. No
clean-clone run has been made since.

The drawn bank made the runs longer than the 59 minutes of the last landed run: the bank's capacitance-only
extraction has a device for each switch finger, and an oscillator deck with it runs about 2.3 times as long as with
the schematic bank, so a corner's shared characterisation now takes about an hour with the three corners side by
side. Those figures predate commit 704fa12, which draws each bias resistor as one folded body instead of six
segments in series, so the extraction holds 30 kit resistors instead of 180. In run speed-1 (2026-12-23 at 07:29
UTC, the layout of 704fa12) one oscillator curve deck at tt (band 0, vtune 0.35 V, 30.5 ns, KLU) took 17.7 s of
analysis on the new extraction, 53.3 s on the six-segment one and 12.2 s on the schematic bank, run one after
another on the shared machine. Its frequency moved from 1.99171 to 1.99141 GHz. No characterisation or clean-clone
run has been made with the new extraction yet. The bank's own configuration, with DRC, LVS, extraction and the bank
bench at three corners, takes under a minute. The logic's flow bench took 12 to 22 minutes in its own runs. On a
machine with 2 cores, expect about three times as long.

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and the parents `divider` and `synth` |
| `layout/` | `capbank.py`, the klayout.db script that draws the switched bank |
| `rtl/` | The logic, one SystemVerilog module a file, top `synth_logic` |
| `model/` | The event-driven C++17 loop model around the Verilated logic, and its unit tests |
| `benches/characterise/` | One script that characterises every block at a corner, run once a corner and shared by the oscillator, model, spur and loop benches |
| `benches/model/`, `benches/spur/`, `benches/lockwin/`, `benches/logic/` | Model, reference spur, lock window and logic benches |
| `flow/` | The logic's stock OpenROAD flow on sky130hd, its constraints and the script that prints violations and slack |
| `benches/noise/` | Noise decks that the model bench runs for the jitter estimate: impulse sensitivity, device noise at the cycle's bias points, pump, filter and edges |
| `benches/vco/` | Oscillator bench: range and overlap from the characterisation's curves, load, ripple, and supply pushing at DC and for a tone |
| `benches/tank/` | Small-signal loop gain of the oscillator in band 15, for the cold corner |
| `benches/loop/` | Loop bench: the two transistor loops from the characterisation's presets, and the model on the same two cases |
| `benches/bank/` | The bank's Q and capacitance at 2 GHz over the 16 codes, on its extraction |
| `benches/crossings/` | The crossing corners and the runner of `make crossings` |
| `benches/divider/`, `benches/pump/` | Block benches used while designing |
| `benches/behavioural/` | Behavioural stand-ins used to close the loop first; never part of the IP |
| `tools/measure/` | C++ measurement tool (phase error, frequency, band coverage) |
| `tests/` | pytest unit tests with known answers of every measurement the project writes, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the synthesizer and the drawn bank, the locked limits and the list of open items |
| `mk/` | The Makefile's parts: logic, model, layout and crossings |
| `doc/` | Datasheet, logic and model notes, design review, design failures, bring-up notes and plots |
