stability: OTA differential and common-mode loops, the active-reset loop and the diodes' common-mode loop with the hold load
.include benches/lib/photodiode.spice
.include spice/sh_channel.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param lhelp=1e4 ropen=1e15
* the frozen states' operating points start from gmin stepping: a first plain Newton pass ended in a
* point that neither gmin nor source stepping could leave at ff, -40 C with the sampler's inner rails
.option noopiter
* a closed sh_bootswitch holds its gate 0.9 vdd above its input (transient, every corner)
.param boost=0.9

* supplies and references
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vcmo vcmo_src 0 {vcm_ota}
rcmo vcmo_src vcmo 50
vcmc vcmc_src 0 {vcm_cds}
rcmc vcmc_src vcmc 50
ibias vdd ibias {ibias}

* static control levels as fractions of vdd, set per state in the control block
erst p_rst 0 vdd 0 0
rrst p_rst rst 100
esrt p_srt 0 vdd 0 0
rsrt p_srt srt 100
esrb p_srb 0 vdd 0 0
rsrb p_srb srb 100
esst p_sst 0 vdd 0 0
rsst p_sst sst 100
essb p_ssb 0 vdd 0 0
rssb p_ssb ssb 100
eclr p_clr 0 vdd 0 1
rclr p_clr clr 100
vclamp p_clamp 0 0
rclamp p_clamp clamp 100
exr p_xr 0 vdd 0 0
rxr p_xr xr 100
vsh p_sh 0 0
rsh p_sh sh 100
vcm1 p_cm1 0 0
rcm1 p_cm1 cm1 100
vcm2 p_cm2 0 0
rcm2 p_cm2 cm2 100

xpdj pda pdb 0 pd_junction
xch pda pdb outp outn rst clamp xr srt srb sst ssb clr sh cm1 cm2 ibias vcmo vcmc vdd 0 sh_channel
cloadp outp 0 1p
cloadn outn 0 1p

* DC helpers on the nodes that a frozen state leaves floating. Each holds the level that the frame
* leaves through 10 kH, stiff against junction leakage and open above some 10 kHz (the sweeps start
* at 100 kHz). The helpers of sampling plates, bootstrap nodes and diodes are connected per state
* by their series resistor, because a helper on a driven node would fight its driver.
* the 1 pF gives the series node a charge to hold when its resistor is open, so the transient starts
.subckt helper node target
lh target node {lhelp}
ch target 0 1p
.ends
* OTA inputs as XR leaves them, CMC and the refresh caps as the CM1/CM2 refresh leaves them; the
* input and diode levels are read from an operating point with XR and RST high
vhinp thinp 0 0
rsw11 thinp sw11 {ropen}
xhinp xch.xtia.inp sw11 helper
vhinn thinn 0 0
rsw12 thinn sw12 {ropen}
xhinn xch.xtia.inn sw12 helper
bcmc tcmc 0 v = 0.5*(v(xch.cola) + v(xch.colb)) - v(vcmo) + v(xch.vbncm)
xhcmc xch.xtia.cmc tcmc helper
xhqa1 xch.xtia.qa1 vcmo helper
xhqa2 xch.xtia.qa2 xch.vbncm helper
xhqb1 xch.xtia.qb1 vcmo helper
xhqb2 xch.xtia.qb2 xch.vbncm helper
* floating plates at their sampled or cleared level, bootstrap nodes of closed switches, diodes at
* their reset level
bbta tbta 0 v = v(xch.cola) + {boost}*v(vdd)
bbtb tbtb 0 v = v(xch.colb) + {boost}*v(vdd)
rsw1 vcmo sw1 {ropen}
xhrt xch.rt sw1 helper
rsw2 vcmo sw2 {ropen}
xhrb xch.rb sw2 helper
rsw3 vcmc sw3 {ropen}
xhst xch.st sw3 helper
rsw4 vcmc sw4 {ropen}
xhsb xch.sb sw4 helper
rsw5 tbta sw5 {ropen}
xhbsrt xch.xsrt.gate sw5 helper
rsw6 tbtb sw6 {ropen}
xhbsrb xch.xsrb.gate sw6 helper
rsw7 tbta sw7 {ropen}
xhbsst xch.xsst.gate sw7 helper
rsw8 tbtb sw8 {ropen}
xhbssb xch.xssb.gate sw8 helper
vhpda thpda 0 0
rsw9 thpda sw9 {ropen}
xhpda pda sw9 helper
vhpdb thpdb 0 0
rsw10 thpdb sw10 {ropen}
xhpdb pdb sw10 helper
* the diodes' common-mode drive while they float: its reset level, MNB's gate, and some 50 mV that a
* dark frame's release adds
bhpdcm thpdcm 0 v = v(xch.xdcm.db) + 0.05
rsw13 thpdcm sw13 {ropen}
xhpdcm xch.pdcm sw13 helper

