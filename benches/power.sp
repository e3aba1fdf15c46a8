power: mean supply current over two whole frames with light, from a transient
* the bias current is drawn from the measured supply, so it is counted

.include benches/lib/rig.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param i_fl=46u tau_fl=10n q_exc=200f
.param tf0=352.55n tf1=1072.55n

* two frames 144 clocks apart after 350 ns of start-up, gate_delay 8 and int_len 76 (the sequencer's floor)
vstart start 0 pwl(0 0 350n 0 350.1n {vdd} 355n {vdd} 355.1n 0
+ 1070n 0 1070.1n {vdd} 1075n {vdd} 1075.1n 0
+ 1790n 0 1790.1n {vdd} 1795n {vdd} 1795.1n 0)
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

* light about 1 ns after each laser marker (k = 35)
xshot0 pda pdb 0 pd_shot t0={tf0 + 176n} i_fl={i_fl} tau_fl={tau_fl} q_exc={q_exc}
xshot1 pda pdb 0 pd_shot t0={tf1 + 176n} i_fl={i_fl} tau_fl={tau_fl} q_exc={q_exc}

.save i(vdd)
* every node starts at 0 V with the supply on, a defined state for the switched capacitors
.tran 0.5n 1800n uic

* two frame periods, start to start
.meas tran iavg avg i(vdd) from={tf0} to={tf0 + 1440n}
.meas tran iavg0 avg i(vdd) from={tf0} to={tf1}
.meas tran iavg1 avg i(vdd) from={tf1} to={tf1 + 720n}
.meas tran idd_ma param='-1e3*iavg'
.meas tran idd_frame0_ma param='-1e3*iavg0'
.meas tran idd_frame1_ma param='-1e3*iavg1'

.control
* XSPICE lowers trtol to 1 for the whole circuit when it holds bridges; the default of 7 moves the held
* output of the pedestal bench by 0.004 mV
set xtrtol=7
.endc

.end
