noise: readout noise of the whole channel, estimated from .noise runs of frozen frame states
* ngspice has no periodic noise analysis, so this is an estimate. Each state's integrated noise is
* written by device to noise_STATE.txt, and measure/noise.py weights the states into readout_e.

.include benches/lib/photodiode.spice
.include spice/sh_channel.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param boost=0.9 share_drop=0.05

* supplies and references
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vcmo vcmo_src 0 {vcm_ota}
rcmo vcmo_src vcmo 50
vcmc vcmc_src 0 {vcm_cds}
rcmc vcmc_src vcmc 50
ibias vdd ibias {ibias}

* control lines at static logic levels, reset state; the control block sets each gain per state
erst rst 0 vdd_src 0 1
eclamp clamp 0 vdd_src 0 0
exr xr 0 vdd_src 0 0
esrt srt 0 vdd_src 0 1
esrb srb 0 vdd_src 0 1
esst sst 0 vdd_src 0 0
essb ssb 0 vdd_src 0 0
eclr clr 0 vdd_src 0 1
esh sh 0 vdd_src 0 0
ecm1 cm1 0 vdd_src 0 0
ecm2 cm2 0 vdd_src 0 0

* photodiodes, 200 fF per node with the pixel's input, a test current into PDA, and its opposite into PDB
* for the differential node capacitance
xpdj pda pdb 0 pd_junction
ipd 0 pda dc 0 ac 0
ipdn pdb 0 dc 0 ac 0

xch pda pdb outp outn rst clamp xr srt srb sst ssb clr sh cm1 cm2 ibias vcmo vcmc vdd 0 sh_channel
cloadp outp 0 1p
cloadn outn 0 1p

* test current into GP, half differential and half common mode
igp 0 xch.gp dc 0 ac 0

* DC helpers for the nodes that a frozen state leaves floating. Each ties its node through 1 MH to the
* level the frame leaves there, which fixes the operating point while the inductor is open above a few
* kHz and adds no noise. A large resistor would lose against the off switches' leakage at ff_hot.

* OTA inputs at VCMO as XR left them, since the dark columns have not moved since; the reset loop
* through the diodes closes the DC loop instead. CMFB sense and refresh caps after the last CM1.
bcmc hcmc 0 v = 0.5*(v(xch.cola) + v(xch.colb)) - v(vcmo) + v(xch.vbncm)
linp vcmo xch.xtia.inp 1meg
linn vcmo xch.xtia.inn 1meg
lcmc hcmc xch.xtia.cmc 1meg
lqa1 vcmo xch.xtia.qa1 1meg
lqa2 xch.vbncm xch.xtia.qa2 1meg
lqb1 vcmo xch.xtia.qb1 1meg
lqb2 xch.vbncm xch.xtia.qb2 1meg

* the rest only in some states, switched by a series resistor of 1 Ohm (on) or 1 GOhm (off)
* diodes at their reset level, their own OTA outputs
lpda xch.cola hpda 1meg
rhpda hpda pda 1g
lpdb xch.colb hpdb 1meg
rhpdb hpdb pdb 1g

* C_R plates at the column levels, C_S plates emptied to VCMC
lrt xch.cola hrt 1meg
rhrt hrt xch.rt 1g
lrb xch.colb hrb 1meg
rhrb hrb xch.rb 1g
lst vcmc hst 1meg
rhst hst xch.st 1g
lsb vcmc hsb 1meg
rhsb hsb xch.sb 1g

* share nodes, VCMC less the pull of the plates that join them
bgcm hgcm 0 v = v(vcmc) - {share_drop}
lgp hgcm hgp 1meg
rhgp hgp xch.gp 1g
lgn hgcm hgn 1meg
rhgn hgn xch.gn 1g

* the diodes' common-mode drive while they float: its reset level, MNB's gate, and some 50 mV that a
* dark frame's release adds
bpdcm vpdcm 0 v = v(xch.xdcm.db) + 0.05
lpdcm hpdcm xch.pdcm 1meg
rhpdcm hpdcm vpdcm 1g

* gates of the closed samplers at 0.9 VDD above the column (0.88 to 0.91 in transients of the drawn
* sampler over the corners at -40 and 105 C). The helper holds the gate itself: the
* sampler's bootstrap is a latch in DC (PG low keeps GATE high), and with only the boost capacitor held
* the whole channel's operating point failed to converge at -40 C.
bbsrt hbsrt 0 v = v(xch.cola) + {boost}*v(vdd)
bbsrb hbsrb 0 v = v(xch.colb) + {boost}*v(vdd)
bbsst hbsst 0 v = v(xch.cola) + {boost}*v(vdd)
bbssb hbssb 0 v = v(xch.colb) + {boost}*v(vdd)
lbsrt hbsrt hlsrt 1meg
rhsrt hlsrt xch.xsrt.gate 1g
lbsrb hbsrb hlsrb 1meg
rhsrb hlsrb xch.xsrb.gate 1g
lbsst hbsst hlsst 1meg
rhsst hlsst xch.xsst.gate 1g
lbssb hbssb hlssb 1meg
rhssb hlssb xch.xssb.gate 1g

