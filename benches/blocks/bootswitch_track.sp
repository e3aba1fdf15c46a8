sh_bootswitch tracking error, block bench
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u

vdd vdd 0 {vdd}

* closes at 5 ns and 40 ns for 20 and 40 ns, 100 ps edges
vck clk 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)

* each sampler takes the opposite end of the range first, so the second sample settles across it
.subckt tracker vdd clk params: first=0.74 level=0.36
vsrc src 0 pwl(0 {first} 30n {first} 30.1n {level})
rsrc src in 1k
xsw in out clk vdd 0 sh_bootswitch
cs out 0 0.2p
.ends
xlo vdd clk tracker first=0.74 level=0.36
xmid vdd clk tracker first=0.36 level=0.55
xhi vdd clk tracker first=0.36 level=0.74

.control
set num_threads=1
save xlo.out xmid.out xhi.out
tran 5p 90n 0 0.5n

* held value 5 ns after the opening edge against the input level
meas tran held_lo find v(xlo.out) at=85n
meas tran held_mid find v(xmid.out) at=85n
meas tran held_hi find v(xhi.out) at=85n
let err_lo_mv = (held_lo - 0.36)*1e3
let err_mid_mv = (held_mid - 0.55)*1e3
let err_hi_mv = (held_hi - 0.74)*1e3
define larger(a, b) (a + b + abs(a - b))/2
let track_err_mv = larger(larger(abs(err_lo_mv), abs(err_mid_mv)), abs(err_hi_mv))
echo "err_lo_mv = $&err_lo_mv"
echo "err_mid_mv = $&err_mid_mv"
echo "err_hi_mv = $&err_hi_mv"
echo "track_err_mv = $&track_err_mv"
.endc
.end
