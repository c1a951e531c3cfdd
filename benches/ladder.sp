cadrung ladder static transfer

.include benches/ladder_fixture.spi

.options reltol=1e-6 itl1=300
.control
* Sweep the codes of the end-point fit
dc Vcode 128 1023 1
let lsb = vref_level / 1024

* Guard the span and the reference current
* A sweep index is the code less 128, so 0, 384 and 895 are codes 128, 512 and 1023.
let gain_error_pct = ((v(LOUT)[895] - v(LOUT)[0]) / (895 * lsb) - 1) * 100
let iref_ua = -i(Vref)[384] * 1e6
print gain_error_pct
print iref_ua
if (abs(gain_error_pct) gt 2) or (iref_ua lt 5) or (iref_ua gt 30)
  echo "guard failed: span or reference current out of range"
  quit 1
end
wrdata ladder.txt v(LOUT)

* Report the CPU time
echo "ladder: CPU budget 20 s"
rusage time
.endc
.end
