v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 280 1 0 {name=p1 lab=RT}
C {devices/iopin.sym} -200 280 1 0 {name=p2 lab=RB}
C {devices/iopin.sym} -200 -320 3 0 {name=p3 lab=ST}
C {devices/iopin.sym} 200 -320 3 0 {name=p4 lab=SB}
C {devices/iopin.sym} -400 -320 3 0 {name=p5 lab=GP}
C {devices/iopin.sym} 400 -320 3 0 {name=p6 lab=GN}
C {devices/iopin.sym} -700 -420 0 1 {name=p7 lab=SHRB}
C {devices/iopin.sym} -700 -390 0 1 {name=p8 lab=SHSB}
C {devices/iopin.sym} -700 -360 0 1 {name=p9 lab=CLRB}
C {devices/iopin.sym} -600 -20 0 1 {name=p10 lab=VCMC}
C {devices/iopin.sym} -700 -330 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} 40 400 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -450 500 0 0 {name=XCD1 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -390 500 0 0 {name=XCD2 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -330 500 0 0 {name=XCD3 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -270 500 0 0 {name=XCD4 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -210 500 0 0 {name=XCD5 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -150 500 0 0 {name=XCD6 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -90 500 0 0 {name=XCD7 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 40 1 0 {name=XCR1 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 -260 3 0 {name=XCS1 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 -200 3 0 {name=XCS2 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 100 1 0 {name=XCR2 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -30 500 0 0 {name=XCD8 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 30 500 0 0 {name=XCD9 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 -140 3 0 {name=XCS3 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 160 1 0 {name=XCR3 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 220 1 0 {name=XCR4 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 0 -80 3 0 {name=XCS4 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 90 500 0 0 {name=XCD10 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 150 500 0 0 {name=XCD11 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 210 500 0 0 {name=XCD12 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 270 500 0 0 {name=XCD13 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 330 500 0 0 {name=XCD14 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 390 500 0 0 {name=XCD15 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 450 500 0 0 {name=XCD16 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} -400 230 0 0 {name=XCSHP model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {sg13g2_pr/cap_cmim.sym} 400 230 0 1 {name=XCSHN model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {cells/sh_pmos.sym} -300 -190 1 0 {name=MSHS l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06}
C {cells/sh_pmos.sym} -300 110 1 0 {name=MSHR l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06}
C {cells/sh_pmos.sym} 300 -190 3 1 {name=MSHSB l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06}
C {cells/sh_pmos.sym} 300 110 3 1 {name=MSHRT l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06}
C {cells/sh_pmos.sym} -500 -40 3 1 {name=MCLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {cells/sh_pmos.sym} 500 -40 1 0 {name=MCLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
N -200 -260 -30 -260 {}
N 30 -260 200 -260 {}
N -200 40 -30 40 {}
N 30 40 200 40 {}
N -200 -200 -30 -200 {}
N 30 -200 200 -200 {}
N -200 100 -30 100 {}
N 30 100 200 100 {}
N -200 -140 -30 -140 {}
N 30 -140 200 -140 {}
N -200 160 -30 160 {}
N 30 160 200 160 {}
N -200 -80 -30 -80 {}
N 30 -80 200 -80 {}
N -200 220 -30 220 {}
N 30 220 200 220 {}
N -200 -320 -200 -80 {}
N 200 -320 200 -80 {}
N -200 40 -200 280 {}
N 200 40 200 280 {}
N -270 -170 -200 -170 {}
N -270 130 -200 130 {}
N -400 -320 -400 200 {}
N -330 -170 -400 -170 {}
N -330 130 -400 130 {}
N -470 -20 -400 -20 {}
N -530 -20 -600 -20 {}
N -400 260 -400 400 {}
N -400 400 0 400 {}
N 270 -170 200 -170 {}
N 270 130 200 130 {}
N 400 -320 400 200 {}
N 330 -170 400 -170 {}
N 330 130 400 130 {}
N 470 -20 400 -20 {}
N 530 -20 600 -20 {}
N 400 260 400 400 {}
N 400 400 0 400 {}
N -480 470 480 470 {}
N -480 530 480 530 {}
N -480 470 -480 530 {}
N 480 470 480 530 {}
N 0 400 0 470 {}
N 0 400 40 400 {}
C {devices/lab_pin.sym} -300 -210 1 0 {name=l1 sig_type=std_logic lab=SHSB}
C {devices/lab_pin.sym} -300 90 1 0 {name=l2 sig_type=std_logic lab=SHRB}
C {devices/lab_pin.sym} -300 -170 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 130 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 -60 1 0 {name=l5 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} -500 -20 3 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -210 1 0 {name=l7 sig_type=std_logic lab=SHSB}
C {devices/lab_pin.sym} 300 90 1 0 {name=l8 sig_type=std_logic lab=SHRB}
C {devices/lab_pin.sym} 300 -170 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 130 3 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -60 1 0 {name=l11 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 500 -20 3 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l13 sig_type=std_logic lab=VCMC}
T {C_R (XCR, between RT and RB) and C_S (XCS, between ST and SB): 4 x 50 fF units each, top plates on RT and ST,} -520 -480 0 0 0.2 0.2 {}
T {placed as the common-centroid array ABBA / BAAB with a ring of VSS dummies (XCD)} -520 -455 0 0 0.2 0.2 {}
T {share cap C_SH 50 fF} -390 240 0 0 0.16 0.16 {}
T {share cap C_SH 50 fF} 390 240 0 1 0.16 0.16 {}
T {R_on 1.8 kOhm at ss_cold,
share tau under 1 ns} -360 -250 0 0 0.16 0.16 {}
T {as MSHS} 250 -250 0 0 0.16 0.16 {}
T {as MSHS} 250 170 0 0 0.16 0.16 {}
T {as MSHS} -310 170 0 1 0.16 0.16 {}
T {18 kOhm, clears in 20 ns
and injects little} -620 -100 0 0 0.16 0.16 {}
T {as MCLP} 560 -100 0 0 0.16 0.16 {}
T {each G node takes one top and one bottom plate} -520 -400 0 0 0.2 0.2 {}
T {SHRB, SHSB and CLRB are active low and come from kit inverters in the channel: SHRB low shares C_R, SHSB low shares C_S, CLRB low clears to VCMC.} -520 -560 0 0 0.2 0.2 {}
T {With a share line and CLRB low, that capacitor is emptied into VCMC. Off switches have their gates at VDD.} -520 -535 0 0 0.2 0.2 {}
