v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE} -20 -520 0 0 0.3 0.3 {}
T {STRONGARM CORE} -20 -290 0 0 0.3 0.3 {}
T {OUTPUT BUFFERS} 1280 -520 0 0 0.3 0.3 {}
T {NAND SR LATCH} 1280 80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -370 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -500 -340 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -440 -310 0 0 {name=p4 lab=q}
C {devices/opin.sym} -440 -280 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -500 -250 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -500 -220 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=strobe}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=xp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {L=0.5 for leakage, 488 ns to precharge} -120 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=strobe}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=sp}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdda}
T {clears the pair drains, no memory} 180 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 lab=strobe}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l11 lab=sn}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdda}
T {matches M10} 480 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l14 lab=strobe}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l15 lab=xn}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l16 lab=vdda}
T {matches M8} 780 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 150 -200 0 0 {name=M6 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 130 -200 0 0 {name=l18 lab=xn}
C {devices/lab_pin.sym} 170 -170 0 1 {name=l19 lab=xp}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l20 lab=vdda}
T {L=0.25, L=0.15 leaks 57 nA/um at ff 85 C} 30 -155 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=M7 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l22 lab=xp}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l23 lab=xn}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l24 lab=vdda}
T {matches M6} 630 -155 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l25 lab=xp}
C {devices/lab_pin.sym} 130 0 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} 170 30 0 1 {name=l27 lab=sp}
C {devices/lab_pin.sym} 170 0 0 1 {name=l28 lab=vss}
T {minimum L for regeneration speed} 30 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l29 lab=xn}
C {devices/lab_pin.sym} 730 0 0 0 {name=l30 lab=xp}
C {devices/lab_pin.sym} 770 30 0 1 {name=l31 lab=sn}
C {devices/lab_pin.sym} 770 0 0 1 {name=l32 lab=vss}
T {matches M4} 630 45 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l33 lab=sp}
C {devices/lab_pin.sym} 130 200 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 170 230 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 170 200 0 1 {name=l36 lab=vss}
T {W=4 for gain, small Cgd for kickback} 30 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 1 {name=l37 lab=sn}
C {devices/lab_pin.sym} 730 200 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 770 230 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 770 200 0 1 {name=l40 lab=vss}
T {matches M2} 630 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M1 L=0.5 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 430 400 0 0 {name=l42 lab=strobe}
C {devices/lab_pin.sym} 470 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 470 400 0 1 {name=l44 lab=vss}
T {L=0.5 blocks the only path in power-down} 330 445 0 0 0.2 0.2 {}

T {Each StrongARM output sees one identical inverter, so its load does not depend on the last decision.
Driving the latch NANDs directly gave a state-dependent gate load and a memory offset above 1 mV.} 1280 -490 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M12 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l47 lab=yp}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l48 lab=vdda}
T {small load on xp, L=0.35 for leakage} 1280 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l49 lab=yp}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l50 lab=xp}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l52 lab=vss}
T {minimum size} 1280 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M14 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l54 lab=xn}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l55 lab=yn}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l56 lab=vdda}
T {matches M12} 1580 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l57 lab=yn}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l58 lab=xn}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l60 lab=vss}
T {matches M13} 1580 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l62 lab=yp}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l63 lab=ap}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l64 lab=vdda}
T {L=0.5 for leakage} 1880 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=M17 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l65 lab=ap}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l66 lab=yp}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l68 lab=vss}
T {L=0.5 for leakage} 1880 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l70 lab=yn}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l71 lab=an}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l72 lab=vdda}
T {matches M16} 2180 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2300 -250 0 0 {name=M19 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l73 lab=an}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l74 lab=yn}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l76 lab=vss}
T {matches M17} 2180 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l78 lab=ap}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l79 lab=q}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l80 lab=vdda}
T {L=0.5 for leakage} 1280 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l83 lab=q}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l84 lab=vdda}
T {matches M20} 1580 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l85 lab=q}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l86 lab=ap}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l87 lab=nq}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l88 lab=vss}
T {stack of two, W=1 each} 1280 395 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l89 lab=nq}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l92 lab=vss}
T {matches M22} 1280 545 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l94 lab=an}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l95 lab=qb}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l96 lab=vdda}
T {matches M20} 1880 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l100 lab=vdda}
T {matches M20} 2180 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l101 lab=qb}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l102 lab=an}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l103 lab=nqb}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l104 lab=vss}
T {matches M22} 1880 395 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l105 lab=nqb}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l108 lab=vss}
T {matches M22} 1880 545 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS
0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3 lines,
lengths from this block's estimated size (Sizing of integrator 1, Wire loads)} -20 800 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 950 0 0 {name=Cwstrobe m=1 value=5f}
C {devices/lab_pin.sym} 0 920 0 0 {name=lwstrobe1 lab=strobe}
C {devices/lab_pin.sym} 0 980 0 0 {name=lwstrobe2 lab=vss}
C {devices/capa.sym} 200 950 0 0 {name=Cwxp m=1 value=2f}
C {devices/lab_pin.sym} 200 920 0 0 {name=lwxp1 lab=xp}
C {devices/lab_pin.sym} 200 980 0 0 {name=lwxp2 lab=vss}
C {devices/capa.sym} 400 950 0 0 {name=Cwxn m=1 value=2f}
C {devices/lab_pin.sym} 400 920 0 0 {name=lwxn1 lab=xn}
C {devices/lab_pin.sym} 400 980 0 0 {name=lwxn2 lab=vss}
C {devices/capa.sym} 600 950 0 0 {name=Cwq m=1 value=3f}
C {devices/lab_pin.sym} 600 920 0 0 {name=lwq1 lab=q}
C {devices/lab_pin.sym} 600 980 0 0 {name=lwq2 lab=vss}
C {devices/capa.sym} 800 950 0 0 {name=Cwqb m=1 value=3f}
C {devices/lab_pin.sym} 800 920 0 0 {name=lwqb1 lab=qb}
C {devices/lab_pin.sym} 800 980 0 0 {name=lwqb2 lab=vss}
