channel stress: one gated frame through the whole channel, every node voltage written for measure/stress.py
* The decay bench's first frame (D = 8, int_len = 76) with its light scaled by light: 1 is full scale at the
* output, 4 an overload that drives the column nodes to their clip.

.include benches/lib/rig.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param light=1
.param i_fl=46u tau_fl=10n q_exc=200f
.param tf0=352.55n

vstart start 0 pwl(0 0 350n 0 350.1n {vdd} 355n {vdd} 355.1n 0)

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

* light about 1 ns after the laser marker (k = 35)
xshot0 pda pdb 0 pd_shot t0={tf0 + 176n} i_fl={light*i_fl} tau_fl={tau_fl} q_exc={light*q_exc}

.option method=gear reltol=1e-4

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit when it holds bridges
set xtrtol=7

* every node starts at 0 V with the supply on; the record starts just before the frame
tran 0.5n 1072.55n 340n uic
write stress.raw

* column nodes over the frame, and the held output near the end of the valid window
meas tran cola_max max v(xch.cola) from=352.55n to=1072.55n
meas tran colb_max max v(xch.colb) from=352.55n to=1072.55n
meas tran cola_min min v(xch.cola) from=352.55n to=1072.55n
meas tran colb_min min v(xch.colb) from=352.55n to=1072.55n
let out = v(outp) - v(outn)
meas tran out_v find out at=1047.55n
let out_mv = out_v*1e3
echo "out_mv = $&out_mv"
.endc

.end
