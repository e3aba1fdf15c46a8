v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 200 0 1 {name=p1 lab=SM}
C {devices/iopin.sym} -700 250 0 1 {name=p2 lab=TM}
C {devices/iopin.sym} -700 300 0 1 {name=p3 lab=RST}
C {devices/iopin.sym} -700 350 0 1 {name=p4 lab=VBPM}
C {devices/iopin.sym} 700 200 0 0 {name=p5 lab=X}
C {devices/iopin.sym} 700 250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 700 300 0 0 {name=p7 lab=VSS}
C {cells/sh_pmos.sym} 0 -300 0 0 {name=MT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.32p ad=2.32p ps=16.58u pd=16.58u}
C {cells/sh_pmos.sym} -200 -200 0 0 {name=MA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {cells/sh_pmos.sym} 200 -200 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {cells/sh_nmos.sym} -200 -60 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {cells/sh_nmos.sym} 200 -60 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {cells/sh_nmos.sym} -400 -60 0 0 {name=MNOA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {cells/sh_pmos.sym} -400 -300 0 0 {name=MPD l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {cells/sh_pmos.sym} 400 -300 0 0 {name=MPO l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {cells/sh_nmos.sym} 400 -60 0 0 {name=MNOB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {cells/sh_nmos.sym} 600 -60 0 0 {name=MX l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBPM}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l6 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l7 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l14 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l17 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l18 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l22 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l26 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l27 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l31 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l34 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l38 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l39 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 470 0 0 {name=CWX model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 470 0 0 {name=CWTM model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 40 470 0 0 {name=CWTL model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 470 0 0 {name=CWPG model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -200 440 0 0 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -80 440 0 0 {name=l42 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 40 440 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 160 440 0 0 {name=l44 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -200 500 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 500 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 500 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {8 uA from the 10/2 master on VBPM, so PDCM keeps up with the diffusion tail at release} 40 -330 0 0 0.16 0.16 {}
T {pixel source midpoint against the OTA pair's, 4 uA each, 2.5 mV sigma} -420 -260 0 0 0.16 0.16 {}
T {loads and mirrors at L 1, so their poles stay above 100 MHz} -420 0 0 0 0.16 0.16 {}
T {I_A sources X through MPD and MPO, 6/1 so that X reaches 0.9 V at 1.08 V} -460 -360 0 0 0.16 0.16 {}
T {I_B sinks X} 440 -30 0 0 0.16 0.16 {}
T {ties X to DB while RST is high, so that X starts where MNOB matches MNB} 640 -30 0 0 0.16 0.16 {}
T {Holds the diodes' common mode during integration. X lifts both diodes through their coupling capacitors
until the pixel sources' midpoint sits at the OTA input pair's. X rests at MNB's gate in reset and rises
with the diodes' common-mode discharge, about 0.7 V at most.} -700 -500 0 0 0.25 0.25 {}
T {estimated wire loads} -220 390 0 0 0.2 0.2 {}
