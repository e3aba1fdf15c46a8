sh_cds with four sh_bootswitch and sh_follower, block bench
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u

vdd vdd 0 {vdd}

.subckt bench_vbn VBN VSS
ib VSS VBN {ibias}
xmb VBN VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=2 m=1 as=3.48e-12 ad=2.28e-12 ps=2.516e-05 pd=1.276e-05
.ends

* column nodes through 5 kOhm
* frames 425 ns apart: no signal, +0.38 V, -0.38 V, then C_R at +0.2 V and C_S at -0.3 V for the lone shares,
* and from 2000 ns a +0.38 V frame held for 2 us
vcola acol 0 pwl(0 0.55 600n 0.55 600.1n 0.74 849n 0.74 849.1n 0.55 1025n 0.55 1025.1n 0.36
+ 1200n 0.36 1200.1n 0.65 1402n 0.65 1402.1n 0.40
+ 2000n 0.40 2000.1n 0.55 2175n 0.55 2175.1n 0.74)
vcolb bcol 0 pwl(0 0.55 600n 0.55 600.1n 0.36 849n 0.36 849.1n 0.55 1025n 0.55 1025.1n 0.74
+ 1200n 0.74 1200.1n 0.45 1402n 0.45 1402.1n 0.70
+ 2000n 0.70 2000.1n 0.55 2175n 0.55 2175.1n 0.36)
rca acol cola 5k
rcb bcol colb 5k

* control inputs with 100 ps edges through kit cells, clocks of 5 ns as in the frame table
* with the integration shortened, so the signal sample falls at clock 50 and SH rises at clock 54;
* the last frame shares C_R alone, clears the gates, then shares C_S alone
vshr p_shr 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 270n 0 270.1n {vdd} 420n {vdd}
+ 420.1n 0 425n 0 425.1n {vdd} 445n {vdd} 445.1n 0 695n 0
+ 695.1n {vdd} 845n {vdd} 845.1n 0 850n 0 850.1n {vdd} 870n {vdd} 870.1n 0
+ 1120n 0 1120.1n {vdd} 1270n {vdd} 1270.1n 0 1275n 0 1275.1n {vdd} 1295n {vdd} 1295.1n 0
+ 1545n 0 1545.1n {vdd} 1695n {vdd} 1695.1n 0
+ 2000n 0 2000.1n {vdd} 2020n {vdd} 2020.1n 0 2270n 0 2270.1n {vdd})
vshs p_shs 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 270n 0 270.1n {vdd} 420n {vdd}
+ 420.1n 0 425n 0 425.1n {vdd} 445n {vdd} 445.1n 0 695n 0
+ 695.1n {vdd} 845n {vdd} 845.1n 0 850n 0 850.1n {vdd} 870n {vdd} 870.1n 0
+ 1120n 0 1120.1n {vdd} 1270n {vdd} 1270.1n 0 1275n 0 1275.1n {vdd} 1295n {vdd} 1295.1n 0
+ 1845n 0 1845.1n {vdd} 1995n {vdd} 1995.1n 0
+ 2000n 0 2000.1n {vdd} 2020n {vdd} 2020.1n 0 2270n 0 2270.1n {vdd})
vclr p_clr 0 pwl(0 {vdd} 265n {vdd} 265.1n 0 425n 0 425.1n {vdd} 690n {vdd}
+ 690.1n 0 850n 0 850.1n {vdd} 1115n {vdd} 1115.1n 0 1275n 0 1275.1n {vdd} 1540n {vdd} 1540.1n 0
+ 1700n 0 1700.1n {vdd} 1840n {vdd} 1840.1n 0
+ 2000n 0 2000.1n {vdd} 2265n {vdd} 2265.1n 0)
vsrt p_srt 0 pwl(0 0 25n 0 25.1n {vdd} 125n {vdd} 125.1n 0 450n 0
+ 450.1n {vdd} 550n {vdd} 550.1n 0 875n 0 875.1n {vdd} 975n {vdd} 975.1n 0
+ 1300n 0 1300.1n {vdd} 1400n {vdd} 1400.1n 0
+ 2025n 0 2025.1n {vdd} 2125n {vdd} 2125.1n 0)
vsrb p_srb 0 pwl(0 0 25n 0 25.1n {vdd} 120n {vdd} 120.1n 0 450n 0
+ 450.1n {vdd} 545n {vdd} 545.1n 0 875n 0 875.1n {vdd} 970n {vdd} 970.1n 0
+ 1300n 0 1300.1n {vdd} 1395n {vdd} 1395.1n 0
+ 2025n 0 2025.1n {vdd} 2120n {vdd} 2120.1n 0)
vsst p_sst 0 pwl(0 0 130n 0 130.1n {vdd} 255n {vdd} 255.1n 0 555n 0
+ 555.1n {vdd} 680n {vdd} 680.1n 0 980n 0 980.1n {vdd} 1105n {vdd} 1105.1n 0
+ 1405n 0 1405.1n {vdd} 1530n {vdd} 1530.1n 0
+ 2130n 0 2130.1n {vdd} 2255n {vdd} 2255.1n 0)
vssb p_ssb 0 pwl(0 0 130n 0 130.1n {vdd} 250n {vdd} 250.1n 0 555n 0
+ 555.1n {vdd} 675n {vdd} 675.1n 0 980n 0 980.1n {vdd} 1100n {vdd} 1100.1n 0
+ 1405n 0 1405.1n {vdd} 1525n {vdd} 1525.1n 0
+ 2130n 0 2130.1n {vdd} 2250n {vdd} 2250.1n 0)
xbsrt ck_srt p_srt vdd 0 sg13g2_buf_4
xbsrb ck_srb p_srb vdd 0 sg13g2_buf_4
xbsst ck_sst p_sst vdd 0 sg13g2_buf_4
xbssb ck_ssb p_ssb vdd 0 sg13g2_buf_4
xishr shrb p_shr vdd 0 sg13g2_inv_2
xishs shsb p_shs vdd 0 sg13g2_inv_2
xiclr clrb p_clr vdd 0 sg13g2_inv_2

