* whole-channel rig shared by the channel decks: supplies and references through their source impedances,
* the 200 MHz clock, the sequencer, the photodiode junctions, the channel and the converter's 1 pF inputs;
* the deck adds start, gate_delay (gd0..gd5) and int_len (il0..il6) sources and the light

.include benches/lib/sequencer.spice
.include benches/lib/photodiode.spice
.include spice/sh_channel.spice

* supplies and references
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vcmo vcmo_src 0 {vcm_ota}
rcmo vcmo_src vcmo 50
vcmc vcmc_src 0 {vcm_cds}
rcmc vcmc_src vcmc 50
ibias vdd ibias {ibias}

* clock, rising 50% points at 2.55 ns + n 5 ns, and reset released at 20 ns. The sequencer acts on rising
* edges only, so the clock falls slowly over the rest of the period: two time-step breakpoints a period
* instead of four, and the rising edges keep their 100 ps.
vclk clk_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 7.5n 0) r=2.5n
rclk clk_src clk 50
cclk clk 0 5f
vrstn rstn 0 pwl(0 0 20n 0 20.1n {vdd})

xseq clk rstn start gd0 gd1 gd2 gd3 gd4 gd5 il0 il1 il2 il3 il4 il5 il6
+ laser rst xr srb srt ssb sst clr sh cm1 cm2 clamp valid sh_seq_cosim

xpdj pda pdb 0 pd_junction
xch pda pdb outp outn rst clamp xr srt srb sst ssb clr sh cm1 cm2 ibias vcmo vcmc vdd 0 sh_channel
cloadp outp 0 1p
cloadn outn 0 1p
