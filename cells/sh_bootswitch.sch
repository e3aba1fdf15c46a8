v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -640 200 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 680 200 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -1080 -140 0 1 {name=p3 lab=CLK}
C {devices/iopin.sym} -300 -340 3 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -640 280 0 1 {name=p5 lab=VSS}
C {cells/sh_nmos.sym} 560 180 1 0 {name=MSW l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.35e-13 ad=4.35e-13 ps=3.58e-06 pd=3.58e-06}
C {cells/sh_nmos.sym} -160 80 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {cells/sh_nmos.sym} -320 20 0 0 {name=MBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06}
C {cells/sh_pmos.sym} -320 -220 0 0 {name=MCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {sg13g2_pr/cap_cmim.sym} -300 -130 0 0 {name=XCB model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {cells/sh_pmos.sym} 240 -160 0 0 {name=MTG l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.35e-13 ad=4.35e-13 ps=3.58e-06 pd=3.58e-06}
C {cells/sh_nmos.sym} 0 -100 0 0 {name=MPG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06}
C {cells/sh_nmos.sym} -140 -100 0 0 {name=MPK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {cells/sh_pmos.sym} -140 -220 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {cells/sh_nmos.sym} 240 -60 0 0 {name=MGC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06}
C {cells/sh_nmos.sym} 240 40 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {cells/sh_pmos.sym} 400 -40 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {cells/sh_pmos.sym} -1000 -200 0 0 {name=MI1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.48e-13 ad=3.48e-13 ps=2.98e-06 pd=2.98e-06}
C {cells/sh_nmos.sym} -1000 -80 0 0 {name=MI1N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.32e-13 ad=2.32e-13 ps=2.18e-06 pd=2.18e-06}
C {cells/sh_pmos.sym} -830 -200 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
C {cells/sh_nmos.sym} -830 -80 0 0 {name=MI2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
C {cells/sh_pmos.sym} -660 -200 0 0 {name=MI3P l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06}
C {cells/sh_nmos.sym} -660 -80 0 0 {name=MI3N l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06}
N -980 -230 -980 -300 {}
N -980 -170 -980 -110 {}
N -1020 -200 -1020 -80 {}
N -980 -140 -850 -140 {}
N -810 -230 -810 -300 {}
N -810 -170 -810 -110 {}
N -850 -200 -850 -80 {}
N -810 -140 -680 -140 {}
N -640 -230 -640 -300 {}
N -640 -170 -640 -110 {}
N -680 -200 -680 -80 {}
N -640 -140 -570 -140 {}
N -1020 -140 -1080 -140 {}
N -300 -250 -300 -300 {}
N -300 -190 -300 -160 {}
N -300 -100 -300 -10 {}
N -120 -250 -120 -300 {}
N -120 -190 -120 -130 {}
N -120 -160 220 -160 {}
N 20 -130 20 -160 {}
N -120 -70 -120 -40 {}
N -120 -40 20 -40 {}
N 20 -40 20 -70 {}
N -300 -40 -120 -40 {}
N -140 50 -140 -40 {}
N -140 110 -140 200 {}
N 260 -130 260 -90 {}
N 260 -30 260 10 {}
N 260 -10 420 -10 {}
N 260 -120 560 -120 {}
N 560 -120 560 160 {}
N -640 200 530 200 {}
N 590 200 680 200 {}
N -300 -300 -300 -340 {}
N -980 -300 -120 -300 {}
C {devices/lab_wire.sym} -940 -140 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 -80 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 -50 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -770 -140 0 0 {name=l5 sig_type=std_logic lab=CLKX}
C {devices/lab_pin.sym} -810 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -810 -80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -810 -50 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -600 -140 0 0 {name=l9 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} -640 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -640 -80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -640 -50 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -300 -175 1 0 {name=l13 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} -340 -220 0 0 {name=l14 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -300 -220 0 1 {name=l15 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} -340 20 0 0 {name=l16 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} -300 20 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 50 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 40 -160 0 0 {name=l19 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} -260 -40 0 0 {name=l20 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} -160 -220 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l23 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -120 -220 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 80 0 0 {name=l27 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -140 80 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 290 -10 0 0 {name=l29 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 260 -190 1 0 {name=l30 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l31 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 40 0 0 {name=l34 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 260 40 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 70 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -70 1 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 480 -120 0 0 {name=l40 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 560 200 3 0 {name=l41 sig_type=std_logic lab=VSS}
T {CLKB edge in about 30 ps} -1020 -270 0 0 0.16 0.16 {}
T {CLKB for MGD and MCL} -1020 -10 0 0 0.16 0.16 {}
T {delay stage} -850 -270 0 0 0.16 0.16 {}
T {delay stage} -850 -10 0 0 0.16 0.16 {}
T {long L sets the CLKD lag} -680 -270 0 0 0.16 0.16 {}
T {wider for a firm CLKD
low} -680 -10 0 0 0.16 0.16 {}
T {CLKD lags CLKB by about 70 ps, so MBB lets go of BB once GATE is up and grounds it once GATE is down} -1080 40 0 0 0.2 0.2 {}
T {recharges XCB in the
off phase} -370 -260 0 1 0.16 0.16 {}
T {0.2 pF boost,
10x the gate
load} -310 -140 0 1 0.16 0.16 {}
T {holds BB at turn-on
against the gate
charge} -560 0 0 0 0.16 0.16 {}
T {turns MTG off, beats
MPG} -100 -250 0 0 0.16 0.16 {}
T {starts the
turn-on} -230 -90 0 1 0.16 0.16 {}
T {holds PG at BB,
weaker than MPU} 60 -130 0 0 0.16 0.16 {}
T {lifts XCB bottom to
IN} -120 120 0 0 0.16 0.16 {}
T {gate up in 0.15 ns} 280 -200 0 0 0.16 0.16 {}
T {cascode, keeps
MGD below VDD} 190 -30 0 1 0.16 0.16 {}
T {gate down in 0.1 ns} 280 60 0 0 0.16 0.16 {}
T {MID at VDD while on,
so MGC sees IN} 440 0 0 0 0.16 0.16 {}
T {R_on 1.0 kOhm at ss_cold with
0.74 V in, small for injection} 500 250 0 0 0.16 0.16 {}
T {CLK high closes the switch (0 to VDD from a kit buffer). GATE is boosted to about IN + VDD through XCB,} -1080 -440 0 0 0.25 0.25 {}
T {and in every settled phase no device sees more than VDD between any two terminals.} -1080 -410 0 0 0.25 0.25 {}
