** three leaf cells as xschem writes them, cut down to the devices the budget reads; degeneration in two halves
.subckt sh_pixel_gm PDA PDB COLA COLB RST VBN VSS
*.PININFO PDA:I PDB:I COLA:B COLB:B RST:I VBN:I VSS:B
XM1a COLA PDA SA VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XM1b COLB PDB SB VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XRDEGA SA SM VSS rppd w=1e-6 l=4.75e-6
+ m=1 b=0
XRDEGB SM SB VSS rppd w=1e-6 l=4.75e-6 m=1 b=0
XM2a SA VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XM2b SB VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XCP1 SA VSS cparasitic C=2f
.ends

.subckt sh_tia COLA COLB VCMO XR CM1 CM2 VBP VBN VICM VDD VSS
XCF1 COLA INN cap_cmim w=10u l=10u m=1
XCF2 COLB INP cap_cmim w=10u l=10u m=1
XCA1 INP VSS cap_cmim w=10.0e-6 l=10.0e-6 m=1
XCA2 INN VSS cap_cmim w=10.0e-6 l=10.0e-6 m=1 ; trailing comment
XCC1 COLA CMS cap_cmim w=5.7u l=5.7u m=1
XCC2 COLB CMS cap_cmim w=5.7u l=5.7u m=1
XRS1 VDD SP1 VSS rppd w=0.5u l=3u m=1 b=0
XMP1 COLA VBP SP1 VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends sh_tia

.subckt sh_cds RT RB ST SB GP GN SH CLR VCMC VDD VSS
* unit arrays: four units a capacitor, dummies around them
XCR1 RT RB cap_cmim w=5.75u l=5.75u m=1
XCR2 RT RB cap_cmim w=5.75u l=5.75u m=1
XCR3 RT RB cap_cmim w=5.75u l=5.75u m=1
XCR4 RT RB cap_cmim w=5.75u l=5.75u m=1
XCS1 ST SB cap_cmim w=5.75u l=5.75u m=1
XCS2 ST SB cap_cmim w=5.75u l=5.75u m=1
XCS3 ST SB cap_cmim w=5.75u l=5.75u m=1
XCS4 ST SB cap_cmim
+ w=5.75u l=5.75u m=1
XCD1 VSS VSS cap_cmim w=5.75u l=5.75u m=1
XCD2 VSS VSS cap_cmim w=5.75u l=5.75u m=1
XCSH1 GP VSS cap_cmim w=5.73u l=5.73u m=1
XCSH2 GN VSS cap_cmim w=5.73u l=5.73u m=1
XM5 GP SH ST VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
