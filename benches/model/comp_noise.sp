COMREL model, comparator noise, reset kT/C and ramp node capacitance
* ----------------------------------------------------------------------------
* comp_noise.sp  comparator and capacitor node at the corner
* ----------------------------------------------------------------------------

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/comp.spice
.include $ROOT/circuits/core.spice

.param vth=0.4 side=45.71

* Noise needs the default solver, since KLU gives none.
.options sparse

* ---------------------------------------------------------------- supplies and bias
Vsupply vdd  0 {vdd}
Von     on   0 {vdd}
Vhigh   high 0 {vdd}
Xbias   vdd 0 on pb nb bias

* ---------------------------------------------------------------- comparator at its trip
* Both inputs sit at the threshold, so the first stage is balanced and linear.
Vinp  inp 0 dc {vth} ac 1
Vinm  inm 0 {vth}
Xcmp  vdd 0 on inp inm out pb comp
Xload vdd 0 0 high 0 lc1 lc2 out 0 lclk 0 lenq core side={side}

* ---------------------------------------------------------------- capacitor in reset
* RUN low holds both reset switches on, as just before a ramp starts.
Xcmp1  vdd 0 on c1 thr trip1 pb comp
Vthr   thr 0 {vth}
Xcore1 vdd 0 0 high 0 c1 c2 trip1 0 clk1 0 enq1 core side={side}

* ---------------------------------------------------------------- ramp node capacitance
* A source holds C1 of a third copy at each point of the ramp while the core
* charges it, as in run mode: the latch is started on C1, so its steering
* switch is on and its reset switch off, and a 15 uA source stands in for the
* caps units on ICHG. The AC current gives the capacitance of the MIM, both
* switches, the ICHG node and the comparator input. The latch's set input is
* held low, so the comparator's trip at VTH cannot move it.
Vramp  r1 0 dc 0 ac 1
Xcmp2  vdd 0 on r1 thr trip2 pb comp
Ichg2  vdd ichg2 15u
Xcore2 vdd 0 high 0 ichg2 r1 r2 0 0 clk2 high enq2 core side={side}
.nodeset v(xcore2.q)=0 v(xcore2.qb)={vdd}

.control
set num_threads=1
op
noise v(xcmp.z) Vinp dec 20 1 10G 1
setplot noise1
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
noise v(c1) Vinp dec 20 1 100G 1
setplot noise4
let ktc_v = onoise_total
echo ktc_v = $&ktc_v

* The list is replaced by the bench with points from 0 to VTH.
set points = ( 0 0.1 0.2 0.3 0.4 )
foreach point $points
  alter Vramp dc = $point
  ac lin 1 1meg 1meg
  let cnode = abs(imag(i(vramp)))/(2*pi*1e6)
  echo ramp_v = $point
  echo ramp_c = $&cnode
end
.endc

.end