* common mode of the share nodes through 1 kOhm
vcm cmsrc 0 {vcm_cds}
rcm cmsrc vcmc 1k

xsrt cola rt ck_srt vdd 0 sh_bootswitch
xsrb colb rb ck_srb vdd 0 sh_bootswitch
xsst cola st ck_sst vdd 0 sh_bootswitch
xssb colb sb ck_ssb vdd 0 sh_bootswitch
xcds rt rb st sb gp gn shrb shsb clrb vcmc vdd 0 sh_cds
xbias vbn 0 bench_vbn
xfol gp gn outp outn vbn 0 vdd sh_follower
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save vdd cola colb gp gn outp outn p_shr rt rb st sb
tran 10p 4420n 0 0.5n

* sampled column differentials and held values, frames 1 (no signal), 2 (+0.38 V) and 3 (-0.38 V)
meas tran col_r1 find v(cola) at=115n
meas tran col_r1b find v(colb) at=115n
meas tran col_s1 find v(cola) at=245n
meas tran col_s1b find v(colb) at=245n
meas tran col_r2 find v(cola) at=540n
meas tran col_r2b find v(colb) at=540n
meas tran col_s2 find v(cola) at=670n
meas tran col_s2b find v(colb) at=670n
meas tran col_r3 find v(cola) at=965n
meas tran col_r3b find v(colb) at=965n
meas tran col_s3 find v(cola) at=1095n
meas tran col_s3b find v(colb) at=1095n
meas tran gp1 find v(gp) at=415n
meas tran gn1 find v(gn) at=415n
meas tran op1 find v(outp) at=415n
meas tran on1 find v(outn) at=415n
meas tran gp2 find v(gp) at=840n
meas tran gn2 find v(gn) at=840n
meas tran op2 find v(outp) at=840n
meas tran on2 find v(outn) at=840n
meas tran gp3 find v(gp) at=1265n
meas tran gn3 find v(gn) at=1265n
let cds1 = (col_s1 - col_s1b) - (col_r1 - col_r1b)
let cds2 = (col_s2 - col_s2b) - (col_r2 - col_r2b)
let cds3 = (col_s3 - col_s3b) - (col_r3 - col_r3b)
let k_sh = ((gp2 - gn2) - (gp1 - gn1))/(cds2 - cds1)
let k_sh_neg = ((gp3 - gn3) - (gp1 - gn1))/(cds3 - cds1)
let a_sf = ((op2 - on2) - (op1 - on1))/((gp2 - gn2) - (gp1 - gn1))
let out_diff_mv = (op2 - on2)*1e3
let out_cm_v = (op2 + on2)/2
let pedestal_mv = (op1 - on1)*1e3
echo "k_sh = $&k_sh"
echo "k_sh_neg = $&k_sh_neg"
echo "a_sf = $&a_sf"
echo "out_diff_mv = $&out_diff_mv"
echo "out_cm_v = $&out_cm_v"
echo "pedestal_mv = $&pedestal_mv"

