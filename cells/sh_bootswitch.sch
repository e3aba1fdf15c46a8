v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=CLK}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VSS}
T {CLK high closes the switch (0 to VDD from a kit buffer). GATE is boosted to about IN + VDD through XCB,} -200 -560 0 0 0.25 0.25 {}
T {and in every settled phase no device sees more than VDD between any two terminals.} -200 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MSW l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.35e-13 ad=4.35e-13 ps=3.58e-06 pd=3.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 80 0 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 120 30 0 1 {name=l8 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {R_on 1.0 kOhm at ss_cold with 0.74 V in, small for injection} 80 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {lifts XCB bottom to IN} 380 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l14 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l15 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {holds BB at turn-on against the gate charge} 680 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l20 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l21 sig_type=std_logic lab=BT}
T {recharges XCB in the off phase} 980 45 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=XCB model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l22 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l23 sig_type=std_logic lab=BB}
T {0.2 pF boost, 10x the gate load} 1280 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MTG l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.35e-13 ad=4.35e-13 ps=3.58e-06 pd=3.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 220 0 1 {name=l24 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 80 250 0 0 {name=l25 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 120 280 0 1 {name=l26 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 120 250 0 1 {name=l27 sig_type=std_logic lab=BT}
T {gate up in 0.15 ns} 80 295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MPG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 220 0 1 {name=l28 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 380 250 0 0 {name=l29 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 280 0 1 {name=l30 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 420 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {holds PG at BB, weaker than MPU} 380 295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MPK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 220 0 1 {name=l32 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 680 250 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 280 0 1 {name=l34 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 720 250 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {starts the turn-on} 680 295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 250 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l38 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {turns MTG off, beats MPG} 980 295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MGC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 470 0 1 {name=l40 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 80 500 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 530 0 1 {name=l42 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 120 500 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {cascode, keeps MGD below VDD} 80 545 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 470 0 1 {name=l44 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 380 500 0 0 {name=l45 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 530 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {gate down in 0.1 ns} 380 545 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 470 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l49 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 720 530 0 1 {name=l50 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 720 500 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {MID at VDD while on, so MGC sees IN} 680 545 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 750 0 0 {name=MI1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.48e-13 ad=3.48e-13 ps=2.98e-06 pd=2.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 720 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 750 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 780 0 1 {name=l54 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 120 750 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {CLKB edge in about 30 ps} 80 795 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MI1N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.32e-13 ad=2.32e-13 ps=2.18e-06 pd=2.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 870 0 1 {name=l56 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 80 900 0 0 {name=l57 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 930 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 900 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {CLKB for MGD and MCL} 80 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 720 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 750 0 0 {name=l61 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 780 0 1 {name=l62 sig_type=std_logic lab=CLKX}
C {devices/lab_pin.sym} 420 750 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {delay stage} 380 795 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MI2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 870 0 1 {name=l64 sig_type=std_logic lab=CLKX}
C {devices/lab_pin.sym} 380 900 0 0 {name=l65 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 930 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {delay stage} 380 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 750 0 0 {name=MI3P l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 720 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 750 0 0 {name=l69 sig_type=std_logic lab=CLKX}
C {devices/lab_pin.sym} 720 780 0 1 {name=l70 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 720 750 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {long L sets the CLKD lag} 680 795 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MI3N l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 870 0 1 {name=l72 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 680 900 0 0 {name=l73 sig_type=std_logic lab=CLKX}
C {devices/lab_pin.sym} 720 930 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 900 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {wider for a firm CLKD low} 680 945 0 0 0.16 0.16 {}
T {CLKD lags CLKB by about 70 ps, so MBB lets go of BB once GATE is up and grounds it once GATE is down} 100 990 0 0 0.2 0.2 {}
