# boundbandlo

boundbandlo is an integer-N LC frequency synthesizer on SKY130. It is the first local oscillator of a
superheterodyne transceiver and gives 1.920 GHz (N = 24) or 2.000 GHz (N = 25) from an 80 MHz reference, on a
1.8 V supply from -40 to 85 C.

Its oscillator is a complementary cross-coupled LC pair (nfet_01v8_lvt and pfet_01v8 under a pfet_01v8 tail)
across a 2.14 nH coil, tuned coarsely by a 4-bit binary MIM bank and finely by pfet_01v8 MOS varactors. A TSPC 4/5
prescaler with program and swallow counters closes the loop through a tri-state PFD, a replica-matched charge pump
and a passive second-order filter. A bias cell feeds the oscillator tail, the buffer and the pump, and a CML buffer
turns the tank swing into CMOS LO outputs and the divider clock.

```
 ref ──┬──────────►┌─────┐ up,dn ┌──────┐  vtune  ┌───────────────────────────┐     ┌───────────┐ lo_p, lo_n
       │   div ───►│ pfd ├──────►│ pump ├───┬────►│ vco_core, varactors,      ├────►│ lo_buffer ├──────────►
       │    ▲      └─────┘       └──────┘   │     │ capbank, coil across it   │     └─────┬─────┘
       │    │                        ▲   loop_filter                ▲ b0..b3           │ dclk
       │    │                        │ t0..t4, hold                 │                  ├──► fcounter ──► q0..q13
       │    └── divider: prescaler 4/5, counters /6 and swallow ◄───┼──────────────────┘
       │                                                            │
       └──► logic (not built yet): start-up, band search, pump trim, lock detect, registers
```

STATUS_AND_RESULTS

## Running it

The project needs the `signoff` command on PATH, ngspice 45, g++ and the SKY130 kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. Until every row of the specification is met, the run
ends SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Runs the two whole transistor loops at the typical corner and prints lock_ps, power_mw and the chosen bands. |
| `make check` | Builds the measurement tool, runs its unit tests under pytest, and runs `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make vco` runs the oscillator bench alone at the typical corner, and `make plots` remakes the plots in
`doc/img/` from the last standalone runs. While you design, `signoff sim signoff/synth.toml BENCH --corner tt` runs
one bench at one corner.

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and the parents `divider` and `synth` |
| `benches/vco/` | Oscillator bench: every band at vmid and at the ends of the vtune window |
| `benches/loop/` | Loop bench: characterisation, then the two transistor loops |
| `benches/divider/`, `benches/pump/` | Block benches used while designing |
| `benches/behavioural/` | Behavioural stand-ins used to close the loop first; never part of the IP |
| `tools/measure/` | C++ measurement tool (phase error, frequency, band coverage) |
| `tests/` | pytest unit tests of the measurement tool with known answers |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, design failures and plots |
