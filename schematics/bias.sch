v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=ib1}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=ib2}
C {devices/opin.sym} -300 -355 0 0 {name=p7 lab=ib3}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=pd_a}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=pdb_a}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
T {CORE MIRROR} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=2 so the mirror tracks over Vds} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M2 L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide: at ss_cold Vsg stays low enough to keep M6 saturated} 340 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdda}
T {OUTPUTS} 580 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M3 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.5x M1 for 12.5 uA: the least multiple that settles every ss_cold mismatch sample to half the limit (doc/sizing.md)} 640 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=ib1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M4 L=2 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {2x M1 for 10 uA, same finger} 940 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l15 lab=ib2}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M13 L=2 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of M4 for integrator 3's OTA2, 10 uA} 2140 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l55 lab=pbias}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l56 lab=ib3}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l57 lab=vdda}
T {CORE} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit device, moderate inversion at 5 uA} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M6 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {K=4 fingers of M5, gm(M5)=1/R1} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l23 lab=degen}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 150 0 0 {name=R1 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
T {13 kOhm sets 5 uA a branch at tt} 360 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 0 {name=l25 lab=degen}
C {devices/lab_pin.sym} 320 180 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 300 150 0 0 {name=l27 lab=vss}
T {POWER-DOWN CLAMPS} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 1240 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l29 lab=pdb_a}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l31 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.5 against leakage} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l33 lab=pd_a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l35 lab=vss}
T {START-UP} 1480 -420 0 0 0.3 0.3 {}
T {start is precharged in power-down and coupled up by C1 on a supply ramp.
It is discharged by M10 once the core runs, so the start-up draws no static current.} 1480 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {small precharge} 1540 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l37 lab=pdb_a}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l38 lab=start}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l39 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -150 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {130 fF, well above the gate load of start} 1840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=l41 lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M10 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak: discharges start only when nbias is up} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l42 lab=start}
C {devices/lab_pin.sym} 880 0 0 0 {name=l43 lab=nbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls pbias down, so M1 charges nbias} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l47 lab=start}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l48 lab=inject}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {opens the injection path in power-down} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l50 lab=inject}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l51 lab=pdb_a}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l53 lab=vss}
T {ESTIMATED WIRE LOADS
0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3 lines,
lengths from this block's estimated size (Sizing of integrator 1, Wire loads)} -20 400 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 550 0 0 {name=Cwpbias m=1 value=6f}
C {devices/lab_pin.sym} 0 520 0 0 {name=lwpbias1 lab=pbias}
C {devices/lab_pin.sym} 0 580 0 0 {name=lwpbias2 lab=vss}
C {devices/capa.sym} 200 550 0 0 {name=Cwnbias m=1 value=5f}
C {devices/lab_pin.sym} 200 520 0 0 {name=lwnbias1 lab=nbias}
C {devices/lab_pin.sym} 200 580 0 0 {name=lwnbias2 lab=vss}
C {devices/capa.sym} 400 550 0 0 {name=Cwpdb_a m=1 value=5f}
C {devices/lab_pin.sym} 400 520 0 0 {name=lwpdb_a1 lab=pdb_a}
C {devices/lab_pin.sym} 400 580 0 0 {name=lwpdb_a2 lab=vss}
C {devices/capa.sym} 600 550 0 0 {name=Cwib1 m=1 value=3f}
C {devices/lab_pin.sym} 600 520 0 0 {name=lwib11 lab=ib1}
C {devices/lab_pin.sym} 600 580 0 0 {name=lwib12 lab=vss}
C {devices/capa.sym} 800 550 0 0 {name=Cwib2 m=1 value=3f}
C {devices/lab_pin.sym} 800 520 0 0 {name=lwib21 lab=ib2}
C {devices/lab_pin.sym} 800 580 0 0 {name=lwib22 lab=vss}
C {devices/capa.sym} 1000 550 0 0 {name=Cwib3 m=1 value=3f}
C {devices/lab_pin.sym} 1000 520 0 0 {name=lwib31 lab=ib3}
C {devices/lab_pin.sym} 1000 580 0 0 {name=lwib32 lab=vss}
