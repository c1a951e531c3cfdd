Design failures
===============

Each note gives a failure met while the design was brought up, its cause and its fix.

Bias pair gate left floating
----------------------------

With EN low, the gate line of the bias's NMOS pair had no path to either rail and drifted up with leakage, so
the pair conducted a little and the bias did not sit in a defined power-down state. A small NMOS now holds the
pair gate at AVSS while EN is low, beside the clamps on PBIAS and NBIAS.

Shifter stuck at its hardest flip
---------------------------------

At the fs corner, -40 C, DVDD of 1.62 V and AVDD of 3.6 V, the pull-down of the level shifter could not
overcome the cross-coupled PMOS load, so the latch kept its old state. The latch load was made weak and long,
and the pull-downs were widened until they win by about three to one at that corner. The ``shifter`` bench
holds the delay into the driver, and the case was run once at fs and -40 C outside CI.

Latch leaning with DVDD absent
------------------------------

With AVDD up and DVDD at 0 V, the first cut of ``cadrung_pdshifter`` settled into whichever state its latch
leaned to, so a bare AVDD ramp could leave the macro awake with random legs. A weak AVDD-side pull-up, weaker
than the latch load and drawing under 0.5 uA while active, now takes it to power-down whenever DVDD is absent,
and an extra NMOS clears the opposite node once the pull-up has raised it.

PD release on a clock edge
--------------------------

In the first transient runs the PD release and a CLK edge fell at the same instant. The two synchronising
flip-flops then saw data and clock change together, and the simulated count depended on the time step. A real
release is asynchronous to CLK, so the benches now start the clock 60 ns late, and no edge coincides with the
release at 1 us.

Function bench blind to swapped binary bits
-------------------------------------------

The written codes 128, 1023, 512, 511, 256, 768 and 640 all have their lower seven bits equal, so a reversed
b[6:0] between the logic and the core would have passed every row. The ``function`` bench now also writes 597,
307 and 783, which give every binary bit its own pattern, and voids the run unless every BR and SR line at the
core matches its CODE bit.

ON line still charging at PD release
------------------------------------

The held-on gates are fed through the ON filter, whose time constant is about 11 us. With AVDD ramped
in 10 us and PD released at once, ON was still far below AVDD at READY, and the held-on FETs were nearly off
at ss and -40 C. A PMOS in ``cadrung_hold`` now bypasses the filter resistor while PD_AV is high, so ON follows
AVDD in power-down. The ``wakeup_ramp`` bench releases PD as AVDD reaches 3.0 V.

Static guard voiding mismatch samples
-------------------------------------

The first mismatch run of the static bench lost 2 of its 30 samples, because the guard compared VOUT at code 512
with its ideal level and the untrimmed buffer offset moved that level by up to 11 LSB. The guard now holds the
midscale level within 8 LSB of the line through codes 128 and 1023, and the span within 2 % of ideal. A DAC that
is asleep, clamped or missing a segment still voids the run, and the offset is printed as ``offset_lsb``.

Bench constants shadowed by node names
--------------------------------------

The benches passed the corner's reference to their control scripts as a constant named ``vref``, and ngspice
took the node VREF of the same name instead, so the LSB followed the reference node through the run. The
constants are now named ``vref_level``, ``dvdd_level`` and ``avdd_level``, apart from every node.

Measure at the last time point
------------------------------

The function bench read the gate lines of its last code at the final time point of the transient, where the
measure fell outside the simulated interval and voided the run. The lines are now read 10 ns before the end of
each window.

Charge kick at the buffer enable
--------------------------------

While the buffer was off, the drain node of its second-stage pull-up was parked at AVDD. At the enable, that node
discharged through the enable switch into VOUT, which rose by 19 mV for a few nanoseconds against the clamp
(``wakeup`` bench, tt). The node is now parked at AVSS, where the clamp holds VOUT, and the peak before release
fell to 5.0 mV at tt, 2.9 mV at ss and 7.7 mV at ff (``wakeup`` bench), against the 10 mV that the clamp is sized
for.

