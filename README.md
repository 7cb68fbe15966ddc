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
characterisation runs of the transistor blocks at that corner. Nothing is drawn yet. The drawn bank, the jitter
estimate and the logic's OpenROAD flow are the next parts, and every row that waits for them, or is not met yet, is
listed in `signoff/pending`.

RESULTS_SECTION

## Running it

The project needs the `signoff` command on PATH, ngspice 45, Verilator 5, Icarus Verilog, g++ and the SKY130 kit
under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every row of the
specification is met, the run ends SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the model, then runs the characterisation and the two whole transistor loops at the typical corner, with the model comparison. |
| `make check` | Builds the measurement tool, the model and the logic bench, runs their unit tests under pytest, and runs `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make vco` runs the oscillator bench alone at the typical corner, `make logic` runs the logic bench, and
`make plots` remakes the plots in `doc/img/` from the last standalone runs (it needs matplotlib, which the tests do
not install). While you design, `signoff sim signoff/synth.toml BENCH --corner tt` runs one bench at one corner.

RUNTIME_SECTION

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and the parents `divider` and `synth` |
| `rtl/` | The logic, one SystemVerilog module a file, top `synth_logic` |
| `model/` | The event-driven C++17 loop model around the Verilated logic, and its unit tests |
| `benches/characterise/` | One script that characterises every block at a corner for the model and the benches |
| `benches/model/`, `benches/spur/`, `benches/lockwin/`, `benches/logic/` | Model, reference spur, lock window and logic benches |
| `benches/vco/` | Oscillator bench on the characterisation's fixture: every band at vmid and the window's ends, load, ripple, pushing, loop gain |
| `benches/loop/` | Loop bench: characterisation, the two transistor loops, and the model on the same two cases |
| `benches/divider/`, `benches/pump/` | Block benches used while designing |
| `benches/behavioural/` | Behavioural stand-ins used to close the loop first; never part of the IP |
| `tools/measure/` | C++ measurement tool (phase error, frequency, band coverage) |
| `tests/` | pytest unit tests with known answers of every measurement the project writes, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Datasheet, logic and model notes, design review, design failures, bring-up notes and plots |
