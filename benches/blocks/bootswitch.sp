sh_bootswitch block bench
.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u

vdd vdd 0 {vdd}

* closes at 5, 40, 2100 and 2160 ns, the second close tracking a step from 0.36 to 0.74 V
vck ckin 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0
+ 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0
+ 2100n 0 2100.1n {vdd} 2140n {vdd} 2140.1n 0
+ 2160n 0 2160.1n {vdd} 2200n {vdd} 2200.1n 0)
xbuf clk ckin vdd 0 sg13g2_buf_4

* column node through 1 kOhm, stepped while the switch is open
vin src 0 pwl(0 0.36 30n 0.36 30.1n 0.74 85n 0.74 85.1n 0.36 2150n 0.36 2150.1n 0.55)
rin src in 1k
xdut in out clk vdd 0 sh_bootswitch
cs out 0 0.2p

* on-resistance probes, 100 mV across a 20 kOhm load
.subckt ron_probe vdd ckin params: level=0.55
vlev src 0 {level}
rsrc src in 1k
xbuf clk ckin vdd 0 sg13g2_buf_4
xsw in out clk vdd 0 sh_bootswitch
cl out 0 0.2p
rl out ret 20k
vret ret 0 {level - 0.1}
.ends
xr1 vdd ckin ron_probe level=0.36
xr2 vdd ckin ron_probe level=0.55
xr3 vdd ckin ron_probe level=0.74

.control
set num_threads=1
save in out clk vdd xr1.in xr1.out xr2.in xr2.out xr3.in xr3.out
+ v.xr1.vlev#branch v.xr2.vlev#branch v.xr3.vlev#branch
tran 5p 2250n 0 1n

* settling of the 0.36 to 0.74 V step to 0.01%
meas tran vdd_now find v(vdd) at=1n
let half = vdd_now/2
meas tran tclose when v(clk)=half rise=2
meas tran vfin find v(out) at=79n
let err = abs(v(out) - vfin)
meas tran tsettle when err=38u fall=last from=40n to=79n
let settle_ns = (tsettle - tclose)*1e9
echo "settle_ns = $&settle_ns"

* on-resistance late in the second close
meas tran i1 find i(v.xr1.vlev) at=79n
meas tran i2 find i(v.xr2.vlev) at=79n
meas tran i3 find i(v.xr3.vlev) at=79n
let drop1 = v(xr1.in) - v(xr1.out)
let drop2 = v(xr2.in) - v(xr2.out)
let drop3 = v(xr3.in) - v(xr3.out)
meas tran d1 find drop1 at=79n
meas tran d2 find drop2 at=79n
meas tran d3 find drop3 at=79n
let ron_036_ohm = -d1/i1
let ron_055_ohm = -d2/i2
let ron_074_ohm = -d3/i3
echo "ron_036_ohm = $&ron_036_ohm"
echo "ron_055_ohm = $&ron_055_ohm"
echo "ron_074_ohm = $&ron_074_ohm"

* injection step at opening, OUT at the clock input edge against OUT 4.8 ns later, after the dummy's
* compensation at ss_cold and before IN moves at 85 ns
meas tran vb_hi find v(out) at=80n
meas tran va_hi find v(out) at=84.8n
meas tran vb_lo find v(out) at=2140n
meas tran va_lo find v(out) at=2144.8n
meas tran vb_mid find v(out) at=2200n
meas tran va_mid find v(out) at=2204.8n
let inj_mv = (va_mid - vb_mid)*1e3
let inj_lo_mv = (va_lo - vb_lo)*1e3
let inj_hi_mv = (va_hi - vb_hi)*1e3
echo "inj_mv = $&inj_mv"
echo "inj_lo_mv = $&inj_lo_mv"
echo "inj_hi_mv = $&inj_hi_mv"

* off-state droop over 2 us with 0.74 V held and IN at 0.36 V
meas tran vd0 find v(out) at=90n
meas tran vd1 find v(out) at=2090n
let droop_off_mv = abs(vd1 - vd0)*1e3
echo "droop_off_mv = $&droop_off_mv"
.endc
.end
