* ----------------------------------------------------------------------------
* divider.spice  threshold divider of one res_high_po unit
* ----------------------------------------------------------------------------

.subckt divider VREF VTH SINK VSS

* Every unit is 2.85 um x 4.0 um, so a = 130/166 and Rth = 28.19 units
* (16.9 kohm) hold at every corner and temperature. Typed out by
* scripts/gen_divider.py.

* lower leg, 130 units
XR1   n1    VSS   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR2   n2    n1    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR3   n3    n2    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR4   n4    n3    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR5   n5    n4    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR6   n6    n5    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR7   n7    n6    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR8   n8    n7    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR9   n9    n8    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR10  n10   n9    VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR11  n11   n10   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR12  n12   n11   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR13  n13   n12   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR14  n14   n13   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR15  n15   n14   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR16  n16   n15   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR17  n17   n16   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR18  n18   n17   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR19  n19   n18   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR20  n20   n19   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR21  n21   n20   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR22  n22   n21   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR23  n23   n22   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR24  n24   n23   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR25  n25   n24   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR26  n26   n25   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR27  n27   n26   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR28  n28   n27   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR29  n29   n28   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR30  n30   n29   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR31  n31   n30   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR32  n32   n31   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR33  n33   n32   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR34  n34   n33   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR35  n35   n34   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR36  n36   n35   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR37  n37   n36   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR38  n38   n37   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR39  n39   n38   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR40  n40   n39   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR41  n41   n40   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR42  n42   n41   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR43  n43   n42   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR44  n44   n43   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR45  n45   n44   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR46  n46   n45   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR47  n47   n46   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR48  n48   n47   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR49  n49   n48   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR50  n50   n49   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR51  n51   n50   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR52  n52   n51   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR53  n53   n52   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR54  n54   n53   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR55  n55   n54   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR56  n56   n55   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR57  n57   n56   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR58  n58   n57   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR59  n59   n58   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR60  n60   n59   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR61  n61   n60   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR62  n62   n61   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR63  n63   n62   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR64  n64   n63   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR65  n65   n64   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR66  n66   n65   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR67  n67   n66   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR68  n68   n67   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR69  n69   n68   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR70  n70   n69   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR71  n71   n70   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR72  n72   n71   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR73  n73   n72   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR74  n74   n73   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR75  n75   n74   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR76  n76   n75   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR77  n77   n76   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR78  n78   n77   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR79  n79   n78   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR80  n80   n79   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR81  n81   n80   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR82  n82   n81   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR83  n83   n82   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR84  n84   n83   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR85  n85   n84   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR86  n86   n85   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR87  n87   n86   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR88  n88   n87   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR89  n89   n88   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR90  n90   n89   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR91  n91   n90   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR92  n92   n91   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR93  n93   n92   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR94  n94   n93   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR95  n95   n94   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR96  n96   n95   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR97  n97   n96   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR98  n98   n97   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR99  n99   n98   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR100 n100  n99   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR101 n101  n100  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR102 n102  n101  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR103 n103  n102  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR104 n104  n103  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR105 n105  n104  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR106 n106  n105  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR107 n107  n106  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR108 n108  n107  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR109 n109  n108  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR110 n110  n109  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR111 n111  n110  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR112 n112  n111  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR113 n113  n112  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR114 n114  n113  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR115 n115  n114  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR116 n116  n115  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR117 n117  n116  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR118 n118  n117  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR119 n119  n118  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR120 n120  n119  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR121 n121  n120  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR122 n122  n121  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR123 n123  n122  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR124 n124  n123  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR125 n125  n124  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR126 n126  n125  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR127 n127  n126  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR128 n128  n127  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR129 n129  n128  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR130 VTH   n129  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* upper leg, 36 units
XR131 n131  VTH   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR132 n132  n131  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR133 n133  n132  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR134 n134  n133  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR135 n135  n134  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR136 n136  n135  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR137 n137  n136  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR138 n138  n137  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR139 n139  n138  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR140 n140  n139  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR141 n141  n140  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR142 n142  n141  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR143 n143  n142  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR144 n144  n143  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR145 n145  n144  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR146 n146  n145  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR147 n147  n146  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR148 n148  n147  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR149 n149  n148  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR150 n150  n149  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR151 n151  n150  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR152 n152  n151  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR153 n153  n152  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR154 n154  n153  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR155 n155  n154  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR156 n156  n155  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR157 n157  n156  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR158 n158  n157  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR159 n159  n158  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR160 n160  n159  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR161 n161  n160  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR162 n162  n161  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR163 n163  n162  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR164 n164  n163  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR165 n165  n164  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR166 VREF  n165  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* sink join, 2 units
* The sink's current reaches the tap through these, so they set only its
* headroom, not Vc.
XR167 n167  VTH   VSS sky130_fd_pr__res_high_po W=2.85 L=4.0
XR168 SINK  n167  VSS sky130_fd_pr__res_high_po W=2.85 L=4.0

* filter, 10 MIM units, bottom plates on VSS
XCF1 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF2 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF3 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF4 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF5 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF6 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF7 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF8 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF9 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF10 VTH VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* estimated wire load, threshold to both comparators
Cwire_vth VTH VSS 20f

.ends divider
