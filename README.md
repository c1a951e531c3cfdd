# cadrung

cadrung is a 10-bit voltage-output DAC hard macro in SKY130 that sets the reference of a buck regulator. A
segmented R-2R ladder of identical unit cells divides a 1.2 V reference, an RC filter smooths each code step,
and a two-stage Miller buffer drives a 5 pF load with VOUT = VREF x CODE / 1024. A small block of 1.8 V logic
decodes the code and runs the wake-up sequence. Everything analog runs on AVDD (3.0 to 3.6 V) in g5v0d10v5
devices.

Every cell of the ladder is one single-finger nfet_g5v0d10v5 switch in series with one res_high_po unit of about
100 kOhm. Every conducting path is exactly two cells, and every switched FET has its source on VREF or AVSS, so
the switch resistance seen by a leg does not move with the code. CODE[9:7] drives seven thermometer legs and
CODE[6:0] a 7-bit binary section, which joins the output node as an eighth 2R leg. Each thermometer leg is
switched through a delay line in the ladder's own poly, which turns the leg on and off about as late as a change
of the binary section takes to reach the output node, so the major carries give a small glitch.

```
 CODE[9:0], CLK --> cadrung_logic --t[6:0]--> 7 shifters --> 7 leg drivers --+--> cadrung_ladder --LOUT--+
                                  --b[6:0]--> 7 shifters --> 14 drivers ----+                            |
 PD ---------+----> cadrung_logic --en_bias, en_buf, unclamp--> 3 shifters --> bias, buffer, clamp         |
             +----> cadrung_pdshifter --PD_AV--> parks every shifter                                       |
 READY <----------- cadrung_logic                                                                         |
 VREF (1.2 V) ----> cadrung_ladder      AVDD --> cadrung_hold --ON--> held-on ladder gates                |
                                                                                                          |
 VOUT (5 pF) <---- cadrung_clamp <---- cadrung_buffer <---- cadrung_deglitch <----------------------------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| DVDD, DVSS | supply | 1.62 to 1.98 V | logic supply and ground |
| VREF | input | 1.2 V | ladder reference |
| VOUT | output | 0 to 1.2 V, within 1 LSB of the end-point line from each corner's first usable code up (25 at ff, see the datasheet's section Linearity), higher at other crossings of supply, temperature and process | buffered output, 5 pF load, held at AVSS in power-down |
| CODE[9:0] | input | DVDD | straight binary code |
| PD | input | DVDD | power-down, active high, asynchronous |
| CLK | input | DVDD | 4 MHz wake-up clock with 2 ns edges, may run in power-down (see Results) |
| READY | output | DVDD | high once the wake-up sequence has ended |

Hold PD high until both supplies are within range. After PD falls, the logic enables the bias after 2 CLK cycles,
the buffer 4 cycles later, releases the output clamp and applies CODE 10 cycles after that, and raises READY
10 cycles later, 6.5 us in all at 4 MHz. The counts are parameters of `rtl/cadrung_logic.sv`, and each is set
by the slow corner: at ss the bias is within 1 % of its current 1 us after its enable, the buffer's first stage
is within 20 mV of its clamped rest 2.5 us after its enable, and codes 1, 64, 300 and 1023 are within 1 LSB of
their final levels 2.1 us after the release (runs of the wake-up deck at ss and ff at those codes, by hand, on
top of revision c4586a6 with this sequence). Those readings were taken with the former buffer. Of them only code
1023 at ss was read again with the present one, within 1 LSB 2.0 us after the release (the run named below), and
the wake-up rows below hold at every corner with it. CLK may stop once READY is high.

While the clamp holds VOUT at AVSS, the buffer is already enabled with its output stage held on, so at the
release VOUT rises from AVSS towards the code's level. At low codes it passes that level by no more than the
overshoot of a small step (0.30 LSB at code 128 and ss, in the results below). At high codes it overshoots by far
more than 1 LSB before it settles. At code 1023 and ss, VOUT rises at about 2.2 V/us, peaks 27.3 LSB (32.0 mV)
above its final level 1.1 us after the release, and lies 0.12 LSB from it when READY rises (one run of the
`wakeup` bench at ss by `signoff sim`, at revision b486eb1, whose circuits are those of 3aeff1c). The kick enters
at the deglitch filter's output as the buffer leaves its clamped state (see the design failures note "Wake-up
overshoot at high codes"). At code 0, the start of a regulator's soft-start, VOUT rises from 0 V to its floor and
stays below its final level throughout the wake-up. The output cannot go lower than the buffer's floor at code 0
(8.7 mV at tt, 3.9 mV at ss, 16.2 mV at ff), so the lowest codes lie several LSB above the line through codes 128
and 1023. From code 12, 4 and 25 up at tt, ss and ff (14.9, 5.7 and 30.0 mV), every code lies within 1 LSB of
that line. The first such code is higher at other crossings of supply, temperature and process.

## Results

Every figure below comes from the `signoff run` of each configuration, as `make check` starts them, on a clean
clone of revision 3aeff1c. The whole CI run of 5d57d58, whose circuits are those of 3aeff1c, gave the same
figure for every row, and the datasheet is written from its runs. The ladder, the buffer, the bias, the
deglitch filter, the ON-line filter and the clamp are their extracted layouts (Magic, capacitance only) in every
bench, the mismatch samples included. The level shifters and drivers are schematics, with junction areas and
estimated wire loads, and the logic runs as synthesised kit cells. The corners are tt (3.3 V, 27 C), ss (3.0 V,
-40 C, high resistors and capacitors) and ff (3.6 V, 85 C, low resistors and capacitors), with DVDD at 1.8, 1.62
and 1.98 V. A dash marks a corner that the row is not judged at, so CI does not run it. Rows marked model come
from the Python model, fitted in the model bench (see The model below). The sign-off table calls the rows of
`signoff/cadrung.toml` met on the schematic, since the shifters and drivers still are, while the netlist that it
simulates holds every drawn block's extraction. `doc/datasheet.md` holds the same table with the plots, and the
rows of each drawn block alone are in The drawn signal path below.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| INL, end-point fit over codes 128 to 1023 | 0.163 LSB | 0.182 LSB | 0.155 LSB | 1 LSB |
| DNL | 0.033 LSB | 0.030 LSB | 0.037 LSB | 0.5 LSB |
| INL, worst of 30 mismatch samples | 0.360 LSB | - | - | 1 LSB |
| DNL, worst of 30 mismatch samples | 0.224 LSB | - | - | 0.5 LSB |
| INL of the ladder alone (`signoff/cadrung_ladder.toml`) | 0.166 LSB | 0.183 LSB | 0.169 LSB | 1 LSB |
| Largest settled error of seven codes written through the digital interface | 0.149 LSB | 0.162 LSB | 0.143 LSB | 1 LSB |
| Wake-up, PD release to within 1 LSB of final at code 1023 | 4.64 us | 5.83 us | 4.80 us | 20 us |
| Full-scale settling to 0.5 LSB, codes 0 and 1023 (stretch) | 2.28 us | 3.79 us | 1.63 us | 5 us |
| Phase margin at 5 pF | 81.2 deg | 85.5 deg | 78.6 deg | 50 deg |
| Bias start-up from its power-down state | 0.22 us | 0.26 us | 0.19 us | 5 us |
| AVDD rejection at 100 kHz, midscale | 67.9 dB | 67.2 dB | 68.2 dB | 40 dB |
| Spur at code 512 under 100 mV of 1 MHz DVDD ripple | 0.0029 LSB | 0.0347 LSB | 0.0026 LSB | 0.5 LSB |
| Active AVDD current | 73.7 uA | - | - | 200 uA |
| Power-down current of AVDD, DVDD and VREF, CLK running with 2 ns edges | - | - | 0.410 uA | 1 uA |
| Wake-up within 8 us, the shortened sequence (own row) | 4.64 us | 5.83 us | 4.80 us | 8 us |
| Peak of VOUT above its settled level in the wake-up at code 0, loop open (own row) | -0.03 LSB | -0.08 LSB | -0.01 LSB | 1 LSB |
| Peak of VOUT above its settled level in the wake-up at code 128, loop closed (own row) | 0.001 LSB | 0.299 LSB | 0.001 LSB | 1 LSB |
| Glitch of the carries to bits 6 to 9, up and down, outside the band of the two levels (own row) | 2.23 LSB, unmet | 1.80 LSB, unmet | 3.10 LSB, unmet | 1 LSB |
| Glitch of the carries to bits 1 to 5, up and down (own row) | 3.18 LSB, unmet | 2.68 LSB, unmet | 3.76 LSB, unmet | 1 LSB |
| Wake-up with PD released as AVDD reaches 3.0 V (own row) | - | 5.83 us | - | 20 us |
| Supply current with AVDD first and with DVDD first, PD held, CLK running with 2 ns edges in the second (own row) | - | 0.117 uA | 0.438 uA | 1 uA |
| Largest VOUT while the supplies come up in either order (own row) | - | 6.43 mV | 4.07 mV | 10 mV |
| Buffer follower error from its own end-point line (own row) | 0.0049 LSB | 0.0010 LSB | 0.014 LSB | 0.1 LSB |
| Output error at code 512, standard deviation over 30 mismatch samples (own row) | 1.01 mV | - | - | 1.5 mV |
| Output noise, 10 Hz to 1 MHz at code 512, from .noise (model, own row) | 45.0 uV | - | - | 67 uV |
| Level shifter and driver delay, worst edge (own row) | 2.27 ns | 2.73 ns | 1.99 ns | 20 ns |
| PD to PD_AV through the power-down shifter, worst edge (own row) | 1.69 ns | 1.86 ns | 1.56 ns | 20 ns |
| Largest resistance of the drawn VREF and AVSS buses (own row) | 1.30 Ohm | - | - | 2 Ohm |
| Largest resistance between two terminals of one drawn ladder net that carries its current (own row) | 65.2 Ohm | - | - | 75 Ohm |
| Model INL against transistor INL, largest difference over every code (model) | 0.0021 LSB | - | - | 0.25 LSB |
| The same, held to 0.02 LSB so that a model without its ladder fails (model, own row) | 0.0021 LSB | - | - | 0.02 LSB |
| Model Monte Carlo yield of INL within 1 LSB, 10,000 seeds (model, stretch) | 100 % | - | - | recorded |
| Output noise, 10 Hz to 1 MHz, from .noise (model, stretch) | 45.0 uV | - | - | recorded |

The logic's rows are judged once, since no process corner applies to them (see The logic below).

A negative wake-up peak means that VOUT never passes its settled level. At code 0 the loop is open, since the
output sits on the buffer's floor, and VOUT rises to the floor from below; at code 128 the loop is closed and the
peak is the ordinary overshoot of a small step. Neither row covers the high codes, where the wake-up overshoots
by far more (see Ports above).

The RC filter smooths the code steps but does not remove the glitch of a carry. The carry benches walk a carry
to every bit from 1 to 9, up and down, each from and to a settled level, and take the largest excursion outside
the band of the two levels, and its area in nV s. The delay lines of the thermometer legs bring the major carries
from 6 to 8.5 LSB down to about 1 to 2 LSB with the ladder as first drawn. The worst carries are 767 to 768 at tt
(2.23 LSB, 0.43 nV s) and at ss (1.80 LSB, 0.76 nV s) and 575 to 576 at ff (3.10 LSB, 0.61 nV s), and over every
carry 527 to 528 (3.18, 2.68 and 3.76 LSB; 0.97, 0.94 and 0.96 nV s at tt, ss and ff), which dips the wrong way.
Its switch gates all move within 2 ns, and the dip comes from the drawn ladder's coupling between the legs'
middle-node lanes and the neighbouring lanes (see `doc/failures.rst`). Before the held-on lanes were widened and
the signal path was drawn, the same rows read 1.87 to 2.57 and 2.36 to 3.41 LSB; in runs of the carry benches by
hand at tt, the widened lanes alone added 0.34 LSB to each row. Both rows stand in `signoff/pending`.

The offset is untrimmed. Over the 30 mismatch samples, VOUT at code 512 lies 0.41 mV below its ideal level on
average, with a standard deviation of 1.01 mV (the row offset_sigma). With the schematic's blocks the same seeds
gave 0.67 mV, but the drawn blocks hold each device as several fingers, so the same seeds now fall on other draws;
the buffer's design gives about 0.8 mV for the pair and mirror, and the ladder adds its own part at code 512. The
former buffer gave 3.4 mV. The output floor and the first usable code of each corner are given under Ports above.

The wake-up peak at code 128 reads 0.30 LSB at ss against 0.007 LSB with the buffer's schematic, still well under
its 1 LSB row. Its cause in the drawn buffer was not traced.

The AVDD rejection is read at 100 kHz, as the specification sets it, near a local peak of the curve (see the
datasheet's plot): it falls to 62.7 dB near 30 kHz at ss, and below 40 dB above about 630 kHz at every corner, 35
dB at 1 MHz, where the buffer's loop gain runs out. It is 0.1 to 0.4 dB under the former buffer's at 100 kHz. The
spur at ss, 0.035 LSB, is twelve times the former buffer's 0.0029 LSB, while tt and ff are unchanged. In a run of
the spur deck at ss by hand, with the averaged periods written out, it is one point: the output at ss now settles
before READY rises, so the deck's window opens on READY's edge, which kicks VOUT by 0.14 LSB for less than 50 ns in the
first ripple period; the 1 MHz part itself stays under 0.001 LSB. The deck was left as it is.

The spur bench returns AVSS and DVSS through 1 nH and 0.2 Ohm each to one board ground, with 100 Ohm of
substrate between them, and takes the slow drift of the output out before it reads the 1 MHz part. The
sequencing bench raises AVDD with DVDD, PD and CLK at 0 V, then DVDD with PD high and CLK running before AVDD,
and holds every leg at AVSS and the clamp on in both.

Nearly all of the power-down current is drawn by the logic as CLK switches it while PD is high, and it grows with
the clock's edge time, because the cells that CLK drives conduct from DVDD to DVSS through each edge. The figures
above hold for the benches' clock, 4 MHz with 2 ns rise and fall times through 10 Ohm. In one run of the
`powerdown` bench at ff by `signoff sim` at revision b486eb1, DVDD drew 0.393 uA of the 0.410 uA, AVDD 0.010 uA
and VREF 0.008 uA. Three more such runs, each from a scratch copy of that revision with only the benches' clock
changed, gave 0.806 uA with 5 ns edges, 1.482 uA with 10 ns edges, over the specification's 1 uA, and 0.023 uA
with CLK held at 0 V. Keep the edges near 2 ns while CLK runs in power-down, or stop CLK while PD is high, which
removes this part. The DVDD-first case of the sequencing row runs CLK with PD high, so its current follows the
same law.

A few behaviours were read from runs by hand at tt and ss, with the ladder's schematic and the former buffer, and were
not read again; they need no row. The ON line, which holds the ladder's
held-on gates, is pumped about 200 mV above AVDD at the clamp release and dips about 120 mV at a major carry,
and recovers through its 11 us filter, which leaves 0.006 LSB at VOUT 4 us after a carry. After a dip of AVDD to
1 V the ON line is pulled down through its bypass PMOS and is still 0.6 V low 10 us later, which leaves VOUT 0.29
LSB high. At the bias enable the AVDD current peaks at 2.4 times its settled value at tt and 3.4 times at ss for
about 0.35 us, and VIN steps by 63 to 82 mV at the buffer enable, both well before the clamp is released.

## The buffer

`xschem/cadrung_buffer.sch` is a two-stage Miller amplifier in g5v0d10v5 devices. A PMOS pair (W 150 um, L 6 um,
body on its tail) on a 20 uA tail drives an NMOS mirror (W 120 um, L 6 um); ten NMOS units (W 40 um, L 2 um) sink
a 50 uA pull-up at the output, and a 4 pF MIM capacitor behind an 11 kOhm res_high_po sets the loop. Each size has
its reason beside the device. The former first stage (pair W 16 um, L 7 um on 10 uA, mirror W 40 um, L 2 um) had
a mirror whose gm was three times the pair's, which gave 87 uV of the 94 uV of output noise and most of the 3.4 to
4.3 mV of offset sigma.

The sizes follow from three short calculations, each in the schematic's comments:

- Offset. Sampling single diodes of the kit's devices at tt (40 samples a size, from 80 to 400 um2, at 2.5 to 10
  uA, one scratch deck run by hand) gives a gate-voltage mismatch of about 13 mV um for the PMOS and 8 mV um for
  the NMOS, over A/sqrt(WL), in weak and strong inversion alike. The pair's 900 um2 then gives 0.61 mV of input
  offset sigma, and the mirror's 720 um2 gives 0.42 mV at its own gate, 0.5 mV at the input through its gm, 1.2
  times the pair's: 0.79 mV in all, against the plan's 1.5 mV (pair 1.0, mirror 1.0, tail and second stage 0.5).
  The model's 60 follower samples of the drawn buffer give 0.77 mV, and the static bench's 30 samples of the
  whole DAC 1.01 mV at code 512, the ladder included (row offset_sigma, run of 3aeff1c).
- Noise. At W/L 25 and 10 uA the pair runs near weak inversion, gm/Id 12, for 4.4 times the former pair's gm, so
  the thermal noise power of the pair falls by that factor and that of the mirror, referred to the input through
  the pair, by about 11.
- Headroom. The pair's body stays on its tail: on AVDD it would raise the pair's gate voltage by 0.5 V and let a
  slower mirror sit higher, but its gate-to-well capacitance couples AVDD into the filter's node (32 dB of AVDD
  rejection at tt; see `doc/failures.rst`). The mirror's W/L of 20 keeps its gate 0.3 V or more under the tail at
  0 V in at every corner, so the pair stays saturated down to code 0.

The tail's slew into the Miller capacitor, 5 V/us, stays under that of the pull-up into the load and the Miller
capacitor, 5.5 V/us, so that stage1 never runs ahead of the output on a rising step. The failed attempts, a body
on AVDD, a folded first stage, the slews tried and a mirror of 1280 um2, are noted in `doc/failures.rst`. The clamp FET
was widened from 20 to 30 um, so that the pull-up's current while OUT is clamped gives 3.3 mV at ss, under the
floor at code 0. The buffer's loop crosses unity at 3.4 to 6.5 MHz over the three output levels and corners of
the stability bench with the buffer drawn (3.4 to 6.1 MHz on its schematic), against 1.3 to 2.2 MHz with the former
buffer, and the active AVDD current rose from 54.4 to 73.7 uA at tt.

## The model

`cadrung/model.py` is the error and noise model. It solves the ladder as a nodal network of the drawn unit cells,
taken from the ladder's netlist writer: each cell is a resistor R(1 + e) in series with a switch whose
on-resistance depends on its source voltage and on its side, VREF or AVSS, with the 10 Ohm reference source, the
held-on cells, the termination and the eight legs at LOUT as drawn. The buffer adds its follower transfer,
measured from 0 V to 1.2 V, which carries its offset, its follower error and the output floor. The result is
VOUT at every code.

`make model CORNER=tt` runs the command bench `model` through `signoff sim`, which simulates its blocks at that
corner with the extracted ladder, through decks in `benches/model/` that include only the signoff header, the
signoff netlist and `spice/cadrung_core.spice`, and fits the model from those runs alone:

| Part of the model | Run | Fitted at tt |
|---|---|---|
| Unit resistance at 3 uA | `unit`, a DC sweep of the cell in both directions | 99,770 Ohm |
| Switch on-resistance over its source voltage | `unit` | 129.3 Ohm at VREF, 75.9 Ohm at AVSS |
| Follower transfer, offset and floor | `follower`, the buffer behind four held-on cells and the filter | offset -0.142 mV, floor 8.69 mV |
| Resistor, switch and offset mismatch | `mismatch`, 60 samples of the unit cell and the follower, seed 11 | 0.0736 %, 0.164 % (VREF) and 0.066 % (AVSS), 0.75 mV |
| The transistors' levels at every code | `static`, the whole core from code 0 to 1023 | - |
| Output noise at code 512 | `noise`, `.noise` of the whole core | - |

| Figure at tt | Value |
|---|---|
| Largest difference between the model's INL and the transistors' INL, codes 0 to 1023 | 0.0021 LSB at code 7 (row limit 0.25 LSB) |
| INL of the transistors and of the model, codes 128 to 1023 | 0.1628 and 0.1629 LSB |
| Monte Carlo yield of INL within 1 LSB, 10,000 seeds | 100 % |
| Yield within 0.5 LSB | 99.99 % |
| Worst INL and DNL over the 10,000 seeds | 0.505 and 0.370 LSB |
| Output noise, 10 Hz to 1 MHz | 45.0 uV rms |
| Noise density at 1 kHz | 70.7 nV/rtHz |

These figures come from the model bench of the `signoff run` on a clean clone of revision 3aeff1c. The comparison takes both INLs from the end-point line through codes 128 and 1023 and includes
the floor at codes 0 to 2. At ss, one `make model CORNER=ss` run at revision daeda7e, with the former buffer, gave an
agreement of 0.0035 LSB (at code 2), a transistor INL of 0.187 LSB and a yield of 100 %; it was not run again.

Against the 30 transistor samples of the mismatch rows, from the same run, the model's distribution of the largest
INL agrees in its middle and is a little wider: the transistors' median of 0.25 LSB falls at the 63rd percentile
of the model's 10,000 draws (median 0.224 LSB), and 96.1 % of the draws lie at or below the worst transistor
sample, 0.36 LSB. The datasheet plots both, in its section "Offset and mismatch".

The noise is an estimate from `.noise`, since ngspice's devices make no noise in transient. The kit gives a
fully-on nfet_g5v0d10v5 a negative channel noise, so each ladder switch's part is replaced by 4kT times its
on-resistance through its own cell's transfer (0.53 uV in all), and the channel noise of the other fully-on NFETs,
in the drivers and shifters, is left out and listed in the run's `noise_dropped.txt`. The model's output says
both, and splits the noise by block of cadrung_core into `noise_blocks.txt`. From the model bench of the same
run, beside the plan's budget:

| Block | Noise, 10 Hz to 1 MHz, tt | Budget |
|---|---|---|
| buffer | 28.8 uV | 45 uV |
| deglitch filter and ladder, with its switches | 32.1 uV (27.2 and 17.0 uV) | 35 uV |
| bias | 13.0 uV | 15 uV |
| all, the row noise_budget | 45.0 uV | 59 uV, row at 67 uV |

The former buffer gave 86.9 uV of 94.1 uV, most of it from its first stage's NMOS mirror load.

The planted fault `tests/faults/buffer_pair_narrow.patch` draws the buffer's input pair 15 um wide in place of 150
um, in the schematic and the layout script alike. In the faults check of the run of 3aeff1c it moved the model's
noise from 45.0 to 77.7 uV and failed the row noise_budget. Its second entry, judged on the follower error row, is
not caught: the narrow pair leaves the tail enough headroom at 1.2 V in, and the row read 0.014, 0.012 and 0.031
LSB at tt, ss and ff. That entry stands in
`signoff/pending`. Against the former buffer, a pair narrowed from 16 to 1.6 um failed the follower row.

## The logic

`rtl/cadrung_logic.sv` holds the wake-up sequencer and the decoder of the three MSBs. Its testbench,
`rtl/cadrung_logic_tb.sv`, runs in Icarus with the kit's Verilog model of the clock gate and checks every
output after every clock edge of the sequence, PD asserted at each edge in both clock phases, CLK stopped and
restarted inside each step and during power-down, the clock gated after READY, and t and b for all 1024 codes.
The reset test, `rtl/cadrung_logic_reset_tb.sv`, starts with PD high and every input unknown, then for eight fixed
seeds holds PD high while CODE and CLK take 0, 1, x and z at random, and asserts PD again part way through a
wake-up into unknown inputs. It counts every output bit that is x or z as an unknown, and every known 1 as a
wrong output. Both run as the `logic` bench through `python3 -m cadrung.logicbench`, once on the RTL and once on
the synthesised netlist of kit cells that the transistor benches simulate; the bench's failures add the wrong
outputs of the reset test to the testbench's failed checks.

`make flow` places and routes the synthesised netlist with the kit's stock OpenROAD flow on sky130hd through
`flow/run_flow.sh`, with the configuration `flow/config.mk` and the constraints `flow/cadrung_logic.sdc`. The
flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, and the script then
times each corner on its own with a 5 % derate and runs the antenna check and KLayout's DRC. CLK is a 4 MHz
clock, PD is a false path because its release passes the two-stage synchroniser, and CODE to t and b is bounded
at 10 ns inside the block, on top of a 20 ns output budget for the shifters. The same script runs as the `flow`
bench, which prints the worst slacks of both corners and the sum of routing, DRC and antenna violations.

| Row | Figure | Limit |
|---|---|---|
| Failed checks of the logic testbench | 0 | 0 |
| Unknown outputs in the reset test | 0 | 0 |
| Worst setup slack, slow and fast corners, 5 % derate | 8.15 ns | 0 ns |
| Worst hold slack, slow and fast corners, 5 % derate | 0.157 ns | 0 ns |
| Routing, DRC and antenna violations | 0 | 0 |

These figures come from the same `signoff run` of revision 3732443. The planted fault
`tests/faults/logic_ready_early.patch` raises READY one edge early, and the logic bench reports it as failures.

The power-down current row simulates the synthesised netlist of 49 cells. The routed netlist adds six clock
buffers (clkbuf_2), three of them ahead of the clock gate, where they switch at 4 MHz while PD is high, and the
tap and fill cells. One run of the `powerdown` bench at ff (`signoff sim`, flow settings of revision 508cc54) with
the routed netlist in its place gave 0.514 uA, against 0.412 uA with the synthesised one: the routed cells add
about 0.1 uA and the figure stays under the specification's 1 uA. That run has no wiring capacitance, since the
routed block is not extracted. An earlier flow configuration, with a 0.5 ns hold uncertainty that padded the
paths with 14 delay cells and a clkbuf_8 tree with delay buffers, gave 2.52 uA (Design failures, section "Routed logic in power-down").

## The drawn ladder

`make layout` draws the ladder unit array with one Magic Tcl script, `layout/cadrung_ladder.tcl`, from the
kit's nfet_g5v0d10v5 and res_high_po generators, and writes `build/layout/cadrung_ladder.gds`. The array is one
row of 55 upright cells at a 2.66 um pitch, each FET above its resistor, so the FETs form one row. The 51 active
cells are placed so that every thermometer leg has its centroid on the centre column, which also centres the
binary section, and two dummy cells close each end. Dummy rows above and below were left out: each cell is a
strip 0.47 mm tall, so they would triple the height and split the row of FETs, and every resistor head already
sees the same surroundings. The VREF and AVSS buses are 18 um metal2 bands above the FETs, and LOUT and the inner
nodes run on metal2 tracks below the resistors, so no gate line crosses LOUT. `spice/gen_ladder.py` writes the
ladder's netlist in the drawn order from the same placement table.

![Drawn ladder](doc/ladder_layout.png)

The picture is drawn from the GDS by `layout/plot_layout.py`.

| Figure | Value |
|---|---|
| Area | 80,555 um2 |
| Extracted wiring | 2,032 fF |
| VREF and AVSS bus, largest resistance from the pin to a cell | 1.30 (AVSS), 1.18 (VREF) Ohm (row limit 2 Ohm) |
| Largest resistance between two terminals of one net that carries the ladder's current | 65.2 Ohm (row limit 75 Ohm) |
| INL and DNL change under a 1 % linear resistance gradient, drawn order | 0.046 and 0.066 LSB |
| The same under a quadratic bow, 1 % higher at both ends than at the centre, drawn order | 0.186 and 0.271 LSB |
| INL and DNL change under the slope, cells in plain left-to-right order | 0.746 and 0.959 LSB |
| The same under the bow | 0.830 and 0.636 LSB |

The gradient figures come from `python3 -m cadrung.gradient`, a nodal solve of the ladder with the drawn
placement. The bus figure is read from the GDS by `cadrung/bus.py` at metal2's high-corner sheet resistance from
Magic's technology file, and the wiring figure by `cadrung/wiring.py`, which follows every net through its
metal2 tracks and metal3 lanes at the high-corner sheet resistances and leaves out the switch gates, since a gate
draws no current. Each held-on cell takes its middle node, or a binary node, down a metal3 lane about 470 um long
to the tracks below the array. These lanes are 1 um wide where the column leaves room, which brought the worst
net from 100.5 to 65.2 Ohm; in a leg of 196 kOhm that is under 0.04 %. The widening adds capacitance on the
middle and binary nodes and raised the carry glitches (see the design failures note "Widened ladder lanes raise the carries").

The placement search orders the cells against both a linear gradient and a bow. A second search that weights
the bow at the full 1 % found an order that keeps every thermometer leg centred and gives 0.074 and 0.118 LSB
under the slope and 0.067 and 0.101 LSB under the bow. It was not kept, because in one run of the carry_low bench
at tt its worst carry read 4.31 LSB against 3.54 LSB with the drawn order, both with the widened lanes and
tracks 1 um wide, and a bow of a full 1 % across 146 um is far larger than the slope that the drawn order rejects.

## The drawn signal path

The buffer, the bias, the deglitch filter, the ON-line filter and the clamp are each drawn by one Magic Tcl
script under `layout/`, from the kit's device generators, and `make layout` writes and extracts each GDS beside
the ladder's (`build/layout/NAME.gds` and `NAME.ext.spice`, capacitance only). The scripts share
`layout/draw.tcl`, which stacks rows of generator devices with their guard rings joined, drops each source and
drain stripe to a metal2 bus below its row, raises each gate to a bus above it, and joins a net's buses with a
metal3 spine at the block's left edge that carries its port label. Every bench of the whole DAC simulates these
extractions, the mismatch samples included; only the level shifters and drivers stay schematic.

| Block | Matching | Area | Row on the block alone | tt | ss | ff | Limit |
|---|---|---|---|---|---|---|---|
| cadrung_buffer | pair and mirror each a cross quad of eight fingers a device with a dummy at each row end, the current sources in one row, C1 and R1 away from the pair | 46,789 um2 | phase margin as a follower into 5 pF, INP through the filter | 83.7 deg | 90.6 deg | 78.7 deg | at least 50 deg |
| cadrung_bias | M5 centred among the eight units of its K device, R1 one strip, the start-up branch beside them | 15,356 um2 | start-up from EN to half the 2 uA design current | 0.23 us | 0.26 us | 0.19 us | at most 5 us |
| cadrung_deglitch | four resistor strips and four MIM squares, each in one orientation, bottom plates on AVSS | 5,724 um2 | corner frequency through the ladder's 25 kOhm | 801 kHz | 668 kHz | 984 kHz | 557 to 1035 kHz |
| cadrung_hold | twenty resistor strips and four MIM squares, each in one orientation, bottom plates on AVSS | 11,757 um2 | corner frequency from AVDD to ON with 1.4 pF of gates | 13.7 kHz | 11.8 kHz | 16.5 kHz | 10.5 to 19.5 kHz |
| cadrung_clamp | two fingers around one OUT stripe in their own substrate ring | 192 um2 | on-resistance sinking 80 uA | 70.4 Ohm | 62.4 Ohm | 76.5 Ohm | at most 125 Ohm |
| | | | leakage, gate at AVSS and VOUT at 1.2 V | - | - | 0.64 nA | at most 1 nA |

The figures come from the `signoff run` of each block's configuration (`signoff/cadrung_NAME.toml`) on a clean
clone of revision 3aeff1c. The buffer's and the bias's rows are locked; the filters' and the clamp's are the
project's own, in limits files of their own with the lock's three corners. A filter's band is 30 % either side of
its design value (796 kHz, and 15 kHz for the ON line), since the kit's resistor and capacitor corners alone move
RC by about 25 %. The clamp's limit follows from holding VOUT within 10 mV of AVSS against the buffer's pull-up,
50 uA at the bias's design current and up to 80 uA at its fast end.

The buffer's loop bench takes PBIAS from the drawn bias and drives INP through the ladder's 25 kOhm, the filter's
68 kOhm and the filter's 2.1 pF, as in the DAC. Fed from a fixed 2 uA at ss and -40 C, where the bias gives
1.4 uA, the loop crosses unity at 13 MHz with 30 deg, and through 93 kOhm with no capacitor it reads 42 deg at
ff; both are noted in the design failures notes.

The circuit faults change the schematic and the layout script alike, so the extraction that each bench
simulates carries the slip. The buffer's layout fault, `tests/faults/buffer_pair_centroid.patch`, types one
drain stripe of the input pair as the other device's, which both breaks the common centroid and draws M1 with
six fingers and M2 with ten. LVS catches it in the buffer's configuration, since netgen compares each device's
width after merging its fingers (112.5 and 187.5 um against 150 um). A centroid broken with the fingers' counts
kept would pass every check, since the extraction holds no process gradient.

![Drawn buffer](doc/buffer_layout.png) ![Drawn bias](doc/bias_layout.png)
![Drawn deglitch filter](doc/deglitch_layout.png) ![Drawn ON-line filter](doc/hold_layout.png)
![Drawn clamp](doc/clamp_layout.png)

The pictures are drawn from the GDS by `layout/plot_layout.py` at 2.7 pixels per um.

## Simulation time

Each bench prints its CPU time at the end of its log, beside the budget of the plan for that bench. The figures
below are from one whole CI run, `.ci/run` on a clean clone of revision 5d57d58 with an empty HOME, on 8 cores with
nothing else running. The static bench steps the code once a second in a transient, because under the HSPICE
compatibility mode that `signoff` sets for ngspice, a DC sweep solves every point from a cold start. Every
transient bench runs its own wake-up of 6.5 us from PD release, with the 4 MHz clock, and takes its final values
from the first window after READY in which VOUT has settled; the benches of code steps stop CLK after READY.

| Bench | CPU in CI at its slowest corner | Other corners | In the CI of 7f9c525, schematic blocks | Bench's own budget |
|---|---|---|---|---|
| static | 258 s at ff | 43 s at tt, 39 s at ss, 30 to 116 s a mismatch sample | 228 s at ff | 60 s |
| function | 276 s at ss | 238 and 234 s | 275 s at ss | 240 s |
| carry | 367 s at ss | 341 and 317 s | 319 s at ss | 600 s |
| carry_low | 343 s at ff | 342 and 341 s | 304 s at tt | 600 s |
| wakeup | 228 s at tt | 227 and 207 s | 224 s at tt | 180 s |
| wakeup_ramp | 352 s at ss | - | 273 s at ss | 180 s |
| settling | 351 s at tt | 347 and 319 s | 330 s at tt | 180 s |
| spur | 608 s at ss | 599 and 571 s | 502 s at ss | 180 s |
| active | 194 s at tt | - | 161 s at tt | 180 s |
| powerdown | 139 s at ff | - | 115 s at ff | 180 s |
| sequencing | 92 s at ff | 74 s at ss | 64 s at ff | 60 s |
| shifter | 23 s at ss | 22 and 22 s | 25 s at tt | 60 s |
| stability, psrr, startup, follower | under 10 s | under 10 s | under 5 s | 20 to 60 s |
| model | 254 s of ngspice analysis and 34 s in Python, at tt | - | 37 s and 33 s | 5 min |
| logic, flow | 62 s of place and route | - | 68 s | 10 min |

That run took 1855 s from start to end, with 147 minutes of CPU in the cadrung configuration's simulations, and
passed. The CI run of 7f9c525, before the signal path was drawn, took 1366 s with 128 minutes. The five new
configurations take 12 to 34 s each (DRC, LVS, extraction and their rows, the faults included) and end within
the first 70 s of `make check`, beside the ladder's and the whole DAC's, so they add almost no wall time of their
own. The time goes into the whole DAC's benches, which now simulate the drawn blocks finger by finger: the
buffer's extraction holds 115 transistors where its schematic has 17, since each finger and each copy of a unit
is its own device. Against the CI of 7f9c525 the transient benches took 0 to 44 % more CPU at their slowest
corner, most of them 13 to 29 %, and the model's mismatch deck, which holds 60 copies of the bias, buffer and
clamp in one netlist, took 196 s of analysis in place of 11 s. The spur run at ss passed the plan's 10 minutes of
CPU for a single run by 8 s, and the whole CI passed the plan's 25 minutes; both stand in `signoff/pending`
(budget:ci). The same
configurations, run side by side on a clean clone of 3aeff1c without pytest, took 1430 s, and a second CI, of
0bcfda3 with the same circuits and other runs sharing the machine for part of it, took 2148 s, and a third, of
865012c with nothing else running, 2334 s with 188 minutes of CPU (the spur run at tt 708 s). Earlier clean runs
of one revision on this machine differed by up to 30 % in CPU time (the clean-clone signoff runs of 6d86125 and
3732443). The spur bench costs more than the others for the same run length because the DVDD ripple and the clock
drive the package model of the grounds at every edge. At ff the static bench stays over its budget, because
ngspice rejects the step into about 250 of the codes and recovers through short steps (budget:static_ff in
`signoff/pending`). Every bench runs slower in CI than alone, since eight simulations share the machine.

No solver setting of any bench was changed to save time. These were tried, each by `signoff sim` at one or two
corners, the spur trials on top of revision 3732443 and the others during the change that became 1d0acca, and
none but the first was kept:

| Setting tried | Bench | Figure moved | CPU |
|---|---|---|---|
| CLK stopped after READY (kept: a stimulus, not a solver setting) | function, tt | error 0.14262 to 0.14262 LSB, kick128 unchanged to 0.0001 LSB | 619 to 297 s |
| itl4 500 in place of 100 | static, ff | levels within 0.0006 LSB | 226 to 353 s |
| itl4 30 | static, ff | levels within 0.0006 LSB | 226 to 230 s |
| codes stepped in Gray order | static, ff | levels within 0.0006 LSB | 226 to 282 s |
| DVDD ripple from 5 us in place of 0 | spur, tt | 0.00274 to 0.00273 LSB | 545 to 531 s (batch 1) |
| two ripple periods in a 10 us run in place of four in 12 us | spur, ss and tt | 0.00288 to 0.00491 LSB at ss, 0.00274 to 0.00272 LSB at tt | 514 s at tt (batch 2) against 545 s (batch 1) |
| ngspice's default vntol in place of 1e-7 | spur, tt | 0.00274 to 0.00273 LSB | 604 s (batch 2) against 545 s (batch 1) |
| largest step 5 ns, then 10 ns, in place of 2 ns | spur, ss | 0.00288 to 0.00288 and 0.00288 LSB | 600 to 588 and 521 s (batch 3) |
| the same at tt | spur, tt | 0.00274 to 0.00272 and 0.00272 LSB | 565 and 558 s (batch 3, no run of the deck as it is) |

The static trials ran beside seven other runs, and the spur trials in three batches of four or five runs at once,
so their CPU times compare only within a batch. The longest benches' rows of the project's own come first in
`signoff/cadrung.toml`, since signoff starts the runs in the order of the rows; the locked rows come before them.

## Using it

You need the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, Yosys with read_slang,
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), KLayout,
Python 3 with pytest, NumPy and matplotlib, and `signoff`, the project's sign-off command, on the path. Two commands
cover normal use:

```
make sim CORNER=tt TEMP=27   # every static and transient bench at one corner
make check                   # build from source, pytest, then signoff run on every configuration
```

`make sim` accepts the corners tt, ss and ff and stops with an error for any other name. `make mc SEED=7` runs the
static bench over 30 fixed-seed mismatch samples. `make codes` writes the CODE pin sources of the function and
carry benches from the code walks in `benches/gen_codes.py`. `make netlists`, `make logic` and `make layout` build the leaf
netlists, the synthesised logic, and the GDS and capacitance-only extraction of the ladder and of each drawn
block into `build/`. `make crossings` runs the corners that CI
does not take, once, from `crossings/cadrung_crossings.toml`, and its figures are in the design note on
crossings. `make flow` places and routes the logic into `build/flow`. `make model CORNER=tt` fits the error and
noise model at one corner and compares it with the transistors, in about 3 minutes. `make datasheet` runs
`signoff run` on each configuration where `build/` holds none and writes `doc/datasheet.md` with its plots
through `python3 -m cadrung.datasheet`.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which CI prints at the end of its run.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | ladder, core and macro netlists; the ladder is generated by `spice/gen_ladder.py` |
| `layout/` | the Magic scripts of the ladder and of the signal path's blocks with their shared row drawing, the extraction script, the ladder's placement search and the script that draws the pictures |
| `rtl/` | the sequencer and decoder, its Icarus testbench and its reset test |
| `flow/` | synthesis script, netlist writer, and the OpenROAD configuration, constraints and flow script of the logic |
| `benches/` | ngspice testbenches and their fixtures, with the CODE sources that `benches/gen_codes.py` writes; `benches/model/` holds the model's block decks |
| `cadrung/` | INL, glitch, bus, wiring and gradient arithmetic, the bench post step, the error and noise model and its runs, the logic and flow benches, and the datasheet generator |
| `tests/` | pytest tests and planted faults |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | the configuration of the corners run once outside CI |
| `doc/` | the datasheet and its plots (generated by `make datasheet`), design review, design failures, crossings and the layout pictures |
