v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=RT}
C {devices/iopin.sym} -300 -460 0 0 {name=p2 lab=RB}
C {devices/iopin.sym} -300 -420 0 0 {name=p3 lab=ST}
C {devices/iopin.sym} -300 -380 0 0 {name=p4 lab=SB}
C {devices/iopin.sym} -300 -340 0 0 {name=p5 lab=GP}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=GN}
C {devices/iopin.sym} -300 -260 0 0 {name=p7 lab=SHRB}
C {devices/iopin.sym} -300 -240 0 0 {name=p8 lab=SHSB}
C {devices/iopin.sym} -300 -220 0 0 {name=p9 lab=CLRB}
C {devices/iopin.sym} -300 -180 0 0 {name=p10 lab=VCMC}
C {devices/iopin.sym} -300 -140 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p12 lab=VSS}
T {SHRB, SHSB and CLRB are active low and come from kit inverters in the channel: SHRB low shares C_R, SHSB low shares C_S, CLRB low clears to VCMC.} -300 -620 0 0 0.25 0.25 {}
T {With a share line and CLRB low, that capacitor is emptied into VCMC. Off switches have their gates at VDD.} -300 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=XCD1 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 -500 0 0 {name=XCD2 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1360 -530 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -470 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 -500 0 0 {name=XCD3 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 -500 0 0 {name=XCD4 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1680 -530 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -470 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1840 -500 0 0 {name=XCD5 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1840 -530 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -470 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 -500 0 0 {name=XCD6 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 2000 -530 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -470 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=XCD7 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 -300 0 0 {name=XCR1 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l26 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1360 -270 0 1 {name=l27 sig_type=std_logic lab=RB}
C {sg13g2_pr/cap_cmim.sym} 1520 -300 0 0 {name=XCS1 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l28 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l29 sig_type=std_logic lab=SB}
C {sg13g2_pr/cap_cmim.sym} 1680 -300 0 0 {name=XCS2 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l30 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1680 -270 0 1 {name=l31 sig_type=std_logic lab=SB}
C {sg13g2_pr/cap_cmim.sym} 1840 -300 0 0 {name=XCR2 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1840 -330 0 1 {name=l32 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1840 -270 0 1 {name=l33 sig_type=std_logic lab=RB}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=XCD8 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=XCD9 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 -100 0 0 {name=XCS3 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l38 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=l39 sig_type=std_logic lab=SB}
C {sg13g2_pr/cap_cmim.sym} 1520 -100 0 0 {name=XCR3 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l40 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l41 sig_type=std_logic lab=RB}
C {sg13g2_pr/cap_cmim.sym} 1680 -100 0 0 {name=XCR4 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l42 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l43 sig_type=std_logic lab=RB}
C {sg13g2_pr/cap_cmim.sym} 1840 -100 0 0 {name=XCS4 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l44 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l45 sig_type=std_logic lab=SB}
C {sg13g2_pr/cap_cmim.sym} 2000 -100 0 0 {name=XCD10 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=XCD11 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 100 0 0 {name=XCD12 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1360 70 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 100 0 0 {name=XCD13 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 100 0 0 {name=XCD14 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1680 70 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1840 100 0 0 {name=XCD15 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1840 70 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=XCD16 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {C_R (XCR, between RT and RB) and C_S (XCS, between ST and SB): 4 x 50 fF units each, top plates on RT and ST,} 1200 -620 0 0 0.2 0.2 {}
T {placed as the common-centroid array ABBA / BAAB with a ring of VSS dummies (XCD)} 1200 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=XCSHP model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l60 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {share cap C_SH 50 fF} 1180 445 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=XCSHN model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l62 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {share cap C_SH 50 fF} 1380 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MSHS l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l64 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 80 0 0 0 {name=l65 sig_type=std_logic lab=SHSB}
C {devices/lab_pin.sym} 120 30 0 1 {name=l66 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 120 0 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {R_on 1.8 kOhm at ss_cold, share tau under 1 ns} 80 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSHR l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l68 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l69 sig_type=std_logic lab=SHRB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l70 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {as MSHS} 380 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MSHSB l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 220 0 1 {name=l72 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 250 0 0 {name=l73 sig_type=std_logic lab=SHSB}
C {devices/lab_pin.sym} 120 280 0 1 {name=l74 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 120 250 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {as MSHS} 80 295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MSHRT l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-13 ad=5.7e-13 ps=7.16e-06 pd=3.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 220 0 1 {name=l76 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 380 250 0 0 {name=l77 sig_type=std_logic lab=SHRB}
C {devices/lab_pin.sym} 420 280 0 1 {name=l78 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 420 250 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {as MSHS} 380 295 0 0 0.16 0.16 {}
T {each G node takes one top and one bottom plate} 100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MCLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l80 sig_type=std_logic lab=VCMC}
C {devices/lab_pin.sym} 680 0 0 0 {name=l81 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 720 30 0 1 {name=l82 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 720 0 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {18 kOhm, clears in 20 ns and injects little} 680 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MCLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 220 0 1 {name=l84 sig_type=std_logic lab=VCMC}
C {devices/lab_pin.sym} 680 250 0 0 {name=l85 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 720 280 0 1 {name=l86 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 720 250 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {as MCLP} 680 295 0 0 0.16 0.16 {}
