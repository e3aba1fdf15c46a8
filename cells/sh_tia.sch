v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=COLA}
C {devices/iopin.sym} -400 -580 0 0 {name=p1 lab=COLB}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=FA}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=VCMO}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=VICM}
C {devices/iopin.sym} -400 -480 0 0 {name=p6 lab=XR}
C {devices/iopin.sym} -400 -460 0 0 {name=p7 lab=CM1}
C {devices/iopin.sym} -400 -440 0 0 {name=p8 lab=CM2}
C {devices/iopin.sym} -400 -420 0 0 {name=p9 lab=VBPS}
C {devices/iopin.sym} -400 -400 0 0 {name=p10 lab=VBP}
C {devices/iopin.sym} -400 -380 0 0 {name=p11 lab=VBPC}
C {devices/iopin.sym} -400 -360 0 0 {name=p12 lab=VBNC}
C {devices/iopin.sym} -400 -340 0 0 {name=p13 lab=VBNT}
C {devices/iopin.sym} -400 -320 0 0 {name=p14 lab=VBNCM}
C {devices/iopin.sym} -400 -300 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=M5A l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l2D lab=FA}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l2G lab=VBPS}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l2S lab=VDD}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l2B lab=VDD}
T {supplies the pixel's DC at the fold node; weak inversion, no degeneration, so 0.17 V of V_SD is enough at 105 C} 480 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=M5B l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l3D lab=FB}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l3G lab=VBPS}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l3S lab=VDD}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l3B lab=VDD}
T {as M5A} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -400 0 0 {name=CFA model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -430 0 1 {name=l4P lab=COLA}
C {devices/lab_pin.sym} 1040 -370 0 1 {name=l4M lab=INP}
T {C_F 27 fF sets the charge gain, 0.4 V for 10.7 fC} 1000 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=CFB model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l5P lab=COLB}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l5M lab=INN}
T {as CFA} 1260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CAA model=cap_cmim w=8.7u l=8.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l6P lab=INP}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l6M lab=VSS}
T {C_A 113 fF: C_A + C_F equals the diode's junction cap, so the pair's gate cap cancels} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -200 0 0 {name=CAB model=cap_cmim w=8.7u l=8.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l7P lab=INN}
C {devices/lab_pin.sym} 260 -170 0 1 {name=l7M lab=VSS}
T {as CAA} 220 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M6A l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l8D lab=INP}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8G lab=XR}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l8S lab=VICM}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l8B lab=VSS}
T {input reset; L 0.3 passes V_ICM near 0.5 V cold} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -200 0 0 {name=M6B l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l9D lab=INN}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l9G lab=XR}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l9S lab=VICM}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l9B lab=VSS}
T {as M6A} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=M7A l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l10D lab=FA}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l10G lab=INP}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l10S lab=TA}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l10B lab=VSS}
T {copy of the pixel's M1: the two transconductors' curvature cancels in A_col} 1000 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M7B l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l11D lab=FB}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l11G lab=INN}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l11S lab=TB}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l11B lab=VSS}
T {as M7A} 1260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDO model=rppd w=1u l=30u m=1 b=0 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l12P lab=TA}
C {devices/lab_pin.sym} 0 30 0 1 {name=l12M lab=TB}
T {8 kOhm, as the pixel's RDEG} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M8A l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l13D lab=TA}
C {devices/lab_pin.sym} 240 0 0 0 {name=l13G lab=VBNT}
C {devices/lab_pin.sym} 280 30 0 1 {name=l13S lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l13B lab=VSS}
T {15 uA tail, as the pixel's} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M8B l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l14D lab=TB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l14G lab=VBNT}
C {devices/lab_pin.sym} 540 30 0 1 {name=l14S lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l14B lab=VSS}
T {as M8A} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M9A l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15D lab=FA}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15G lab=VBP}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15S lab=VDD}
C {devices/lab_pin.sym} 800 0 0 1 {name=l15B lab=VDD}
T {fold source 19 uA: OTA tail plus the fold; wide for weak inversion at 105 C} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M9B l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.24p ad=16.32p ps=20.56u pd=4.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16D lab=FB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16G lab=VBP}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l16S lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16B lab=VDD}
T {as M9A} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M10A l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8p ad=6.8p ps=13.2u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l17D lab=COLA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l17G lab=VBPC}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l17S lab=FA}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l17B lab=VDD}
T {top cascode, wide for 0.14 V of V_DSAT at 105 C} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M10B l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8p ad=6.8p ps=13.2u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18D lab=COLB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18G lab=VBPC}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18S lab=FB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l18B lab=VDD}
T {as M10A} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M11A l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.68p ad=2.72p ps=9.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 170 0 1 {name=l19D lab=COLA}
C {devices/lab_pin.sym} 240 200 0 0 {name=l19G lab=VBNC}
C {devices/lab_pin.sym} 280 230 0 1 {name=l19S lab=NA}
C {devices/lab_pin.sym} 280 200 0 1 {name=l19B lab=VSS}
T {bottom cascode} 220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M11B l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.68p ad=2.72p ps=9.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 170 0 1 {name=l20D lab=COLB}
C {devices/lab_pin.sym} 500 200 0 0 {name=l20G lab=VBNC}
C {devices/lab_pin.sym} 540 230 0 1 {name=l20S lab=NB}
C {devices/lab_pin.sym} 540 200 0 1 {name=l20B lab=VSS}
T {as M11A} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M12A l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.52p ad=4.08p ps=13.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l21D lab=NA}
C {devices/lab_pin.sym} 760 200 0 0 {name=l21G lab=CMC}
C {devices/lab_pin.sym} 800 230 0 1 {name=l21S lab=VSS}
C {devices/lab_pin.sym} 800 200 0 1 {name=l21B lab=VSS}
T {fold sink 6 to 11 uA over the corners, set by the CMFB; L 1 keeps the CMC node light} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M12B l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.52p ad=4.08p ps=13.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l22D lab=NB}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l22G lab=CMC}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l22S lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l22B lab=VSS}
T {as M12A} 1000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CCA model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l23P lab=COLA}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l23M lab=CMC}
T {CMFB sense 50 fF} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CCB model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l24P lab=COLB}
C {devices/lab_pin.sym} 0 430 0 1 {name=l24M lab=CMC}
T {as CCA} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CQA model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l25P lab=QA1}
C {devices/lab_pin.sym} 260 430 0 1 {name=l25M lab=QA2}
T {CMFB refresh 25 fF} 220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CQB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l26P lab=QB1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l26M lab=QB2}
T {as CQA} 480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MS1A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 370 0 1 {name=l27D lab=QA1}
C {devices/lab_pin.sym} 760 400 0 0 {name=l27G lab=CM1}
C {devices/lab_pin.sym} 800 430 0 1 {name=l27S lab=VCMO}
C {devices/lab_pin.sym} 800 400 0 1 {name=l27B lab=VSS}
T {refresh switches, L 0.3 to pass 0.55 V cold} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MS2A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l28D lab=QA2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l28G lab=CM1}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l28S lab=VBNCM}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l28B lab=VSS}
T {as MS1A} 1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MS3A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l29D lab=QA1}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l29G lab=CM2}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l29S lab=COLA}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l29B lab=VSS}
T {as MS1A} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS4A l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l30D lab=QA2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30G lab=CM2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30S lab=CMC}
C {devices/lab_pin.sym} 20 600 0 1 {name=l30B lab=VSS}
T {as MS1A} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MS1B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 570 0 1 {name=l31D lab=QB1}
C {devices/lab_pin.sym} 240 600 0 0 {name=l31G lab=CM1}
C {devices/lab_pin.sym} 280 630 0 1 {name=l31S lab=VCMO}
C {devices/lab_pin.sym} 280 600 0 1 {name=l31B lab=VSS}
T {as MS1A} 220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MS2B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 570 0 1 {name=l32D lab=QB2}
C {devices/lab_pin.sym} 500 600 0 0 {name=l32G lab=CM1}
C {devices/lab_pin.sym} 540 630 0 1 {name=l32S lab=VBNCM}
C {devices/lab_pin.sym} 540 600 0 1 {name=l32B lab=VSS}
T {as MS1A} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MS3B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 570 0 1 {name=l33D lab=QB1}
C {devices/lab_pin.sym} 760 600 0 0 {name=l33G lab=CM2}
C {devices/lab_pin.sym} 800 630 0 1 {name=l33S lab=COLB}
C {devices/lab_pin.sym} 800 600 0 1 {name=l33B lab=VSS}
T {as MS1A} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MS4B l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l34D lab=QB2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l34G lab=CM2}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l34S lab=CMC}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l34B lab=VSS}
T {as MS1A} 1000 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CWCA model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l35P lab=COLA}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l35M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWCB model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l36P lab=COLB}
C {devices/lab_pin.sym} 0 830 0 1 {name=l36M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 800 0 0 {name=CWIP model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 1 {name=l37P lab=INP}
C {devices/lab_pin.sym} 260 830 0 1 {name=l37M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CWIN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l38P lab=INN}
C {devices/lab_pin.sym} 520 830 0 1 {name=l38M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=CWFA model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 1 {name=l39P lab=FA}
C {devices/lab_pin.sym} 780 830 0 1 {name=l39M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=CWFB model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l40P lab=FB}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l40M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=CWNA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l41P lab=NA}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l41M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWNB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l42P lab=NB}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l42M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 1000 0 0 {name=CWCM model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 1 {name=l43P lab=CMC}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l43M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1000 0 0 {name=CWTA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l44P lab=TA}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l44M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 1000 0 0 {name=CWTB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 1 {name=l45P lab=TB}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l45M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CWQ1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l48P lab=QA1}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l48M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 1200 0 0 {name=CWQ2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l49P lab=QA2}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l49M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=CWQ3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l50P lab=QB1}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l50M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=CWQ4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l51P lab=QB2}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l51M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=CWVC model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l52P lab=VCMO}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l52M lab=VSS}
T {reference line} 1000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=CWVI model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l53P lab=VICM}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l53M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CWXR model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l54P lab=XR}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l54M lab=VSS}
T {driver line} -40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1400 0 0 {name=CWM1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l55P lab=CM1}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l55M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1400 0 0 {name=CWM2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l56P lab=CM2}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l56M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 1400 0 0 {name=CWBS model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 1 {name=l57P lab=VBPS}
C {devices/lab_pin.sym} 780 1430 0 1 {name=l57M lab=VSS}
T {bias lines} 740 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1400 0 0 {name=CWBP model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1040 1370 0 1 {name=l58P lab=VBP}
C {devices/lab_pin.sym} 1040 1430 0 1 {name=l58M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 1400 0 0 {name=CWBC model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l59P lab=VBPC}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l59M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CWNC model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l60P lab=VBNC}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l60M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 1600 0 0 {name=CWNT model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 260 1570 0 1 {name=l61P lab=VBNT}
C {devices/lab_pin.sym} 260 1630 0 1 {name=l61M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1600 0 0 {name=CWNM model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l62P lab=VBNCM}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l62M lab=VSS}
