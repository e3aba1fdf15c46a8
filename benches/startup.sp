startup: supply ramp from 0 V with every capacitor discharged, sequencer idle after its reset
.include benches/lib/sequencer.spice
.include benches/lib/photodiode.spice
.include spice/sh_channel.spice

.param vdd=1.2 vcm_ota=0.55 vcm_cds=0.92 ibias=10u
.param tramp=1u

* supply, references and bias current ramp together from 0 V
vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rdd vdd_src vdd 0.5
vcmo vcmo_src 0 pwl(0 0 {tramp} {vcm_ota})
rcmo vcmo_src vcmo 50
vcmc vcmc_src 0 pwl(0 0 {tramp} {vcm_cds})
rcmc vcmc_src vcmc 50
ibias vdd ibias pwl(0 0 {tramp} {ibias})

* 200 MHz clock, rising through vdd/2 at 2.55 ns + n 5 ns; the sequencer leaves reset at 20 ns and stays
* idle (start low)
* The sequencer acts on rising edges only, so the clock falls slowly over the rest of the period. That sets
* two time-step breakpoints a period instead of four.
vclk clk_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 7.5n 0) r=2.5n
rclk clk_src clk 50
cclk clk 0 5f
vrstn rstn 0 pwl(0 0 20n 0 20.1n {vdd})
vlow low 0 0
xseq clk rstn low low low low low low low low low low low low low low
+ laser rst_q xr_q srb_q srt_q ssb_q sst_q clr_q sh_q cm1_q cm2_q clamp_q valid sh_seq_cosim

* the sequencer's output stage sits on the ramping supply
xorst rst rst_q vdd 0 sg13g2_buf_1
xoxr xr xr_q vdd 0 sg13g2_buf_1
xosrb srb srb_q vdd 0 sg13g2_buf_1
xosrt srt srt_q vdd 0 sg13g2_buf_1
xossb ssb ssb_q vdd 0 sg13g2_buf_1
xosst sst sst_q vdd 0 sg13g2_buf_1
xoclr clr clr_q vdd 0 sg13g2_buf_1
xosh sh sh_q vdd 0 sg13g2_buf_1
xocm1 cm1 cm1_q vdd 0 sg13g2_buf_1
xocm2 cm2 cm2_q vdd 0 sg13g2_buf_1
xoclamp clamp clamp_q vdd 0 sg13g2_buf_1

xpdj pda pdb 0 pd_junction
xch pda pdb outp outn rst clamp xr srt srb sst ssb clr sh cm1 cm2 ibias vcmo vcmc vdd 0 sh_channel
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit; the default of 7 gives the same start-up in less time
set xtrtol=7
save xch.cola xch.colb vcmo_src
tran 5n 3.1u uic

* column common mode against the 20 mV band about vcm_ota, from 3 us over five CMFB refresh periods
let cm = 0.5*(v(xch.cola) + v(xch.colb))
meas tran vref find v(vcmo_src) at=3u
meas tran col_cm_v find cm at=3u
let dev = abs(cm - vref)
meas tran dev_late max dev from=3u to=3.1u
meas tran dev_end find dev at=3.1u
let t_settle_ns = 3100
if dev_end < 0.02
  meas tran t_in when dev=0.02 fall=last
  let t_settle_ns = 1e9*t_in
end
let started = dev_late lt 0.02
let dev_late_mv = 1e3*dev_late
echo "started = $&started"
echo "col_cm_v = $&col_cm_v"
echo "t_settle_ns = $&t_settle_ns"
echo "dev_late_mv = $&dev_late_mv"
.endc
.end
