v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -470 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -440 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -410 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -380 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -400 -320 0 0 {name=p7 lab=pd_a}
C {devices/ipin.sym} -400 -290 0 0 {name=p8 lab=pdb_a}
C {devices/iopin.sym} -400 -260 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 -230 0 0 {name=p10 lab=vss}
T {BIAS MIRROR} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M11 L=2 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode for 10 uA, 2.5 uA a finger} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M12 L=2 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail 10 uA} 340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 330 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M13 L=2 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {CMFB tail 5 uA} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l9 lab=cmtail}
C {devices/lab_pin.sym} 580 300 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 620 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l12 lab=vss}
T {FIRST STAGE} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=2 W=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
T {3x M16: 7.5 uA, pair plus sink} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l14 lab=cmfb}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l15 lab=drive_p}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M4 L=2 W=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
T {3x M16: 7.5 uA, pair plus sink} 340 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l18 lab=cmfb}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l19 lab=drive_n}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt keeps the tail saturated at 0.9 V CM, ss_cold} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l21 lab=drive_p}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {small W/L: gm 64 uS sets 6 MHz with C1} 340 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l25 lab=drive_n}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l28 lab=vss}
T {The sinks pull drive_p and drive_n down when the pair is off (inputs tied to low outputs in
reset), so the CMFB can always bring the outputs up.} -20 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M5 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one finger of M11: 2.5 uA} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 90 0 0 {name=l29 lab=drive_p}
C {devices/lab_pin.sym} -20 120 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 20 150 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M6 L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one finger of M11: 2.5 uA} 340 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 90 0 0 {name=l33 lab=drive_n}
C {devices/lab_pin.sym} 280 120 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 320 150 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 120 0 0 {name=l36 lab=vss}
T {SECOND STAGE} 880 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=M7 L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt: drive_p near 0.85 V at ss_cold, 15 uA} 940 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l38 lab=drive_p}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M8 L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt: drive_n near 0.85 V at ss_cold, 15 uA} 1240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l42 lab=drive_n}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=M9 L=2 W=15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {6 fingers of M11: 15 uA, L=2 for gain} 940 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M10 L=2 W=15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {6 fingers of M11: 15 uA, L=2 for gain} 1240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l52 lab=vss}
T {MILLER COMPENSATION} 1480 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {1.25 pF: PM above 75 deg with 0.8 pF load} 1540 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l53 lab=drive_p}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l54 lab=zero_p}
C {sky130_fd_pr/res_high_po.sym} 1500 -250 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
T {10 kOhm, above 1/gm of M7: LHP zero} 1540 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -280 0 0 {name=l55 lab=zero_p}
C {devices/lab_pin.sym} 1500 -220 0 0 {name=l56 lab=outp}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l58 lab=drive_n}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l59 lab=zero_n}
C {sky130_fd_pr/res_high_po.sym} 1800 -250 0 0 {name=R2 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l60 lab=zero_n}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l62 lab=vss}
T {CM SENSE} 2080 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -400 0 0 {name=R3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
T {2 x 250 kOhm a side, light next to 0.8 pF} 2140 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l63 lab=outp}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=l64 lab=sense_p}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -250 0 0 {name=R4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -280 0 0 {name=l66 lab=sense_p}
C {devices/lab_pin.sym} 2100 -220 0 0 {name=l67 lab=sense}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -400 0 0 {name=R5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l70 lab=sense_n}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -250 0 0 {name=R6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -280 0 0 {name=l72 lab=sense_n}
C {devices/lab_pin.sym} 2400 -220 0 0 {name=l73 lab=sense}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF: bypasses R3, R4 against the gate load of M14} 2140 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=l76 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -100 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -130 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 2400 -70 0 0 {name=l78 lab=sense}
T {CMFB AMPLIFIER} 880 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 450 0 0 {name=M14 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same pair as M1, M2} 940 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 420 0 0 {name=l79 lab=cmfb}
C {devices/lab_pin.sym} 880 450 0 0 {name=l80 lab=sense}
C {devices/lab_pin.sym} 920 480 0 0 {name=l81 lab=cmtail}
C {devices/lab_pin.sym} 920 450 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 450 0 0 {name=M15 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same pair as M1, M2} 1240 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l83 lab=cmref}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l84 lab=vcm}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l85 lab=cmtail}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M16 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode, one finger of M3} 940 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 220 0 0 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 880 250 0 0 {name=l88 lab=cmfb}
C {devices/lab_pin.sym} 920 280 0 0 {name=l89 lab=cmfb}
C {devices/lab_pin.sym} 920 250 0 0 {name=l90 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M17 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {balances M16} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l92 lab=cmref}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l93 lab=cmref}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l94 lab=vdda}
T {POWER-DOWN CLAMPS} 1480 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 1540 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l95 lab=ib}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l96 lab=pd_a}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 1540 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l100 lab=pdb_a}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l101 lab=cmfb}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l102 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 1840 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l104 lab=pdb_a}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l105 lab=drive_p}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l106 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 2140 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l108 lab=pdb_a}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l109 lab=drive_n}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l110 lab=vdda}
T {ESTIMATED WIRE LOADS
0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3 lines,
lengths from this block's estimated size (Sizing of integrator 1, Wire loads)} -20 700 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 850 0 0 {name=Cwib m=1 value=10f}
C {devices/lab_pin.sym} 0 820 0 0 {name=lwib1 lab=ib}
C {devices/lab_pin.sym} 0 880 0 0 {name=lwib2 lab=vss}
C {devices/capa.sym} 200 850 0 0 {name=Cwoutp m=1 value=10f}
C {devices/lab_pin.sym} 200 820 0 0 {name=lwoutp1 lab=outp}
C {devices/lab_pin.sym} 200 880 0 0 {name=lwoutp2 lab=vss}
C {devices/capa.sym} 400 850 0 0 {name=Cwoutn m=1 value=10f}
C {devices/lab_pin.sym} 400 820 0 0 {name=lwoutn1 lab=outn}
C {devices/lab_pin.sym} 400 880 0 0 {name=lwoutn2 lab=vss}
C {devices/capa.sym} 600 850 0 0 {name=Cwdrive_p m=1 value=5f}
C {devices/lab_pin.sym} 600 820 0 0 {name=lwdrive_p1 lab=drive_p}
C {devices/lab_pin.sym} 600 880 0 0 {name=lwdrive_p2 lab=vss}
C {devices/capa.sym} 800 850 0 0 {name=Cwdrive_n m=1 value=5f}
C {devices/lab_pin.sym} 800 820 0 0 {name=lwdrive_n1 lab=drive_n}
C {devices/lab_pin.sym} 800 880 0 0 {name=lwdrive_n2 lab=vss}
C {devices/capa.sym} 1000 850 0 0 {name=Cwcmfb m=1 value=5f}
C {devices/lab_pin.sym} 1000 820 0 0 {name=lwcmfb1 lab=cmfb}
C {devices/lab_pin.sym} 1000 880 0 0 {name=lwcmfb2 lab=vss}
C {devices/capa.sym} 1200 850 0 0 {name=Cwsense m=1 value=5f}
C {devices/lab_pin.sym} 1200 820 0 0 {name=lwsense1 lab=sense}
C {devices/lab_pin.sym} 1200 880 0 0 {name=lwsense2 lab=vss}
C {devices/capa.sym} 1400 850 0 0 {name=Cwpdb_a m=1 value=6f}
C {devices/lab_pin.sym} 1400 820 0 0 {name=lwpdb_a1 lab=pdb_a}
C {devices/lab_pin.sym} 1400 880 0 0 {name=lwpdb_a2 lab=vss}
