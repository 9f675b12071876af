* ota loop gain bench
* ----------------------------------------------------------------------------
* ota.sp  current loop gain, both modes, codes 0 and 127
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* models and blocks
* ----------------------------------------------------------------------------
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/mirror.spice
.include $ROOT/circuits/array.spice

.csparam vdd_cs={vdd}

* ----------------------------------------------------------------------------
* supply and controls
* ----------------------------------------------------------------------------
Vvdd   vdd    0      {vdd}
Von    on     0      {vdd}
Vonb   onb    0      0
Vtrim  trim   0      {vdd}
Vtrimb trimb  0      0
Vbc6   bc6    0      0
Vbc5   bc5    0      0
Vbc4   bc4    0      0
Vbc3   bc3    0      0
Vbc2   bc2    0      0
Vbc1   bc1    0      0
Vbc0   bc0    0      0
Vrc6   rc6    0      0
Vrc5   rc5    0      0
Vrc4   rc4    0      0
Vrc3   rc3    0      0
Vrc2   rc2    0      0
Vrc1   rc1    0      0
Vrc0   rc0    0      0

* reference through its source impedance, divider and sink stand-in (10 uA)
Vref   vref0  0      0.600
Rref   vref0  vref   500
Rdiv   vref   0      60k

* ----------------------------------------------------------------------------
* loop
* ----------------------------------------------------------------------------
Xbias  vdd 0 on pb nb bias
Xota   vdd 0 on vref banktop reptop trim trimb gate_ota pb nb ota
Xmir   vdd 0 on onb trim trimb gate bank_src rext_src rep_src ichg_src nb mirror
Xarray banktop reptop 0 bc6 bc5 bc4 bc3 bc2 bc1 bc0 rc6 rc5 rc4 rc3 rc2 rc1 rc0 array

* gate line probe, driver side first (loop gain from both injections)
Vprobe gate_ota gate   dc 0 ac 0
Iprobe 0        gate   dc 0 ac 0

* branch ammeters
Vibank bank_src banktop 0
Virep  rep_src  reptop  0
Virext rext_src rext    0
Vichg  ichg_src ichg    0

* external resistor pin
Rpin   rext   rext_r   5
Rext   rext_r 0        10.0k
Cpin   rext   0        5p

* run-mode load, the core's steering switch on into its timing capacitor
* The capacitor is held at half the threshold for the operating point through
* a bench inductor, which is open at the loop's frequencies.
XSW    cap    0 ichg ichg sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XCcap  cap    0 sky130_fd_pr__cap_mim_m3_1 W=45.71 L=45.71
Lhold  cap    hold 1
Vhold  hold   0    0.2

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1

* case list: mode (1 trim, 0 run) and code
setplot const
let vsup = vdd_cs
let cmode = vector(4)
let ccode = vector(4)
let cmode[0] = 1
let cmode[1] = 1
let cmode[2] = 0
let cmode[3] = 0
let ccode[0] = 0
let ccode[1] = 127
let ccode[2] = 0
let ccode[3] = 127
let k = 0
let mode = 0
let code = 0
let level = 0
let rest = 0
let weight = 0
let bit = 0
let b = 0

while k < 4
  let mode = cmode[k]
  let code = ccode[k]

  * controls
  if mode > 0.5
    alter vtrim dc = $&vsup
    alter vtrimb dc = 0
  else
    alter vtrim dc = 0
    alter vtrimb dc = $&vsup
  end
  let bit = 0
  let rest = code
  while bit < 7
    let b = 6 - bit
    let weight = 2^b
    let level = 0
    if rest >= weight
      let level = vsup
      let rest = rest - weight
    end
    alter vbc$&b dc = $&level
    alter vrc$&b dc = $&level
    let bit = bit + 1
  end

  * operating point
  op
  echo "case mode=$&mode code=$&code"
  if mode > 0.5
    let offset_mv = 1e3 * (v(banktop) - v(vref))
  else
    let offset_mv = 1e3 * (v(reptop) - v(vref))
  end
  let vgate = v(gate)
  let ibank_ua = 1e6 * i(vibank)
  let irext_ua = 1e6 * i(virext)
  let irep_ua = 1e6 * i(virep)
  let ichg_ua = 1e6 * i(vichg)
  print offset_mv vgate

  * input stage headroom
  let tail_margin = abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let pair_margin = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  print tail_margin pair_margin
  print ibank_ua irext_ua irep_ua ichg_ua

  * voltage injection, then current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 1g
  let vinj = v(gate)
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  let iinj = i(vprobe)
  * Middlebrook's general result from the two return ratios. It is positive
  * at dc for negative feedback, so loop_sign is the sign of -tloop.
  let tv = -({$vplot}.vinj + 1) / {$vplot}.vinj
  let ti = -iinj / (iinj + 1)
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(tloop)
  let tph = 180 / pi * cph(tloop)
  let fr = real(frequency)

  * dc sign, then the first unity crossing
  let loop_sign = -1
  if real(tloop[0]) < 0
    let loop_sign = 1
  end
  let dc_gain_db = db(tmag[0])
  let pm_deg = -180
  let ugf_mhz = 0
  let n = length(tmag)
  let j = 1
  let found = 0
  while j < n
    if found < 0.5
      if tmag[j] < 1
        let x0 = ln(tmag[j - 1])
        let x1 = ln(tmag[j])
        let w = x0 / (x0 - x1)
        let fu = exp(ln(fr[j - 1]) + w * (ln(fr[j]) - ln(fr[j - 1])))
        let phu = tph[j - 1] + w * (tph[j] - tph[j - 1])
        let ugf_mhz = fu / 1e6
        let pm_deg = 180 + phu
        let found = 1
      end
    end
    let j = j + 1
  end

  * positive feedback or no crossing fails the case
  if tmag[0] < 1
    let pm_deg = -180
  end
  if loop_sign > 0
    let pm_deg = -180
  end
  print loop_sign
  print pm_deg
  print ugf_mhz
  print dc_gain_db
  let k = k + 1
end
.endc

.end
