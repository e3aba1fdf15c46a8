v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -160 0 1 {name=p1 lab=COLA}
C {devices/iopin.sym} 1000 -160 0 0 {name=p2 lab=COLB}
C {devices/iopin.sym} -340 -330 3 0 {name=p3 lab=FA}
C {devices/iopin.sym} 340 -330 3 0 {name=p4 lab=FB}
C {devices/iopin.sym} -570 330 0 1 {name=p5 lab=VCMO}
C {devices/iopin.sym} -1000 -640 0 1 {name=p6 lab=VICM}
C {devices/iopin.sym} -1000 -610 0 1 {name=p7 lab=XR}
C {devices/iopin.sym} -1000 -580 0 1 {name=p8 lab=CM1}
C {devices/iopin.sym} -1000 -550 0 1 {name=p9 lab=CM2}
C {devices/iopin.sym} -1000 -520 0 1 {name=p10 lab=VBPS}
C {devices/iopin.sym} -1000 -490 0 1 {name=p11 lab=VBP}
C {devices/iopin.sym} -1000 -460 0 1 {name=p12 lab=VBPC}
C {devices/iopin.sym} -1000 -430 0 1 {name=p13 lab=VBNC}
C {devices/iopin.sym} 0 60 1 0 {name=p14 lab=VBNT}
C {devices/iopin.sym} -570 450 0 1 {name=p15 lab=VBNCM}
C {devices/iopin.sym} 0 -500 3 0 {name=p16 lab=VDD}
C {devices/iopin.sym} 0 240 1 0 {name=p17 lab=VSS}
C {cells/sh_pmos.sym} -200 -320 0 0 {name=M5A l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u}
C {cells/sh_pmos.sym} 200 -320 0 1 {name=M5B l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u}
C {sg13g2_pr/cap_cmim.sym} -600 -160 3 0 {name=CFA model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -160 1 1 {name=CFB model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -500 -100 0 0 {name=CAA model=cap_cmim w=8.7u l=8.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 1 {name=CAB model=cap_cmim w=8.7u l=8.7u m=1 spiceprefix=X}
C {cells/sh_nmos.sym} -360 -100 0 0 {name=M6A l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=2.58u pd=2.58u}
C {cells/sh_nmos.sym} 360 -100 0 1 {name=M6B l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=2.58u pd=2.58u}
C {cells/sh_nmos.sym} -200 -160 0 0 {name=M7A l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u}
C {cells/sh_nmos.sym} 200 -160 0 1 {name=M7B l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u}
C {sg13g2_pr/rppd.sym} -60 -80 0 0 {name=RDOA model=rppd w=1u l=3.6u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 60 -80 2 0 {name=RDOB model=rppd w=1u l=3.6u m=1 b=0 body=VSS spiceprefix=X}
C {devices/iopin.sym} 0 -50 1 0 {name=p18 lab=TM}
C {cells/sh_nmos.sym} -160 0 0 1 {name=M8A l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u}
C {cells/sh_nmos.sym} 160 0 0 0 {name=M8B l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u}
C {cells/sh_pmos.sym} -700 -340 0 0 {name=M9A l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u}
C {cells/sh_pmos.sym} 700 -340 0 1 {name=M9B l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u}
C {cells/sh_pmos.sym} -700 -240 0 0 {name=M10A l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8p ad=6.8p ps=13.2u pd=2.72u}
C {cells/sh_pmos.sym} 700 -240 0 1 {name=M10B l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8p ad=6.8p ps=13.2u pd=2.72u}
C {cells/sh_nmos.sym} -700 -100 0 0 {name=M11A l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.68p ad=2.72p ps=9.84u pd=1.36u}
C {cells/sh_nmos.sym} 700 -100 0 1 {name=M11B l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.68p ad=2.72p ps=9.84u pd=1.36u}
C {cells/sh_nmos.sym} -700 40 0 0 {name=M12A l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=2.04p ps=13.16u pd=0.68u}
C {cells/sh_nmos.sym} 700 40 0 1 {name=M12B l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=2.04p ps=13.16u pd=0.68u}
C {sg13g2_pr/cap_cmim.sym} 900 540 0 0 {name=CBW model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 510 0 1 {name=l95 sig_type=std_logic lab=COLA}
C {devices/lab_pin.sym} 900 570 0 1 {name=l96 sig_type=std_logic lab=COLB}
C {sg13g2_pr/cap_cmim.sym} -140 380 0 0 {name=CCA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 380 0 1 {name=CCB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 390 0 0 {name=CQA model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 390 0 1 {name=CQB model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {cells/sh_nmos.sym} -540 310 1 0 {name=MS1A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {cells/sh_nmos.sym} -540 430 1 0 {name=MS2A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {cells/sh_nmos.sym} -280 310 3 1 {name=MS3A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {cells/sh_nmos.sym} -280 430 3 1 {name=MS4A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {cells/sh_nmos.sym} 540 310 3 1 {name=MS1B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {cells/sh_nmos.sym} 540 430 3 1 {name=MS2B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {cells/sh_nmos.sym} 280 310 1 0 {name=MS3B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {cells/sh_nmos.sym} 280 430 1 0 {name=MS4B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u}
C {sg13g2_pr/cap_cpara.sym} -900 760 0 0 {name=CWCA model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -780 760 0 0 {name=CWCB model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -660 760 0 0 {name=CWIP model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -540 760 0 0 {name=CWIN model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -420 760 0 0 {name=CWFA model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 760 0 0 {name=CWFB model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 760 0 0 {name=CWNA model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 760 0 0 {name=CWNB model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 760 0 0 {name=CWCM model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 760 0 0 {name=CWTA model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 760 0 0 {name=CWTB model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 760 0 0 {name=CWQ1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 760 0 0 {name=CWQ2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -900 1010 0 0 {name=CWQ3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -780 1010 0 0 {name=CWQ4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -660 1010 0 0 {name=CWVC model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -540 1010 0 0 {name=CWVI model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -420 1010 0 0 {name=CWXR model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 1010 0 0 {name=CWM1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 1010 0 0 {name=CWM2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 1010 0 0 {name=CWBS model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 1010 0 0 {name=CWBP model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 1010 0 0 {name=CWBC model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 1010 0 0 {name=CWNC model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 1010 0 0 {name=CWNT model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 1010 0 0 {name=CWNM model=cparasitic C=3f spiceprefix=X}
N -180 -350 -180 -460 {}
N -180 -290 -180 -190 {}
N -180 -130 -180 -30 {}
N -180 30 -180 200 {}
N -680 -370 -680 -460 {}
N -680 -460 0 -460 {}
N -680 -310 -680 -270 {}
N -680 -210 -680 -130 {}
N -680 -70 -680 10 {}
N -680 70 -680 200 {}
N -680 200 0 200 {}
N -680 -280 -180 -280 {}
N -340 -280 -340 -330 {}
N -680 -160 -1000 -160 {}
N -680 -160 -630 -160 {}
N -570 -160 -220 -160 {}
N -500 -130 -500 -160 {}
N -340 -130 -340 -160 {}
N -140 350 -140 290 {}
N -140 410 -140 450 {}
N -140 450 0 450 {}
N -250 330 -140 330 {}
N -250 450 -140 450 {}
N -310 330 -400 330 {}
N -400 330 -400 360 {}
N -310 450 -400 450 {}
N -400 450 -400 420 {}
N -510 330 -400 330 {}
N -510 450 -400 450 {}
N 180 -350 180 -460 {}
N 180 -290 180 -190 {}
N 180 -130 180 -30 {}
N 180 30 180 200 {}
N 680 -370 680 -460 {}
N 680 -460 0 -460 {}
N 680 -310 680 -270 {}
N 680 -210 680 -130 {}
N 680 -70 680 10 {}
N 680 70 680 200 {}
N 680 200 0 200 {}
N 680 -280 180 -280 {}
N 340 -280 340 -330 {}
N 680 -160 1000 -160 {}
N 680 -160 630 -160 {}
N 570 -160 220 -160 {}
N 500 -130 500 -160 {}
N 340 -130 340 -160 {}
N 140 350 140 290 {}
N 140 410 140 450 {}
N 140 450 0 450 {}
N 250 330 140 330 {}
N 250 450 140 450 {}
N 310 330 400 330 {}
N 400 330 400 360 {}
N 310 450 400 450 {}
N 400 450 400 420 {}
N 510 330 400 330 {}
N 510 450 400 450 {}
N -180 -110 -60 -110 {}
N 180 -50 120 -50 {}
N 120 -50 120 -110 {}
N 120 -110 60 -110 {}
N -60 -50 0 -50 {}
N 0 -50 60 -50 {}
N -140 0 140 0 {}
N 0 0 0 60 {}
N 0 -460 0 -500 {}
N 0 200 0 240 {}
N -900 730 -900 700 {}
N -780 730 -780 700 {}
N -660 730 -660 700 {}
N -540 730 -540 700 {}
N -420 730 -420 700 {}
N -300 730 -300 700 {}
N -180 730 -180 700 {}
N -60 730 -60 700 {}
N 60 730 60 700 {}
N 180 730 180 700 {}
N 300 730 300 700 {}
N 420 730 420 700 {}
N 540 730 540 700 {}
N -900 790 540 790 {}
N -900 980 -900 950 {}
N -780 980 -780 950 {}
N -660 980 -660 950 {}
N -540 980 -540 950 {}
N -420 980 -420 950 {}
N -300 980 -300 950 {}
N -180 980 -180 950 {}
N -60 980 -60 950 {}
N 60 980 60 950 {}
N 180 980 180 950 {}
N 300 980 300 950 {}
N 420 980 420 950 {}
N 540 980 540 950 {}
N -900 1040 540 1040 {}
C {devices/lab_pin.sym} -220 -320 0 0 {name=l1 sig_type=std_logic lab=VBPS}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -560 -280 0 0 {name=l5 sig_type=std_logic lab=FA}
C {devices/lab_wire.sym} -680 -30 1 0 {name=l6 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -720 -340 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -720 -240 0 0 {name=l8 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -720 -100 0 0 {name=l9 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -720 40 0 0 {name=l10 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} -680 -340 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -240 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 40 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -300 -160 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -500 -70 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l17 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} -340 -70 3 0 {name=l18 sig_type=std_logic lab=VICM}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 290 1 0 {name=l20 sig_type=std_logic lab=COLA}
C {devices/lab_wire.sym} -490 330 0 0 {name=l21 sig_type=std_logic lab=QA1}
C {devices/lab_wire.sym} -490 450 0 0 {name=l22 sig_type=std_logic lab=QA2}
C {devices/lab_pin.sym} -540 290 1 0 {name=l23 sig_type=std_logic lab=CM1}
C {devices/lab_pin.sym} -540 330 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 410 1 0 {name=l25 sig_type=std_logic lab=CM1}
C {devices/lab_pin.sym} -540 450 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 290 1 0 {name=l27 sig_type=std_logic lab=CM2}
C {devices/lab_pin.sym} -280 330 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 410 1 0 {name=l29 sig_type=std_logic lab=CM2}
C {devices/lab_pin.sym} -280 450 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l31 sig_type=std_logic lab=VBPS}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 520 -280 0 0 {name=l35 sig_type=std_logic lab=FB}
C {devices/lab_wire.sym} 680 -30 1 0 {name=l36 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l38 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l39 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 720 40 0 1 {name=l40 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 40 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 260 -160 0 0 {name=l45 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 500 -70 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l47 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 340 -70 3 0 {name=l48 sig_type=std_logic lab=VICM}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 290 1 0 {name=l50 sig_type=std_logic lab=COLB}
C {devices/lab_wire.sym} 450 330 0 0 {name=l51 sig_type=std_logic lab=QB1}
C {devices/lab_wire.sym} 450 450 0 0 {name=l52 sig_type=std_logic lab=QB2}
C {devices/lab_pin.sym} 540 290 1 0 {name=l53 sig_type=std_logic lab=CM1}
C {devices/lab_pin.sym} 540 330 3 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 410 1 0 {name=l55 sig_type=std_logic lab=CM1}
C {devices/lab_pin.sym} 540 450 3 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 290 1 0 {name=l57 sig_type=std_logic lab=CM2}
C {devices/lab_pin.sym} 280 330 3 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 410 1 0 {name=l59 sig_type=std_logic lab=CM2}
C {devices/lab_pin.sym} 280 450 3 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 330 0 1 {name=l61 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 570 450 0 1 {name=l62 sig_type=std_logic lab=VBNCM}
C {devices/lab_wire.sym} -60 450 0 0 {name=l63 sig_type=std_logic lab=CMC}
C {devices/lab_wire.sym} -150 -110 0 0 {name=l64 sig_type=std_logic lab=TA}
C {devices/lab_wire.sym} 150 -50 0 0 {name=l65 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} -900 700 1 0 {name=l66 sig_type=std_logic lab=COLA}
C {devices/lab_pin.sym} -780 700 1 0 {name=l67 sig_type=std_logic lab=COLB}
C {devices/lab_pin.sym} -660 700 1 0 {name=l68 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -540 700 1 0 {name=l69 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -420 700 1 0 {name=l70 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} -300 700 1 0 {name=l71 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} -180 700 1 0 {name=l72 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -60 700 1 0 {name=l73 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 60 700 1 0 {name=l74 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 180 700 1 0 {name=l75 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 300 700 1 0 {name=l76 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 420 700 1 0 {name=l77 sig_type=std_logic lab=QA1}
C {devices/lab_pin.sym} 540 700 1 0 {name=l78 sig_type=std_logic lab=QA2}
C {devices/lab_pin.sym} 540 790 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -900 950 1 0 {name=l80 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} -780 950 1 0 {name=l81 sig_type=std_logic lab=QB2}
C {devices/lab_pin.sym} -660 950 1 0 {name=l82 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} -540 950 1 0 {name=l83 sig_type=std_logic lab=VICM}
C {devices/lab_pin.sym} -420 950 1 0 {name=l84 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} -300 950 1 0 {name=l85 sig_type=std_logic lab=CM1}
C {devices/lab_pin.sym} -180 950 1 0 {name=l86 sig_type=std_logic lab=CM2}
C {devices/lab_pin.sym} -60 950 1 0 {name=l87 sig_type=std_logic lab=VBPS}
C {devices/lab_pin.sym} 60 950 1 0 {name=l88 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 950 1 0 {name=l89 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 300 950 1 0 {name=l90 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 420 950 1 0 {name=l91 sig_type=std_logic lab=VBNT}
C {devices/lab_pin.sym} 540 950 1 0 {name=l92 sig_type=std_logic lab=VBNCM}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {supplies the pixel's DC at
the fold node; weak
inversion, no degeneration,
so 0.17 V of V_SD is enough
at 105 C} -150 -430 0 0 0.16 0.16 {}
T {copy of the pixel's M1: the
two transconductors'
curvature cancels in A_col} -150 -240 0 0 0.16 0.16 {}
T {15 uA tail, as the pixel's} -150 40 0 0 0.16 0.16 {}
T {fold source 19 uA: OTA tail plus
the fold; wide for weak inversion
at 105 C} -780 -370 0 1 0.16 0.16 {}
T {top cascode, wide for 0.14 V of
V_DSAT at 105 C} -780 -270 0 1 0.16 0.16 {}
T {bottom cascode} -780 -130 0 1 0.16 0.16 {}
T {fold sink 3 to 5 uA over the
corners, set by the CMFB; 12/0.5
keeps the CMC node light, so the
sense caps hold the column CM} -780 10 0 1 0.16 0.16 {}
T {C_F 27 fF sets the charge
gain, 0.4 V for 10.7 fC} -650 -220 0 0 0.16 0.16 {}
T {C_A 113 fF: C_A + C_F equals
the diode's junction cap, so
the pair's gate cap cancels} -630 60 0 0 0.16 0.16 {}
T {input reset; L 0.3 passes
V_ICM near 0.5 V cold} -460 -20 0 0 0.16 0.16 {}
T {CMFB sense 96 fF: holds the column CM
when the pixel tails lose current} -120 400 0 0 0.16 0.16 {}
T {CMFB refresh 45 fF} -470 500 0 0 0.16 0.16 {}
T {refresh switches, L 0.3
to pass 0.55 V cold} -620 240 0 0 0.16 0.16 {}
T {as MS1A} -570 500 0 0 0.16 0.16 {}
T {as MS1A} -310 250 0 0 0.16 0.16 {}
T {as MS1A} -310 500 0 0 0.16 0.16 {}
T {as M5A} 150 -430 0 1 0.16 0.16 {}
T {as M7A} 150 -240 0 1 0.16 0.16 {}
T {as M8A} 150 40 0 1 0.16 0.16 {}
T {as M9A} 780 -370 0 0 0.16 0.16 {}
T {as M10A} 780 -270 0 0 0.16 0.16 {}
T {as M11A} 780 -130 0 0 0.16 0.16 {}
T {as M12A} 780 10 0 0 0.16 0.16 {}
T {as CFA} 650 -220 0 1 0.16 0.16 {}
T {as CAA} 630 60 0 1 0.16 0.16 {}
T {as M6A} 460 -20 0 1 0.16 0.16 {}
T {as CCA} 120 400 0 1 0.16 0.16 {}
T {as CQA} 470 500 0 1 0.16 0.16 {}
T {as MS1A} 620 240 0 1 0.16 0.16 {}
T {54 fF across the columns sets
the noise bandwidth, tau_col
near 45 ns at slow-hot} 920 520 0 0 0.16 0.16 {}
T {as MS1A} 570 500 0 1 0.16 0.16 {}
T {as MS1A} 310 250 0 1 0.16 0.16 {}
T {as MS1A} 310 500 0 1 0.16 0.16 {}
T {2 kOhm in two halves, as the pixel's; TM to sh_diode_cm} -70 -140 0 0 0.16 0.16 {}
T {reference line} -670 1055 0 0 0.16 0.16 {}
T {driver line} -430 1055 0 0 0.16 0.16 {}
T {bias lines} -70 1055 0 0 0.16 0.16 {}
