COMREL divider bench, ratio, tap resistance and noise
* ----------------------------------------------------------------------------
* divider.sp  divider ratio at one corner and temperature
* ----------------------------------------------------------------------------

* ss takes the high and ff the low resistor and capacitor corner files
* (continuous/parameters_res_*, parameters_cap_*, rescap/res_*__cap_*)
* included after the transistor corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/divider.spice
.temp 27

* ---------------------------------------------------------------- source and tap
VREFS REFS 0 dc 0.6 ac 0
RREF  REFS VREF 500
ITAP  0    VTH  dc 0 ac 1

* The sink pin is left open, so the ratio is the unit count alone.
XDIV VREF VTH SINK 0 divider

.control
set num_threads=1
op
let ratio   = v(VTH)/v(VREF)
let iref_ua = -i(VREFS)*1e6
echo ratio = $&ratio
echo iref_ua = $&iref_ua

* tap impedance at DC and at 100 MHz, where the filter alone is seen
ac lin 1 1 1
let rth_kohm = 1e-3*real(v(VTH))
echo rth_kohm = $&rth_kohm
ac lin 1 100meg 100meg
let cf_pf = 1e12*imag(1/v(VTH))/(2*pi*100e6)
echo cf_pf = $&cf_pf

* Only the divider's resistors and the source make noise here, so the
* figure must come near kT/C of the filter.
noise v(VTH) VREFS dec 20 1 10G 1
let vth_noise_uv = 1e6*onoise_total
echo vth_noise_uv = $&vth_noise_uv
.endc

.end
