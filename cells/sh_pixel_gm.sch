v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -220 3 0 {name=p1 lab=PDA}
C {devices/iopin.sym} 300 -220 3 0 {name=p2 lab=PDB}
C {devices/iopin.sym} -180 -220 3 0 {name=p3 lab=DA}
C {devices/iopin.sym} 180 -220 3 0 {name=p4 lab=DB}
C {devices/iopin.sym} -820 -100 0 1 {name=p5 lab=COLA}
C {devices/iopin.sym} 820 -100 0 0 {name=p6 lab=COLB}
C {devices/iopin.sym} -820 -300 0 1 {name=p7 lab=RST}
C {devices/iopin.sym} -820 -270 0 1 {name=p8 lab=CLAMP}
C {devices/iopin.sym} -570 80 1 0 {name=p9 lab=VCL}
C {devices/iopin.sym} 0 130 1 0 {name=p10 lab=VBN}
C {devices/iopin.sym} 0 240 1 0 {name=p11 lab=VSS}
C {devices/iopin.sym} 0 -20 3 0 {name=p12 lab=SM}
C {devices/iopin.sym} -1000 150 0 1 {name=p13 lab=X}
C {sg13g2_pr/cap_cmim.sym} -900 150 0 0 {name=CCA model=cap_cmim w=7.6u l=7.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=CCB model=cap_cmim w=7.6u l=7.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 120 0 0 {name=l60 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} -900 180 0 0 {name=l61 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 900 120 0 0 {name=l62 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 900 180 0 0 {name=l63 sig_type=std_logic lab=X}
C {sg13g2_pr/cap_cpara.sym} 780 420 0 0 {name=CWX model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 420 0 0 {name=CWSM model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 780 390 0 0 {name=l64 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 390 0 0 {name=l66 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 900 450 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {88 fF, so 0.6 V on X lifts both diodes by 265 mV} -1060 200 0 0 0.16 0.16 {}
T {as CCA} 920 200 0 0 0.16 0.16 {}
T {common-mode lines to sh_diode_cm, about 1 mm} 760 480 0 0 0.16 0.16 {}
C {cells/sh_nmos.sym} -200 -100 0 0 {name=M1A l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u}
C {cells/sh_nmos.sym} 200 -100 0 1 {name=M1B l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u}
C {sg13g2_pr/rppd.sym} -80 -20 3 0 {name=RDEGA model=rppd w=1u l=3.6u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 80 -20 3 0 {name=RDEGB model=rppd w=1u l=3.6u m=1 b=0 body=VSS spiceprefix=X}
C {cells/sh_nmos.sym} -160 80 0 1 {name=M2A l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u}
C {cells/sh_nmos.sym} 160 80 0 0 {name=M2B l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u}
C {cells/sh_nmos.sym} -580 -120 3 1 {name=M3A l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {cells/sh_nmos.sym} 580 -120 1 0 {name=M3B l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {cells/sh_nmos.sym} -420 -30 0 0 {name=M5A l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {cells/sh_nmos.sym} 420 -30 0 1 {name=M5B l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.29p ad=0.29p ps=1.58u pd=1.58u}
C {cells/sh_nmos.sym} -760 -30 0 0 {name=M6A l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {cells/sh_nmos.sym} 760 -30 0 1 {name=M6B l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u}
C {sg13g2_pr/cap_cpara.sym} -660 420 0 0 {name=CWPA model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -540 420 0 0 {name=CWPB model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -420 420 0 0 {name=CWDA model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 420 0 0 {name=CWDB model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 420 0 0 {name=CWCA model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 420 0 0 {name=CWCB model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 420 0 0 {name=CWRS model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 420 0 0 {name=CWCL model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 420 0 0 {name=CWVL model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 420 0 0 {name=CWVB model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 420 0 0 {name=CWSA model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 420 0 0 {name=CWSB model=cparasitic C=2f spiceprefix=X}
N -180 -130 -180 -220 {}
N -180 -70 -180 50 {}
N -180 -20 -110 -20 {}
N -50 -20 0 -20 {}
N 0 -20 50 -20 {}
N -180 110 -180 200 {}
N -180 200 0 200 {}
N -220 -100 -550 -100 {}
N -400 -60 -400 -100 {}
N -300 -100 -300 -220 {}
N -610 -100 -820 -100 {}
N -740 -60 -740 -100 {}
N -400 0 -400 30 {}
N -400 30 -740 30 {}
N -740 30 -740 0 {}
N -570 30 -570 80 {}
N 180 -130 180 -220 {}
N 180 -70 180 50 {}
N 180 -20 110 -20 {}
N 180 110 180 200 {}
N 180 200 0 200 {}
N 220 -100 550 -100 {}
N 400 -60 400 -100 {}
N 300 -100 300 -220 {}
N 610 -100 820 -100 {}
N 740 -60 740 -100 {}
N 400 0 400 30 {}
N 400 30 740 30 {}
N 740 30 740 0 {}
N 570 30 570 80 {}
N -140 80 140 80 {}
N 0 80 0 130 {}
N 0 200 0 240 {}
N -660 390 -660 360 {}
N -540 390 -540 360 {}
N -420 390 -420 360 {}
N -300 390 -300 360 {}
N -180 390 -180 360 {}
N -60 390 -60 360 {}
N 60 390 60 360 {}
N 180 390 180 360 {}
N 300 390 300 360 {}
N 420 390 420 360 {}
N 540 390 540 360 {}
N 660 390 660 360 {}
N -660 450 660 450 {}
C {devices/lab_wire.sym} -150 -20 0 0 {name=l1 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 80 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 -140 1 0 {name=l4 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -580 -100 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 -30 0 0 {name=l6 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} -780 -30 0 0 {name=l7 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} -400 -30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 -30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 150 -20 0 0 {name=l10 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -140 1 0 {name=l13 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 580 -100 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l15 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l16 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 80 3 0 {name=l19 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} -660 360 1 0 {name=l20 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} -540 360 1 0 {name=l21 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -420 360 1 0 {name=l22 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -300 360 1 0 {name=l23 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -180 360 1 0 {name=l24 sig_type=std_logic lab=COLA}
C {devices/lab_pin.sym} -60 360 1 0 {name=l25 sig_type=std_logic lab=COLB}
C {devices/lab_pin.sym} 60 360 1 0 {name=l26 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 180 360 1 0 {name=l27 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 300 360 1 0 {name=l28 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 420 360 1 0 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 360 1 0 {name=l30 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 660 360 1 0 {name=l31 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 660 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {weak inversion at 15 uA; its drain on
the folding node keeps V_DS above 0.45 V} -215 -75 0 1 0.16 0.16 {}
T {tail 15 uA; L 4 holds the tail current
when the diodes' common mode falls} -215 120 0 1 0.16 0.16 {}
T {reset switch to the OTA output: 4/0.3 keeps R_on
near 3.7 kOhm at ss_cold (0.9 kOhm at tt), so the frozen term at
release stays proportional to the photocurrent} -660 -230 0 0 0.16 0.16 {}
T {diode clamp: L 0.3 passes 0.55 V at
ss_cold. 1/0.3 because the column clamp
through M3 takes most of the drift current,
and a small clamp kicks the diodes less
at release (pedestal sigma 8 to 12% lower)} -430 45 0 0 0.16 0.16 {}
T {output-line clamp} -790 45 0 0 0.16 0.16 {}
T {matched half of M1A} 215 -75 0 0 0.16 0.16 {}
T {matched tail} 215 120 0 0 0.16 0.16 {}
T {reset switch, side B} 660 -230 0 1 0.16 0.16 {}
T {diode clamp, side B} 430 45 0 1 0.16 0.16 {}
T {output-line clamp, side B} 790 45 0 1 0.16 0.16 {}
T {2 kOhm in two halves, SM between them: gm R/2 near 0.3,
G_m,pix about 250 uS; the OTA input copy cancels the curvature} -95 -85 0 0 0.16 0.16 {}
T {diode to gate wire} -670 465 0 0 0.16 0.16 {}
T {drain line, about 1 mm} -430 465 0 0 0.16 0.16 {}
T {reset line, about 1 mm} -190 465 0 0 0.16 0.16 {}
T {driver lines along the column} 50 465 0 0 0.16 0.16 {}
T {bias line} 410 465 0 0 0.16 0.16 {}
