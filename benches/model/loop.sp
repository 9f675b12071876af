COMREL model, current loop and threshold in run mode at the trimmed code
* ----------------------------------------------------------------------------
* loop.sp  k, replica, OTA offset, a and Vc at the corner
* ----------------------------------------------------------------------------

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/mirror.spice
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/ptat.spice

.param code=64 vcap=0.2 rext_ohm=10.005k

* Noise needs the default solver, since KLU gives none.
.options sparse itl1=500

* ---------------------------------------------------------------- supplies and modes
Vvdd   vdd    0 {vdd}
Von    on     0 {vdd}
Vonb   onb    0 0
Vtrim  trim   0 0
Vtrimb trimb  0 {vdd}
Vrun   run    0 {vdd}

* ---------------------------------------------------------------- reference and threshold
Vref   vref_src 0    dc 0.6 ac 1
Rref   vref_src vref 500
Xdiv   vref vth sink 0 divider
Xptat  vdd 0 run sink ptat

* ---------------------------------------------------------------- current loop
* The replica takes the code, and the bank sits at code 0 as the
* controller leaves it in run mode.
Xbias  vdd 0 on pb nb bias
Xota   vdd 0 on vref banktop reptop trim trimb gate pb nb ota
Xmir   vdd 0 on onb trim trimb gate bank_out rext_out rep_out ichg_out nb mirror
Xarray banktop reptop 0 0 0 0 0 0 0 0 b6 b5 b4 b3 b2 b1 b0 array
Rext   rext_out 0 {rext_ohm}

Vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------- ammeters
* The caps output feeds a steering switch of the core into the capacitor
* held at mid-ramp. Hsense turns its current into a voltage for .noise.
Vbank  bank_out banktop 0
Vrep   rep_out  reptop  0
XSW    cap 0 ichg_out ichg_out sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
Vcap   cap 0 {vcap}
Hsense isense 0 Vcap 1

.control
set num_threads=1
op
let i_chg = i(vcap)
let i_rep = i(vrep)
let k_ratio = i_chg/i_rep
let rrep_ohm = v(reptop)/i_rep
let vos_mv = 1000*(v(reptop) - v(vref))
let vref_v = v(vref)
let vth_on = v(vth)
echo k_ratio = $&k_ratio
echo rrep_ohm = $&rrep_ohm
echo vos_mv = $&vos_mv
echo vref_v = $&vref_v
echo i_chg_a = $&i_chg
echo vth_v = $&vth_on

* charging source and threshold noise, 1 Hz to 10 GHz
noise v(isense) Vref dec 20 1 10G 1
setplot noise1
wrdata source_noise.txt onoise_spectrum
setplot noise2
print onoise_total
noise v(vth) Vref dec 20 1 10G 1
setplot noise3
wrdata threshold_noise.txt onoise_spectrum
setplot noise4
print all > threshold_contributions.txt

* divider alone, with ptat off
setplot op1
alter Vrun dc = 0
op
let a_ratio = v(vth)/v(vref)
echo a_ratio = $&a_ratio
.endc

.end
