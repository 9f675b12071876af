* ----------------------------------------------------------------------------
* fixture.spice  COMREL pins as the microcontroller drives them
* ----------------------------------------------------------------------------

.param code=64 rext_ohm=10k

* With the default 1 pA current tolerance the co-simulated controller and the
* kit's buffers stall the timestep at a TRIM_CLK edge; 100 pA is still far
* below every bias current of the macro.
.option abstol=1e-10

* ---------------------------------------------------------------- macro
Xdut vdd 0 vref rext en
+ code6 code5 code4 code3 code2 code1 code0
+ clk trim_clk trim_rst_n trim_start trim_done
+ result6 result5 result4 result3 result2 result1 result0
+ trim_fail comrel

* ---------------------------------------------------------------- supply and reference
Rsupply   vdd_src    vdd         0.5
Rref      vref_src   vref        500
Vref      vref_src   0           0.6

* ---------------------------------------------------------------- external resistor
Rext_pin  rext       rext_board  5
Rext      rext_board 0           {rext_ohm}
Cext      rext       0           5p

* ---------------------------------------------------------------- digital inputs
Ren       en_src         en          100
Rtrim_clk trim_clk_src   trim_clk    100
Rrst      trim_rst_src   trim_rst_n  100
Rstart    trim_start_src trim_start  100

* ---------------------------------------------------------------- fused code
* The fused-code drivers sit on the macro's own supply.
Ecode6 code6_src 0 vdd_src 0 {floor(code/64)-2*floor(code/128)}
Ecode5 code5_src 0 vdd_src 0 {floor(code/32)-2*floor(code/64)}
Ecode4 code4_src 0 vdd_src 0 {floor(code/16)-2*floor(code/32)}
Ecode3 code3_src 0 vdd_src 0 {floor(code/8)-2*floor(code/16)}
Ecode2 code2_src 0 vdd_src 0 {floor(code/4)-2*floor(code/8)}
Ecode1 code1_src 0 vdd_src 0 {floor(code/2)-2*floor(code/4)}
Ecode0 code0_src 0 vdd_src 0 {code-2*floor(code/2)}
Rcode6 code6_src code6 100
Rcode5 code5_src code5 100
Rcode4 code4_src code4 100
Rcode3 code3_src code3 100
Rcode2 code2_src code2 100
Rcode1 code1_src code1 100
Rcode0 code0_src code0 100

* ---------------------------------------------------------------- output loads
Cclk    clk       0 50f
Cdone   trim_done 0 10f
Cfail   trim_fail 0 10f
Cresult6 result6 0 10f
Cresult5 result5 0 10f
Cresult4 result4 0 10f
Cresult3 result3 0 10f
Cresult2 result2 0 10f
Cresult1 result1 0 10f
Cresult0 result0 0 10f
