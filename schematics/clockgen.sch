v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFER AND PHI1 REQUEST} -20 -120 0 0 0.3 0.3 {}
T {PHI2 REQUEST} -20 180 0 0 0.3 0.3 {}
T {EARLY DELAY} -20 480 0 0 0.3 0.3 {}
T {PHI1 DRIVERS} -20 780 0 0 0.3 0.3 {}
T {PHI1E DRIVERS} -20 1080 0 0 0.3 0.3 {}
T {PHI2 DRIVERS} -20 1680 0 0 0.3 0.3 {}
T {NON-OVERLAP FEEDBACK} -20 1980 0 0 0.3 0.3 {}
T {STROBE} -20 2580 0 0 0.3 0.3 {}
T {Each complement driver is fed through an always-on transmission gate in place of an inverter, so both halves of a switch turn together.} -20 1640 0 0 0.2 0.2 {}
T {The feedback taps the loaded phase outputs, so the gap holds whatever the switch load. The poly RC keeps it from 10 to 21 ns over corners.} -20 1940 0 0 0.2 0.2 {}
T {pd also holds phi2 low, so the DAC drivers on VDDA stop switching in power-down.} -20 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -500 30 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -440 60 0 0 {name=p3 lab=phi1}
C {devices/opin.sym} -440 90 0 0 {name=p4 lab=phi1b}
C {devices/opin.sym} -440 120 0 0 {name=p5 lab=phi1e}
C {devices/opin.sym} -440 150 0 0 {name=p6 lab=phi1eb}
C {devices/opin.sym} -440 180 0 0 {name=p7 lab=phi2}
C {devices/opin.sym} -440 210 0 0 {name=p8 lab=phi2b}
C {devices/opin.sym} -440 240 0 0 {name=p9 lab=strobe}
C {devices/iopin.sym} -500 270 0 0 {name=p10 lab=vddd}
C {devices/iopin.sym} -500 300 0 0 {name=p11 lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {small load behind the 1 kOhm source} -120 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {half of M1} 180 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vddd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=clk_buf}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vddd}
T {hvt, a plain L=0.15 pfet leaks 57 nA/um at ff 85 C} 480 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=clk_buf}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=clk_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {half of M3} 780 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vddd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=clk_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=req1_mid}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vddd}
T {stack of two, 3x the NMOS} 1080 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=req1_mid}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=fb2}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=req1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vddd}
T {matches M5} 1380 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=req1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=clk_n}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {minimum logic width} 1680 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=req1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=fb2}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
T {matches M7} 1980 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=vddd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=pd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=req2_top}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vddd}
T {stack of three, static pd on top} -120 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 300 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 lab=req2_top}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=fb1}
C {devices/lab_pin.sym} 320 330 0 1 {name=l39 lab=req2_mid}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=vddd}
T {matches M9} 180 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 300 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l41 lab=req2_mid}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=clk_buf}
C {devices/lab_pin.sym} 620 330 0 1 {name=l43 lab=req2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 lab=vddd}
T {matches M9} 480 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l45 lab=req2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 lab=clk_buf}
C {devices/lab_pin.sym} 920 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l48 lab=vss}
T {minimum logic width} 780 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=req2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=fb1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l52 lab=vss}
T {matches M12} 1080 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l53 lab=req2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 lab=pd}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l56 lab=vss}
T {matches M12} 1380 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l57 lab=vddd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=req1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l59 lab=early_in}
C {devices/lab_pin.sym} 20 600 0 1 {name=l60 lab=vddd}
T {on-resistance small beside R1} -120 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l61 lab=early_in}
C {devices/lab_pin.sym} 280 600 0 0 {name=l62 lab=req1}
C {devices/lab_pin.sym} 320 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l64 lab=vss}
T {half of M15} 180 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l65 lab=early_in}
C {devices/lab_pin.sym} 600 630 0 1 {name=l66 lab=early_rc}
C {devices/lab_pin.sym} 580 600 0 0 {name=l67 lab=vss}
T {11 kOhm, with C1 sets the 3 ns phi1e lead} 480 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l68 lab=early_rc}
C {devices/lab_pin.sym} 900 630 0 1 {name=l69 lab=vss}
T {0.35 pF} 780 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=M17 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l70 lab=vddd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l71 lab=early_rc}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l72 lab=early_mid}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l73 lab=vddd}
T {small, slow input edge} 1080 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l74 lab=early_mid}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l75 lab=early_rc}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l77 lab=vss}
T {half of M17} 1380 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 600 0 0 {name=M19 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l78 lab=vddd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l79 lab=early_mid}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l80 lab=hold1_n}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l81 lab=vddd}
T {matches M17} 1680 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M20 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l82 lab=hold1_n}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l83 lab=early_mid}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l85 lab=vss}
T {matches M18} 1980 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 600 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l86 lab=vddd}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l87 lab=hold1_n}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l88 lab=hold1}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l89 lab=vddd}
T {drives M23, M27 and the NAND} 2280 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l90 lab=hold1}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l91 lab=hold1_n}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l93 lab=vss}
T {half of M21} 2580 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l94 lab=vddd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l95 lab=hold1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l96 lab=phi1_pre}
C {devices/lab_pin.sym} 20 900 0 1 {name=l97 lab=vddd}
T {taper of 4 to the driver} -120 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l98 lab=phi1_pre}
C {devices/lab_pin.sym} 280 900 0 0 {name=l99 lab=hold1}
C {devices/lab_pin.sym} 320 930 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l101 lab=vss}
T {half of M23} 180 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 900 0 0 {name=M25 L=0.15 W=12 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l102 lab=vddd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l103 lab=phi1_pre}
C {devices/lab_pin.sym} 620 930 0 1 {name=l104 lab=phi1}
C {devices/lab_pin.sym} 620 900 0 1 {name=l105 lab=vddd}
T {1.6 ns edge into 0.6 pF at ss -40 C} 480 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M26 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l106 lab=phi1}
C {devices/lab_pin.sym} 880 900 0 0 {name=l107 lab=phi1_pre}
C {devices/lab_pin.sym} 920 930 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=l109 lab=vss}
T {half of M25} 780 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l110 lab=hold1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l111 lab=vddd}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l112 lab=phi1b_pre}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l113 lab=vss}
T {same size as M24, delay of one inverter} 1080 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 900 0 0 {name=M28 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l114 lab=hold1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l116 lab=phi1b_pre}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l117 lab=vddd}
T {same size as M23} 1380 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 900 0 0 {name=M29 L=0.15 W=12 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l118 lab=vddd}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l119 lab=phi1b_pre}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l120 lab=phi1b}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l121 lab=vddd}
T {matches M25} 1680 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M30 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l122 lab=phi1b}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l123 lab=phi1b_pre}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l125 lab=vss}
T {matches M26} 1980 945 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l126 lab=vddd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l127 lab=req1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l128 lab=early_n}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l129 lab=vddd}
T {phi1e falls with req1, ahead of hold1} -120 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1200 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l130 lab=vddd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l131 lab=hold1}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l132 lab=early_n}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l133 lab=vddd}
T {matches M31} 180 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l134 lab=early_n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l135 lab=hold1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l136 lab=early_stack}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l137 lab=vss}
T {late input nearest the output} 480 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l138 lab=early_stack}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l139 lab=req1}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l141 lab=vss}
T {matches M33} 780 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1200 0 0 {name=M35 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l142 lab=vddd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l143 lab=early_n}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l144 lab=phi1eb_pre}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l145 lab=vddd}
T {taper for a third of the load} 1080 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M36 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l146 lab=phi1eb_pre}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l147 lab=early_n}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l149 lab=vss}
T {half of M35} 1380 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1200 0 0 {name=M37 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l150 lab=vddd}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l151 lab=phi1eb_pre}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l152 lab=phi1eb}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l153 lab=vddd}
T {a third of M25 for 0.2 pF} 1680 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l154 lab=phi1eb}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l155 lab=phi1eb_pre}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l157 lab=vss}
T {half of M37} 1980 1245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M39 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l158 lab=early_n}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l159 lab=vddd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l160 lab=phi1e_pre}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l161 lab=vss}
T {same size as M36} -120 1545 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1500 0 0 {name=M40 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l162 lab=early_n}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l164 lab=phi1e_pre}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l165 lab=vddd}
T {same size as M35} 180 1545 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1500 0 0 {name=M41 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l166 lab=vddd}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l167 lab=phi1e_pre}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l168 lab=phi1e}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l169 lab=vddd}
T {matches M37} 480 1545 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l170 lab=phi1e}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l171 lab=phi1e_pre}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l173 lab=vss}
T {matches M38} 780 1545 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1800 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l174 lab=vddd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l175 lab=req2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l176 lab=req2_n}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l177 lab=vddd}
T {drives M45 and the gate M49, M50} -120 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l178 lab=req2_n}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l179 lab=req2}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l181 lab=vss}
T {half of M43} 180 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1800 0 0 {name=M45 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l182 lab=vddd}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l183 lab=req2_n}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l184 lab=phi2b_pre}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l185 lab=vddd}
T {matches M23} 480 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M46 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l186 lab=phi2b_pre}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l187 lab=req2_n}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l189 lab=vss}
T {matches M24} 780 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1800 0 0 {name=M47 L=0.15 W=12 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l190 lab=vddd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l191 lab=phi2b_pre}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l192 lab=phi2b}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l193 lab=vddd}
T {matches M25} 1080 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=M48 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l194 lab=phi2b}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l195 lab=phi2b_pre}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l197 lab=vss}
T {matches M26} 1380 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=M49 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l198 lab=req2_n}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l199 lab=vddd}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l200 lab=phi2_pre}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l201 lab=vss}
T {matches M27} 1680 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1800 0 0 {name=M50 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l202 lab=req2_n}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l204 lab=phi2_pre}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l205 lab=vddd}
T {matches M28} 1980 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 1800 0 0 {name=M51 L=0.15 W=12 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l206 lab=vddd}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l207 lab=phi2_pre}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l208 lab=phi2}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l209 lab=vddd}
T {matches M25} 2280 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2700 1800 0 0 {name=M52 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l210 lab=phi2}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l211 lab=phi2_pre}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l213 lab=vss}
T {matches M26} 2580 1845 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l214 lab=phi1}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l215 lab=fb1_rc}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l216 lab=vss}
T {21 kOhm, with C2 sets gap12} -120 2145 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2100 0 0 {name=C2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2070 0 1 {name=l217 lab=fb1_rc}
C {devices/lab_pin.sym} 300 2130 0 1 {name=l218 lab=vss}
T {0.66 pF} 180 2145 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 2100 0 0 {name=M53 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l219 lab=vddd}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l220 lab=fb1_rc}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l221 lab=fb1_n}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l222 lab=vddd}
T {small, slow input edge} 480 2145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=M54 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 1 {name=l223 lab=fb1_n}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l224 lab=fb1_rc}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l226 lab=vss}
T {half of M53} 780 2145 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2100 0 0 {name=M55 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l227 lab=vddd}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l228 lab=fb1_n}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l229 lab=fb1}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l230 lab=vddd}
T {matches M53} 1080 2145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=M56 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=l231 lab=fb1}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l232 lab=fb1_n}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=l234 lab=vss}
T {half of M55} 1380 2145 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R3 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l235 lab=phi2}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l236 lab=fb2_rc}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l237 lab=vss}
T {shorter than R2 by the phi1e lead} -120 2445 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=C3 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 1 {name=l238 lab=fb2_rc}
C {devices/lab_pin.sym} 300 2430 0 1 {name=l239 lab=vss}
T {matches C2} 180 2445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 2400 0 0 {name=M57 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l240 lab=vddd}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l241 lab=fb2_rc}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l242 lab=fb2_n}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l243 lab=vddd}
T {matches M53} 480 2445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=M58 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l244 lab=fb2_n}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l245 lab=fb2_rc}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l247 lab=vss}
T {matches M54} 780 2445 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2400 0 0 {name=M59 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l248 lab=vddd}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l249 lab=fb2_n}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l250 lab=fb2}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l251 lab=vddd}
T {matches M53} 1080 2445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=M60 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l252 lab=fb2}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l253 lab=fb2_n}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1520 2400 0 1 {name=l255 lab=vss}
T {matches M54} 1380 2445 0 0 0.2 0.2 {}

