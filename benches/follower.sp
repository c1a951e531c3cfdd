cadrung buffer follower error

* set the supplies
Vavdd avdd 0 {vdd}
Vsense avdd avdd_buffer 0
Venable enable 0 {vdd}

* copy the bias diodes of cadrung_bias
* Feed both diodes the tt unit current of 2 uA at every corner, so that only the devices move.
Xpbias pbias pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Ipbias pbias 0 2u
Xnbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Inbias avdd nbias 2u

* drive the input through the filter impedance
Vinput source 0 0.6
Rsource source inp 50k

* close the follower and load it
Xbuffer inp out out enable 0 pbias nbias avdd_buffer 0 cadrung_buffer
Cload out 0 5p

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.csparam vref_level={vref}

.control
echo follower: sweeping the input from 0.15 to 1.2 V
dc Vinput 0.15 1.2 0.01

* check the guard at 0.15, 0.6 and 1.2 V
let lsb = vref_level / 1024
let level = v(source)
let error = v(out) - level
let last = length(error) - 1
let middle = 45
echo follower: checking the guard
print level[0] level[middle] level[last]
let guard_low_lsb = error[0] / lsb
let guard_middle_lsb = error[middle] / lsb
let guard_high_lsb = error[last] / lsb
let iavdd_ua = i(Vsense)[middle] * 1e6
print guard_low_lsb guard_middle_lsb guard_high_lsb
if (abs(level[middle] - 0.6) gt 1e-6) or (abs(level[last] - 1.2) gt 1e-6)
  echo "follower: guard failed, the sweep missed 0.6 or 1.2 V"
  quit 1
end
if (abs(guard_low_lsb) gt 8) or (abs(guard_middle_lsb) gt 8) or (abs(guard_high_lsb) gt 8)
  echo "follower: guard failed, VOUT is more than 8 LSB from VIN"
  quit 1
end
if (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "follower: guard failed, AVDD current out of 20 to 150 uA"
  quit 1
end

* fit the end-point line
echo follower: fitting the end-point line
let slope = (error[last] - error[0]) / (level[last] - level[0])
let deviation = (error - error[0] - slope * (level - level[0])) / lsb
let error_lsb = vecmax(abs(deviation))
let offset_mv = error[middle] * 1e3
print error_lsb
print offset_mv
print iavdd_ua

* Report the CPU time against the budget
echo "follower: CPU budget 60 s"
rusage time
.endc

.end
