* ----------------------------------------------------------------------------
* pulldown.spice  weak pin pull-down
* ----------------------------------------------------------------------------

* Two L=8 devices in series in place of one L=16: the kit's model gives a
* singular body node for L=20 at ss, -40 C.
.subckt pulldown VDD VSS PIN
XM1 PIN VDD mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 2 uA with the pin driven high
XM2 mid VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pulldown