* Each loop gain is the return ratio of the forward transconductance between two nodes of the loop,
* the gate side x and the column side y. Currents injected at x and at y in turn give the impedance
* matrix Z of the closed circuit, and T = z12 (z12 - z21)/(z11 z22 - z12^2) is the return ratio of the
* nonreciprocal part of its inverse. Nothing is cut, so every load stays in place. A loop whose gain
* never reaches 1 has no crossover and is printed with a 180 degree margin.
iida 0 xch.cola dc 0 ac 0
iidb 0 xch.colb dc 0 ac 0 180
iica 0 xch.cola dc 0 ac 0
iicb 0 xch.colb dc 0 ac 0
iipa 0 xch.xtia.inp dc 0 ac 0
iipb 0 xch.xtia.inn dc 0 ac 0 180
iic 0 xch.xtia.cmc dc 0 ac 0
iiqa 0 pda dc 0 ac 0
iiqb 0 pdb dc 0 ac 0 180
iiqca 0 pda dc 0 ac 0
iiqcb 0 pdb dc 0 ac 0
iix 0 xch.pdcm dc 0 ac 0

* starting guesses for the operating points
.nodeset v(xch.cola)={vcm_ota} v(xch.colb)={vcm_ota} v(pda)=0.5 v(pdb)=0.5

* 2 fC differential packet into the diodes for tau_L
ipka 0 pda pwl(0 0 5n 0 5.05n 2.5u 5.4n 2.5u 5.45n 0)
ipkb pdb 0 pwl(0 0 5n 0 5.05n 2.5u 5.4n 2.5u 5.45n 0)

.control
set num_threads=1
save xch.cola xch.colb xch.xtia.inp xch.xtia.inn xch.xtia.cmc pda pdb vdd xch.xsrt.gate xch.xsrb.gate xch.xsst.gate xch.xssb.gate xch.rt xch.rb xch.st xch.sb xch.pdcm

* reset state before the reset sample: RST high, SR closed on C_R, C_S cleared
alter erst gain=1
alter esrt gain=1
alter esrb gain=1
alter rsw3 = 1
alter rsw4 = 1
alter rsw5 = 1
alter rsw6 = 1

* input and diode levels with XR high
alter exr gain=1
op
let level = v(xch.xtia.inp)
alter vhinp dc = $&level
let level = v(xch.xtia.inn)
alter vhinn dc = $&level
let level = v(pda)
alter vhpda dc = $&level
let level = v(pdb)
alter vhpdb dc = $&level
alter exr gain=0
alter rsw11 = 1
alter rsw12 = 1
op
let col_cm_rst_v = 0.5*(v(xch.cola) + v(xch.colb))
let pd_rst_v = 0.5*(v(pda) + v(pdb))
let plates_rst = abs(v(xch.rt) - v(xch.cola)) lt 1m and abs(v(xch.rb) - v(xch.colb)) lt 1m
let boost_rst = plates_rst*min(v(xch.xsrt.gate) - v(xch.cola), v(xch.xsrb.gate) - v(xch.colb))/v(vdd)
set rst_op = $curplot

* reset loop settling after the packet: tau_L is the time to fall for good below e^-9 of the peak,
* over 9, because release waits at least 9 tau_L
tran 50p 200n
let vd = v(pda) - v(pdb)
meas tran vd0 find vd at=4.9n
meas tran vpk max vd from=5n to=20n
let err = abs(vd - vd0)/(vpk - vd0)
meas tran t1 when err=0.3679 fall=1 from=5.45n
meas tran err_end max err from=180n to=200n
let tau_l_1e_ns = 1e9*(t1 - 5.225n)
let tau_l_ns = 1e9*(200n - 5.225n)/9
let tau_l_settled = 0
if err_end < 1.234e-4
  meas tran t9 when err=1.234e-4 fall=last from=5.45n
  let tau_l_ns = 1e9*(t9 - 5.225n)/9
  let tau_l_settled = 1
end
set settle = $curplot

* differential current into the columns
alter iida acmag=1
alter iidb acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set rst_col = $curplot
alter iida acmag=0
alter iidb acmag=0