Settling guard at code 0
------------------------

At ff and 85 C the buffer settles at 13.6 mV for code 0, 11.6 LSB above its ideal level, because its output
stage leaves saturation near AVSS. The settling bench's guard held the low level within 8 LSB of 0 V and voided
the run. Code 0 lies below the range that the buffer is specified for (0.15 to 1.2 V), and a sleeping DAC also sits
near 0 V, so the guard now only asks the low level to fall below the level of code 128. The high level, READY and
the AVDD current still guard the run. The settling time is measured to the band around the low level reached.

Function bench held back by its code source
-------------------------------------------

The first function bench drove CODE from an XSPICE vector source through DAC bridges. ngspice then cut trtol to 1
for the whole circuit, and the run took 1356 s of CPU at tt. The CODE pins are now driven by PWL sources with the
same 2 ns edges, and the same figure (0.147 LSB) came out in 675 s.

Static sweep solved from a cold start at every code
---------------------------------------------------

The static bench took 170 to 254 s of CPU a run against its 60 s budget, with dynamic gmin stepping at most
codes. For SKY130, ``signoff`` runs ngspice in its HSPICE compatibility mode, and in that mode a DC sweep solves
every point from a cold start instead of from the previous point. A sweep of codes 128 to 191 took 155 Newton
iterations a point in that mode against 16 in ngspice's own mode, and the upper codes up to 360, with gmin
stepping at 40 of 64 points (runs by hand of the static deck at tt). Nodesets on the bias loop only halved the
count at the low codes. The bench now steps the code once a second in a transient with backward Euler steps of
one second, so each code starts from the last one and the capacitors add at most 2e-12 S. Its levels agree with
the DC sweep within 1.6e-5 LSB at every code, and the run takes 14 s at tt and 23 s at ss (``signoff sim``).
At ff ngspice still rejects the step into about 190 of the 896 codes and recovers through short steps, so the
run takes 140 s there, which stays over the budget.

Output kick at clamp release
----------------------------

The clamp held VOUT at AVSS while the enabled buffer's loop sat saturated, with the first stage near 0.3 V and the
output NMOS off. At release the second stage's 40 uA pull-up charged the 5 pF freely, and VOUT reached 0.53 V at
tt and 0.67 V at ss before the loop took over, 447 LSB above the final level at code 0. While the clamp is on, a
small NMOS in ``cadrung_buffer`` now grounds the first stage's mirror, so the first stage rests at its top, the
output NMOS sinks the pull-up current beside the clamp, and at release VOUT rises from below. The ``wakeup_kick``
row holds the peak above the final level at code 0, and the function bench prints it at code 128.

Faster first stage overshooting at release
------------------------------------------

Doubling the first stage's current and pair width met the settling stretch at ss (4.60 us against 6.36 us),
but near full scale the faster stage let the output run past VIN at the pull-up rate after release, 62 LSB above
final at code 1023 and ff. The change was reverted, and the settling stretch stays unmet at ss.

Major-carry glitch through the deglitch filter
----------------------------------------------

At the carries 127/128 and 511/512 a thermometer leg reached LOUT 20 to 25 ns before the binary section's change
had crossed its chain of arms and node capacitances. LOUT moved by 24 to 35 LSB for about 40 ns, and the filter
spread that but kept its area, so VOUT moved by 6 to 8.5 LSB. Each thermometer leg is now driven by
``cadrung_legdriver``, which turns the leg on as its input reaches a tap of a poly delay line and off as it
reaches the line's end. A single delay for both edges left 1.7 to 2.5 LSB, a make-before-break order inside the
leg gave a share that moved with the code, and a delay built from MIM capacitors drifted apart from the ladder's
poly over corners. The poly line brings the glitch to about 1.1 to 1.3 LSB (``function`` bench), short of the
1 LSB row, because the binary section's response has a fast part and a slow tail that one delay cannot match.

Leg delay tuned on estimated wire loads
---------------------------------------

