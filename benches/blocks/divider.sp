* ----------------------------------------------------------------------------
* divider.sp  divider ratio at one corner and temperature
* ----------------------------------------------------------------------------

* ss takes the high and ff the low resistor and capacitor corner files
* (continuous/parameters_res_*, parameters_cap_*, rescap/res_*__cap_*)
* included after the transistor corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/divider.spice
.temp 27

* source
VREFS REFS 0 0.6
RREF  REFS VREF 500

* The sink node is left open, so the ratio is the unit count alone.
XDIV VREF VTH SINK 0 divider

.control
set num_threads=1
op
let ratio = v(VTH)/v(VREF)
let units = 80*ratio
let iref_ua = -i(VREFS)*1e6
echo ratio = $&ratio
echo units = $&units
echo iref_ua = $&iref_ua
.endc

.end
