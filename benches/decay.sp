decay: gated single-exponential decay through the whole channel with its sequencer
* after 350 ns of start-up, frames 150 clocks apart, enough for D = 12: full scale at D = 8, dark at D = 8, then D = 8, 10, 12 with the same decay,
* and a charge packet delivered after release at D = 8 for the gain ratio; int_len is the sequencer's floor, 76

.include benches/lib/rig.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param i_fl=46u tau_fl=10n q_exc=200f q_pkt=8f
.param tf0=352.55n tf1=1102.55n tf2=1852.55n tf3=2602.55n tf4=3352.55n tf5=4102.55n

vstart start 0 pwl(0 0 350n 0 350.1n {vdd} 355n {vdd} 355.1n 0
+ 1100n 0 1100.1n {vdd} 1105n {vdd} 1105.1n 0
+ 1850n 0 1850.1n {vdd} 1855n {vdd} 1855.1n 0
+ 2600n 0 2600.1n {vdd} 2605n {vdd} 2605.1n 0
+ 3350n 0 3350.1n {vdd} 3355n {vdd} 3355.1n 0
+ 4100n 0 4100.1n {vdd} 4105n {vdd} 4105.1n 0)

* gate_delay 8, 8, 8, 10, 12, 8 and int_len 76
vgd0 gd0 0 0
vgd1 gd1 0 pwl(0 0 2530n 0 2530.1n {vdd} 3280n {vdd} 3280.1n 0)
vgd2 gd2 0 pwl(0 0 3280n 0 3280.1n {vdd} 4030n {vdd} 4030.1n 0)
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

* light about 1 ns after each laser marker (k = 35)
xshot0 pda pdb 0 pd_shot t0={tf0 + 176n} i_fl={i_fl} tau_fl={tau_fl} q_exc={q_exc}
xshot2 pda pdb 0 pd_shot t0={tf2 + 176n} i_fl={i_fl} tau_fl={tau_fl} q_exc={q_exc}
xshot3 pda pdb 0 pd_shot t0={tf3 + 176n} i_fl={i_fl} tau_fl={tau_fl} q_exc={q_exc}
xshot4 pda pdb 0 pd_shot t0={tf4 + 176n} i_fl={i_fl} tau_fl={tau_fl} q_exc={q_exc}
xpkt5 pda 0 pd_packet t0={tf5 + 225n} q={q_pkt}

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xch.rst_d) v(xch.ssb_d) v(pda) v(pdb) v(xch.cola) v(xch.colb) v(xch.gp) v(xch.gn)
.save v(xch.xpix.sa) v(xch.xpix.sb)
* every node starts at 0 V with the supply on, a defined state for the switched capacitors
.tran 0.5n 4800n uic

* held output near the end of each valid window (k = S + 20, S = 35 + D + 76)
.meas tran outp_f0 find v(outp) at={tf0 + 695n}
.meas tran outn_f0 find v(outn) at={tf0 + 695n}
.meas tran outp_f1 find v(outp) at={tf1 + 695n}
.meas tran outn_f1 find v(outn) at={tf1 + 695n}
.meas tran outp_f2 find v(outp) at={tf2 + 695n}
.meas tran outn_f2 find v(outn) at={tf2 + 695n}
.meas tran outp_f3 find v(outp) at={tf3 + 705n}
.meas tran outn_f3 find v(outn) at={tf3 + 705n}
.meas tran outp_f4 find v(outp) at={tf4 + 715n}
.meas tran outn_f4 find v(outn) at={tf4 + 715n}
.meas tran outp_f5 find v(outp) at={tf5 + 695n}
.meas tran outn_f5 find v(outn) at={tf5 + 695n}

* release (reset switch gates fall) and signal sample (SS_B opens) of each frame
.meas tran trel_f0 when v(xch.rst_d)={vdd/2} fall=1 td={tf0}
.meas tran trel_f2 when v(xch.rst_d)={vdd/2} fall=1 td={tf2}
.meas tran trel_f3 when v(xch.rst_d)={vdd/2} fall=1 td={tf3}
.meas tran trel_f4 when v(xch.rst_d)={vdd/2} fall=1 td={tf4}
.meas tran trel_f5 when v(xch.rst_d)={vdd/2} fall=1 td={tf5}
.meas tran tsmp_f0 when v(xch.ssb_d)={vdd/2} fall=1 td={tf0 + 300n}
.meas tran tsmp_f2 when v(xch.ssb_d)={vdd/2} fall=1 td={tf2 + 300n}
.meas tran tsmp_f3 when v(xch.ssb_d)={vdd/2} fall=1 td={tf3 + 300n}
.meas tran tsmp_f4 when v(xch.ssb_d)={vdd/2} fall=1 td={tf4 + 300n}
.meas tran tsmp_f5 when v(xch.ssb_d)={vdd/2} fall=1 td={tf5 + 300n}

* pixel tails from release (k = 43) to signal sample (k = 119) of the full-scale frame, where the
* diffusion tail pulls both diodes down the most
.meas tran sa_min_f0 min v(xch.xpix.sa) from={tf0 + 215n} to={tf0 + 595n}
.meas tran sb_min_f0 min v(xch.xpix.sb) from={tf0 + 215n} to={tf0 + 595n}

* the light each frame was given
.meas tran t0_f0 param='tf0 + 176n'
.meas tran t0_f2 param='tf2 + 176n'
.meas tran t0_f3 param='tf3 + 176n'
.meas tran t0_f4 param='tf4 + 176n'
.meas tran t0_f5 param='tf5 + 225n'
.meas tran i_fl_a param='i_fl'
.meas tran tau_fl_s param='tau_fl'
.meas tran q_pkt_c param='q_pkt'

.control
* XSPICE lowers trtol to 1 for the whole circuit when it holds bridges; the default of 7 moves the held
* output of the pedestal bench by 0.004 mV
set xtrtol=7
.endc

.end