T {strobe is high from the fall of phi1e to the fall of phi1, while the summer is still driven through its phi1 switches, and the SR latch holds the decision after it. req1 keeps it low at the rise of phi1. Strobed after phi1 opened, the summing node floated and the comparator kickback moved it by up to 90 mV. Held longer, the latched StrongARM sat in a bistable state through the phase edges, and whole-circuit runs flipped it.} -20 2620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2700 0 0 {name=M61 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l256 lab=vddd}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l257 lab=pd}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l258 lab=strobe_top}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l259 lab=vddd}
T {stack of four, static pd on top} -120 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 2700 0 0 {name=M62 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l260 lab=strobe_top}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l261 lab=req1}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l262 lab=strobe_mid}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l263 lab=vddd}
T {matches M61} 180 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 2700 0 0 {name=M63 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l264 lab=strobe_mid}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l265 lab=phi1e}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l266 lab=strobe_low}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l267 lab=vddd}
T {matches M61} 480 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=M64 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 0 1 {name=l268 lab=strobe_req}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l269 lab=phi1e}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 920 2700 0 1 {name=l271 lab=vss}
T {minimum logic width} 780 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=M65 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l272 lab=strobe_req}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l273 lab=req1}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l275 lab=vss}
T {matches M64} 1080 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=M66 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l276 lab=strobe_req}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l277 lab=pd}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l279 lab=vss}
T {matches M64} 1380 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 2700 0 0 {name=M67 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l280 lab=vddd}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l281 lab=strobe_req}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l282 lab=strobe_n}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l283 lab=vddd}
T {light load on the NOR} 1680 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 2700 0 0 {name=M68 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 0 1 {name=l284 lab=strobe_n}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l285 lab=strobe_req}
C {devices/lab_pin.sym} 2120 2730 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 2120 2700 0 1 {name=l287 lab=vss}
T {half of M67} 1980 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 2700 0 0 {name=M69 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2670 0 1 {name=l288 lab=vddd}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l289 lab=strobe_n}
C {devices/lab_pin.sym} 2420 2730 0 1 {name=l290 lab=strobe}
C {devices/lab_pin.sym} 2420 2700 0 1 {name=l291 lab=vddd}
T {0.6 ns edge into 50 fF at ss -40 C} 2280 2745 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2700 2700 0 0 {name=M70 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2670 0 1 {name=l292 lab=strobe}
C {devices/lab_pin.sym} 2680 2700 0 0 {name=l293 lab=strobe_n}
C {devices/lab_pin.sym} 2720 2730 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 2720 2700 0 1 {name=l295 lab=vss}
T {half of M69} 2580 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2900 0 0 {name=M72 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l400 lab=strobe_low}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l401 lab=phi1b}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l402 lab=strobe_req}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l403 lab=vddd}
T {matches M61} -120 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2900 0 0 {name=M73 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l404 lab=strobe_req}
C {devices/lab_pin.sym} 280 2900 0 0 {name=l405 lab=phi1b}
C {devices/lab_pin.sym} 320 2930 0 1 {name=l406 lab=vss}
C {devices/lab_pin.sym} 320 2900 0 1 {name=l407 lab=vss}
T {matches M64} 180 2945 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS
0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3 lines,
lengths from this block's estimated size (Sizing of integrator 1, Wire loads)} -20 3200 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 3350 0 0 {name=Cwpd m=1 value=8f}
C {devices/lab_pin.sym} 0 3320 0 0 {name=lwpd1 lab=pd}
C {devices/lab_pin.sym} 0 3380 0 0 {name=lwpd2 lab=vss}
C {devices/capa.sym} 200 3350 0 0 {name=Cwclk_n m=1 value=5f}
C {devices/lab_pin.sym} 200 3320 0 0 {name=lwclk_n1 lab=clk_n}
C {devices/lab_pin.sym} 200 3380 0 0 {name=lwclk_n2 lab=vss}
C {devices/capa.sym} 400 3350 0 0 {name=Cwreq1 m=1 value=6f}
C {devices/lab_pin.sym} 400 3320 0 0 {name=lwreq11 lab=req1}
C {devices/lab_pin.sym} 400 3380 0 0 {name=lwreq12 lab=vss}
C {devices/capa.sym} 600 3350 0 0 {name=Cwhold1 m=1 value=5f}
C {devices/lab_pin.sym} 600 3320 0 0 {name=lwhold11 lab=hold1}
C {devices/lab_pin.sym} 600 3380 0 0 {name=lwhold12 lab=vss}
C {devices/capa.sym} 800 3350 0 0 {name=Cwfb1 m=1 value=6f}
C {devices/lab_pin.sym} 800 3320 0 0 {name=lwfb11 lab=fb1}
C {devices/lab_pin.sym} 800 3380 0 0 {name=lwfb12 lab=vss}
C {devices/capa.sym} 1000 3350 0 0 {name=Cwfb2 m=1 value=6f}
C {devices/lab_pin.sym} 1000 3320 0 0 {name=lwfb21 lab=fb2}
C {devices/lab_pin.sym} 1000 3380 0 0 {name=lwfb22 lab=vss}
C {devices/capa.sym} 1200 3350 0 0 {name=Cwphi1 m=1 value=5f}
C {devices/lab_pin.sym} 1200 3320 0 0 {name=lwphi11 lab=phi1}
C {devices/lab_pin.sym} 1200 3380 0 0 {name=lwphi12 lab=vss}
C {devices/capa.sym} 1400 3350 0 0 {name=Cwphi1b m=1 value=5f}
C {devices/lab_pin.sym} 1400 3320 0 0 {name=lwphi1b1 lab=phi1b}
C {devices/lab_pin.sym} 1400 3380 0 0 {name=lwphi1b2 lab=vss}
C {devices/capa.sym} 1600 3350 0 0 {name=Cwphi2 m=1 value=5f}
C {devices/lab_pin.sym} 1600 3320 0 0 {name=lwphi21 lab=phi2}
C {devices/lab_pin.sym} 1600 3380 0 0 {name=lwphi22 lab=vss}
C {devices/capa.sym} 1800 3350 0 0 {name=Cwphi2b m=1 value=3f}
C {devices/lab_pin.sym} 1800 3320 0 0 {name=lwphi2b1 lab=phi2b}
C {devices/lab_pin.sym} 1800 3380 0 0 {name=lwphi2b2 lab=vss}
C {devices/capa.sym} 2000 3350 0 0 {name=Cwphi1e m=1 value=5f}
C {devices/lab_pin.sym} 2000 3320 0 0 {name=lwphi1e1 lab=phi1e}
C {devices/lab_pin.sym} 2000 3380 0 0 {name=lwphi1e2 lab=vss}
C {devices/capa.sym} 2200 3350 0 0 {name=Cwphi1eb m=1 value=3f}
C {devices/lab_pin.sym} 2200 3320 0 0 {name=lwphi1eb1 lab=phi1eb}
C {devices/lab_pin.sym} 2200 3380 0 0 {name=lwphi1eb2 lab=vss}
C {devices/capa.sym} 2400 3350 0 0 {name=Cwstrobe m=1 value=3f}
C {devices/lab_pin.sym} 2400 3320 0 0 {name=lwstrobe1 lab=strobe}
C {devices/lab_pin.sym} 2400 3380 0 0 {name=lwstrobe2 lab=vss}
