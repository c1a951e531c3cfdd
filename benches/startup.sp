bias start-up and power-down current
.options reltol=1e-5
.csparam avdd_level={vdd}
.csparam span=50u

* Raise EN through its shifter at steady AVDD
Vsupply supply 0 {vdd}
Rsupply supply avdd 1
Vlogic dvdd 0 {dvdd}
Vrequest request_drive 0 PULSE(0 {dvdd} 1u 2n 2n 1 2)
Rrequest request_drive request 1k
Xshifter request enable enable_b 0 dvdd avdd 0 cadrung_shifter
Xbias enable pbias nbias avdd 0 cadrung_bias

* Tie the PBIAS load to AVDD, where the gate capacitance of the buffer pfets returns.
Cpbias pbias avdd 1p
Cnbias nbias 0 0.2p

* Copy the output mirror
Vmirror avdd mirror 0
Xmirror mirror nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ramp AVDD with EN tied high
Vramp ramp_supply 0 PWL(0 0 10u {vdd})
Rramp ramp_supply ramp_avdd 1
Rramp_enable ramp_avdd ramp_enable 1k
Xramp ramp_enable ramp_pbias ramp_nbias ramp_avdd 0 cadrung_bias
Cramp_pbias ramp_pbias ramp_avdd 1p
Cramp_nbias ramp_nbias 0 0.2p
Vramp_mirror ramp_avdd ramp_mirror 0
Xramp_mirror ramp_mirror ramp_nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* Run both cases from the EN-low operating point
echo "startup: transient"
tran 5n $&span
let iblock = -i(Vsupply) - i(Vmirror)

* Preset each crossing so that a failed measure leaves a marker.
let t_enable = -1
let t_current = -1
let t_ramp = -1
let t_ramp_current = -1

* Measure crossings and currents
echo "startup: measuring"
meas tran t_enable when v(enable)=$&avdd_level/2 rise=1
meas tran t_current when i(Vmirror)=1u rise=last
meas tran i_final find i(Vmirror) at=$&span
meas tran i_block find iblock at=$&span
meas tran i_off avg iblock from=0.2u to=0.9u
meas tran t_ramp when v(ramp_avdd)=$&avdd_level*0.9 rise=1
meas tran t_ramp_current when i(Vramp_mirror)=1u rise=last
meas tran i_ramp_final find i(Vramp_mirror) at=$&span

* Report the span for a start-up that never reaches 1 uA or does not stay there.
let start_us = (t_current - t_enable)*1e6
if (t_current lt 0) or (i_final lt 1u)
  let start_us = span*1e6
end

* Time the ramped bias from 0 V on every node, at the ramp's start
let ramp_start_us = t_ramp_current*1e6
if (t_ramp_current lt 0) or (i_ramp_final lt 1u)
  let ramp_start_us = span*1e6
end

* Print figures
let ibias_ua = i_final*1e6
let ioff_na = i_off*1e9
let iavdd_ua = i_block*1e6
print start_us
print ramp_start_us
print ibias_ua
print ioff_na
print iavdd_ua

* Report the CPU time against the budget
echo "startup: CPU budget 30 s"
rusage time
.endc
.end
