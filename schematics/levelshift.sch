v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=pd_a}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=pdb_a}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vddd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
T {INPUT INVERTER ON VDDD} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=pdb_d}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=pdb_d}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {CROSS-COUPLED LATCH ON VDDA} 280 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak, so M5 wins at 0.1 V supply skew} 340 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=latch}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 lab=latch_b}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M4 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak, so M6 wins at 0.1 V supply skew} 640 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=latch_b}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l15 lab=latch}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {4x the PMOS strength} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=latch_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {4x the PMOS strength} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=latch}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=pdb_d}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
T {OUTPUT INVERTERS ON VDDA} 880 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the macro's clamp gates} 940 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 lab=latch_b}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l27 lab=pd_a}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 lab=pd_a}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 lab=latch_b}
C {devices/lab_pin.sym} 920 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the macro's clamp gates} 1240 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l34 lab=latch}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l35 lab=pdb_a}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 lab=pdb_a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 lab=latch}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 lab=vss}
T {ESTIMATED WIRE LOADS
0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3 lines,
lengths from this block's estimated size (Sizing of integrator 1, Wire loads)} -20 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 450 0 0 {name=Cwpd m=1 value=2f}
C {devices/lab_pin.sym} 0 420 0 0 {name=lwpd1 lab=pd}
C {devices/lab_pin.sym} 0 480 0 0 {name=lwpd2 lab=vss}
C {devices/capa.sym} 200 450 0 0 {name=Cwpd_a m=1 value=2f}
C {devices/lab_pin.sym} 200 420 0 0 {name=lwpd_a1 lab=pd_a}
C {devices/lab_pin.sym} 200 480 0 0 {name=lwpd_a2 lab=vss}
C {devices/capa.sym} 400 450 0 0 {name=Cwpdb_a m=1 value=2f}
C {devices/lab_pin.sym} 400 420 0 0 {name=lwpdb_a1 lab=pdb_a}
C {devices/lab_pin.sym} 400 480 0 0 {name=lwpdb_a2 lab=vss}
