* ----------------------------------------------------------------------------
* comp_noise.sp  comparator input noise at the threshold
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias.spice
.include ../../circuits/comp.spice
.param vdd=1.8
.temp 27

VDD  VDD 0 {vdd}
VON  ON  0 {vdd}
XBIAS VDD 0 ON PB NB bias

* both inputs at the threshold, the crossing's small-signal point
VINP INP 0 0.40 ac 1
VINM INM 0 0.40
XCMP VDD 0 ON INP INM OUT PB comp

.control
set num_threads=1

* gain to the first stage's differential output
ac dec 20 1k 10G
let gain = mag(v(xcmp.x) - v(xcmp.y))
meas ac gain_dc find gain at=1k
meas ac f_first when gain=gain_dc*0.7071 fall=1

* The first stage's own pole limits the output noise, so its total, referred
* by the low-frequency gain, is the input noise in the comparator's bandwidth.
noise v(xcmp.x, xcmp.y) VINP dec 20 1k 10G
setplot noise2
let noise_uv = onoise_total/ac1.gain_dc*1e6
let f_first_mhz = ac1.f_first*1e-6
let gain_dc = ac1.gain_dc
print gain_dc f_first_mhz noise_uv
.endc

.end
