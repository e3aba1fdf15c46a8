sh_cds share gain, block bench
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u

vdd vdd 0 {vdd}

* column nodes through 5 kOhm and 1 kOhm sampling switches
* a frame with no signal, then a frame with +0.38 V on the signal sample
vcola acol 0 pwl(0 0.55 600n 0.55 600.1n 0.74 690n 0.74 690.1n 0.55)
vcolb bcol 0 pwl(0 0.55 600n 0.55 600.1n 0.36 690n 0.36 690.1n 0.55)
rca acol cola 5k
rcb bcol colb 5k
.model sampler sw vt=0.5 vh=0.1 ron=1k roff=1e12
srt cola rt csr 0 sampler
srb colb rb csr 0 sampler
sst cola st css 0 sampler
ssb colb sb css 0 sampler
vsr csr 0 pwl(0 0 25n 0 25.1n 1 120n 1 120.1n 0 450n 0 450.1n 1 545n 1 545.1n 0)
vss css 0 pwl(0 0 130n 0 130.1n 1 250n 1 250.1n 0 555n 0 555.1n 1 675n 1 675.1n 0)

* share and clear lines, active low, 100 ps edges
vsh shb 0 pwl(0 0 20n 0 20.1n {vdd} 270n {vdd} 270.1n 0 445n 0 445.1n {vdd}
+ 695n {vdd} 695.1n 0)
vclr clrb 0 pwl(0 0 265n 0 265.1n {vdd} 420n {vdd} 420.1n 0 690n 0 690.1n {vdd})
vcm cmsrc 0 {vcm_cds}
rcm cmsrc vcmc 1k

xcds rt rb st sb gp gn shb shb clrb vcmc vdd 0 sh_cds

* follower input pair with its sinks and 1 pF loads
xmfp vdd gp outp 0 sg13_lv_nmos w=30u l=2u ng=3 m=1 as=6.7e-12 ad=6.7e-12 ps=4.134e-05 pd=4.134e-05
xmfn vdd gn outn 0 sg13_lv_nmos w=30u l=2u ng=3 m=1 as=6.7e-12 ad=6.7e-12 ps=4.134e-05 pd=4.134e-05
isp outp 0 25u
isn outn 0 25u
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
save cola colb gp gn
tran 10p 850n 0 0.5n

* sampled column differentials and shared values, frame 1 and frame 2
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
meas tran gp2 find v(gp) at=840n
meas tran gn2 find v(gn) at=840n
let cds1 = (col_s1 - col_s1b) - (col_r1 - col_r1b)
let cds2 = (col_s2 - col_s2b) - (col_r2 - col_r2b)
let k_sh = ((gp2 - gn2) - (gp1 - gn1))/(cds2 - cds1)
let g_cm_v = (gp2 + gn2)/2
echo "k_sh = $&k_sh"
echo "g_cm_v = $&g_cm_v"
.endc
.end