The leg drivers' delay lines were first matched to the ladder with its estimated 5 to 10 fF node loads. With the
extracted ladder in the DAC the glitch rose to 3.8 LSB at tt (``function`` bench), now with the binary section
arriving first. The tap and end of each line were moved from 744 and 1244 um to 300 and 900 um on a core deck
with the extracted ladder, which gives 0.95, 1.30 and 1.19 LSB at tt, ss and ff (clean-clone CI run of
ebbff17).

Spur figure made of drift
-------------------------

The spur bench's figure (0.0011 LSB) was the slow drift of the ON line across its window, near the simulator's
tolerance, with ideal grounds. The bench now returns AVSS and DVSS through a package model with the substrate
between them, takes the drift out as the change of the mean from the first to the last ripple period, and averages
the rest over four periods. At tt the 1 MHz part is 6.5e-5 LSB with ideal grounds and 0.0025 LSB through the
package, and the figure moves by 1.5 % between reltol 1e-5 and 1e-6 (runs by hand of the spur deck).

Settling guard voiding mismatch samples
---------------------------------------

In the crossings run, five mismatch samples of the wake-up at code 0 each at tt and ss, the fifth sample at both
corners was voided, because the settling bench held the level of code 1023 within 8 LSB of ideal and the
untrimmed offset put it 8.4 and 8.1 LSB low. The guard now allows 32 LSB, which a sleeping output or a lost
segment still exceeds by far.

Delay loaded straight on the shifter
------------------------------------

The first leg driver hung its RC delay directly on the cross-coupled shifter's output, whose weak load then
slowed the shifter by tens of nanoseconds. An inverter now drives the delay line, and the shifter sees one small
gate.

Ideal capacitor in the unit cell
--------------------------------

LVS of the drawn ladder refused the unit's estimated 5 fF wire load, an ideal capacitor in
``xschem/cadrung_unit.sch``. Once drawn, the unit takes its wiring from extraction, so the capacitor was removed.

Metal3 area on the dummy cells
------------------------------

Magic's rules flagged the minimum metal3 area on the floating pads of the dummies' resistor feet. The pads were
enlarged.

LOUT pin stub crossing a track
------------------------------

The LOUT pin stub was first drawn after the channel tracks were assigned, so it could run into another net on
its track. LOUT now reaches the array's left edge before the tracks are assigned.

Bus solver reading high
-----------------------

The bus figure first read two parallel bars 4 % high, because current was injected evenly across a via tap. The
taps are now tied together, as the via stacks tie them. The solve also ran about 700 times slower while OpenBLAS
threads competed with the simulators, so both layout modules pin OpenBLAS to one thread.

Decoder bound counting the output delay
---------------------------------------

The first flow run reported -11.7 ns of setup slack at the slow corner. The 10 ns bound from CODE to t and b was
written as a plain ``set_max_delay``, and OpenSTA subtracts the 20 ns output delay of the same ports from it. The
bound is now 30 ns, so 10 ns remain for the decoder itself, and the worst setup slack is 8.1 ns.

Routed logic in power-down
--------------------------

