pedestal: the held output of a dark frame through the whole channel, follower offset included, untrimmed
* one frame at D = 8, int_len = 76 after 450 ns of start-up; the row draws 30 mismatch samples
* the terms of the pedestal are printed beside it: follower offset, share offset at the gates, the column's
* own CDS and common mode at the samples, and the samplers' charge injection

.include benches/lib/rig.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param tf=452.55n

* start across the rising edge at tf, the frame's first clock (k = 0)
vstart start 0 pwl(0 0 {tf - 2.5n} 0 {tf - 2.4n} {vdd} {tf + 2.5n} {vdd} {tf + 2.6n} 0)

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

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xch.gp) v(xch.gn) v(xch.cola) v(xch.colb) v(xch.rt) v(xch.rb) v(xch.st) v(xch.sb)
* every node starts at 0 V with the supply on, a defined state for the switched capacitors
.tran 0.5n {tf + 705n} 0 2n uic

* held output near the end of the valid window (k = S + 20, S = 35 + D + 76 = 119)
.meas tran outp_hold find v(outp) at={tf + 695n}
.meas tran outn_hold find v(outn) at={tf + 695n}
.meas tran pedestal_mv param='(outp_hold - outn_hold) * 1000'

* gates at the hold, and gates and outputs at the clear level just before the share (k = S + 3)
.meas tran gp_hold find v(xch.gp) at={tf + 695n}
.meas tran gn_hold find v(xch.gn) at={tf + 695n}
.meas tran gp_clear find v(xch.gp) at={tf + 609n}
.meas tran gn_clear find v(xch.gn) at={tf + 609n}
.meas tran outp_clear find v(outp) at={tf + 609n}
.meas tran outn_clear find v(outn) at={tf + 609n}
.meas tran g_diff_mv param='(gp_hold - gn_hold) * 1000'

* follower gain over the share's common-mode step, and the offset the follower adds at the output
.meas tran a_sf param='((outp_hold - outp_clear) / (gp_hold - gp_clear) + (outn_hold - outn_clear) / (gn_hold - gn_clear)) / 2'
.meas tran follower_offset_mv param='pedestal_mv - a_sf * g_diff_mv'

* column just before each sampler opens (SR_B at k = 24, SS_B at k = S), its common mode and its own CDS
.meas tran cola_reset find v(xch.cola) at={tf + 119.9n}
.meas tran colb_reset find v(xch.colb) at={tf + 119.9n}
.meas tran cola_signal find v(xch.cola) at={tf + 594.9n}
.meas tran colb_signal find v(xch.colb) at={tf + 594.9n}
.meas tran col_cm_reset_mv param='((cola_reset + colb_reset) / 2 - vcm_ota) * 1000'
.meas tran col_cm_signal_mv param='((cola_signal + colb_signal) / 2 - vcm_ota) * 1000'
.meas tran col_cds_mv param='((cola_signal - colb_signal) - (cola_reset - colb_reset)) * 1000'

* the clamp pulls the diodes to VCL after the reset sample, and the loop has two clocks to restore this
* difference before release, so the part it misses shows in col_cds in proportion to it
.meas tran col_reset_diff_mv param='(cola_reset - colb_reset) * 1000'

* plates once both halves of each sampler are open (SR_T at k = 25, SS_T at k = S + 1), before the share
.meas tran rt_held find v(xch.rt) at={tf + 130n}
.meas tran rb_held find v(xch.rb) at={tf + 130n}
.meas tran st_held find v(xch.st) at={tf + 604n}
.meas tran sb_held find v(xch.sb) at={tf + 604n}
.meas tran inject_reset_mv param='((rt_held - rb_held) - (cola_reset - colb_reset)) * 1000'
.meas tran inject_signal_mv param='((st_held - sb_held) - (cola_signal - colb_signal)) * 1000'

.control
* XSPICE lowers trtol to 1 for the whole circuit when it holds bridges; the default of 7 moves the pedestal
* by less than 0.01 mV
set xtrtol=7
.endc

.end
