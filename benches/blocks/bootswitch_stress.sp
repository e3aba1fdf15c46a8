sh_bootswitch terminal stress, block bench
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param vtop=1.22

vdd vdd 0 {vdd}

* six closings of 20 ns from 10 ns, 40 ns apart, 100 ps edges into the channel's driver
vck ckin 0 pulse(0 {vdd} 10n 0.1n 0.1n 19.9n 40n 6)
xbuf clk ckin vdd 0 sg13g2_buf_4

* column node through 1 kOhm, stepped while the switch is open from 0.3 V up to the column's top, then
* back to 0.3 V, so that the last closing pulls a held top level down
vin src 0 pwl(0 0.30 40n 0.30 40.1n 0.55 80n 0.55 80.1n 0.76 120n 0.76 120.1n 0.95
+ 160n 0.95 160.1n {vtop} 200n {vtop} 200.1n 0.30)
rin src in 1k
xdut in out clk vdd 0 sh_bootswitch
cs out 0 0.2p

.control
set num_threads=1
save in out clk vdd xdut.vddb xdut.vddm xdut.vddl xdut.vssl xdut.ck0 xdut.ck1 xdut.ck2 xdut.ck3 xdut.ck4 xdut.ck5
+ xdut.ck6 xdut.comp xdut.tgs xdut.tgon xdut.tgoff xdut.bbs xdut.bbon xdut.bt xdut.bb xdut.gate xdut.pg xdut.mid
tran 5p 245n 0 50p

* Largest |V_GS|, |V_GD| and |V_DS| of each device, named by drain, gate and source. Each line takes
* the previous device's value, so a net missing from the netlist breaks the chain and no figure is printed.
define larger(a, b) (a + b + abs(a - b))/2
define swing(a, b) vecmax(abs(a - b))

