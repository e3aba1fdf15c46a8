v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1500 -700 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} -1500 -670 0 1 {name=p2 lab=OUT}
C {devices/iopin.sym} -1500 -640 0 1 {name=p3 lab=CLK}
C {devices/iopin.sym} -1500 -610 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -1500 -580 0 1 {name=p5 lab=VSS}
N -1500 -700 -1440 -700 {}
C {devices/lab_pin.sym} -1440 -700 0 1 {name=l1 sig_type=std_logic lab=IN}
N -1500 -670 -1440 -670 {}
C {devices/lab_pin.sym} -1440 -670 0 1 {name=l2 sig_type=std_logic lab=OUT}
N -1500 -640 -1440 -640 {}
C {devices/lab_pin.sym} -1440 -640 0 1 {name=l3 sig_type=std_logic lab=CLK}
N -1500 -610 -1440 -610 {}
C {devices/lab_pin.sym} -1440 -610 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -1500 -580 -1440 -580 {}
C {devices/lab_pin.sym} -1440 -580 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {CLK high closes the switch (0 to VDD from a kit buffer). GATE is boosted to about IN + 0.92 VDD through XCB.} -1500 -860 0 0 0.25 0.25 {}
T {No device sees more than VDD between any two terminals. The clock logic runs between VDDL and VSS so that its} -1500 -830 0 0 0.25 0.25 {}
T {edge overshoots stay inside the supply, the gate discharge cascode sits on VDDM and XCB is charged to VDDB.} -1500 -800 0 0 0.25 0.25 {}
T {logic supplies} -1500 -520 0 0 0.2 0.2 {}
C {cells/sh_pmos.sym} -1400 -420 0 0 {name=MRB l=0.27u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -1380 -390 1 0 {name=l6 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} -1420 -420 0 0 {name=l7 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -1380 -450 3 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1380 -420 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {cells/sh_pmos.sym} -1400 -310 0 0 {name=MRM l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -1380 -280 1 0 {name=l10 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -1420 -310 0 0 {name=l11 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -1380 -340 3 0 {name=l12 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} -1380 -310 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {cells/sh_pmos.sym} -1400 -200 0 0 {name=MRL l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {devices/lab_pin.sym} -1380 -170 1 0 {name=l14 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -1420 -200 0 0 {name=l15 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -1380 -230 3 0 {name=l16 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -1380 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {cells/sh_pmos.sym} -1400 -90 0 0 {name=MRS l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06}
C {devices/lab_pin.sym} -1380 -60 1 0 {name=l18 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -1420 -90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -120 3 0 {name=l20 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -1380 -90 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {cells/sh_nmos.sym} -1400 20 0 0 {name=MRG l=0.93u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06}
C {devices/lab_pin.sym} -1380 -10 3 0 {name=l22 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -1420 20 0 0 {name=l23 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -1380 50 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 20 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {triode, VDDB 0.04 V under VDD at ff} -1340 -430 0 0 0.16 0.16 {}
T {triode, VDDM 0.11 V under} -1340 -320 0 0 0.16 0.16 {}
T {triode, VDDL 0.18 V under} -1340 -210 0 0 0.16 0.16 {}
T {saturated, 8 uA at tt} -1340 -100 0 0 0.16 0.16 {}
T {triode, VSSL 0.1 V at ff} -1340 10 0 0 0.16 0.16 {}
C {cells/sh_nmos.sym} -1100 -400 0 0 {name=MCDB l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.03e-12 ad=2.03e-12 ps=1.458e-05 pd=1.458e-05}
C {devices/lab_pin.sym} -1080 -430 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1120 -400 0 0 {name=l27 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} -1080 -370 1 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 -400 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -1100 -290 0 0 {name=MCDM l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.45e-12 ad=1.45e-12 ps=1.058e-05 pd=1.058e-05}
C {devices/lab_pin.sym} -1080 -320 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1120 -290 0 0 {name=l31 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -1080 -260 1 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 -290 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -1100 -180 0 0 {name=MCDL l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.03e-12 ad=2.03e-12 ps=1.458e-05 pd=1.458e-05}
C {devices/lab_pin.sym} -1080 -210 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1120 -180 0 0 {name=l35 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -1080 -150 1 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 -180 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -1100 -70 0 0 {name=MCDS l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06}
C {devices/lab_pin.sym} -1080 -100 3 0 {name=l38 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -1120 -70 0 0 {name=l39 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -1080 -40 1 0 {name=l40 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -1080 -70 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {decoupling} -1040 -40 0 0 0.16 0.16 {}
T {clock taps CK0 to CK6, one inverter apart; CK0 and CK5 pull down to VSSL to stay clear of the kit buffer's and} -900 -520 0 0 0.2 0.2 {}
T {their own overshoots, COMP swings from VSSL to VDD so that the dummy's gate settles on the supply} -900 -495 0 0 0.2 0.2 {}
C {cells/sh_pmos.sym} -860 -400 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {cells/sh_nmos.sym} -860 -300 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
N -880 -400 -880 -350 {}
N -880 -350 -880 -300 {}
N -840 -370 -840 -350 {}
N -840 -350 -840 -330 {}
N -910 -350 -880 -350 {}
N -840 -350 -810 -350 {}
C {devices/lab_pin.sym} -910 -350 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -810 -350 0 1 {name=l43 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} -840 -430 3 0 {name=l44 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -840 -270 1 0 {name=l45 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -840 -400 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -840 -300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} -700 -400 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
C {cells/sh_nmos.sym} -700 -300 0 0 {name=MI1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
N -720 -400 -720 -350 {}
N -720 -350 -720 -300 {}
N -680 -370 -680 -350 {}
N -680 -350 -680 -330 {}
N -750 -350 -720 -350 {}
N -680 -350 -650 -350 {}
C {devices/lab_pin.sym} -750 -350 0 0 {name=l48 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} -650 -350 0 1 {name=l49 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} -680 -430 3 0 {name=l50 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -680 -270 1 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -300 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} -540 -400 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
C {cells/sh_nmos.sym} -540 -300 0 0 {name=MI2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
N -560 -400 -560 -350 {}
N -560 -350 -560 -300 {}
N -520 -370 -520 -350 {}
N -520 -350 -520 -330 {}
N -590 -350 -560 -350 {}
N -520 -350 -490 -350 {}
C {devices/lab_pin.sym} -590 -350 0 0 {name=l54 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} -490 -350 0 1 {name=l55 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} -520 -430 3 0 {name=l56 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -520 -270 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 -400 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -300 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} -380 -400 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {cells/sh_nmos.sym} -380 -300 0 0 {name=MI3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
N -400 -400 -400 -350 {}
N -400 -350 -400 -300 {}
N -360 -370 -360 -350 {}
N -360 -350 -360 -330 {}
N -430 -350 -400 -350 {}
N -360 -350 -330 -350 {}
C {devices/lab_pin.sym} -430 -350 0 0 {name=l60 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} -330 -350 0 1 {name=l61 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} -360 -430 3 0 {name=l62 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -360 -270 1 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 -400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} -220 -400 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {cells/sh_nmos.sym} -220 -300 0 0 {name=MI4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
N -240 -400 -240 -350 {}
N -240 -350 -240 -300 {}
N -200 -370 -200 -350 {}
N -200 -350 -200 -330 {}
N -270 -350 -240 -350 {}
N -200 -350 -170 -350 {}
C {devices/lab_pin.sym} -270 -350 0 0 {name=l66 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} -170 -350 0 1 {name=l67 sig_type=std_logic lab=CK4}
C {devices/lab_pin.sym} -200 -430 3 0 {name=l68 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -200 -270 1 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 -400 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -300 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} -60 -400 0 0 {name=MI5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
C {cells/sh_nmos.sym} -60 -300 0 0 {name=MI5N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
N -80 -400 -80 -350 {}
N -80 -350 -80 -300 {}
N -40 -370 -40 -350 {}
N -40 -350 -40 -330 {}
N -110 -350 -80 -350 {}
N -40 -350 -10 -350 {}
C {devices/lab_pin.sym} -110 -350 0 0 {name=l72 sig_type=std_logic lab=CK4}
C {devices/lab_pin.sym} -10 -350 0 1 {name=l73 sig_type=std_logic lab=CK5}
C {devices/lab_pin.sym} -40 -430 3 0 {name=l74 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -40 -270 1 0 {name=l75 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -40 -400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -300 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} 100 -400 0 0 {name=MI6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
C {cells/sh_nmos.sym} 100 -300 0 0 {name=MI6N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
N 80 -400 80 -350 {}
N 80 -350 80 -300 {}
N 120 -370 120 -350 {}
N 120 -350 120 -330 {}
N 50 -350 80 -350 {}
N 120 -350 150 -350 {}
C {devices/lab_pin.sym} 50 -350 0 0 {name=l78 sig_type=std_logic lab=CK5}
C {devices/lab_pin.sym} 150 -350 0 1 {name=l79 sig_type=std_logic lab=CK6}
C {devices/lab_pin.sym} 120 -430 3 0 {name=l80 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 120 -270 1 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} 260 -400 0 0 {name=MDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
C {cells/sh_nmos.sym} 260 -300 0 0 {name=MDN l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.044e-13 ad=1.044e-13 ps=1.3e-06 pd=1.3e-06}
N 240 -400 240 -350 {}
N 240 -350 240 -300 {}
N 280 -370 280 -350 {}
N 280 -350 280 -330 {}
N 210 -350 240 -350 {}
N 280 -350 310 -350 {}
C {devices/lab_pin.sym} 210 -350 0 0 {name=l84 sig_type=std_logic lab=CK5}
C {devices/lab_pin.sym} 310 -350 0 1 {name=l85 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 280 -430 3 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -270 1 0 {name=l87 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {drive MGD, MCL, MPK, MPU} -380 -250 0 0 0.16 0.16 {}
T {TGON = not (CK0 or CK6): on from CK6 to CK0, high at VDDM for MTN at mid inputs on a low supply} -900 -160 0 0 0.2 0.2 {}
C {cells/sh_pmos.sym} -860 -100 0 0 {name=MTOP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -840 -70 1 0 {name=l90 sig_type=std_logic lab=TGS}
C {devices/lab_pin.sym} -880 -100 0 0 {name=l91 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} -840 -130 3 0 {name=l92 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -840 -100 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {cells/sh_pmos.sym} -860 0 0 0 {name=MTOP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -840 30 1 0 {name=l94 sig_type=std_logic lab=TGON}
C {devices/lab_pin.sym} -880 0 0 0 {name=l95 sig_type=std_logic lab=CK6}
C {devices/lab_pin.sym} -840 -30 3 0 {name=l96 sig_type=std_logic lab=TGS}
C {devices/lab_pin.sym} -840 0 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {cells/sh_nmos.sym} -860 120 0 0 {name=MTON1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
C {devices/lab_pin.sym} -840 90 3 0 {name=l98 sig_type=std_logic lab=TGON}
C {devices/lab_pin.sym} -880 120 0 0 {name=l99 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} -840 150 1 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -840 120 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -730 120 0 0 {name=MTON2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
C {devices/lab_pin.sym} -710 90 3 0 {name=l102 sig_type=std_logic lab=TGON}
C {devices/lab_pin.sym} -750 120 0 0 {name=l103 sig_type=std_logic lab=CK6}
C {devices/lab_pin.sym} -710 150 1 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -710 120 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {CK0 on top, so that TGS is pulled down with TGON before CK6 rises} -800 -120 0 0 0.16 0.16 {}
C {cells/sh_pmos.sym} -560 -40 0 0 {name=MTIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74e-13 ad=1.74e-13 ps=1.78e-06 pd=1.78e-06}
C {cells/sh_nmos.sym} -560 60 0 0 {name=MTIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16e-13 ad=1.16e-13 ps=1.38e-06 pd=1.38e-06}
N -580 -40 -580 10 {}
N -580 10 -580 60 {}
N -540 -10 -540 10 {}
N -540 10 -540 30 {}
N -610 10 -580 10 {}
N -540 10 -510 10 {}
C {devices/lab_pin.sym} -610 10 0 0 {name=l106 sig_type=std_logic lab=TGON}
C {devices/lab_pin.sym} -510 10 0 1 {name=l107 sig_type=std_logic lab=TGOFF}
C {devices/lab_pin.sym} -540 -70 3 0 {name=l108 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -540 90 1 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 -40 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -540 60 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {BBON = not (CK1 and CK5): off from CK5 to CK1} -300 -160 0 0 0.2 0.2 {}
C {cells/sh_pmos.sym} -260 -100 0 0 {name=MBOP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -240 -70 1 0 {name=l112 sig_type=std_logic lab=BBON}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l113 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} -240 -130 3 0 {name=l114 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -240 -100 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {cells/sh_pmos.sym} -130 -100 0 0 {name=MBOP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -110 -70 1 0 {name=l116 sig_type=std_logic lab=BBON}
C {devices/lab_pin.sym} -150 -100 0 0 {name=l117 sig_type=std_logic lab=CK5}
C {devices/lab_pin.sym} -110 -130 3 0 {name=l118 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -110 -100 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {cells/sh_nmos.sym} -260 20 0 0 {name=MBON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -240 -10 3 0 {name=l120 sig_type=std_logic lab=BBON}
C {devices/lab_pin.sym} -280 20 0 0 {name=l121 sig_type=std_logic lab=CK5}
C {devices/lab_pin.sym} -240 50 1 0 {name=l122 sig_type=std_logic lab=BBS}
C {devices/lab_pin.sym} -240 20 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -260 140 0 0 {name=MBON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -240 110 3 0 {name=l124 sig_type=std_logic lab=BBS}
C {devices/lab_pin.sym} -280 140 0 0 {name=l125 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} -240 170 1 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 140 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {CK1 at the bottom, so that BBS stays grounded when CK5 falls} -200 160 0 0 0.16 0.16 {}
T {switch, boost capacitor and gate drive} -1500 300 0 0 0.2 0.2 {}
C {cells/sh_pmos.sym} -1200 500 0 0 {name=MCH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {devices/lab_pin.sym} -1220 500 0 0 {name=l128 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -1180 470 3 0 {name=l129 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} -1180 500 0 1 {name=l130 sig_type=std_logic lab=BT}
C {sg13g2_pr/cap_cmim.sym} -1050 560 0 0 {name=XCB model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X
format="@name @pinlist @model w=@w l=@l m=@m"}
C {cells/sh_pmos.sym} -900 500 0 0 {name=MTG l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.25e-13 ad=7.25e-13 ps=5.58e-06 pd=5.58e-06}
C {devices/lab_pin.sym} -920 500 0 0 {name=l131 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -880 500 0 1 {name=l132 sig_type=std_logic lab=BT}
N -1180 530 -1050 530 {}
N -1050 530 -1050 440 {}
N -1050 440 -880 440 {}
N -880 440 -880 470 {}
C {devices/lab_pin.sym} -1050 440 3 0 {name=l133 sig_type=std_logic lab=BT}
T {recharges XCB to VDDB while open} -1360 440 0 0 0.16 0.16 {}
T {0.2 pF, 11x the gate and plate parasitics} -1030 570 0 0 0.16 0.16 {}
T {keeps GATE on BT while BB is grounded} -840 440 0 0 0.16 0.16 {}
C {cells/sh_nmos.sym} -900 620 0 0 {name=MGC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -920 620 0 0 {name=l134 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -880 620 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -900 710 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -920 710 0 0 {name=l136 sig_type=std_logic lab=CK4}
C {devices/lab_pin.sym} -880 740 1 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -880 710 0 1 {name=l138 sig_type=std_logic lab=VSS}
N -880 530 -880 590 {}
N -880 650 -880 680 {}
C {devices/lab_pin.sym} -880 560 0 1 {name=l139 sig_type=std_logic lab=GATE}
C {cells/sh_pmos.sym} -750 620 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {devices/lab_pin.sym} -770 620 0 0 {name=l140 sig_type=std_logic lab=CK4}
C {devices/lab_pin.sym} -730 590 3 0 {name=l141 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -730 620 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {cells/sh_pmos.sym} -600 620 0 0 {name=MCLE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {devices/lab_pin.sym} -620 620 0 0 {name=l143 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} -580 590 3 0 {name=l144 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -580 620 0 1 {name=l145 sig_type=std_logic lab=VDD}
N -880 650 -730 650 {}
N -730 650 -580 650 {}
C {devices/lab_pin.sym} -580 650 0 1 {name=l146 sig_type=std_logic lab=MID}
T {cascode, MID stays below VDDM} -1050 660 0 0 0.16 0.16 {}
T {MCLE lifts MID before MGD lets go, so GATE does not dip below VSS} -780 700 0 0 0.16 0.16 {}
C {cells/sh_pmos.sym} -300 500 0 0 {name=MPU l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.625e-13 ad=3.625e-13 ps=3.08e-06 pd=3.08e-06}
C {devices/lab_pin.sym} -320 500 0 0 {name=l147 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} -280 470 3 0 {name=l148 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -280 500 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {cells/sh_nmos.sym} -300 600 0 0 {name=MPK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {devices/lab_pin.sym} -320 600 0 0 {name=l150 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} -280 630 1 0 {name=l151 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} -280 600 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -150 600 0 0 {name=MPG l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.7e-14 ad=8.7e-14 ps=1.18e-06 pd=1.18e-06}
C {devices/lab_pin.sym} -170 600 0 0 {name=l153 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -130 630 1 0 {name=l154 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} -130 600 0 1 {name=l155 sig_type=std_logic lab=VSS}
N -280 530 -280 570 {}
N -280 570 -130 570 {}
C {devices/lab_pin.sym} -280 530 0 1 {name=l156 sig_type=std_logic lab=PG}
T {holds PG at BB, weaker than MPU} -100 630 0 0 0.16 0.16 {}
C {cells/sh_nmos.sym} -1200 750 0 0 {name=MBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06}
C {devices/lab_pin.sym} -1220 750 0 0 {name=l157 sig_type=std_logic lab=BBON}
C {devices/lab_pin.sym} -1180 780 1 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 750 0 1 {name=l159 sig_type=std_logic lab=VSS}
N -1180 720 -1050 720 {}
C {cells/sh_nmos.sym} -920 830 0 0 {name=MTN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06}
C {devices/lab_pin.sym} -940 830 0 0 {name=l160 sig_type=std_logic lab=TGON}
C {devices/lab_pin.sym} -900 830 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {cells/sh_pmos.sym} -770 830 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06}
C {devices/lab_pin.sym} -790 830 0 0 {name=l162 sig_type=std_logic lab=TGOFF}
C {devices/lab_pin.sym} -750 830 0 1 {name=l163 sig_type=std_logic lab=VDD}
N -1050 590 -1050 800 {}
N -1050 800 -900 800 {}
N -900 800 -750 800 {}
C {devices/lab_pin.sym} -1050 700 0 0 {name=l164 sig_type=std_logic lab=BB}
N -900 860 -750 860 {}
N -750 860 -400 860 {}
N -1300 860 -900 860 {}
C {devices/lab_pin.sym} -1300 860 0 0 {name=l165 sig_type=std_logic lab=IN}
T {grounds BB ahead of the gate discharge} -1360 920 0 0 0.16 0.16 {}
T {BB follows IN while closed and is let go before MBB pulls it down} -950 920 0 0 0.16 0.16 {}
C {cells/sh_nmos.sym} -420 830 0 0 {name=MSW l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.64e-13 ad=4.64e-13 ps=3.78e-06 pd=3.78e-06}
C {devices/lab_pin.sym} -440 830 0 0 {name=l166 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -400 830 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {cells/sh_nmos.sym} -270 830 0 0 {name=MDM l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.06e-13 ad=4.06e-13 ps=3.38e-06 pd=3.38e-06}
C {devices/lab_pin.sym} -290 830 0 0 {name=l168 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} -250 830 0 1 {name=l169 sig_type=std_logic lab=VSS}
N -400 800 -250 800 {}
N -250 800 -100 800 {}
N -250 860 -200 860 {}
N -200 860 -200 800 {}
C {devices/lab_pin.sym} -100 800 0 1 {name=l170 sig_type=std_logic lab=OUT}
T {R_on 0.8 kOhm at ss_cold with 0.55 V in} -500 920 0 0 0.16 0.16 {}
T {dummy, takes back the switch's charge when COMP rises after the opening} -320 750 0 0 0.16 0.16 {}
