* ----------------------------------------------------------------------------
* divider.spice  threshold divider of one res_high_po unit
* ----------------------------------------------------------------------------

.subckt divider VREF VTH SINK VSS

* Every unit is 2.85 um x 4.0 um (about 600 ohm with its head), so a = 23/80
* holds at every corner and temperature. The ptat sink pulls from SINK, ten
* units above the tap, for headroom. Typed out by scripts/gen_divider.py.

* lower leg, 23 units from VSS to the tap
XR1  n1    VSS   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR2  n2    n1    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR3  n3    n2    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR4  n4    n3    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR5  n5    n4    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR6  n6    n5    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR7  n7    n6    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR8  n8    n7    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR9  n9    n8    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR10 n10   n9    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR11 n11   n10   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR12 n12   n11   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR13 n13   n12   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR14 n14   n13   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR15 n15   n14   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR16 n16   n15   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR17 n17   n16   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR18 n18   n17   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR19 n19   n18   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR20 n20   n19   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR21 n21   n20   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR22 n22   n21   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR23 VTH   n22   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* upper leg, 10 units from the tap to the sink node
XR24 n24   VTH   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR25 n25   n24   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR26 n26   n25   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR27 n27   n26   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR28 n28   n27   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR29 n29   n28   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR30 n30   n29   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR31 n31   n30   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR32 n32   n31   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR33 SINK  n32   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* upper leg, 47 units from the sink node to VREF
XR34 n34   SINK  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR35 n35   n34   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR36 n36   n35   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR37 n37   n36   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR38 n38   n37   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR39 n39   n38   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR40 n40   n39   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR41 n41   n40   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR42 n42   n41   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR43 n43   n42   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR44 n44   n43   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR45 n45   n44   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR46 n46   n45   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR47 n47   n46   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR48 n48   n47   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR49 n49   n48   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR50 n50   n49   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR51 n51   n50   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR52 n52   n51   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR53 n53   n52   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR54 n54   n53   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR55 n55   n54   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR56 n56   n55   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR57 n57   n56   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR58 n58   n57   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR59 n59   n58   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR60 n60   n59   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR61 n61   n60   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR62 n62   n61   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR63 n63   n62   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR64 n64   n63   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR65 n65   n64   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR66 n66   n65   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR67 n67   n66   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR68 n68   n67   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR69 n69   n68   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR70 n70   n69   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR71 n71   n70   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR72 n72   n71   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR73 n73   n72   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR74 n74   n73   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR75 n75   n74   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR76 n76   n75   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR77 n77   n76   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR78 n78   n77   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR79 n79   n78   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR80 VREF  n79   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* filter, 5.0 pF MIM, bottom plate to VSS
XCF VTH VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* estimated wire load, threshold to both comparators
Cwire_vth VTH VSS 20f

.ends divider
