v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POSITIVE REFERENCE DRIVE} -20 -520 0 0 0.3 0.3 {}
T {NEGATIVE REFERENCE DRIVE} -20 180 0 0 0.3 0.3 {}
T {phi2 is at VDDD level. With VDDD 0.1 V under VDDA the NAND PMOS on phi2 sees Vsg = 0.1 V, which L=0.5 keeps at pA.} -20 -580 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=phi2}
C {devices/ipin.sym} -500 -370 0 0 {name=p2 lab=q}
C {devices/ipin.sym} -500 -340 0 0 {name=p3 lab=qb}
C {devices/opin.sym} -440 -310 0 0 {name=p4 lab=dp}
C {devices/opin.sym} -440 -280 0 0 {name=p5 lab=dpb}
C {devices/opin.sym} -440 -250 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -440 -220 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -500 -190 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -500 -160 0 0 {name=p9 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=phi2}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=pn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {drives the 4/16 output stage} -120 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M2 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=pn}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdda}
T {matches M1} 180 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M3 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l9 lab=pn}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 lab=phi2}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l11 lab=pm}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 lab=vss}
T {phi2 on top, q settles first} -120 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M4 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=pm}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
T {matches M3} -120 -55 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 lab=pn}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 lab=dp}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 lab=vdda}
T {1.5 ns rise into 0.3 pF at ss -40 C} 480 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M6 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l21 lab=dp}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l22 lab=pn}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l24 lab=vss}
T {0.8 ns fall into 0.3 pF at ss -40 C} 480 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M7 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l26 lab=pn}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l27 lab=pa}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l28 lab=vdda}
T {one stage of skew between dp and dpb} 780 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M8 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l29 lab=pa}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l30 lab=pn}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l32 lab=vss}
T {half of M7} 780 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l34 lab=pa}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l35 lab=dpb}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l36 lab=vdda}
T {matches M5} 1080 -355 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M10 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l37 lab=dpb}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l38 lab=pa}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l40 lab=vss}
T {matches M6} 1080 -205 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M11 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} -20 300 0 0 {name=l42 lab=phi2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l43 lab=nn}
C {devices/lab_pin.sym} 20 300 0 1 {name=l44 lab=vdda}
T {matches M1} -120 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M12 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 280 300 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l47 lab=nn}
C {devices/lab_pin.sym} 320 300 0 1 {name=l48 lab=vdda}
T {matches M1} 180 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M13 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l49 lab=nn}
C {devices/lab_pin.sym} -20 450 0 0 {name=l50 lab=phi2}
C {devices/lab_pin.sym} 20 480 0 1 {name=l51 lab=nm}
C {devices/lab_pin.sym} 20 450 0 1 {name=l52 lab=vss}
T {matches M3} -120 495 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M14 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l53 lab=nm}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l56 lab=vss}
T {matches M3} -120 645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M15 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=nn}
C {devices/lab_pin.sym} 620 330 0 1 {name=l59 lab=dn}
C {devices/lab_pin.sym} 620 300 0 1 {name=l60 lab=vdda}
T {matches M5} 480 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M16 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l61 lab=dn}
C {devices/lab_pin.sym} 580 450 0 0 {name=l62 lab=nn}
C {devices/lab_pin.sym} 620 480 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l64 lab=vss}
T {matches M6} 480 495 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M17 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 880 300 0 0 {name=l66 lab=nn}
C {devices/lab_pin.sym} 920 330 0 1 {name=l67 lab=na}
C {devices/lab_pin.sym} 920 300 0 1 {name=l68 lab=vdda}
T {matches M7} 780 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M18 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l69 lab=na}
C {devices/lab_pin.sym} 880 450 0 0 {name=l70 lab=nn}
C {devices/lab_pin.sym} 920 480 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 920 450 0 1 {name=l72 lab=vss}
T {matches M8} 780 495 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M19 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l74 lab=na}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l75 lab=dnb}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l76 lab=vdda}
T {matches M5} 1080 345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M20 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l77 lab=dnb}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l78 lab=na}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l80 lab=vss}
T {matches M6} 1080 495 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS
0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3 lines,
lengths from this block's estimated size (Sizing of integrator 1, Wire loads)} -20 900 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1050 0 0 {name=Cwphi2 m=1 value=5f}
C {devices/lab_pin.sym} 0 1020 0 0 {name=lwphi21 lab=phi2}
C {devices/lab_pin.sym} 0 1080 0 0 {name=lwphi22 lab=vss}
C {devices/capa.sym} 200 1050 0 0 {name=Cwpn m=1 value=3f}
C {devices/lab_pin.sym} 200 1020 0 0 {name=lwpn1 lab=pn}
C {devices/lab_pin.sym} 200 1080 0 0 {name=lwpn2 lab=vss}
C {devices/capa.sym} 400 1050 0 0 {name=Cwnn m=1 value=3f}
C {devices/lab_pin.sym} 400 1020 0 0 {name=lwnn1 lab=nn}
C {devices/lab_pin.sym} 400 1080 0 0 {name=lwnn2 lab=vss}
C {devices/capa.sym} 600 1050 0 0 {name=Cwdp m=1 value=2f}
C {devices/lab_pin.sym} 600 1020 0 0 {name=lwdp1 lab=dp}
C {devices/lab_pin.sym} 600 1080 0 0 {name=lwdp2 lab=vss}
C {devices/capa.sym} 800 1050 0 0 {name=Cwdpb m=1 value=2f}
C {devices/lab_pin.sym} 800 1020 0 0 {name=lwdpb1 lab=dpb}
C {devices/lab_pin.sym} 800 1080 0 0 {name=lwdpb2 lab=vss}
C {devices/capa.sym} 1000 1050 0 0 {name=Cwdn m=1 value=2f}
C {devices/lab_pin.sym} 1000 1020 0 0 {name=lwdn1 lab=dn}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=lwdn2 lab=vss}
C {devices/capa.sym} 1200 1050 0 0 {name=Cwdnb m=1 value=2f}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=lwdnb1 lab=dnb}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=lwdnb2 lab=vss}
