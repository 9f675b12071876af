* ----------------------------------------------------------------------------
* divider.spice  threshold divider, VTH = VREF/4
* ----------------------------------------------------------------------------

.subckt divider VREF VTH VSS

* upper leg, 29.6 kohm res_generic_po in six pieces
* W=2 keeps poly CD under 1.2% of the leg
XRU1 VREF  N1    sky130_fd_pr__res_generic_po W=2 L=199.0
XRU2 N1    N2    sky130_fd_pr__res_generic_po W=2 L=199.0
XRU3 N2    N3    sky130_fd_pr__res_generic_po W=2 L=199.0
XRU4 N3    N4    sky130_fd_pr__res_generic_po W=2 L=199.0
XRU5 N4    N5    sky130_fd_pr__res_generic_po W=2 L=199.0
XRU6 N5    VTH   sky130_fd_pr__res_generic_po W=2 L=199.0

* lower leg, 10 kohm res_high_po in two 5 kohm pieces (head included)
XRL1 VTH   N6    VSS sky130_fd_pr__res_high_po W=2.85 L=42.58
XRL2 N6    VSS   VSS sky130_fd_pr__res_high_po W=2.85 L=42.58

* filter, 5.0 pF MIM, bottom plate to VSS
XCF  VTH   VSS   sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* estimated wire load, threshold to both comparators
Cwire_vth VTH VSS 20f

.ends divider