* differential current into the OTA inputs
alter iipa acmag=1
alter iipb acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set rst_in = $curplot
alter iipa acmag=0
alter iipb acmag=0

* differential current into the diodes
alter iiqa acmag=1
alter iiqb acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set rst_pd = $curplot
alter iiqa acmag=0
alter iiqb acmag=0

* common-mode current into the columns
alter iica acmag=1
alter iicb acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set rst_cm = $curplot
alter iica acmag=0
alter iicb acmag=0

* current into CMC
alter iic acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set rst_cmc = $curplot
alter iic acmag=0

* OTA differential loop, inputs to columns
let z11 = {$rst_in}.vd_in
let z21 = {$rst_in}.vd_col
let z12 = {$rst_col}.vd_in
let z22 = {$rst_col}.vd_col
benches/lib/loop_margin ota_rst

* reset loop, diodes to columns through the pixel pair
let z11 = {$rst_pd}.vd_pd
let z21 = {$rst_pd}.vd_col
let z12 = {$rst_col}.vd_pd
let z22 = {$rst_col}.vd_col
benches/lib/loop_margin reset

* common-mode loop, CMC to columns
let z11 = {$rst_cmc}.v_cmc
let z21 = {$rst_cmc}.vs_col
let z12 = {$rst_cm}.v_cmc
let z22 = {$rst_cm}.vs_col
benches/lib/loop_margin cm_rst

* integrate state: RST low, SS closed on C_S, C_R holding the reset sample
alter erst gain=0
alter esrt gain=0
alter esrb gain=0
alter esst gain=1
alter essb gain=1
alter rsw3 = 1e15
alter rsw4 = 1e15
alter rsw5 = 1e15
alter rsw6 = 1e15
alter rsw1 = 1
alter rsw2 = 1
alter rsw7 = 1
alter rsw8 = 1
alter rsw9 = 1
alter rsw10 = 1
alter rsw13 = 1
op
let col_cm_int_v = 0.5*(v(xch.cola) + v(xch.colb))
let plates_int = abs(v(xch.st) - v(xch.cola)) lt 1m and abs(v(xch.sb) - v(xch.colb)) lt 1m
let boost_int = plates_int*min(v(xch.xsst.gate) - v(xch.cola), v(xch.xssb.gate) - v(xch.colb))/v(vdd)
set int_op = $curplot

* differential current into the columns
alter iida acmag=1
alter iidb acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set int_col = $curplot
alter iida acmag=0
alter iidb acmag=0

* differential current into the OTA inputs
alter iipa acmag=1
alter iipb acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set int_in = $curplot
alter iipa acmag=0
alter iipb acmag=0

* common-mode current into the columns
alter iica acmag=1
alter iicb acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set int_cm = $curplot
alter iica acmag=0
alter iicb acmag=0

* current into CMC
alter iic acmag=1
ac dec 40 100k 10g
let vd_col = v(xch.cola) - v(xch.colb)
let vs_col = v(xch.cola) + v(xch.colb)
let vd_in = v(xch.xtia.inp) - v(xch.xtia.inn)
let vd_pd = v(pda) - v(pdb)
let v_cmc = v(xch.xtia.cmc)
set int_cmc = $curplot
alter iic acmag=0

* common-mode current into the diodes, half into each
alter iiqca acmag=0.5
alter iiqcb acmag=0.5
ac dec 40 100k 10g
let vs_pd = 0.5*(v(pda) + v(pdb))
let v_x = v(xch.pdcm)
set int_pdcm = $curplot
alter iiqca acmag=0
alter iiqcb acmag=0

* current into the diodes' common-mode drive
alter iix acmag=1
ac dec 40 100k 10g
let vs_pd = 0.5*(v(pda) + v(pdb))
let v_x = v(xch.pdcm)
set int_x = $curplot
alter iix acmag=0

* OTA differential loop, inputs to columns
let z11 = {$int_in}.vd_in
let z21 = {$int_in}.vd_col
let z12 = {$int_col}.vd_in
let z22 = {$int_col}.vd_col
benches/lib/loop_margin ota_int

* common-mode loop, CMC to columns
let z11 = {$int_cmc}.v_cmc
let z21 = {$int_cmc}.vs_col
let z12 = {$int_cm}.v_cmc
let z22 = {$int_cm}.vs_col
benches/lib/loop_margin cm_int

