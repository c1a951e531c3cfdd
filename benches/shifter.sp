level shifter and ladder switch driver timing

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vpark park 0 0

* input from a DVDD gate
Vsource source 0 PULSE(0 {dvdd} 20n 0.3n 0.3n 100n 240n)
Rsource source in 1k

* shifter with one driver on each output
Xshifter in out outb park dvdd avdd 0 cadrung_shifter
Xdriver_out out y_out avdd 0 cadrung_driver
Xdriver_outb outb y_outb avdd 0 cadrung_driver

* ladder switch gates and their wiring
Xswitch_out 0 y_out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1 m=1
Xswitch_outb 0 y_outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out y_out 0 20f
Cwire_outb y_outb 0 20f

* power-down shifter on the same input, parking the 17 shifters of the core from a supply of its own
Vavdd_pd avdd_pd 0 {vdd}
Xpdshifter in pd_av pd_avb dvdd avdd_pd 0 cadrung_pdshifter
Xpark_load1 0 load_out1 load_outb1 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load2 0 load_out2 load_outb2 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load3 0 load_out3 load_outb3 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load4 0 load_out4 load_outb4 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load5 0 load_out5 load_outb5 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load6 0 load_out6 load_outb6 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load7 0 load_out7 load_outb7 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load8 0 load_out8 load_outb8 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load9 0 load_out9 load_outb9 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load10 0 load_out10 load_outb10 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load11 0 load_out11 load_outb11 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load12 0 load_out12 load_outb12 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load13 0 load_out13 load_outb13 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load14 0 load_out14 load_outb14 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load15 0 load_out15 load_outb15 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load16 0 load_out16 load_outb16 pd_av dvdd avdd_pd 0 cadrung_shifter
Xpark_load17 0 load_out17 load_outb17 pd_av dvdd avdd_pd 0 cadrung_shifter
Cwire_pd_av pd_av 0 100f

.options reltol=1e-5
.tran 10p 240n

.control
echo shifter: running transient
run

* crossing levels
let span = 240e-9
let input_half = v(dvdd)[0] / 2
let output_half = v(avdd)[0] / 2
let output_low = v(avdd)[0] * 0.1
let output_high = v(avdd)[0] * 0.9

* Preset every figure to -1, because a failed measure leaves the vector untouched.
let rise_to_y_out = -1
let rise_to_y_outb = -1
let fall_to_y_out = -1
let fall_to_y_outb = -1
let fall_edge_out = -1
let rise_edge_outb = -1
let rise_edge_out = -1
let fall_edge_outb = -1
let rise_to_pd_av = -1
let fall_to_pd_av = -1

* delays from IN to the driver outputs
echo shifter: measuring delays
meas tran rise_to_y_out trig v(in) val=$&input_half rise=1 targ v(y_out) val=$&output_half td=20n fall=1
meas tran rise_to_y_outb trig v(in) val=$&input_half rise=1 targ v(y_outb) val=$&output_half td=20n rise=1
meas tran fall_to_y_out trig v(in) val=$&input_half fall=1 targ v(y_out) val=$&output_half td=120n rise=1
meas tran fall_to_y_outb trig v(in) val=$&input_half fall=1 targ v(y_outb) val=$&output_half td=120n fall=1
meas tran rise_to_pd_av trig v(in) val=$&input_half rise=1 targ v(pd_av) val=$&output_half td=20n rise=1
meas tran fall_to_pd_av trig v(in) val=$&input_half fall=1 targ v(pd_av) val=$&output_half td=120n fall=1

* driver output edges
meas tran fall_edge_out trig v(y_out) val=$&output_high td=20n fall=1 targ v(y_out) val=$&output_low td=20n fall=1
meas tran rise_edge_outb trig v(y_outb) val=$&output_low td=20n rise=1 targ v(y_outb) val=$&output_high td=20n rise=1
meas tran rise_edge_out trig v(y_out) val=$&output_low td=120n rise=1 targ v(y_out) val=$&output_high td=120n rise=1
meas tran fall_edge_outb trig v(y_outb) val=$&output_high td=120n fall=1 targ v(y_outb) val=$&output_low td=120n fall=1

* settled AVDD current with IN low and with IN high
* Take the IN-low figure from the operating point, because the node between M5 and M6 keeps charging
* through subthreshold current for microseconds after IN falls.
let current_low = i(Vavdd)[0]
meas tran current_high avg i(Vavdd) from=90n to=118n

* Read a missing flip as the whole span, so a stuck shifter shows as a large delay.
let delay_ns = 0
foreach name rise_to_y_out rise_to_y_outb fall_to_y_out fall_to_y_outb
  let value = $name
  if value lt 0
    let value = span
  end
  if value * 1e9 gt delay_ns
    let delay_ns = value * 1e9
  end
end

let pd_delay_ns = 0
foreach name rise_to_pd_av fall_to_pd_av
  let value = $name
  if value lt 0
    let value = span
  end
  if value * 1e9 gt pd_delay_ns
    let pd_delay_ns = value * 1e9
  end
end

let edge_ns = 0
foreach name fall_edge_out rise_edge_outb rise_edge_out fall_edge_outb
  let value = $name
  if value lt 0
    let value = span
  end
  if value * 1e9 gt edge_ns
    let edge_ns = value * 1e9
  end
end

let iavdd_static_na = abs(current_high) * 1e9
if abs(current_low) * 1e9 gt iavdd_static_na
  let iavdd_static_na = abs(current_low) * 1e9
end

print delay_ns
print pd_delay_ns
print edge_ns
print iavdd_static_na

* Report the CPU time against the budget
echo "shifter: CPU budget 60 s"
rusage time
.endc

.end
