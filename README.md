# cadrung

cadrung is a 10-bit voltage-output DAC hard macro in SKY130 that sets the reference of a buck regulator. A
segmented R-2R ladder of identical unit cells divides a 1.2 V reference, an RC filter removes code glitches, and
a two-stage Miller buffer drives a 5 pF load with VOUT = VREF x CODE / 1024. A small block of 1.8 V logic decodes
the code and runs the wake-up sequence. Everything analog runs on AVDD (3.0 to 3.6 V) in g5v0d10v5 devices.

Every cell of the ladder is one single-finger nfet_g5v0d10v5 switch in series with one res_high_po unit of about
100 kOhm. Every conducting path is exactly two cells, and every switched FET has its source on VREF or AVSS, so
the switch resistance seen by a leg does not move with the code. CODE[9:7] drives seven thermometer legs and
CODE[6:0] a 7-bit binary section, which joins the output node as an eighth 2R leg.

```
 CODE[9:0], CLK --> cadrung_logic --t[6:0], b[6:0]--> 14 shifters --> 28 drivers --> cadrung_ladder --LOUT--+
 PD ---------+----> cadrung_logic --en_bias, en_buf, unclamp--> 3 shifters --> bias, buffer, clamp          |
             +----> cadrung_pdshifter --PD_AV--> parks every shifter                                        |
 READY <----------- cadrung_logic                                                                          |
 VREF (1.2 V) ----> cadrung_ladder      AVDD --> cadrung_hold --ON--> held-on ladder gates                 |
                                                                                                           |
 VOUT (5 pF) <---- cadrung_clamp <---- cadrung_buffer <---- cadrung_deglitch <-----------------------------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| DVDD, DVSS | supply | 1.62 to 1.98 V | logic supply and ground |
| VREF | input | 1.2 V | ladder reference |
| VOUT | output | 0 to 1.2 V | buffered output, 5 pF load, held at AVSS in power-down |
| CODE[9:0] | input | DVDD | straight binary code |
| PD | input | DVDD | power-down, active high, asynchronous |
| CLK | input | DVDD | 4 MHz wake-up clock, may run in power-down |
| READY | output | DVDD | high once the wake-up sequence has ended |

Hold PD high until both supplies are within range. After PD falls, the logic enables the bias after 2 CLK cycles,
the buffer 24 cycles later, releases the output clamp and applies CODE 12 cycles after that, and raises READY
16 cycles later, 13.5 us in all at 4 MHz. The counts are parameters of `rtl/cadrung_logic.sv`.

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of revision eaf730b, 1827 s on 8
cores. It is the schematic: transistors with junction areas and estimated wire loads, and the logic as synthesised
kit cells. The corners are tt (3.3 V, 27 C), ss (3.0 V, -40 C, high resistors and capacitors) and ff (3.6 V, 85 C,
low resistors and capacitors), with DVDD at 1.8, 1.62 and 1.98 V. A dash marks a corner that the row is not judged
at, so CI does not run it. The layout, the model and the logic flow are not built yet, and their rows stand in
`signoff/pending`.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| INL, end-point fit over codes 128 to 1023 | 0.174 LSB | 0.187 LSB | 0.185 LSB | 1 LSB |
| DNL | 0.033 LSB | 0.030 LSB | 0.037 LSB | 0.5 LSB |
| INL, worst of 30 mismatch samples | 0.379 LSB | - | - | 1 LSB |
| DNL, worst of 30 mismatch samples | 0.249 LSB | - | - | 0.5 LSB |
| Largest settled error of ten codes written through the digital interface | 0.147 LSB | 0.159 LSB | 0.158 LSB | 1 LSB |
| Wake-up, PD release to within 1 LSB of final at code 1023 | 10.92 us | 11.30 us | 10.57 us | 20 us |
| Full-scale settling to 0.5 LSB, codes 0 and 1023 (stretch) | 4.48 us | 6.36 us, unmet | 2.91 us | 5 us |
| Phase margin at 5 pF | 85.1 deg | 86.6 deg | 83.1 deg | 50 deg |
| Bias start-up from its power-down state | 0.20 us | 0.23 us | 0.17 us | 5 us |
| AVDD rejection at 100 kHz, midscale | 67.6 dB | 67.9 dB | 66.0 dB | 40 dB |
| Spur at code 512 under 100 mV of 1 MHz DVDD ripple | 0.0011 LSB | 0.0009 LSB | 0.0012 LSB | 0.5 LSB |
| Active AVDD current | 54.4 uA | - | - | 200 uA |
| Power-down current of AVDD, DVDD and VREF | - | - | 0.407 uA | 1 uA |
| Wake-up with PD released as AVDD reaches 3.0 V (own row) | - | 11.30 us | - | 20 us |
| Buffer follower error from its own end-point line (own row) | 0.013 LSB | 0.009 LSB | 0.021 LSB | 0.1 LSB |
| Level shifter and driver delay, worst edge (own row) | 2.27 ns | 2.73 ns | 1.99 ns | 20 ns |

Settling at ss misses the stretch limit on the falling step, where the buffer's output stage approaches AVSS
with little loop gain left. The rising step settles in 2.15 us there. The offset is untrimmed. Over the 30
mismatch samples, VOUT at code 128 lies 0.2 LSB below its ideal level on average, with a standard deviation of
4.6 LSB (5.4 mV).

## Simulation time

Each bench prints its CPU time at the end of its log, beside the budget of the plan. The figures below are from
the same CI run, at tt. The static bench runs 896 operating points. In the HSPICE compatibility mode that
`signoff` sets for ngspice, a DC sweep of the core takes about 90 times the Newton iterations per point that it
takes in ngspice's own mode (56475 against 626 over 251 points at one code, in a run by hand of the static deck),
with gmin stepping at most points. The transient benches run about 12 s of CPU per simulated
microsecond, at reltol 1e-5 with the 4 MHz clock running, and every one of them must pass the whole wake-up first.

| Bench | CPU at tt | Budget |
|---|---|---|
| static | 184 s (170 to 254 s over corners and samples) | 60 s |
| function | 703 s | 240 s |
| wakeup | 422 s | 180 s |
| wakeup_ramp (ss) | 433 s | 180 s |
| settling | 690 s | 180 s |
| spur | 537 s | 180 s |
| active | 375 s | 180 s |
| powerdown (ff) | 111 s | 180 s |
| stability, psrr | under 1 s | 20 s |
| startup | 2.2 s | 30 s |
| follower, shifter | under 4 s | 60 s |

## Using it

You need the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Yosys with read_slang, Icarus
Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command, on the path. Two commands cover
normal use:

```
make sim CORNER=tt TEMP=27   # every static and transient bench at one corner
make check                   # build from source, pytest, then signoff run on every configuration
```

`make sim` accepts the corners tt, ss and ff and stops with an error for any other name. `make mc SEED=7` runs the
static bench over 30 fixed-seed mismatch samples, and `make netlists` and `make logic` build the leaf netlists and
the synthesised logic into `build/`. `make layout`, `make model` and `make datasheet` are not built yet and exit
with an error.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which CI prints at the end of its run.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | ladder, core and macro netlists; the ladder is generated by `spice/gen_ladder.py` |
| `rtl/` | the sequencer and decoder, and its Icarus testbench |
| `flow/` | synthesis script and the netlist writer for the logic |
| `benches/` | ngspice testbenches and their fixtures |
| `cadrung/` | INL and DNL arithmetic and the bench post step |
| `tests/` | pytest tests and planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design failures |
