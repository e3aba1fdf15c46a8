v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -340 -60 0 1 {name=p1 lab=GP}
C {devices/iopin.sym} 340 -60 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} -340 10 0 1 {name=p3 lab=OUTP}
C {devices/iopin.sym} 340 10 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 0 40 3 0 {name=p5 lab=VBN}
C {devices/iopin.sym} 0 200 1 0 {name=p6 lab=VSS}
C {devices/iopin.sym} 0 -200 3 0 {name=p7 lab=VDD}
C {cells/sh_nmos.sym} -200 -60 0 0 {name=MFP l=2u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=6.7e-12 ad=6.7e-12 ps=4.134e-05 pd=4.134e-05}
C {cells/sh_nmos.sym} 200 -60 0 1 {name=MFN l=2u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=6.7e-12 ad=6.7e-12 ps=4.134e-05 pd=4.134e-05}
C {cells/sh_nmos.sym} -160 80 0 1 {name=MSP l=4u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=6.7e-12 ad=6.7e-12 ps=4.134e-05 pd=4.134e-05}
C {cells/sh_nmos.sym} 160 80 0 0 {name=MSN l=4u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=6.7e-12 ad=6.7e-12 ps=4.134e-05 pd=4.134e-05}
C {sg13g2_pr/cap_cpara.sym} -200 350 0 0 {name=W1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 350 0 0 {name=W2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 40 350 0 0 {name=W3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 350 0 0 {name=W4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 350 0 0 {name=W5 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 350 0 0 {name=W6 model=cparasitic C=5f spiceprefix=X}
N -180 -90 -180 -160 {}
N -180 -160 180 -160 {}
N 180 -160 180 -90 {}
N 0 -160 0 -200 {}
N -220 -60 -340 -60 {}
N 220 -60 340 -60 {}
N -180 -30 -180 50 {}
N 180 -30 180 50 {}
N -180 10 -340 10 {}
N 180 10 340 10 {}
N -140 80 140 80 {}
N 0 80 0 40 {}
N -180 110 -180 160 {}
N -180 160 180 160 {}
N 180 160 180 110 {}
N 0 160 0 200 {}
N -200 320 -200 290 {}
N -80 320 -80 290 {}
N 40 320 40 290 {}
N 160 320 160 290 {}
N 280 320 280 290 {}
N 400 320 400 290 {}
N -200 380 400 380 {}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 80 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 290 1 0 {name=l5 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -80 290 1 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 40 290 1 0 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 160 290 1 0 {name=l8 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 290 1 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 400 290 1 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 380 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {60 um2 of gate for about 0.75 mV sigma
offset, CDS does not cancel it} -240 -120 0 1 0.16 0.16 {}
T {as MFP} 240 -120 0 0 0.16 0.16 {}
T {25 uA, V_DSAT 0.14 V at ss_cold} -240 130 0 1 0.16 0.16 {}
T {as MSP} 240 130 0 0 0.16 0.16 {}
T {VBN is the gate of a 12/4 um diode carrying 10 uA, so each sink mirrors 25 uA} -340 -260 0 0 0.25 0.25 {}
T {estimated wire loads for a 40 x 30 um pair} -220 200 0 0 0.2 0.2 {}
