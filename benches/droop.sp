hold droop of the sh_bootswitch, sh_cds and sh_follower path
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u

vdd vdd 0 {vdd}

.subckt bench_vbn VBN VSS
ib VSS VBN {ibias}
xmb VBN VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=2 m=1 as=3.48e-12 ad=2.28e-12 ps=2.516e-05 pd=1.276e-05
.ends

* column nodes through 5 kOhm
* +0.41 V in the first frame and -0.41 V in the second, about +-150 mV held
vcola acol 0 pwl(0 0.55 6n 0.55 175n 0.55 175.1n 0.755 2474n 0.755
+ 2481n 0.55 2650n 0.55 2650.1n 0.345 4949n 0.345)
vcolb bcol 0 pwl(0 0.55 6n 0.55 175n 0.55 175.1n 0.345 2474n 0.345
+ 2481n 0.55 2650n 0.55 2650.1n 0.755 4949n 0.755)
rca acol cola 5k
rcb bcol colb 5k

* control inputs with 100 ps edges through kit cells, clocks of 5 ns as in the frame table
* with the integration shortened, so the signal sample falls at clock 50 and SH rises at clock 54
vsh p_sh 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 270n 0 270.1n {vdd} 2470n {vdd}
+ 2470.1n 0 2475n 0 2475.1n {vdd} 2495n {vdd} 2495.1n 0 2745n 0
+ 2745.1n {vdd} 4945n {vdd} 4945.1n 0)
vclr p_clr 0 pwl(0 {vdd} 265n {vdd} 265.1n 0 2475n 0 2475.1n {vdd} 2740n {vdd}
+ 2740.1n 0)
vsrt p_srt 0 pwl(0 0 25n 0 25.1n {vdd} 125n {vdd} 125.1n 0 2500n 0
+ 2500.1n {vdd} 2600n {vdd} 2600.1n 0)
vsrb p_srb 0 pwl(0 0 25n 0 25.1n {vdd} 120n {vdd} 120.1n 0 2500n 0
+ 2500.1n {vdd} 2595n {vdd} 2595.1n 0)
vsst p_sst 0 pwl(0 0 130n 0 130.1n {vdd} 255n {vdd} 255.1n 0 2605n 0
+ 2605.1n {vdd} 2730n {vdd} 2730.1n 0)
vssb p_ssb 0 pwl(0 0 130n 0 130.1n {vdd} 250n {vdd} 250.1n 0 2605n 0
+ 2605.1n {vdd} 2725n {vdd} 2725.1n 0)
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
save outp outn gp gn
tran 10p 4950n 0 1n

* largest change of the held differential over 2 us, from 100 ns after SH
let vd = v(outp) - v(outn)
meas tran v1 find vd at=370n
meas tran v2 find vd at=2845n
let w1 = (time gt 370n)*(time lt 2370n)
let w2 = (time gt 2845n)*(time lt 4845n)
let dev1 = vecmax(abs(vd - v1)*w1)
let dev2 = vecmax(abs(vd - v2)*w2)
let held_pos_mv = v1*1e3
let held_neg_mv = v2*1e3
let droop_pos_mv = dev1*1e3
let droop_neg_mv = dev2*1e3
let droop_mv = 1e3*(dev1 + dev2 + abs(dev1 - dev2))/2
echo "held_pos_mv = $&held_pos_mv"
echo "held_neg_mv = $&held_neg_mv"
echo "droop_pos_mv = $&droop_pos_mv"
echo "droop_neg_mv = $&droop_neg_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