* share common mode after a dark, a positive and a negative full-scale frame
let g_cm_dark_v = (gp1 + gn1)/2
let g_cm_pos_v = (gp2 + gn2)/2
let g_cm_neg_v = (gp3 + gn3)/2
let g_diff_pos_mv = (gp2 - gn2)*1e3
let g_diff_neg_mv = (gp3 - gn3)*1e3
echo "g_cm_dark_v = $&g_cm_dark_v"
echo "g_cm_pos_v = $&g_cm_pos_v"
echo "g_cm_neg_v = $&g_cm_neg_v"
echo "g_diff_pos_mv = $&g_diff_pos_mv"
echo "g_diff_neg_mv = $&g_diff_neg_mv"

* lone shares: C_R (RT to GN, RB to GP), then C_S (ST to GP, SB to GN)
meas tran rt4 find v(rt) at=1538n
meas tran rb4 find v(rb) at=1538n
meas tran st4 find v(st) at=1538n
meas tran sb4 find v(sb) at=1538n
meas tran gp_r find v(gp) at=1690n
meas tran gn_r find v(gn) at=1690n
meas tran gp_s find v(gp) at=1990n
meas tran gn_s find v(gn) at=1990n
let c_r_diff_mv = (rt4 - rb4)*1e3
let c_s_diff_mv = (st4 - sb4)*1e3
let g_diff_r_mv = (gp_r - gn_r)*1e3
let g_diff_s_mv = (gp_s - gn_s)*1e3
let k_alone_r = -g_diff_r_mv/c_r_diff_mv
let k_alone_s = g_diff_s_mv/c_s_diff_mv
let g_cm_r_v = (gp_r + gn_r)/2
let g_cm_s_v = (gp_s + gn_s)/2
echo "c_r_diff_mv = $&c_r_diff_mv"
echo "c_s_diff_mv = $&c_s_diff_mv"
echo "g_diff_r_mv = $&g_diff_r_mv"
echo "g_diff_s_mv = $&g_diff_s_mv"
echo "k_alone_r = $&k_alone_r"
echo "k_alone_s = $&k_alone_s"
echo "g_cm_r_v = $&g_cm_r_v"
echo "g_cm_s_v = $&g_cm_s_v"

* settling of the held output in frame 2, timed from the SH input's 50% point
meas tran vdd_now find v(vdd) at=1n
let half = vdd_now/2
meas tran tsh when v(p_shr)=half rise=3
let vd = v(outp) - v(outn)
meas tran vd_pre find vd at=694n
let vd_fin = op2 - on2
let step = abs(vd_fin - vd_pre)
let err = abs(vd - vd_fin)
let thr01 = 1e-3*step
let thr001 = 1e-4*step
meas tran t01 when err=thr01 fall=last from=695n to=840n
meas tran t001 when err=thr001 fall=last from=695n to=840n
let t01_ns = (t01 - tsh)*1e9
let t001_ns = (t001 - tsh)*1e9
echo "t01_ns = $&t01_ns"
echo "t001_ns = $&t001_ns"

* hold droop of frame 5 over 2 us, from 145 ns after its share
meas tran vd_hold0 find vd at=2415n
meas tran vd_hold1 find vd at=4415n
let held_mv = vd_hold0*1e3
let droop_mv = (vd_hold0 - vd_hold1)*1e3
echo "held_mv = $&held_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
