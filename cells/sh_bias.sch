v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -880 -40 3 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} 740 -60 0 1 {name=p2 lab=VCMO}
C {devices/iopin.sym} -430 -40 0 0 {name=p3 lab=VBNPIX}
C {devices/iopin.sym} -230 -40 0 0 {name=p4 lab=VBPS}
C {devices/iopin.sym} -30 -40 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} 170 -40 0 0 {name=p6 lab=VBPC}
C {devices/iopin.sym} 370 -40 0 0 {name=p7 lab=VBNC}
C {devices/iopin.sym} 570 -40 0 0 {name=p8 lab=VBNT}
C {devices/iopin.sym} 1030 -40 0 0 {name=p9 lab=VBNCM}
C {devices/iopin.sym} 0 -360 3 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 0 260 1 0 {name=p11 lab=VSS}
C {devices/iopin.sym} 1030 0 0 0 {name=p12 lab=VBPM}
C {cells/sh_nmos.sym} -900 100 0 0 {name=MN0 l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=3.48p ps=12.6u pd=12.6u}
C {cells/sh_nmos.sym} -700 100 0 0 {name=MN1 l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=3.48p ps=12.6u pd=12.6u}
C {cells/sh_pmos.sym} -700 -200 0 0 {name=MP0 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9p ad=1.7p ps=11.2u pd=0.68u}
C {cells/sh_pmos.sym} -500 -200 0 0 {name=MP1 l=2u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.09p ad=1.09p ps=4.33u pd=4.33u}
C {cells/sh_nmos.sym} -500 100 0 0 {name=MN2 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.8p ad=5.8p ps=20.58u pd=20.58u}
C {cells/sh_nmos.sym} -300 100 0 0 {name=MN4 l=4u w=11.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.31p ad=3.31p ps=12u pd=12u}
C {cells/sh_pmos.sym} -300 -200 0 0 {name=MP3 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u}
C {cells/sh_nmos.sym} -100 100 0 0 {name=MN5 l=4u w=12.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.65p ad=2.14p ps=13.8u pd=0.68u}
C {cells/sh_pmos.sym} -100 -200 0 0 {name=MP4 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u}
C {cells/sh_nmos.sym} 100 100 0 0 {name=MN6 l=4u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.04p ad=1.04p ps=4.18u pd=4.18u}
C {cells/sh_pmos.sym} 100 -240 0 0 {name=MPR l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {cells/sh_pmos.sym} 100 -150 0 0 {name=MP5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=6.3p ad=5.1p ps=12.52u pd=2.04u}
C {cells/sh_pmos.sym} 300 -200 0 0 {name=MP6 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.87p ad=0.87p ps=3.58u pd=3.58u}
C {cells/sh_nmos.sym} 300 150 0 0 {name=MNR l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {cells/sh_nmos.sym} 300 60 0 0 {name=MN7 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=2.04p ps=13.16u pd=0.68u}
C {cells/sh_pmos.sym} 500 -200 0 0 {name=MP7 l=2u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.09p ad=1.09p ps=4.33u pd=4.33u}
C {cells/sh_nmos.sym} 500 100 0 0 {name=MN8 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.8p ad=5.8p ps=20.58u pd=20.58u}
C {cells/sh_pmos.sym} 760 -250 0 0 {name=MR1 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u}
C {cells/sh_pmos.sym} 960 -250 0 0 {name=MR2 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u}
C {cells/sh_nmos.sym} 760 -60 0 0 {name=MR9 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u}
C {cells/sh_nmos.sym} 760 80 0 0 {name=MR3 l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u}
C {cells/sh_pmos.sym} 960 -100 0 0 {name=MR8 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.6p ad=3.4p ps=11.84u pd=1.36u}
C {sg13g2_pr/cap_cmim.sym} 1100 -10 0 0 {name=CDCM model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {cells/sh_nmos.sym} 960 60 0 0 {name=MR6 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {sg13g2_pr/cap_cpara.sym} -880 480 0 0 {name=CWIB model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -760 480 0 0 {name=CWPM model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -640 480 0 0 {name=CWNP model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -520 480 0 0 {name=CWPS model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -400 480 0 0 {name=CWBP model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -280 480 0 0 {name=CWPC model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -160 480 0 0 {name=CWNC model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -40 480 0 0 {name=CWNT model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 480 0 0 {name=CWCM model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 480 0 0 {name=CWPC2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 480 0 0 {name=CWNC2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 480 0 0 {name=CWRF model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 480 0 0 {name=CWRT model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 480 0 0 {name=CWVC model=cparasitic C=5f spiceprefix=X}
N -880 70 -880 -40 {}
N -920 100 -920 40 {}
N -920 40 -880 40 {}
N -880 130 -880 220 {}
N -680 -170 -680 70 {}
N -720 -200 -720 -140 {}
N -720 -140 -680 -140 {}
N -680 -230 -680 -320 {}
N -680 130 -680 220 {}
N -480 -170 -480 70 {}
N -520 100 -520 40 {}
N -520 40 -480 40 {}
N -480 -40 -430 -40 {}
N -480 -230 -480 -320 {}
N -480 130 -480 220 {}
N -280 -170 -280 70 {}
N -320 -200 -320 -140 {}
N -320 -140 -280 -140 {}
N -280 -40 -230 -40 {}
N -280 -230 -280 -320 {}
N -280 130 -280 220 {}
N -80 -170 -80 70 {}
N -120 -200 -120 -140 {}
N -120 -140 -80 -140 {}
N -80 -40 -30 -40 {}
N -80 -230 -80 -320 {}
N -80 130 -80 220 {}
N 120 -120 120 70 {}
N 80 -150 80 -90 {}
N 80 -240 80 -150 {}
N 80 -90 120 -90 {}
N 120 -40 170 -40 {}
N 120 -270 120 -320 {}
N 120 -210 120 -180 {}
N 120 130 120 220 {}
N 320 -170 320 30 {}
N 280 60 280 0 {}
N 280 150 280 60 {}
N 280 0 320 0 {}
N 320 -40 370 -40 {}
N 320 -230 320 -320 {}
N 320 90 320 120 {}
N 320 180 320 220 {}
N 520 -170 520 70 {}
N 480 100 480 40 {}
N 480 40 520 40 {}
N 520 -40 570 -40 {}
N 520 -230 520 -320 {}
N 520 130 520 220 {}
N 780 -280 780 -320 {}
N 980 -280 980 -320 {}
N 780 -220 780 -180 {}
N 780 -180 980 -180 {}
N 980 -180 980 -220 {}
N 780 -180 780 -90 {}
N 980 -180 980 -130 {}
N 780 -30 780 50 {}
N 980 -70 980 30 {}
N 940 60 940 0 {}
N 940 0 980 0 {}
N 980 -40 1030 -40 {}
N 1030 -40 1100 -40 {}
N 780 110 780 220 {}
N 980 90 980 220 {}
N -680 -320 980 -320 {}
N -880 220 980 220 {}
N 0 -320 0 -360 {}
N 0 220 0 260 {}
N -880 450 -880 420 {}
N -760 450 -760 420 {}
N -640 450 -640 420 {}
N -520 450 -520 420 {}
N -400 450 -400 420 {}
N -280 450 -280 420 {}
N -160 450 -160 420 {}
N -40 450 -40 420 {}
N 80 450 80 420 {}
N 200 450 200 420 {}
N 320 450 320 420 {}
N 440 450 440 420 {}
N 560 450 560 420 {}
N 680 450 680 420 {}
N -880 510 680 510 {}
C {devices/lab_pin.sym} -880 100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -720 100 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -680 -60 1 0 {name=l5 sig_type=std_logic lab=VBPM}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l6 sig_type=std_logic lab=VBPM}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 100 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 100 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 120 -195 1 0 {name=l18 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l19 sig_type=std_logic lab=VBPM}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 105 1 0 {name=l22 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l23 sig_type=std_logic lab=VBPM}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 880 -180 0 0 {name=l26 sig_type=std_logic lab=RF}
C {devices/lab_wire.sym} 780 25 1 0 {name=l27 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 740 -250 0 0 {name=l28 sig_type=std_logic lab=VBPS}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 740 80 0 0 {name=l30 sig_type=std_logic lab=VBNPIX}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 780 -250 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -250 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 80 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 60 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -880 420 1 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -760 420 1 0 {name=l39 sig_type=std_logic lab=VBPM}
C {devices/lab_pin.sym} -640 420 1 0 {name=l40 sig_type=std_logic lab=VBNPIX}
C {devices/lab_pin.sym} -520 420 1 0 {name=l41 sig_type=std_logic lab=VBPS}
C {devices/lab_pin.sym} -400 420 1 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -280 420 1 0 {name=l43 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -160 420 1 0 {name=l44 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -40 420 1 0 {name=l45 sig_type=std_logic lab=VBNT}
C {devices/lab_pin.sym} 80 420 1 0 {name=l46 sig_type=std_logic lab=VBNCM}
C {devices/lab_pin.sym} 200 420 1 0 {name=l47 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 320 420 1 0 {name=l48 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 440 420 1 0 {name=l49 sig_type=std_logic lab=RF}
C {devices/lab_pin.sym} 560 420 1 0 {name=l50 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 680 420 1 0 {name=l51 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 680 510 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 20 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {reference 10 uA, also the
follower sink gate} -870 150 0 0 0.16 0.16 {}
T {PMOS master diode} -670 -300 0 0 0.16 0.16 {}
T {10 uA into the PMOS master} -670 150 0 0 0.16 0.16 {}
T {3.75 uA} -470 -300 0 0 0.16 0.16 {}
T {one finger of the pixel tail:
the mirror ratio is exactly 4} -470 150 0 0 0.16 0.16 {}
T {column source replica at half
current} -270 -300 0 0 0.16 0.16 {}
T {9.5 uA} -270 150 0 0 0.16 0.16 {}
T {fold source replica at half
current} -70 -300 0 0 0.16 0.16 {}
T {10.5 uA} -70 150 0 0 0.16 0.16 {}
T {V_DSAT replica at 1/23 of MP5's
W/L: the fold node sits about 5 U_T
under VDD at every corner, and the
top cascode keeps the rest} 130 -300 0 0 0.16 0.16 {}
T {top cascode replica at
M10's density} 130 -110 0 0 0.16 0.16 {}
T {3 uA} 130 150 0 0 0.16 0.16 {}
T {3 uA} 330 -300 0 0 0.16 0.16 {}
T {bottom cascode replica at
M11's density} 330 -35 0 0 0.16 0.16 {}
T {V_DSAT replica for the fold
sink at 1/17 of MN7's W/L} 295 125 0 1 0.16 0.16 {}
T {3.75 uA} 530 -300 0 0 0.16 0.16 {}
T {0.5 pF holds the CMFB reference
against the refresh caps} 1120 -80 0 0 0.16 0.16 {}
T {one finger of the OTA tail} 530 150 0 0 0.16 0.16 {}
T {column source at half current} 790 -310 0 0 0.16 0.16 {}
T {fold source at half current} 990 -310 0 0 0.16 0.16 {}
T {pixel or OTA input device,
gate at the reset level} 790 -40 0 0 0.16 0.16 {}
T {one tail: half of the pixel's
and the OTA's} 790 130 0 0 0.16 0.16 {}
T {top cascode at half current} 990 -150 0 0 0.16 0.16 {}
T {one finger of the fold sink} 990 130 0 0 0.16 0.16 {}
T {runs to the pixel} -650 525 0 0 0.16 0.16 {}
T {reference line} 670 525 0 0 0.16 0.16 {}
