stress case: every node of the block driven by a source, so that each peak follows from the waveforms
.include cells.spice
.include models.spice

.param t1=1n

vdd vdd 0 1.2
vin in 0 pwl(0 0 {t1} 1.0 2n 0.2 4n 0.2)
vmid mid 0 pwl(0 0.1 {t1 + 0.5n} 0.1 3n 1.3 4n 1.3)
vout out 0 pwl(0 0 2.5n -0.25 4n 0.4)
vctl ctl 0 pwl(0 1.2 {t1 * 1.5} 1.2 2n 0 4n 0)
vctlb ctlb 0 pwl(0 0 1.5n 0 2n 1.2 3.5n 1.45 4n 1.2)
xb in mid out ctl ctlb
+ vdd blk

.control
set num_threads=1
tran 0.05n 4n
write stress.raw
.endc

.end
