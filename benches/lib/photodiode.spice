* photodiode model for the channel benches
*
* n-well/p-substrate diodes: every photocurrent flows from the node to VSS and discharges it
*
* each diode node totals 200 fF for a difference: the junction capacitor is 200 fF less the pixel's input
* capacitance, which the noise bench measures for a differential current at the integrate operating point
* (c_in_ff), Miller term and common-mode coupling caps included

.param c_in_pix = 176f
.param c_node = 200f

* junction capacitors
.subckt pd_junction PDA PDB VSS
cja PDA VSS {c_node - c_in_pix}
cjb PDB VSS {c_node - c_in_pix}
.ends pd_junction

* one laser shot starting at t0: excitation of q_exc in 0.5 ns out of PDA, fluorescence drift current
* i_fl exp(-t/tau_fl) out of PDA, and out of each node a diffusion current of half the drift charge, the
* drift convolved with exp(-t/tau_cm)/tau_cm
.subckt pd_shot PDA PDB VSS t0=100n i_fl=10u tau_fl=10n q_exc=0 tau_cm=9n
iexc PDA VSS pwl(0 0 {t0} 0 {t0 + 0.1n} {q_exc / 0.4n} {t0 + 0.4n} {q_exc / 0.4n} {t0 + 0.5n} 0)
ifl PDA VSS exp(0 {i_fl} {t0} 20p {t0 + 60p} {tau_fl})

* diffusion tail (i_fl tau_fl / 2) (exp(-t/tau_fl) - exp(-t/tau_cm)) / (tau_fl - tau_cm), as two sources a
* node; tau_cm must differ from tau_fl
itla PDA VSS exp(0 {i_fl * tau_fl / (2 * (tau_fl - tau_cm))} {t0} 20p {t0 + 60p} {tau_fl})
itda VSS PDA exp(0 {i_fl * tau_fl / (2 * (tau_fl - tau_cm))} {t0} 20p {t0 + 60p} {tau_cm})
itlb PDB VSS exp(0 {i_fl * tau_fl / (2 * (tau_fl - tau_cm))} {t0} 20p {t0 + 60p} {tau_fl})
itdb VSS PDB exp(0 {i_fl * tau_fl / (2 * (tau_fl - tau_cm))} {t0} 20p {t0 + 60p} {tau_cm})
.ends pd_shot

* a charge packet q out of one node, delivered as a 2 ns square pulse from t0
.subckt pd_packet PD VSS t0=100n q=10f
ipk PD VSS pwl(0 0 {t0} 0 {t0 + 0.1n} {q / 2n} {t0 + 2n} {q / 2n} {t0 + 2.1n} 0)
.ends pd_packet