* starting point for the loops closed through the helpers
.nodeset v(xch.cola)=0.55 v(xch.colb)=0.55 v(pda)=0.55 v(pdb)=0.55 v(xch.xpix.sa)=0.25 v(xch.xpix.sb)=0.25
.nodeset v(xch.xtia.inp)=0.55 v(xch.xtia.inn)=0.55 v(xch.xtia.cmc)=0.25
.nodeset v(ibias)=0.33 v(xch.vbnc)=0.42 v(xch.vbncm)=0.25 v(xch.vbnpix)=0.29 v(xch.vbnt)=0.29
.nodeset v(xch.vbp)={vdd-0.54} v(xch.vbpc)={vdd-0.55} v(xch.vbps)={vdd-0.74}

* temperature and diode node capacitance, for the figures
btemp tmon 0 v = temper
bcpd cpdmon 0 v = {c_node}

.control
set num_threads=1

* The band starts at 100 kHz, below which the CDS difference (samples 0.33 to 0.61 us apart) removes
* more than 85% of the noise power, and ends at 10 GHz, above every switch pole. Both samples are
* counted in full from 100 kHz up, which errs high.

* each diode node totals c_node: the pixel's input capacitance, Miller term and common-mode coupling
* caps included, is measured in the integrate state and the junction capacitors take the rest. The
* test current is differential, so each node's 200 fF is taken for a difference.
alter @erst[gain]=0
alter @esrt[gain]=0
alter @esrb[gain]=0
alter @esst[gain]=1
alter @essb[gain]=1
alter rhsrt 1e9
alter rhsrb 1e9
alter rhst 1e9
alter rhsb 1e9
alter rhsst 1
alter rhssb 1
alter rhpda 1
alter rhpdb 1
alter rhrt 1
alter rhrb 1
alter rhpdcm 1
op
let c_want = v(cpdmon)
set c_want = "$&c_want"
alter @ipd[acmag]=1
alter @ipdn[acmag]=1
ac lin 1 200k 200k
let c_j = $c_want + @c.xpdj.cja[capacitance] - real(2*imag(1/(v(pda) - v(pdb)))/(2*pi*frequency))
alter @ipd[acmag]=0
alter @ipdn[acmag]=0
alter @c.xpdj.cja[capacitance] = $&c_j
alter @c.xpdj.cjb[capacitance] = $&c_j
alter @erst[gain]=1
alter @esrt[gain]=1
alter @esrb[gain]=1
alter @esst[gain]=0
alter @essb[gain]=0
alter rhsst 1e9
alter rhssb 1e9
alter rhpda 1e9
alter rhpdb 1e9
alter rhrt 1e9
alter rhrb 1e9
alter rhpdcm 1e9

* reset: RST high, SR closed, SS open, CLR on, SH off
alter rhsrt 1
alter rhsrb 1
alter rhst 1
alter rhsb 1
op
let col_cm_reset_mv = 1e3*(0.5*(v(xch.cola) + v(xch.colb)) - v(vcmo))
* a gate helper on a missing net would hold a node of its own, and the plates would float: the boost
* only counts where the plates follow their columns
let plates_reset = abs(v(xch.rt) - v(xch.cola)) lt 1m and abs(v(xch.rb) - v(xch.colb)) lt 1m
let boost_reset = plates_reset*min(v(xch.xsrt.gate) - v(xch.cola), v(xch.xsrb.gate) - v(xch.colb))/v(vdd)
print col_cm_reset_mv boost_reset

* reset loop for the model: diode differential per current out of PDA, and the loop's corner
alter @ipd[acmag]=1
ac dec 20 100k 10g
let z_mag = mag(v(pda) - v(pdb))
let z_loop_ohm = z_mag[0]
let z_corner = z_loop_ohm/sqrt(2)
meas ac f_loop when z_mag=z_corner fall=1
let tau_loop_ns = 1e9/(2*pi*f_loop)
print z_loop_ohm tau_loop_ns
alter @ipd[acmag]=0

noise v(xch.rt,xch.rb) ipd dec 20 100k 10g 1
print all > noise_reset.txt

