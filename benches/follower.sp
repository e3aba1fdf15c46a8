sh_follower sink margin over the share-node swing
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u

.subckt bench_vbn VBN VSS
ib VSS VBN {ibias}
xmb VBN VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=2 m=1 as=3.48e-12 ad=2.28e-12 ps=2.516e-05 pd=1.276e-05
.ends

vdd vdd 0 {vdd}
xbias vbn 0 bench_vbn

* GP swept 100 mV either side of the common mode, GN mirrored about it. A full-scale share of either
* sign leaves the gates between 0.76 and 0.94 V at ss_cold (probe of the whole channel), inside both sweeps.
.param gcm=0.87
vgp gpsrc 0 0.87
bgn gnsrc 0 v = 2*gcm - v(gpsrc)
rgp gpsrc gp 1k
rgn gnsrc gn 1k
xdut gp gn outp outn vbn 0 vdd sh_follower
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save gp gn outp outn vbn @n.xdut.xmsp.nsg13_lv_nmos[vdss] @n.xdut.xmsn.nsg13_lv_nmos[vdss]
dc vgp 0.77 0.97 0.005
let marg_p = v(outp) - @n.xdut.xmsp.nsg13_lv_nmos[vdss]
let marg_n = v(outn) - @n.xdut.xmsn.nsg13_lv_nmos[vdss]
let sink_margin_mv = 1e3*min(vecmin(marg_p), vecmin(marg_n))
let vdsat_max_mv = 1e3*max(vecmax(@n.xdut.xmsp.nsg13_lv_nmos[vdss]), vecmax(@n.xdut.xmsn.nsg13_lv_nmos[vdss]))
let out_min_v = min(vecmin(v(outp)), vecmin(v(outn)))
let out_cm_v = (v(outp)[20] + v(outn)[20])/2
echo "sink_margin_mv = $&sink_margin_mv"
echo "vdsat_max_mv = $&vdsat_max_mv"
echo "out_min_v = $&out_min_v"
echo "out_cm_v = $&out_cm_v"

* again about 0.82 V, the common mode the share leaves in the block bench
alterparam gcm=0.82
reset
dc vgp 0.72 0.92 0.005
let marg_p = v(outp) - @n.xdut.xmsp.nsg13_lv_nmos[vdss]
let marg_n = v(outn) - @n.xdut.xmsn.nsg13_lv_nmos[vdss]
let sink_margin_hold_mv = 1e3*min(vecmin(marg_p), vecmin(marg_n))
echo "sink_margin_hold_mv = $&sink_margin_hold_mv"
.endc
.end