* mrb: vddb vssl vdd
let gs_mrb = larger(0, swing(v(xdut.vssl), v(vdd)))
let gd_mrb = larger(0, swing(v(xdut.vssl), v(xdut.vddb)))
let ds_mrb = larger(0, swing(v(xdut.vddb), v(vdd)))
* mrm: vddm vssl vddb
let gs_mrm = larger(gs_mrb, swing(v(xdut.vssl), v(xdut.vddb)))
let gd_mrm = larger(gd_mrb, swing(v(xdut.vssl), v(xdut.vddm)))
let ds_mrm = larger(ds_mrb, swing(v(xdut.vddm), v(xdut.vddb)))
* mrl: vddl vssl vddm
let gs_mrl = larger(gs_mrm, swing(v(xdut.vssl), v(xdut.vddm)))
let gd_mrl = larger(gd_mrm, swing(v(xdut.vssl), v(xdut.vddl)))
let ds_mrl = larger(ds_mrm, swing(v(xdut.vddl), v(xdut.vddm)))
* mrs: vssl vss vddl
let gs_mrs = larger(gs_mrl, swing(0, v(xdut.vddl)))
let gd_mrs = larger(gd_mrl, swing(0, v(xdut.vssl)))
let ds_mrs = larger(ds_mrl, swing(v(xdut.vssl), v(xdut.vddl)))
* mrg: vssl vddl vss
let gs_mrg = larger(gs_mrs, swing(v(xdut.vddl), 0))
let gd_mrg = larger(gd_mrs, swing(v(xdut.vddl), v(xdut.vssl)))
let ds_mrg = larger(ds_mrs, swing(v(xdut.vssl), 0))
* mcdb: vss vddb vss
let gs_mcdb = larger(gs_mrg, swing(v(xdut.vddb), 0))
let gd_mcdb = larger(gd_mrg, swing(v(xdut.vddb), 0))
let ds_mcdb = larger(ds_mrg, swing(0, 0))
* mcdm: vss vddm vss
let gs_mcdm = larger(gs_mcdb, swing(v(xdut.vddm), 0))
let gd_mcdm = larger(gd_mcdb, swing(v(xdut.vddm), 0))
let ds_mcdm = larger(ds_mcdb, swing(0, 0))
* mcdl: vss vddl vss
let gs_mcdl = larger(gs_mcdm, swing(v(xdut.vddl), 0))
let gd_mcdl = larger(gd_mcdm, swing(v(xdut.vddl), 0))
let ds_mcdl = larger(ds_mcdm, swing(0, 0))
* mcds: vssl vddl vssl
let gs_mcds = larger(gs_mcdl, swing(v(xdut.vddl), v(xdut.vssl)))
let gd_mcds = larger(gd_mcdl, swing(v(xdut.vddl), v(xdut.vssl)))
let ds_mcds = larger(ds_mcdl, swing(v(xdut.vssl), v(xdut.vssl)))
* mi0p: ck0 clk vddl
let gs_mi0p = larger(gs_mcds, swing(v(clk), v(xdut.vddl)))
let gd_mi0p = larger(gd_mcds, swing(v(clk), v(xdut.ck0)))
let ds_mi0p = larger(ds_mcds, swing(v(xdut.ck0), v(xdut.vddl)))
* mi0n: ck0 clk vssl
let gs_mi0n = larger(gs_mi0p, swing(v(clk), v(xdut.vssl)))
let gd_mi0n = larger(gd_mi0p, swing(v(clk), v(xdut.ck0)))
let ds_mi0n = larger(ds_mi0p, swing(v(xdut.ck0), v(xdut.vssl)))
* mi1p: ck1 ck0 vddl
let gs_mi1p = larger(gs_mi0n, swing(v(xdut.ck0), v(xdut.vddl)))
let gd_mi1p = larger(gd_mi0n, swing(v(xdut.ck0), v(xdut.ck1)))
let ds_mi1p = larger(ds_mi0n, swing(v(xdut.ck1), v(xdut.vddl)))
* mi1n: ck1 ck0 vss
let gs_mi1n = larger(gs_mi1p, swing(v(xdut.ck0), 0))
let gd_mi1n = larger(gd_mi1p, swing(v(xdut.ck0), v(xdut.ck1)))
let ds_mi1n = larger(ds_mi1p, swing(v(xdut.ck1), 0))
* mi2p: ck2 ck1 vddl
let gs_mi2p = larger(gs_mi1n, swing(v(xdut.ck1), v(xdut.vddl)))
let gd_mi2p = larger(gd_mi1n, swing(v(xdut.ck1), v(xdut.ck2)))
let ds_mi2p = larger(ds_mi1n, swing(v(xdut.ck2), v(xdut.vddl)))
* mi2n: ck2 ck1 vss
let gs_mi2n = larger(gs_mi2p, swing(v(xdut.ck1), 0))
let gd_mi2n = larger(gd_mi2p, swing(v(xdut.ck1), v(xdut.ck2)))
let ds_mi2n = larger(ds_mi2p, swing(v(xdut.ck2), 0))
* mi3p: ck3 ck2 vddl
let gs_mi3p = larger(gs_mi2n, swing(v(xdut.ck2), v(xdut.vddl)))
let gd_mi3p = larger(gd_mi2n, swing(v(xdut.ck2), v(xdut.ck3)))
let ds_mi3p = larger(ds_mi2n, swing(v(xdut.ck3), v(xdut.vddl)))
* mi3n: ck3 ck2 vss
let gs_mi3n = larger(gs_mi3p, swing(v(xdut.ck2), 0))
let gd_mi3n = larger(gd_mi3p, swing(v(xdut.ck2), v(xdut.ck3)))
let ds_mi3n = larger(ds_mi3p, swing(v(xdut.ck3), 0))
* mi4p: ck4 ck3 vddl
let gs_mi4p = larger(gs_mi3n, swing(v(xdut.ck3), v(xdut.vddl)))
let gd_mi4p = larger(gd_mi3n, swing(v(xdut.ck3), v(xdut.ck4)))
let ds_mi4p = larger(ds_mi3n, swing(v(xdut.ck4), v(xdut.vddl)))
* mi4n: ck4 ck3 vss
let gs_mi4n = larger(gs_mi4p, swing(v(xdut.ck3), 0))
let gd_mi4n = larger(gd_mi4p, swing(v(xdut.ck3), v(xdut.ck4)))
let ds_mi4n = larger(ds_mi4p, swing(v(xdut.ck4), 0))
* mi5p: ck5 ck4 vddl
let gs_mi5p = larger(gs_mi4n, swing(v(xdut.ck4), v(xdut.vddl)))
let gd_mi5p = larger(gd_mi4n, swing(v(xdut.ck4), v(xdut.ck5)))
let ds_mi5p = larger(ds_mi4n, swing(v(xdut.ck5), v(xdut.vddl)))
* mi5n: ck5 ck4 vssl
let gs_mi5n = larger(gs_mi5p, swing(v(xdut.ck4), v(xdut.vssl)))
let gd_mi5n = larger(gd_mi5p, swing(v(xdut.ck4), v(xdut.ck5)))
let ds_mi5n = larger(ds_mi5p, swing(v(xdut.ck5), v(xdut.vssl)))
* mi6p: ck6 ck5 vddl
let gs_mi6p = larger(gs_mi5n, swing(v(xdut.ck5), v(xdut.vddl)))
let gd_mi6p = larger(gd_mi5n, swing(v(xdut.ck5), v(xdut.ck6)))
let ds_mi6p = larger(ds_mi5n, swing(v(xdut.ck6), v(xdut.vddl)))
* mi6n: ck6 ck5 vss
let gs_mi6n = larger(gs_mi6p, swing(v(xdut.ck5), 0))
let gd_mi6n = larger(gd_mi6p, swing(v(xdut.ck5), v(xdut.ck6)))
let ds_mi6n = larger(ds_mi6p, swing(v(xdut.ck6), 0))
* mdp: comp ck5 vdd
let gs_mdp = larger(gs_mi6n, swing(v(xdut.ck5), v(vdd)))
let gd_mdp = larger(gd_mi6n, swing(v(xdut.ck5), v(xdut.comp)))
let ds_mdp = larger(ds_mi6n, swing(v(xdut.comp), v(vdd)))
* mdn: comp ck5 vssl
let gs_mdn = larger(gs_mdp, swing(v(xdut.ck5), v(xdut.vssl)))
let gd_mdn = larger(gd_mdp, swing(v(xdut.ck5), v(xdut.comp)))
let ds_mdn = larger(ds_mdp, swing(v(xdut.comp), v(xdut.vssl)))
* mtop1: tgs ck0 vddl
let gs_mtop1 = larger(gs_mdn, swing(v(xdut.ck0), v(xdut.vddl)))
let gd_mtop1 = larger(gd_mdn, swing(v(xdut.ck0), v(xdut.tgs)))
let ds_mtop1 = larger(ds_mdn, swing(v(xdut.tgs), v(xdut.vddl)))
* mtop2: tgon ck6 tgs
let gs_mtop2 = larger(gs_mtop1, swing(v(xdut.ck6), v(xdut.tgs)))
let gd_mtop2 = larger(gd_mtop1, swing(v(xdut.ck6), v(xdut.tgon)))
let ds_mtop2 = larger(ds_mtop1, swing(v(xdut.tgon), v(xdut.tgs)))
* mton1: tgon ck0 vss
let gs_mton1 = larger(gs_mtop2, swing(v(xdut.ck0), 0))
let gd_mton1 = larger(gd_mtop2, swing(v(xdut.ck0), v(xdut.tgon)))
let ds_mton1 = larger(ds_mtop2, swing(v(xdut.tgon), 0))
* mton2: tgon ck6 vss
let gs_mton2 = larger(gs_mton1, swing(v(xdut.ck6), 0))
let gd_mton2 = larger(gd_mton1, swing(v(xdut.ck6), v(xdut.tgon)))
let ds_mton2 = larger(ds_mton1, swing(v(xdut.tgon), 0))
* mtip: tgoff tgon vddl
let gs_mtip = larger(gs_mton2, swing(v(xdut.tgon), v(xdut.vddl)))
let gd_mtip = larger(gd_mton2, swing(v(xdut.tgon), v(xdut.tgoff)))
let ds_mtip = larger(ds_mton2, swing(v(xdut.tgoff), v(xdut.vddl)))
* mtin: tgoff tgon vss
let gs_mtin = larger(gs_mtip, swing(v(xdut.tgon), 0))
let gd_mtin = larger(gd_mtip, swing(v(xdut.tgon), v(xdut.tgoff)))
let ds_mtin = larger(ds_mtip, swing(v(xdut.tgoff), 0))
* mbop1: bbon ck1 vddl
let gs_mbop1 = larger(gs_mtin, swing(v(xdut.ck1), v(xdut.vddl)))
let gd_mbop1 = larger(gd_mtin, swing(v(xdut.ck1), v(xdut.bbon)))
let ds_mbop1 = larger(ds_mtin, swing(v(xdut.bbon), v(xdut.vddl)))
* mbop2: bbon ck5 vddl
let gs_mbop2 = larger(gs_mbop1, swing(v(xdut.ck5), v(xdut.vddl)))
let gd_mbop2 = larger(gd_mbop1, swing(v(xdut.ck5), v(xdut.bbon)))
let ds_mbop2 = larger(ds_mbop1, swing(v(xdut.bbon), v(xdut.vddl)))
* mbon1: bbon ck5 bbs
let gs_mbon1 = larger(gs_mbop2, swing(v(xdut.ck5), v(xdut.bbs)))
let gd_mbon1 = larger(gd_mbop2, swing(v(xdut.ck5), v(xdut.bbon)))
let ds_mbon1 = larger(ds_mbop2, swing(v(xdut.bbon), v(xdut.bbs)))
* mbon2: bbs ck1 vss
let gs_mbon2 = larger(gs_mbon1, swing(v(xdut.ck1), 0))
let gd_mbon2 = larger(gd_mbon1, swing(v(xdut.ck1), v(xdut.bbs)))
let ds_mbon2 = larger(ds_mbon1, swing(v(xdut.bbs), 0))
* mch: bt gate vddb
let gs_mch = larger(gs_mbon2, swing(v(xdut.gate), v(xdut.vddb)))
let gd_mch = larger(gd_mbon2, swing(v(xdut.gate), v(xdut.bt)))
let ds_mch = larger(ds_mbon2, swing(v(xdut.bt), v(xdut.vddb)))
* mtg: gate pg bt
let gs_mtg = larger(gs_mch, swing(v(xdut.pg), v(xdut.bt)))
let gd_mtg = larger(gd_mch, swing(v(xdut.pg), v(xdut.gate)))
let ds_mtg = larger(ds_mch, swing(v(xdut.gate), v(xdut.bt)))
* mgc: gate vddm mid
let gs_mgc = larger(gs_mtg, swing(v(xdut.vddm), v(xdut.mid)))
let gd_mgc = larger(gd_mtg, swing(v(xdut.vddm), v(xdut.gate)))
let ds_mgc = larger(ds_mtg, swing(v(xdut.gate), v(xdut.mid)))
* mgd: mid ck4 vss
let gs_mgd = larger(gs_mgc, swing(v(xdut.ck4), 0))
let gd_mgd = larger(gd_mgc, swing(v(xdut.ck4), v(xdut.mid)))
let ds_mgd = larger(ds_mgc, swing(v(xdut.mid), 0))
* mcl: mid ck4 vddm
let gs_mcl = larger(gs_mgd, swing(v(xdut.ck4), v(xdut.vddm)))
let gd_mcl = larger(gd_mgd, swing(v(xdut.ck4), v(xdut.mid)))
let ds_mcl = larger(ds_mgd, swing(v(xdut.mid), v(xdut.vddm)))
* mcle: mid ck2 vddm
let gs_mcle = larger(gs_mcl, swing(v(xdut.ck2), v(xdut.vddm)))
let gd_mcle = larger(gd_mcl, swing(v(xdut.ck2), v(xdut.mid)))
let ds_mcle = larger(ds_mcl, swing(v(xdut.mid), v(xdut.vddm)))
* mpu: pg ck3 vddl
let gs_mpu = larger(gs_mcle, swing(v(xdut.ck3), v(xdut.vddl)))
let gd_mpu = larger(gd_mcle, swing(v(xdut.ck3), v(xdut.pg)))
let ds_mpu = larger(ds_mcle, swing(v(xdut.pg), v(xdut.vddl)))
* mpk: pg ck3 bb
let gs_mpk = larger(gs_mpu, swing(v(xdut.ck3), v(xdut.bb)))
let gd_mpk = larger(gd_mpu, swing(v(xdut.ck3), v(xdut.pg)))
let ds_mpk = larger(ds_mpu, swing(v(xdut.pg), v(xdut.bb)))
* mpg: pg gate bb
let gs_mpg = larger(gs_mpk, swing(v(xdut.gate), v(xdut.bb)))
let gd_mpg = larger(gd_mpk, swing(v(xdut.gate), v(xdut.pg)))
let ds_mpg = larger(ds_mpk, swing(v(xdut.pg), v(xdut.bb)))
* mbb: bb bbon vss
let gs_mbb = larger(gs_mpg, swing(v(xdut.bbon), 0))
let gd_mbb = larger(gd_mpg, swing(v(xdut.bbon), v(xdut.bb)))
let ds_mbb = larger(ds_mpg, swing(v(xdut.bb), 0))
* mtn: bb tgon in
let gs_mtn = larger(gs_mbb, swing(v(xdut.tgon), v(in)))
let gd_mtn = larger(gd_mbb, swing(v(xdut.tgon), v(xdut.bb)))
let ds_mtn = larger(ds_mbb, swing(v(xdut.bb), v(in)))
* mtp: in tgoff bb
let gs_mtp = larger(gs_mtn, swing(v(xdut.tgoff), v(xdut.bb)))
let gd_mtp = larger(gd_mtn, swing(v(xdut.tgoff), v(in)))
let ds_mtp = larger(ds_mtn, swing(v(in), v(xdut.bb)))
* msw: out gate in
let gs_msw = larger(gs_mtp, swing(v(xdut.gate), v(in)))
let gd_msw = larger(gd_mtp, swing(v(xdut.gate), v(out)))
let ds_msw = larger(ds_mtp, swing(v(out), v(in)))
* mdm: out comp out
let gs_mdm = larger(gs_msw, swing(v(xdut.comp), v(out)))
let gd_mdm = larger(gd_msw, swing(v(xdut.comp), v(out)))
let ds_mdm = larger(ds_msw, swing(v(out), v(out)))
let max_vgs_v = gs_mdm
let max_vgd_v = gd_mdm
let max_vds_v = ds_mdm
let max_stress_v = larger(larger(max_vgs_v, max_vgd_v), max_vds_v)
echo "max_vgs_v = $&max_vgs_v"
echo "max_vgd_v = $&max_vgd_v"
echo "max_vds_v = $&max_vds_v"
echo "max_stress_v = $&max_stress_v"
.endc
.end
