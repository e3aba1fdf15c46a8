v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p0 lab=IBIAS}
C {devices/iopin.sym} -400 -580 0 0 {name=p1 lab=VCMO}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VBNPIX}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VBPS}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=VBPC}
C {devices/iopin.sym} -400 -480 0 0 {name=p6 lab=VBNC}
C {devices/iopin.sym} -400 -460 0 0 {name=p7 lab=VBNT}
C {devices/iopin.sym} -400 -440 0 0 {name=p8 lab=VBNCM}
C {devices/iopin.sym} -400 -420 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MN0 l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=3.48p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l0D lab=IBIAS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l0G lab=IBIAS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l0S lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l0B lab=VSS}
T {reference 10 uA, also the follower sink gate} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -400 0 0 {name=MN1 l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=3.48p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l1D lab=VBPM}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l1G lab=IBIAS}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l1S lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l1B lab=VSS}
T {10 uA into the PMOS master} 220 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MP0 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9p ad=1.7p ps=11.2u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l2D lab=VBPM}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l2G lab=VBPM}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l2S lab=VDD}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l2B lab=VDD}
T {PMOS master diode} 480 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=MP1 l=2u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.09p ad=1.09p ps=4.33u pd=4.33u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l3D lab=VBNPIX}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l3G lab=VBPM}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l3S lab=VDD}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l3B lab=VDD}
T {3.75 uA} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MN2 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.8p ad=5.8p ps=20.58u pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l4D lab=VBNPIX}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l4G lab=VBNPIX}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=l4S lab=VSS}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l4B lab=VSS}
T {one finger of the pixel tail: the mirror ratio is exactly 4} 1000 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MN4 l=4u w=11.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.31p ad=3.31p ps=12u pd=12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l5D lab=VBPS}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l5G lab=IBIAS}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l5S lab=VSS}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l5B lab=VSS}
T {9.5 uA} 1260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=MP3 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l7D lab=VBPS}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l7G lab=VBPS}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l7S lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l7B lab=VDD}
T {column source replica at half current} 220 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=MN5 l=4u w=12.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.65p ad=2.14p ps=13.8u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l8D lab=VBP}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8G lab=IBIAS}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l8S lab=VSS}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l8B lab=VSS}
T {10.5 uA} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MP4 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l9D lab=VBP}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l9G lab=VBP}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l9S lab=VDD}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l9B lab=VDD}
T {fold source replica at half current} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MN6 l=4u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.04p ad=1.04p ps=4.18u pd=4.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l10D lab=VBPC}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l10G lab=IBIAS}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l10S lab=VSS}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l10B lab=VSS}
T {3 uA} 1000 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RPC model=rppd w=0.5u l=110u m=1 b=0 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l11P lab=VDD}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l11M lab=PC}
T {0.17 V drop at 3 uA: the fold node sits one weak-inversion V_DSAT under VDD, so the column can reach 0.77 V at 1.08 V} 1260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9p ad=1.7p ps=11.2u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12D lab=VBPC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12G lab=VBPC}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12S lab=PC}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12B lab=VDD}
T {top cascode replica at half density} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP6 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.87p ad=0.87p ps=3.58u pd=3.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 30 0 1 {name=l13D lab=VBNC}
C {devices/lab_pin.sym} 240 0 0 0 {name=l13G lab=VBPM}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l13S lab=VDD}
C {devices/lab_pin.sym} 280 0 0 1 {name=l13B lab=VDD}
T {3 uA} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RNC model=rppd w=0.5u l=90u m=1 b=0 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l14P lab=NC}
C {devices/lab_pin.sym} 520 30 0 1 {name=l14M lab=VSS}
T {0.16 V drop: the fold sink keeps its V_DSAT and the column can reach 0.33 V} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15D lab=VBNC}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15G lab=VBNC}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15S lab=NC}
C {devices/lab_pin.sym} 800 0 0 1 {name=l15B lab=VSS}
T {bottom cascode replica at half density} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP7 l=2u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.09p ad=1.09p ps=4.33u pd=4.33u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16D lab=VBNT}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16G lab=VBPM}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l16S lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16B lab=VDD}
T {3.75 uA} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN8 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.8p ad=5.8p ps=20.58u pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l17D lab=VBNT}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l17G lab=VBNT}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l17S lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l17B lab=VSS}
T {one finger of the OTA tail} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MR1 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 230 0 1 {name=l19D lab=RF}
C {devices/lab_pin.sym} 240 200 0 0 {name=l19G lab=VBPS}
C {devices/lab_pin.sym} 280 170 0 1 {name=l19S lab=VDD}
C {devices/lab_pin.sym} 280 200 0 1 {name=l19B lab=VDD}
T {column source at half current} 220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MR2 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=10.08p ad=8.16p ps=18.52u pd=2.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 230 0 1 {name=l20D lab=RF}
C {devices/lab_pin.sym} 500 200 0 0 {name=l20G lab=VBP}
C {devices/lab_pin.sym} 540 170 0 1 {name=l20S lab=VDD}
C {devices/lab_pin.sym} 540 200 0 1 {name=l20B lab=VDD}
T {fold source at half current} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MR9 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.6p ad=3.4p ps=11.8u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l21D lab=RF}
C {devices/lab_pin.sym} 760 200 0 0 {name=l21G lab=VCMO}
C {devices/lab_pin.sym} 800 230 0 1 {name=l21S lab=RT}
C {devices/lab_pin.sym} 800 200 0 1 {name=l21B lab=VSS}
T {pixel or OTA input device, gate at the reset level} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MR3 l=4u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=18.4p ad=13.6p ps=41.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l22D lab=RT}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l22G lab=VBNPIX}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l22S lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l22B lab=VSS}
T {one tail: half of the pixel's and the OTA's} 1000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MR8 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.6p ad=3.4p ps=11.84u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l23D lab=VBNCM}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l23G lab=VBPC}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l23S lab=RF}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l23B lab=VDD}
T {top cascode at half current} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MR6 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.48p ad=2.04p ps=13.16u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 370 0 1 {name=l24D lab=VBNCM}
C {devices/lab_pin.sym} -20 400 0 0 {name=l24G lab=VBNCM}
C {devices/lab_pin.sym} 20 430 0 1 {name=l24S lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24B lab=VSS}
T {one finger of the fold sink} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=CWIB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l25P lab=IBIAS}
C {devices/lab_pin.sym} 260 430 0 1 {name=l25M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=CWPM model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l26P lab=VBPM}
C {devices/lab_pin.sym} 520 430 0 1 {name=l26M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 400 0 0 {name=CWNP model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 1 {name=l27P lab=VBNPIX}
C {devices/lab_pin.sym} 780 430 0 1 {name=l27M lab=VSS}
T {runs to the pixel} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=CWPS model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l28P lab=VBPS}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l28M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=CWBP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l29P lab=VBP}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l29M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWPC model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l30P lab=VBPC}
C {devices/lab_pin.sym} 0 630 0 1 {name=l30M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 600 0 0 {name=CWNC model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l31P lab=VBNC}
C {devices/lab_pin.sym} 260 630 0 1 {name=l31M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=CWNT model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l32P lab=VBNT}
C {devices/lab_pin.sym} 520 630 0 1 {name=l32M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 600 0 0 {name=CWCM model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 1 {name=l33P lab=VBNCM}
C {devices/lab_pin.sym} 780 630 0 1 {name=l33M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CWPC2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l35P lab=PC}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l35M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWNC2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l36P lab=NC}
C {devices/lab_pin.sym} 0 830 0 1 {name=l36M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CWRF model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l38P lab=RF}
C {devices/lab_pin.sym} 520 830 0 1 {name=l38M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=CWRT model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 1 {name=l39P lab=RT}
C {devices/lab_pin.sym} 780 830 0 1 {name=l39M lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=CWVC model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l40P lab=VCMO}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l40M lab=VSS}
T {reference line} 1000 850 0 0 0.2 0.2 {}
