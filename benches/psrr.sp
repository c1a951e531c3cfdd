cadrung AVDD rejection at 100 kHz, code 512

.param code=512
.csparam code={code}
.include benches/core_fixture.spi
.include benches/core_code.spi
Vavdd AVDD 0 dc {vdd} ac 1
Vsense VOUT VFB 0

.control
op
let lsb = vref_level / 1024
let iavdd_ua = -i(Vavdd) * 1e6
let guard_error_lsb = (v(VOUT) - code * lsb) / lsb
print guard_error_lsb iavdd_ua
if (abs(guard_error_lsb) gt 8) or (iavdd_ua lt 20) or (iavdd_ua gt 150)
  echo "guard failed: output level or AVDD current out of range"
  quit 1
end
ac dec 10 10 10meg
meas ac vout_db find vdb(VOUT) at=100k
let psrr_db = -vout_db
print psrr_db

* Write the rejection over frequency for the datasheet plot
let psrr_curve = -db(v(VOUT))
set wr_singlescale
wrdata psrr.txt psrr_curve
unset wr_singlescale

* Report the CPU time against the budget
echo "psrr: CPU budget 20 s"
rusage time
.endc
.end
