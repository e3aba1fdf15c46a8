v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=PDA}
C {devices/iopin.sym} -400 -580 0 0 {name=p1 lab=PDB}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=DA}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=DB}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=COLA}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=COLB}
C {devices/iopin.sym} -400 -480 0 0 {name=p6 lab=RST}
C {devices/iopin.sym} -400 -460 0 0 {name=p7 lab=CLAMP}
C {devices/iopin.sym} -400 -440 0 0 {name=p8 lab=VCL}
C {devices/iopin.sym} -400 -420 0 0 {name=p9 lab=VBN}
C {devices/iopin.sym} -400 -400 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1A l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l0D lab=DA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l0G lab=PDA}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l0S lab=SA}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l0B lab=VSS}
T {weak inversion at 15 uA; its drain on the folding node keeps V_DS above 0.45 V} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -400 0 0 {name=M1B l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l1D lab=DB}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l1G lab=PDB}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l1S lab=SB}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l1B lab=VSS}
T {matched half of M1A} 220 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -400 0 0 {name=RDEG model=rppd w=1u l=30u m=1 b=0 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l2P lab=SA}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l2M lab=SB}
T {8 kOhm: gm R/2 near 2, G_m,pix about 110 uS} 480 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -400 0 0 {name=M2A l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l3D lab=SA}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l3G lab=VBN}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l3S lab=VSS}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l3B lab=VSS}
T {tail 15 uA; L 4 holds the tail current when the diodes' common mode falls} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=M2B l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l4D lab=SB}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l4G lab=VBN}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=l4S lab=VSS}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l4B lab=VSS}
T {matched tail} 1000 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=M3A l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l5D lab=COLA}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l5G lab=RST}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l5S lab=PDA}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l5B lab=VSS}
T {reset switch to the OTA output: 4/0.3 keeps R_on near 1.5 kOhm at ss_cold, so the frozen term at release stays proportional to the photocurrent} 1260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3B l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l6D lab=COLB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6G lab=RST}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6S lab=PDB}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l6B lab=VSS}
T {reset switch, side B} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=M5A l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.32p ad=1.36p ps=9.16u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l7D lab=PDA}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l7G lab=CLAMP}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l7S lab=VCL}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l7B lab=VSS}
T {diode clamp: L 0.3 passes 0.55 V at ss_cold} 220 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M5B l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.32p ad=1.36p ps=9.16u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l8D lab=PDB}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8G lab=CLAMP}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l8S lab=VCL}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l8B lab=VSS}
T {diode clamp, side B} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -200 0 0 {name=M6A l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l9D lab=COLA}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l9G lab=CLAMP}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l9S lab=VCL}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l9B lab=VSS}
T {output-line clamp} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=M6B l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l10D lab=COLB}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l10G lab=CLAMP}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l10S lab=VCL}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l10B lab=VSS}
T {output-line clamp, side B} 1000 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=CWPA model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l11P lab=PDA}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l11M lab=VSS}
T {diode to gate wire} 1260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=CWPB model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l12P lab=PDB}
C {devices/lab_pin.sym} 0 30 0 1 {name=l12M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 0 0 0 {name=CWDA model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l13P lab=DA}
C {devices/lab_pin.sym} 260 30 0 1 {name=l13M lab=VSS}
T {drain line, about 1 mm} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=CWDB model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l14P lab=DB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l14M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 0 0 0 {name=CWCA model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l15P lab=COLA}
C {devices/lab_pin.sym} 780 30 0 1 {name=l15M lab=VSS}
T {reset line, about 1 mm} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=CWCB model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l16P lab=COLB}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l16M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CWRS model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17P lab=RST}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17M lab=VSS}
T {driver lines along the column} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CWCL model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l18P lab=CLAMP}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 200 0 0 {name=CWVL model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l19P lab=VCL}
C {devices/lab_pin.sym} 260 230 0 1 {name=l19M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 200 0 0 {name=CWVB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l20P lab=VBN}
C {devices/lab_pin.sym} 520 230 0 1 {name=l20M lab=VSS}
T {bias line} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 200 0 0 {name=CWSA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 1 {name=l21P lab=SA}
C {devices/lab_pin.sym} 780 230 0 1 {name=l21M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 200 0 0 {name=CWSB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l22P lab=SB}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l22M lab=VSS}