* diodes' common-mode loop, from the diodes through the pixel pair's sources and sh_diode_cm to the
* drive, and back through the coupling caps
let z11 = {$int_pdcm}.vs_pd
let z21 = {$int_pdcm}.v_x
let z12 = {$int_x}.vs_pd
let z22 = {$int_x}.v_x
benches/lib/loop_margin dcm_int

* figures
let dcm_pm_deg = {$int_x}.dcm_int_pm
let dcm_fu_mhz = {$int_x}.dcm_int_fu_mhz
let dcm_peak_db = {$int_x}.dcm_int_peak_db
let ota_int_pm = {$int_x}.ota_int_pm
let ota_int_fu_mhz = {$int_x}.ota_int_fu_mhz
let ota_int_peak_db = {$int_x}.ota_int_peak_db
let cm_int_pm = {$int_x}.cm_int_pm
let cm_int_fu_mhz = {$int_x}.cm_int_fu_mhz
let ota_rst_pm = {$rst_cmc}.ota_rst_pm
let ota_rst_fu_mhz = {$rst_cmc}.ota_rst_fu_mhz
let ota_rst_peak_db = {$rst_cmc}.ota_rst_peak_db
let cm_rst_pm = {$rst_cmc}.cm_rst_pm
let cm_rst_fu_mhz = {$rst_cmc}.cm_rst_fu_mhz
let reset_pm = {$rst_cmc}.reset_pm
let reset_fu_mhz = {$rst_cmc}.reset_fu_mhz
let reset_peak_db = {$rst_cmc}.reset_peak_db
let col_cm_int_v = {$int_op}.col_cm_int_v
let col_cm_rst_v = {$rst_op}.col_cm_rst_v
let pd_rst_v = {$rst_op}.pd_rst_v
let tau_l_ns = {$settle}.tau_l_ns
let tau_l_1e_ns = {$settle}.tau_l_1e_ns
let tau_l_settled = {$settle}.tau_l_settled
let ota_pm_deg = min(ota_int_pm, ota_rst_pm)
let cm_pm_deg = min(cm_int_pm, cm_rst_pm)
let reset_pm_deg = reset_pm

* a closed sampler's gate sits about 0.9 vdd above its input, and its plates follow their columns. A
* helper that found no node (extraction renames unlabelled nets) leaves the plates floating, the boost
* counts as 0, and the frozen state is not the frame's, so every margin is void.
let sampler_boost = min({$rst_op}.boost_rst, {$int_op}.boost_int)
if sampler_boost < 0.6
  echo "stability: closed samplers' gates at $&sampler_boost of vdd above their inputs, not boosted"
  let ota_pm_deg = 0
  let cm_pm_deg = 0
  let reset_pm_deg = 0
  let dcm_pm_deg = 0
end
* the diodes' common-mode loop has a gain of 5 or more at 100 kHz; below 2, the helper or the injection
* found no drive and the margin would read 180 degrees
if dcm_peak_db < 6
  echo "stability: the diodes' common-mode loop peaks at $&dcm_peak_db dB, no drive found"
  let dcm_pm_deg = 0
end
echo "sampler_boost = $&sampler_boost"
echo "ota_pm_deg = $&ota_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "reset_pm_deg = $&reset_pm_deg"
echo "dcm_pm_deg = $&dcm_pm_deg"
echo "dcm_fu_mhz = $&dcm_fu_mhz"
echo "dcm_peak_db = $&dcm_peak_db"
echo "tau_l_ns = $&tau_l_ns"
echo "tau_l_1e_ns = $&tau_l_1e_ns"
echo "tau_l_settled = $&tau_l_settled"
echo "ota_int_pm_deg = $&ota_int_pm"
echo "ota_int_fu_mhz = $&ota_int_fu_mhz"
echo "ota_int_peak_db = $&ota_int_peak_db"
echo "ota_rst_pm_deg = $&ota_rst_pm"
echo "ota_rst_fu_mhz = $&ota_rst_fu_mhz"
echo "ota_rst_peak_db = $&ota_rst_peak_db"
echo "cm_int_pm_deg = $&cm_int_pm"
echo "cm_int_fu_mhz = $&cm_int_fu_mhz"
echo "cm_rst_pm_deg = $&cm_rst_pm"
echo "cm_rst_fu_mhz = $&cm_rst_fu_mhz"
echo "reset_fu_mhz = $&reset_fu_mhz"
echo "reset_peak_db = $&reset_peak_db"
echo "col_cm_int_v = $&col_cm_int_v"
echo "col_cm_rst_v = $&col_cm_rst_v"
echo "pd_rst_v = $&pd_rst_v"
.endc
.end