The power-down current was first judged with the synthesised netlist alone. With the routed netlist in its
place, one run at ff gave 2.52 uA against 0.41 uA. Leaving the ports unbuffered removed 13 cells but did not
change the figure. The flow had padded the flip-flop paths with 14 hold delay cells for a 0.5 ns hold
uncertainty, and built the clock tree from clkbuf_8, with three delay buffers and a small tree on the branch that
runs ahead of the clock gate, which switch at 4 MHz while PD is high. With the hold uncertainty at 0.05 ns (hold
is checked on one edge, where the source's jitter cancels), clkbuf_1 and clkbuf_2 only, no dummy loads and no
latency balancing, the routed netlist holds no delay cells and three clock buffers ahead of the gate, and one
run at ff gave 0.514 uA, under the 1 uA limit.

Mismatch seed ignored
---------------------

The model's first mismatch samples of the unit cell did not change with the seed. The seed option stood after
the include of the signoff header, and ngspice keeps the first seed option that it reads. The seed now stands
ahead of the header, and the kit's mismatch switch after it, since ngspice keeps the last value of a parameter.

Undefined noise of fully-on switches
------------------------------------

The first noise sum failed on undefined parts: the kit's nfet_g5v0d10v5 model gives a fully-on device a
negative channel noise. The ladder's switches now take thermal noise from their fitted on-resistance, and the
channel noise of the other fully-on NFETs (drivers, shifters, clamp) is dropped, named in noise_dropped.txt of
the run, and said so in the model's output. Any other undefined part still fails the sum.

Second planted fault too weak
-----------------------------

The first second circuit fault drew the buffer's tail device short. It moved the model's follower term, but no
row failed at any corner, so it could not serve as a caught fault. The planted fault is now the input pair drawn
one tenth as wide, which fails the follower error row at tt and ss.

Datasheet looking for the model's figures in the wrong log
----------------------------------------------------------

The first ``make datasheet`` after a whole signoff run stopped at the model section: the generator read figures
from run.log and post.log, as the ngspice decks write them, while signoff keeps a command bench's output in
command.log, and the generator's own test case had been written with a run.log for the model. The generator now
also reads command.log, and the test case writes the model's figures where signoff puts them.

Tests needing the synthesised netlist
-------------------------------------

Once the logic bench also ran the synthesised netlist, ``make test`` on a fresh clone failed: its test looked
for build/logic/cadrung_logic.v, which only ``make logic`` writes, and ``make check`` had hidden it by building
the logic first. The test target now depends on the logic.

ON line creeping after the release
----------------------------------

With the wake-up shortened, the wakeup bench at ff found VOUT still moving 0.011 LSB/us 3 to 4 us after the
clamp release, just over the 0.01 LSB/us that a final value needs. The legs' switching at the release pumps the ON
line through the held-on FETs' gates, 0.23 V above AVDD with its 4 pF, and the line then recovers through its
11 us filter, which moves the held-on switches' resistance. A filter of 20 pF and 0.5 MOhm, the same 15 kHz
corner, cut the pump to 58 mV and the slope 2.7 us after the release from 0.012 to 0.003 LSB/us (two runs of the
wake-up at ff by hand). It also doubled the carry glitch: in the carry bench at tt the worst carry went from 1.30
to 2.06 LSB and the major carry from 0.92 to 1.75 LSB, because the thermometer legs' delay lines had been timed
with the ON line's dip at a carry, which partly cancels the glitch. The filter was put back, and the wakeup bench
runs to 12 us, so that its settled window at ff falls inside the run.

Function dwells too short at ss
-------------------------------

The first function deck with settled windows held each code 3.5 us, and at ss no code after the first found a
window below 0.01 LSB/us. After a step of 100 to 250 codes the output's tail at ss still moves about 0.02 LSB/us
3 us later. The codes are now held 4.5 us, and the major carry 3.5 us, since its glitch adds its own tail.

Carry levels unsettled after 1.5 us
-----------------------------------

The first carry walk held each code 1.5 us and stopped at the first level: 1 us after the carry from 767 to 768
at tt, with the 20 pF ON filter then on trial, VOUT still moved 0.2 LSB/us, because the glitch of a carry recovers through the filter and the buffer, and
a jump of 128 codes between carries moved 3.7 LSB/us. Each carry now dwells 2 us and each jump 0.2 us longer for
each doubling of its size. Twenty-six dwells then take about 60 us, over the run budget, so the walk is split into
the carries to bits 6 to 9 and those to bits 1 to 5, one deck each.

In the first clean-clone sign-off run of the two decks (revision 6d86125) the carry bench at ss gave no value:
after the carry from 768 to 767 VOUT undershot by 1.2 LSB and 2 us later still moved 0.052 LSB/us, over the
0.05 LSB/us that the glitch step takes as settled, and the carry_low bench stopped the same way at 18.3 us with
0.057 LSB/us. Each carry now dwells 2.5 us.

Swapped bit lines after the function codes were cut
---------------------------------------------------

The function bench's codes 597, 307 and 783, which gave each binary bit its own pattern, were dropped to keep the
deck within its run budget. A reversed b[6:0] is now caught by the carry benches: every one-code carry of the walk
must step by one code in its direction, and with b[6:0] reversed the carry from 513 to 514 steps by -32 codes and
voids the run. The function bench still compares every BR and SR line with its CODE bit.

Input pair's body on AVDD couples AVDD into the filter
------------------------------------------------------

The first redesign of the buffer for its offset and noise budgets took a wide PMOS pair (W 150 um, L 6 um, 900
um2 each) with its n-well on AVDD. The body effect raised its gate-source voltage by about 0.5 V at 0 V in, so a
long NMOS mirror in strong inversion (W 40 um, L 20 um) kept the pair saturated while stage1 rose to 1.45 V. At
tt the noise fell to 38.9 uV and the offset sigma to 0.58 mV, but the psrr bench gave 31.9 dB against its 40 dB:
each pair device's 0.19 pF of gate-to-well capacitance couples AVDD into INP, whose source is the filter's 73
kOhm behind the ladder. With the well on the ON line, the held-on gates' filtered AVDD, the bench gave 49.0 dB.
The pair's body went back to its tail, and the mirror took W/L 20, so that its gate sits 0.3 V under the tail at 0
V in at every corner. All of these were runs of a scratch follower fixture and of the psrr
bench at tt by hand.

Folded first stage overshoots at a full-scale step
--------------------------------------------------

A folded-cascode first stage (the pair into NMOS sinks, NMOS cascodes, a PMOS cascode mirror on a resistor) gave
a floor of 1.4 mV at code 0, a follower error under 0.003 LSB and 72.4 dB in the psrr bench at tt, but in the
scratch follower fixture its rising full-scale step overshot 50 to 90 LSB at every corner and its fall to code 0
took 10 to 19 us. Stage1 swings up to 3 V at the floor, and the large pair's gate charge is pushed into the
filter's node when the tail catches up with the input after slewing. Two diode-connected NMOS holding stage1
under about 1.5 V cut the fall to 3.5, 6.9 and 2.0 us (tt, ss, ff) but left the overshoot. It was not kept.

First stage running ahead of the output on a rising step
--------------------------------------------------------

With the 900 um2 pair and 4 pF of Miller capacitance, a 24 uA tail made the rising full-scale step overshoot 65
LSB at tt and 139 LSB at ss in the scratch follower fixture. Stage1 then falls faster than the pull-up can raise
OUT, the output NMOS turns off, and the pair's gate charge lifts the filter's node when the tail catches up. With
a 20 uA tail and a 40 uA pull-up the step was clean at 4.05 pF but overshot 16.6 LSB at ss with 3.5 pF and 2.7
LSB with 4.6 pF, so the margin was thin both ways. The pull-up takes 50 uA, and the step stays clean from 3.2 to
4.05 pF at every corner.

Enable plateau above the floor at code 0
----------------------------------------

With the 50 uA pull-up, the buffer's enable sends the pull-up current into the clamp until stage1 has risen and
the output NMOS takes it: 4.3 mV at ss against the 3.87 mV floor, so wakeup_kick read 0.385 LSB at ss in the
settling bench, against -0.32 LSB before. Parking stage1 at AVDD while the buffer is off removed the plateau but
gave a 4.85 mV spike at the enable instead (0.83 LSB). The clamp FET was widened from 20 to 30 um: the plateau
is 3.3 mV at ss and the row reads -0.09 LSB there (runs of the settling and wakeup benches at ss by hand).

Carry glitch: shields between the drawn ladder's lanes
------------------------------------------------------

The fourth attempt at the carry glitch began by timing the binary legs. In a scratch bench that steps the leg
inputs of cadrung_core with 2 ns edges from the operating point, the switch gates of the carry from 527 to 528
cross half of AVDD within 1.6 ns of each other at tt, 1.9 ns at ss and 1.5 ns at ff, every turn-on edge
before every turn-off edge, while VOUT dips 2.65, 2.40 and 3.54 LSB the wrong way. With the ladder's
schematic in place of its extraction the same carry dips 0.2 LSB at tt, and with the extraction's coupling
capacitances from the legs' middle nodes to any other signal net put to ground it dips 0.31 LSB. The wrong-way
glitch comes from the drawn ladder: each held-on top cell takes its leg's middle node down a 470 um metal3 lane,
2.24 um from the next column's lane, which may carry a binary node (13 to 14 fF between b3_mid and N4, b2_mid and
N5, b5_mid and N6). Metal3 shields in every column's free slot, tied through a metal2 strap to the dummy columns'
AVSS lanes, cut the carry from 527 to 528 to 1.33 LSB at tt (DRC and LVS clean), but loaded the binary nodes, so
the thermometer legs' delay lines no longer matched and the major carries rose to 5.4 to 5.9 LSB and the carries
to bit 6 to 1.8 and 3.0 LSB. With the shields in place, the thermometer legs' delay lines lengthened 1.2, 1.4
and 1.6 times left the major carries (127, 511 and 767, up and down) at 4.2 to 5.0, 3.6 to 4.3 and 3.9 to 4.1
LSB at tt: the longer lines cut the up carries' early turn-on but made the down carries' turn-off late, and no
single scale brought both under 3.5 LSB, since the shielded binary section's step is slower and more spread than a
thermometer leg's. The shields were not kept. The
next attempt is the shields with separate turn-on and turn-off taps timed again, and delays for the binary legs
sized from the shielded section's own response.

