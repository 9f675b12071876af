COMREL match bench, replica against bank at every code
* ----------------------------------------------------------------------------
* match.sp  replica-to-bank mismatch over all 128 codes
* ----------------------------------------------------------------------------

* Both tops are held at VREF and one code drives bank and replica. The code
* is a DC sweep; half an LSB is added before each floor to avoid rounding.
Vbank    banktop 0 0.6
Vreplica reptop  0 0.6
Vcode    code    0 0
Bbit6 bit6 0 V={vdd*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))}
Bbit5 bit5 0 V={vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))}
Bbit4 bit4 0 V={vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))}
Bbit3 bit3 0 V={vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))}
Bbit2 bit2 0 V={vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))}
Bbit1 bit1 0 V={vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))}
Bbit0 bit0 0 V={vdd*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))}
Xarray banktop reptop 0 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 array

.control
dc Vcode 0 127 1
let mismatch = 100*(i(vbank)/i(vreplica) - 1)
let rbank = -0.6/i(vbank)
set wr_singlescale
set wr_vecnames
wrdata match.txt mismatch rbank
.endc

.end
