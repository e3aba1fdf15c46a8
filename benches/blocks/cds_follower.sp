sh_cds with four sh_bootswitch and sh_follower, block bench
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u

vdd vdd 0 {vdd}

.subckt bench_vbn VBN VSS
ib VSS VBN {ibias}
xmb VBN VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=2 m=1 as=3.48e-12 ad=2.28e-12 ps=2.516e-05 pd=1.276e-05
.ends

* column nodes through 5 kOhm
* a frame with no signal, then a frame with +0.38 V
vcola acol 0 pwl(0 0.55 6n 0.55 175n 0.55 175.1n 0.55 424n 0.55
+ 431n 0.55 600n 0.55 600.1n 0.74 849n 0.74)
vcolb bcol 0 pwl(0 0.55 6n 0.55 175n 0.55 175.1n 0.55 424n 0.55
+ 431n 0.55 600n 0.55 600.1n 0.36 849n 0.36)
rca acol cola 5k
rcb bcol colb 5k

* control inputs with 100 ps edges through kit cells, clocks of 5 ns as in the frame table
* with the integration shortened, so the signal sample falls at clock 50 and SH rises at clock 54
vsh p_sh 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 270n 0 270.1n {vdd} 420n {vdd}
+ 420.1n 0 425n 0 425.1n {vdd} 445n {vdd} 445.1n 0 695n 0
+ 695.1n {vdd} 845n {vdd} 845.1n 0)
vclr p_clr 0 pwl(0 {vdd} 265n {vdd} 265.1n 0 425n 0 425.1n {vdd} 690n {vdd}
+ 690.1n 0)
vsrt p_srt 0 pwl(0 0 25n 0 25.1n {vdd} 125n {vdd} 125.1n 0 450n 0
+ 450.1n {vdd} 550n {vdd} 550.1n 0)
vsrb p_srb 0 pwl(0 0 25n 0 25.1n {vdd} 120n {vdd} 120.1n 0 450n 0
+ 450.1n {vdd} 545n {vdd} 545.1n 0)
vsst p_sst 0 pwl(0 0 130n 0 130.1n {vdd} 255n {vdd} 255.1n 0 555n 0
+ 555.1n {vdd} 680n {vdd} 680.1n 0)
vssb p_ssb 0 pwl(0 0 130n 0 130.1n {vdd} 250n {vdd} 250.1n 0 555n 0
+ 555.1n {vdd} 675n {vdd} 675.1n 0)
xbsrt ck_srt p_srt vdd 0 sg13g2_buf_4
xbsrb ck_srb p_srb vdd 0 sg13g2_buf_4
xbsst ck_sst p_sst vdd 0 sg13g2_buf_4
xbssb ck_ssb p_ssb vdd 0 sg13g2_buf_4
xish shb p_sh vdd 0 sg13g2_inv_4
xiclr clrb p_clr vdd 0 sg13g2_inv_2

* common mode of the share nodes through 1 kOhm
vcm cmsrc 0 {vcm_cds}
rcm cmsrc vcmc 1k

xsrt cola rt ck_srt vdd 0 sh_bootswitch
xsrb colb rb ck_srb vdd 0 sh_bootswitch
xsst cola st ck_sst vdd 0 sh_bootswitch
xssb colb sb ck_ssb vdd 0 sh_bootswitch
xcds rt rb st sb gp gn shb shb clrb vcmc vdd 0 sh_cds
xbias vbn 0 bench_vbn
xfol gp gn outp outn vbn 0 vdd sh_follower
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save vdd cola colb gp gn outp outn p_sh rt rb st sb
tran 10p 850n 0 0.5n

* sampled column differentials and held values, frame 1 (no signal) and frame 2
meas tran col_r1 find v(cola) at=115n
meas tran col_r1b find v(colb) at=115n
meas tran col_s1 find v(cola) at=245n
meas tran col_s1b find v(colb) at=245n
meas tran col_r2 find v(cola) at=540n
meas tran col_r2b find v(colb) at=540n
meas tran col_s2 find v(cola) at=670n
meas tran col_s2b find v(colb) at=670n
meas tran gp1 find v(gp) at=415n
meas tran gn1 find v(gn) at=415n
meas tran op1 find v(outp) at=415n
meas tran on1 find v(outn) at=415n
meas tran gp2 find v(gp) at=840n
meas tran gn2 find v(gn) at=840n
meas tran op2 find v(outp) at=840n
meas tran on2 find v(outn) at=840n
let cds1 = (col_s1 - col_s1b) - (col_r1 - col_r1b)
let cds2 = (col_s2 - col_s2b) - (col_r2 - col_r2b)
let k_sh = ((gp2 - gn2) - (gp1 - gn1))/(cds2 - cds1)
let a_sf = ((op2 - on2) - (op1 - on1))/((gp2 - gn2) - (gp1 - gn1))
let out_diff_mv = (op2 - on2)*1e3
let out_cm_v = (op2 + on2)/2
let g_cm_v = (gp2 + gn2)/2
let pedestal_mv = (op1 - on1)*1e3
echo "k_sh = $&k_sh"
echo "a_sf = $&a_sf"
echo "out_diff_mv = $&out_diff_mv"
echo "out_cm_v = $&out_cm_v"
echo "g_cm_v = $&g_cm_v"
echo "pedestal_mv = $&pedestal_mv"

* settling of the held output in frame 2, timed from the SH input's 50% point
meas tran vdd_now find v(vdd) at=1n
let half = vdd_now/2
meas tran tsh when v(p_sh)=half rise=3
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
.endc
.end