The same scratch bench at tt shows what the redesigned buffer did to the carries: with the former buffer the major
carries (127, 511 and 767 up and down) and 575 to 576 read 0.9 to 1.3 LSB and 527 to 528 2.52 LSB, with the present
one 1.7 to 1.9 and 2.84 LSB. Its loop crosses unity at 3.4 to 6.1 MHz against 1.3 to 2.2 MHz, and no longer
smooths the two lobes of a carry. A Miller capacitor of 7.2 pF brought them to 1.5 to 1.7 and 2.47 LSB, and a
filter resistor 1.5 times as long to 1.2 to 1.4 and 2.26 LSB; neither was kept, since each slows the wake-up and
the settling that the present buffer gained.

Mirror gates slow the clamp release
-----------------------------------

With the mirror at W 160 um and L 8 um (1280 um2 each) the wake-up at ss took 6.00 us and the peak at code 128
read 0.34 LSB, against 5.64 us and 0.10 LSB with the former buffer. While the clamp holds OUT, the small FET that
grounds the mirror empties the mirror's 7.4 pF of gate capacitance, and at the release the pair refills it before
stage1 can come down, 0.35 us at ss. At W 120 um and L 6 um, the same W/L of 20, the wake-up took 5.69 us and the
peak 0.007 LSB at ss, for an offset sigma of 0.67 mV in place of 0.62 mV (settling, function and wakeup benches at
ss by hand, and the scratch follower fixture at tt).

