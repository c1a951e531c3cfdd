cadrung bias start-up, the bias alone

* EN rises at 1 us with AVDD steady, from the power-down state that EN low holds (PBIAS at AVDD,
* NBIAS at AVSS), so only the start-up branch can start the multiplier.
.csparam span=20u
Vavdd avdd 0 {vdd}
Ven en 0 PULSE(0 {vdd} 1u 2n 2n 1 2)
Xbias en pbias nbias avdd 0 cadrung_bias

* PBIAS carries the buffer's 35 current-source gates, about 1 pF to AVDD; NBIAS one unit's gate.
Cpbias pbias avdd 1p
Cnbias nbias 0 0.2p

* A copy of the NBIAS diode reads the reference current
Vmirror avdd mirror 0
Xmirror mirror nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 5n $&span
let t_current = -1
meas tran t_current when i(Vmirror)=1u rise=last
meas tran i_final find i(Vmirror) at=$&span
meas tran i_off avg i(Vmirror) from=0.2u to=0.9u

* Report the whole span for a bias that never reaches half its 2 uA design current or leaves it
let start_us = (t_current - 1u) * 1e6
if (t_current lt 0) or (i_final lt 1u)
  let start_us = span * 1e6
end
let ibias_ua = i_final * 1e6
let ioff_na = i_off * 1e9
print start_us
print ibias_ua
print ioff_na
.endc
.end