* integrate: RST low, SR open, SS closed, CLR on, SH off
alter @erst[gain]=0
alter @esrt[gain]=0
alter @esrb[gain]=0
alter @esst[gain]=1
alter @essb[gain]=1
alter rhsrt 1e9
alter rhsrb 1e9
alter rhst 1e9
alter rhsb 1e9
alter rhsst 1
alter rhssb 1
alter rhpda 1
alter rhpdb 1
alter rhrt 1
alter rhrb 1
alter rhpdcm 1
op
let col_cm_integrate_mv = 1e3*(0.5*(v(xch.cola) + v(xch.colb)) - v(vcmo))
let plates_integrate = abs(v(xch.st) - v(xch.cola)) lt 1m and abs(v(xch.sb) - v(xch.colb)) lt 1m
let boost_integrate = plates_integrate*min(v(xch.xsst.gate) - v(xch.cola), v(xch.xssb.gate) - v(xch.colb))/v(vdd)
print boost_integrate
let temp = v(tmon)
let c_pd = v(cpdmon)
let c_load = @cloadp[capacitance]
let gm_pix = @n.xch.xpix.xm1a.nsg13_lv_nmos[gm]
let gm_tail = @n.xch.xpix.xm2a.nsg13_lv_nmos[gm]
let gm_ota = @n.xch.xtia.xm7a.nsg13_lv_nmos[gm]
let gm_fold_n = @n.xch.xtia.xm12a.nsg13_lv_nmos[gm]
let gm_fold_p = @n.xch.xtia.xm9a.nsg13_lv_pmos[gm]
let gm_src = @n.xch.xtia.xm5a.nsg13_lv_pmos[gm]
let gm_cmfb = 0
let gm_sf = @n.xch.xsf.xmfp.nsg13_lv_nmos[gm]
let v_pd = v(pda)
print col_cm_integrate_mv temp c_pd c_load v_pd
print gm_pix gm_tail gm_ota gm_fold_n gm_fold_p gm_src gm_cmfb gm_sf

* gain to the C_S plates per charge into PDA, which refers the noise, and per volt of PDA - PDB for
* the budget's hand formulas. pdb_follow is the share of q/c_pd that PDA - PDB loses for a charge q into
* PDA, which the model takes; with c_pd taken for a difference it is zero by construction. pdb_ratio is
* PDB's move per PDA's for that charge: near -1 where sh_diode_cm holds the common mode, and the
* coupling's small positive share where PDCM stands still.
alter @ipd[acmag]=1
alter @ipdn[acmag]=1
ac lin 1 200k 200k
let c_node_ff = real(2e15*imag(1/(v(pda) - v(pdb)))/(2*pi*frequency))
let c_in_ff = c_node_ff - 1e15*@c.xpdj.cja[capacitance]
print c_node_ff c_in_ff
alter @ipdn[acmag]=0
ac lin 1 200k 200k
let col_mv_per_fc = real(1e-12*mag(v(xch.st) - v(xch.sb))*2*pi*frequency)
let a_col = real(mag(v(xch.st) - v(xch.sb))/mag(v(pda) - v(pdb)))
let a_col_real = real((v(xch.st) - v(xch.sb))/(v(pda) - v(pdb)))
let pdb_follow = real(1 + $c_want*2*pi*frequency*imag(v(pda) - v(pdb)))
let pdb_ratio = real(v(pdb)/v(pda))
print col_mv_per_fc a_col a_col_real pdb_follow pdb_ratio

* the column's corner for a charge into PDA, for the model
ac dec 20 100k 10g
let q_gain = mag(v(xch.st) - v(xch.sb))*2*pi*real(frequency)
let q_corner = q_gain[0]/sqrt(2)
meas ac f_col when q_gain=q_corner fall=1
let tau_col_ns = 1e9/(2*pi*f_col)
print tau_col_ns
alter @ipd[acmag]=0

noise v(xch.st,xch.sb) ipd dec 20 100k 10g 1
print all > noise_integrate.txt
noise v(xch.gp,xch.gn) ipd dec 20 100k 10g 1
print all > noise_clear.txt

* hold: CLR off, SH on, both caps shared onto GP and GN, pixel back in reset
alter @erst[gain]=1
alter @esst[gain]=0
alter @essb[gain]=0
alter @eclr[gain]=0
alter @esh[gain]=1
alter rhsst 1e9
alter rhssb 1e9
alter rhpda 1e9
alter rhpdb 1e9
alter rhrt 1e9
alter rhrb 1e9
alter rhpdcm 1e9
alter rhgp 1
alter rhgn 1

* share gain from the capacitance at G, differential C_S + C_R + C_G/2 and to ground C_G
alter @igp[acmag]=1
ac lin 1 200k 200k
let c_share_ff = real(1e15*imag(1/(v(xch.gp) - v(xch.gn)))/(4*pi*frequency))
let c_g_ff = real(1e15*imag(1/(v(xch.gp) + v(xch.gn)))/(2*pi*frequency))
let k_sh = (c_share_ff - c_g_ff/2)/(2*c_share_ff)
let a_sf = real(mag(v(outp) - v(outn))/mag(v(xch.gp) - v(xch.gn)))
print k_sh a_sf c_share_ff c_g_ff
alter @igp[acmag]=0

noise v(outp,outn) ipd dec 20 100k 10g 1
print all > noise_hold.txt

* clamp, for the model: diodes and columns tied to VCMO, reset loop closed
alter @eclamp[gain]=1
op
alter @ipd[acmag]=1
ac dec 20 100k 10g
let zc_mag = mag(v(pda) - v(pdb))
let z_clamp_ohm = zc_mag[0]
let zc_corner = z_clamp_ohm/sqrt(2)
meas ac f_clamp when zc_mag=zc_corner fall=1
let tau_clamp_ns = 1e9/(2*pi*f_clamp)
print z_clamp_ohm tau_clamp_ns
alter @ipd[acmag]=0
.endc

.end