Deglitch filter slow once drawn
-------------------------------

The first drawing of ``cadrung_deglitch`` split the 324 um resistor into eight 40.5 um strips in series, to keep
the block short. Each strip's two heads add about 1.2 kOhm beside its body, so the drawn filter read 697 kHz at tt
in the ``deglitch`` bench, 12 % under its 796 kHz design value, and 579 kHz at ss, 4 % inside the row's 30 % band.
The schematic now holds four 68 um strips in series, drawn as such, so the heads are part of the design: the
extracted filter reads 801 kHz at tt (``signoff run signoff/cadrung_deglitch.toml``, during this change).

Latch-up and implant rules on the drawn buffer and bias
-------------------------------------------------------

The first drawing of the buffer had the pair's fingers 37.5 um wide and the mirror's 30 um, in one row each. The
middle of such a finger lies more than 15 um from its guard ring, and Magic's rules LU.2 and LU.3 failed on both.
Each pair and mirror now sits in two rows of half-width fingers, as a cross quad, and the output device has twenty
fingers of 20 um. In the bias, two nfets whose rings share one line put their HV implants 0.68 um apart, where
hvntm.2 asks for 0.7 um. Unlike devices, and every pair of nfets, now stand 0.8 um apart with the gap filled with
tap, so their rings still join.

