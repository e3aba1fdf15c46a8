model frame: a dark frame, a charge packet after release and a gated decay through the whole channel
* the transistor side of the model bench, timed as model/sh_model_frames_tb.sv: after 350 ns of start-up,
* frames 144 clocks apart at gate delay 8 and the sequencer's int_len floor, 76

.include benches/lib/rig.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param q_pkt=8f i_fl=46u tau_fl=10n q_exc=200f t_light=176n
.param tf0=352.55n tf1=1072.55n tf2=1792.55n

vstart start 0 pwl(0 0 350n 0 350.1n {vdd} 355n {vdd} 355.1n 0
+ 1070n 0 1070.1n {vdd} 1075n {vdd} 1075.1n 0
+ 1790n 0 1790.1n {vdd} 1795n {vdd} 1795.1n 0)

* gate_delay 8, int_len 76
vgd0 gd0 0 0
vgd1 gd1 0 0
vgd2 gd2 0 0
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

* frame 1: a packet 10 ns after release; frame 2: a laser shot after the laser marker (k = 35)
xpkt1 pda 0 pd_packet t0={tf1 + 225n} q={q_pkt}
xshot2 pda pdb 0 pd_shot t0={tf2 + t_light} i_fl={i_fl} tau_fl={tau_fl} q_exc={q_exc}

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xch.rst_d) v(xch.ssb_d)
* every node starts at 0 V with the supply on, a defined state for the switched capacitors
.tran 0.5n 2500n uic

* held output at k = S + 20 of each frame
.meas tran outp_f0 find v(outp) at={tf0 + 695n}
.meas tran outn_f0 find v(outn) at={tf0 + 695n}
.meas tran outp_f1 find v(outp) at={tf1 + 695n}
.meas tran outn_f1 find v(outn) at={tf1 + 695n}
.meas tran outp_f2 find v(outp) at={tf2 + 695n}
.meas tran outn_f2 find v(outn) at={tf2 + 695n}

* release and signal sample of the lit frames
.meas tran trel_f1 when v(xch.rst_d)={vdd/2} fall=1 td={tf1}
.meas tran trel_f2 when v(xch.rst_d)={vdd/2} fall=1 td={tf2}
.meas tran tsmp_f1 when v(xch.ssb_d)={vdd/2} fall=1 td={tf1 + 300n}
.meas tran tsmp_f2 when v(xch.ssb_d)={vdd/2} fall=1 td={tf2 + 300n}

.meas tran t0_f2 param='tf2 + t_light'
.meas tran i_fl_a param='i_fl'
.meas tran tau_fl_s param='tau_fl'
.meas tran q_pkt_c param='q_pkt'

.control
* XSPICE lowers trtol to 1 for the whole circuit when it holds bridges
set xtrtol=7
.endc

.end
