* sh_channel: the column channel above the leaf cells
*
* control inputs are logic levels from the sequencer; the kit's cells below set the edges the blocks see

.subckt sh_channel PDA PDB OUTP OUTN RST CLAMP XR SRT SRB SST SSB CLR SH CM1 CM2
+ IBIAS VCMO VCMC VDD VSS

* drivers
xdrst rst_d RST VDD VSS sg13g2_buf_4
xdclamp clamp_d CLAMP VDD VSS sg13g2_buf_4
xdxr xr_d XR VDD VSS sg13g2_buf_1
xdcm1 cm1_d CM1 VDD VSS sg13g2_buf_1
xdcm2 cm2_d CM2 VDD VSS sg13g2_buf_1
xdsrt srt_d SRT VDD VSS sg13g2_buf_4
xdsrb srb_d SRB VDD VSS sg13g2_buf_4
xdsst sst_d SST VDD VSS sg13g2_buf_4
xdssb ssb_d SSB VDD VSS sg13g2_buf_4
xdshr shr_b SH VDD VSS sg13g2_inv_2
xdshs shs_b SH VDD VSS sg13g2_inv_2
xdclr clr_b CLR VDD VSS sg13g2_inv_4

* bias
xbias IBIAS VCMO vbnpix vbps vbp vbpc vbnc vbnt vbncm VDD VSS vbpm sh_bias

* pixel pair and column TIA: the pixel's drains join the OTA's folding nodes, and its reset switches tie
* each diode to its own OTA output; the OTA inputs are reset to VCMO, the diodes' own reset level
xpix PDA PDB fa fb cola colb rst_d clamp_d VCMO vbnpix VSS sm pdcm sh_pixel_gm
xtia cola colb fa fb VCMO VCMO xr_d cm1_d cm2_d vbps vbp vbpc vbnc vbnt vbncm VDD VSS tm sh_tia

* while the diodes float, pdcm lifts both through their coupling caps until the pixel's source midpoint
* sm sits at the OTA input pair's tm, so the pixel tails keep their dark operating point
xdcm sm tm rst_d vbpm pdcm VDD VSS sh_diode_cm

* samplers: top plates from COLA, bottom plates from COLB
xsrt cola rt srt_d VDD VSS sh_bootswitch
xsrb colb rb srb_d VDD VSS sh_bootswitch
xsst cola st sst_d VDD VSS sh_bootswitch
xssb colb sb ssb_d VDD VSS sh_bootswitch

* share network and follower; C_R and C_S have their own share lines, driven together here
* the follower sinks mirror the reference diode on IBIAS
xcds rt rb st sb gp gn shr_b shs_b clr_b VCMC VDD VSS sh_cds
xsf gp gn OUTP OUTN IBIAS VSS VDD sh_follower

.ends sh_channel