Buffer loop at a bias it never sees
-----------------------------------

The first ``buffer_loop`` bench fed PBIAS from a diode of the bias's unit at a fixed 2 uA, and drove INP through
93 kOhm alone. At ss and -40 C the loop then crossed unity at 13 MHz with a phase margin of 30 deg, on a shelf
of loop gain near 2 dB from 3 to 10 MHz, and at ff the pure resistance gave 42 deg (38 deg on the schematic). In
the DAC the bias gives 1.4 uA at ss, not 2 uA, and INP sits on the filter's 2.1 pF. The bench now takes PBIAS from
the drawn bias and drives INP through the filter as drawn, and reads 85, 92 and 80 deg at tt, ss and ff. The
shelf is real, though: a bias 1.4 times its ss value at -40 C would bring the margin near 30 deg, so the bias's
spread is part of the buffer's stability.

Buffer wiring lifts VOUT in the supply ramp
-------------------------------------------

With the first drawing of the buffer in every bench, the sequencing bench read 11.3 mV at ss and 7.4 mV at ff
(clean-clone signoff run of bed213e), against a 10 mV row and 2.1 mV with the schematic. Each channel's buses
were in alphabetical order, which put OUT beside ENB, and ENB follows AVDD in power-down: 19 fF between them
lifted OUT while AVDD was still below the clamp's threshold. Swapping the buffer alone back to its schematic
brought the figure to 2.3 mV, and the other four drawn blocks moved it by under 0.1 mV each. The buffer's
channels now run OUT, AVSS and the first stage's nets at their lowest tracks, away from ENB. OUT keeps 4.6 fF to
ENB and comp 0.4 fF, against 19 and 9 fF before, and runs of the sequencing bench by hand read 6.4 mV at ss and
4.1 mV at ff. The rest of the gap to the schematic was not traced.

Widened ladder lanes raise the carries
--------------------------------------

The held-on cells' long metal3 lanes were widened from 0.42 to 1 um, and the channel tracks from 0.5 to 1 um,
to bring the worst ladder net from 100.5 to 48 Ohm. In runs of the carry and carry_low benches by hand at tt,
with the drawn signal path in place, the two rows read 1.89 and 2.84 LSB with neither change, 2.23 and 3.18 LSB
with the wider lanes alone, 2.20 and 3.20 LSB with the wider tracks alone, and 2.59 and 3.54 LSB with both.
Each adds capacitance on the middle and binary nodes, which shifts the legs' timing against the thermometer
delay lines. Only the wider lanes were kept, for 65.2 Ohm (row ``ladder_wiring``). An order of the cells found
against a full 1 % bow as well as the slope, which kept every leg centred, read 4.31 LSB on carry_low at tt with
both changes, against 3.54 LSB for the drawn order, and was not kept either.

Wake-up overshoot at high codes
-------------------------------

The README and the datasheet said that at the clamp release VOUT passes its level by no more than the overshoot
of a small step. That came from wake-up runs of the former buffer, and the wake-up peak rows read codes 0 and
128 alone. In one run of the wakeup bench at ss through ``signoff sim`` at revision b486eb1, with the present
buffer at code 1023, VOUT peaks 27.3 LSB above its final level 1.1 us after the release. In a second run of the
same deck, from a scratch copy that also saved the inner nodes, VIN peaked 40.7 LSB above its final level 0.94 us
after the release while LOUT peaked 10.9 LSB above its own, and the pair's tail rose from 1.3 to 2.5 V as the
output came up. VOUT follows VIN to its peak, 2.2 LSB below it, so the kick enters at the filter's output as the
buffer leaves its clamped state and is not the loop's overshoot. The wake-up row still holds (5.83 us), and VOUT
is 0.12 LSB from its final level when READY rises. The documents now give the overshoot at high codes. The
circuit is unchanged, and no row holds the peak above code 128.
