model spread: the pixel's release kick and the follower's offset, in mismatched copies
* The pedestal's spread from channel to channel comes mostly from two terms, which the pedestal bench prints
* per sample: the charge that the reset switches leave on the floating diodes as they open, and the
* follower's offset. model/bench.py runs this deck with the corner's mismatch models and adds the copies
* (xk1 ... of kick_fixture, xf1 ... of follower_fixture) and their measures, since a deck has no loop.

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param c_node=200f c_in_pix=176f

vdd vdd 0 {vdd}
vcol col 0 {vcm_ota}
vfold fold 0 {vdd - 0.3}
* the diodes' common-mode drive at its reset level, MNB's gate in sh_diode_cm
vxcm xcm 0 0.35
vgate gate 0 {vcm_cds - 0.11}
* reset released at 10 ns through each copy's own kit buffer
vrst p_rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* pixel in reset, its drains at the fold level and its columns at the OTA's common mode, each through the
* column's impedance; the junction capacitors make 200 fF nodes with the pixel's input
.subckt kick_fixture P_RST COL FOLD XCM VDD VSS
xdrv rst P_RST VDD VSS sg13g2_buf_4
ib VDD vbn {ibias / 2}
xmb vbn vbn VSS VSS sg13_lv_nmos w=20u l=4u ng=1 m=1 as=4.6p ad=4.6p ps=20.46u pd=20.46u
xpix pda pdb da db cola colb rst VSS COL vbn VSS sm XCM sh_pixel_gm
cja pda VSS {c_node - c_in_pix}
cjb pdb VSS {c_node - c_in_pix}
rda FOLD da 5k
rdb FOLD db 5k
rca COL cola 5k
rcb COL colb 5k
cca cola VSS 300f
ccb colb VSS 300f
.ends

* follower with both gates at the share nodes' level, its sinks on their own 12/4 um diode, 1 pF loads
.subckt follower_fixture GATE VDD VSS
ib VDD vbn {ibias}
xmb vbn vbn VSS VSS sg13_lv_nmos w=12u l=4u ng=2 m=1 as=3.48e-12 ad=2.28e-12 ps=2.516e-05 pd=1.276e-05
xsf GATE GATE outp outn vbn VSS VDD sh_follower
cloadp outp VSS 1p
cloadn outn VSS 1p
.ends

.option method=gear reltol=1e-4
.tran 0.05n 40n

.control
set num_threads=1
.endc

.end
