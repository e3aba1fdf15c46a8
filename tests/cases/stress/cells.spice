* cells of the stress case: a kit cell, a switch with a passive, and a block of both

.subckt sg13g2_inv_1 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt sw d g s
XC d s cap_cmim w=5u l=5u
XM d g s 0 sg13_lv_nmos w={2 * 0.5u} l=0.13u
.ends

.subckt blk in mid out ctl ctlb vdd
X1 in ctl mid sw
X2 mid ctlb out sw
Xinv ctl ctlb vdd 0 sg13g2_inv_1
.ends
