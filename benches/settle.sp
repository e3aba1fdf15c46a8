settle: held output after the share, for a frame that gives 150 mV
* two frames at D = 8, int_len = 76 (the sequencer's floor) after 350 ns of start-up, each with a charge
* packet drawn from PDA 10 ns after release. Frame 0's output gives the gain; the run stops there and
* scales frame 1's packet so that its held step is 150 mV at this corner. measure/settle.py times frame 1
* from the SH input's 50% point and fails where the step is more than 2% off 150 mV.

.include benches/lib/rig.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param q_cal=11.5f

vstart start 0 pwl(0 0 350n 0 350.1n {vdd} 355n {vdd} 355.1n 0 1070n 0 1070.1n {vdd} 1075n {vdd} 1075.1n 0)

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

* frame 0 takes q_cal, frame 1 q_cal times v(qscale)
xpkt0 pda 0 pd_packet t0=577.55n q={q_cal}
vqscale qscale 0 1
vwin win 0 pwl(0 0 1297.55n 0 1297.65n 1 1299.55n 1 1299.65n 0)
bpk pda 0 i = v(qscale)*v(win)*{q_cal/2n}

.option method=gear reltol=1e-4

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit when it holds bridges; the default of 7 moves the held
* output of the pedestal bench by 0.004 mV
set xtrtol=7
save sh outp outn

* every node starts at 0 V with the supply on, a defined state for the switched capacitors
stop when time > 1050n
tran 0.2n 1767.55n uic

* held output of frame 0 at k = S + 20 = 139
meas tran outp_cal find v(outp) at=1047.55n
meas tran outn_cal find v(outn) at=1047.55n
let scale = abs(0.15/(outp_cal - outn_cal))
alter vqscale dc = $&scale
delete all
resume

echo "qscale = $&scale"
wrdata settle.txt v(sh) v(outp) v(outn)
.endc

.end
