linearity: ten frames through the whole channel, the last nine from -150 to +150 mV at the output
* D = 8, int_len = 76 (the sequencer's floor), packets drawn 10 ns after release from PDB (negative codes)
* or PDA. Frame 0 takes q_fs and gives the gain; the run stops there and scales the packets of frames 1 to 9
* so that they span exactly -150 to +150 mV at this corner. Frame 0 counts in the fit at its own charge.

.include benches/lib/rig.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param q_fs=11.5f

* frames 144 clocks apart from 352.55 ns
vstart start 0 pwl(0 0
+ 350n 0 350.1n {vdd} 355n {vdd} 355.1n 0
+ 1070n 0 1070.1n {vdd} 1075n {vdd} 1075.1n 0
+ 1790n 0 1790.1n {vdd} 1795n {vdd} 1795.1n 0
+ 2510n 0 2510.1n {vdd} 2515n {vdd} 2515.1n 0
+ 3230n 0 3230.1n {vdd} 3235n {vdd} 3235.1n 0
+ 3950n 0 3950.1n {vdd} 3955n {vdd} 3955.1n 0
+ 4670n 0 4670.1n {vdd} 4675n {vdd} 4675.1n 0
+ 5390n 0 5390.1n {vdd} 5395n {vdd} 5395.1n 0
+ 6110n 0 6110.1n {vdd} 6115n {vdd} 6115.1n 0
+ 6830n 0 6830.1n {vdd} 6835n {vdd} 6835.1n 0)

* gate_delay 8, int_len 76
vgd0 gd0 0 0
vgd1 gd1 0 0
vgd2 gd2 0 0
vgd3 gd3 0 {vdd}
vgd4 gd4 0 0
vgd5 gd5 0 0
vil0 il0 0 0
vil1 il1 0 0
vil2 il2 0 {vdd}
vil3 il3 0 {vdd}
vil4 il4 0 0
vil5 il5 0 0
vil6 il6 0 {vdd}

* frame 0: q_fs from PDA
xpkt0 pda 0 pd_packet t0=577.55n q={q_fs}

* frames 1 to 9: 2 ns packets of level x q_fs x v(qscale) from PDB (levels below 0) or PDA, with
* v(qscale) set after frame 0
vqscale qscale 0 1
vwpos wpos 0 pwl(0 0
+ 4897.55n 0 4897.65n 0.25 4899.55n 0.25 4899.65n 0
+ 5617.55n 0 5617.65n 0.5 5619.55n 0.5 5619.65n 0
+ 6337.55n 0 6337.65n 0.75 6339.55n 0.75 6339.65n 0
+ 7057.55n 0 7057.65n 1 7059.55n 1 7059.65n 0)
vwneg wneg 0 pwl(0 0
+ 1297.55n 0 1297.65n 1 1299.55n 1 1299.65n 0
+ 2017.55n 0 2017.65n 0.75 2019.55n 0.75 2019.65n 0
+ 2737.55n 0 2737.65n 0.5 2739.55n 0.5 2739.65n 0
+ 3457.55n 0 3457.65n 0.25 3459.55n 0.25 3459.65n 0)
bpka pda 0 i = v(qscale)*v(wpos)*{q_fs/2n}
bpkb pdb 0 i = v(qscale)*v(wneg)*{q_fs/2n}

.option method=gear reltol=1e-4

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit when it holds bridges; the default of 7 moves the held
* output of the pedestal bench by 0.004 mV
set xtrtol=7
save outp outn xch.cola xch.colb xch.xpix.sa xch.xpix.sb xch.fa xch.fb pda pdb

* every node starts at 0 V with the supply on, a defined state for the switched capacitors
stop when time > 1049.55n
tran 0.5n 7532.55n uic

* gain from frame 0, then the packets of the other frames
meas tran outp_f0 find v(outp) at=1047.55n
meas tran outn_f0 find v(outn) at=1047.55n
let out_cal = outp_f0 - outn_f0
let scale = abs(0.15/out_cal)
alter vqscale dc = $&scale
delete all
resume

* held output near the end of each valid window (k = S + 20 = 139), and the charge each frame took
let q_fs = 11.5e-15
let q_f0 = q_fs
echo "q_f0 = $&q_f0"
meas tran outp_f1 find v(outp) at=1767.55n
meas tran outn_f1 find v(outn) at=1767.55n
let q_f1 = -1*scale*q_fs
echo "q_f1 = $&q_f1"
meas tran outp_f2 find v(outp) at=2487.55n
meas tran outn_f2 find v(outn) at=2487.55n
let q_f2 = -0.75*scale*q_fs
echo "q_f2 = $&q_f2"
meas tran outp_f3 find v(outp) at=3207.55n
meas tran outn_f3 find v(outn) at=3207.55n
let q_f3 = -0.5*scale*q_fs
echo "q_f3 = $&q_f3"
meas tran outp_f4 find v(outp) at=3927.55n
meas tran outn_f4 find v(outn) at=3927.55n
let q_f4 = -0.25*scale*q_fs
echo "q_f4 = $&q_f4"
meas tran outp_f5 find v(outp) at=4647.55n
meas tran outn_f5 find v(outn) at=4647.55n
let q_f5 = 0*scale*q_fs
echo "q_f5 = $&q_f5"
meas tran outp_f6 find v(outp) at=5367.55n
meas tran outn_f6 find v(outn) at=5367.55n
let q_f6 = 0.25*scale*q_fs
echo "q_f6 = $&q_f6"
meas tran outp_f7 find v(outp) at=6087.55n
meas tran outn_f7 find v(outn) at=6087.55n
let q_f7 = 0.5*scale*q_fs
echo "q_f7 = $&q_f7"
meas tran outp_f8 find v(outp) at=6807.55n
meas tran outn_f8 find v(outn) at=6807.55n
let q_f8 = 0.75*scale*q_fs
echo "q_f8 = $&q_f8"
meas tran outp_f9 find v(outp) at=7527.55n
meas tran outn_f9 find v(outn) at=7527.55n
let q_f9 = 1*scale*q_fs
echo "q_f9 = $&q_f9"
echo "qscale = $&scale"

* pixel headroom while the two full-scale frames integrate (release k = 43 to signal sample k = 119)
meas tran sa_min_f1 min v(xch.xpix.sa) from=1288.55n to=1666.55n
meas tran sb_min_f1 min v(xch.xpix.sb) from=1288.55n to=1666.55n
let vds = v(xch.fa) - v(xch.xpix.sa)
meas tran m1a_vds_min_f1 min vds from=1288.55n to=1666.55n
let vds = v(xch.fb) - v(xch.xpix.sb)
meas tran m1b_vds_min_f1 min vds from=1288.55n to=1666.55n
meas tran cola_max_f1 max v(xch.cola) from=1288.55n to=1666.55n
meas tran colb_max_f1 max v(xch.colb) from=1288.55n to=1666.55n
meas tran cola_min_f1 min v(xch.cola) from=1288.55n to=1666.55n
meas tran colb_min_f1 min v(xch.colb) from=1288.55n to=1666.55n
meas tran sa_min_f9 min v(xch.xpix.sa) from=7048.55n to=7426.55n
meas tran sb_min_f9 min v(xch.xpix.sb) from=7048.55n to=7426.55n
let vds = v(xch.fa) - v(xch.xpix.sa)
meas tran m1a_vds_min_f9 min vds from=7048.55n to=7426.55n
let vds = v(xch.fb) - v(xch.xpix.sb)
meas tran m1b_vds_min_f9 min vds from=7048.55n to=7426.55n
meas tran cola_max_f9 max v(xch.cola) from=7048.55n to=7426.55n
meas tran colb_max_f9 max v(xch.colb) from=7048.55n to=7426.55n
meas tran cola_min_f9 min v(xch.cola) from=7048.55n to=7426.55n
meas tran colb_min_f9 min v(xch.colb) from=7048.55n to=7426.55n
.endc

.end
