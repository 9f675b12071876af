* ----------------------------------------------------------------------------
* comrel.spice  COMREL top cell
* ----------------------------------------------------------------------------

.subckt comrel VDD VSS VREF REXT EN
+ TRIM_CODE6 TRIM_CODE5 TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0
+ CLK TRIM_CLK TRIM_RST_N TRIM_START TRIM_DONE
+ TRIM_RESULT6 TRIM_RESULT5 TRIM_RESULT4 TRIM_RESULT3 TRIM_RESULT2 TRIM_RESULT1 TRIM_RESULT0
+ TRIM_FAIL
+ side=45.71

* ---------------------------------------------------------------- controller
Xlogic VDD VSS TRIM_CLK TRIM_RST_N TRIM_START en_q sa_out
+ TRIM_RESULT6 TRIM_RESULT5 TRIM_RESULT4 TRIM_RESULT3 TRIM_RESULT2 TRIM_RESULT1 TRIM_RESULT0
+ TRIM_DONE TRIM_FAIL strobe trim trimb on onb run runb trim_logic
Xpull_rst   VDD VSS TRIM_RST_N pulldown
Xpull_start VDD VSS TRIM_START pulldown

* ---------------------------------------------------------------- current loop
Xbias   VDD VSS on pb nb bias
Xota    VDD VSS on VREF banktop reptop trim trimb gate pb nb ota
Xmirror VDD VSS on onb trim trimb gate banktop REXT reptop ichg nb mirror
Xarray  banktop reptop VSS
+ TRIM_RESULT6 TRIM_RESULT5 TRIM_RESULT4 TRIM_RESULT3 TRIM_RESULT2 TRIM_RESULT1 TRIM_RESULT0
+ TRIM_CODE6 TRIM_CODE5 TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 array

* ---------------------------------------------------------------- oscillator
Xdivider VREF vth vsink VSS divider
Xptat    VDD VSS run vsink ptat
Xcomp1   VDD VSS run c1 vth trip1 pb comp
Xcomp2   VDD VSS run c2 vth trip2 pb comp
Xcore    VDD VSS run runb ichg c1 c2 trip1 trip2 CLK EN en_q core side={side}

* ---------------------------------------------------------------- trim comparator
Xsa VDD VSS trim trimb REXT VREF strobe sa_out pb nb strongarm

.ends comrel
