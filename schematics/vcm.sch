v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=refp}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=refn}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=pd_a}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=pdb_a}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
T {REFP SWITCH} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt: Ron under 0.5 kOhm at 1.35 V, ss_cold} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=refp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pd_a}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same device as M4, so the two switches match} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=refp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=pdb_a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=top}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {DIVIDER} 280 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R1 W=0.5 L=81 model=res_high_po spiceprefix=X mult=1}
T {4 x 55 kOhm: 4.1 uA at tt, under 5 uA at ff_hot} 340 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l9 lab=top}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l10 lab=upper}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=R2 W=0.5 L=81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l12 lab=upper}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R3 W=0.5 L=81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 300 30 0 0 {name=l16 lab=lower}
C {devices/lab_pin.sym} 280 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R4 W=0.5 L=81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 120 0 0 {name=l18 lab=lower}
C {devices/lab_pin.sym} 300 180 0 0 {name=l19 lab=bottom}
C {devices/lab_pin.sym} 280 150 0 0 {name=l20 lab=vss}
T {BYPASS} 580 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF: tau 240 ns with the divider} 640 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l22 lab=vss}
T {REFN SWITCH} 880 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M3 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {same device as M1, so the two switches match} 940 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l23 lab=bottom}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l24 lab=pd_a}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l25 lab=refn}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l26 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: Ron under 0.5 kOhm at 0.45 V} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l27 lab=bottom}
C {devices/lab_pin.sym} 880 0 0 0 {name=l28 lab=pdb_a}
C {devices/lab_pin.sym} 920 30 0 0 {name=l29 lab=refn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l30 lab=vss}
T {ESTIMATED WIRE LOADS
0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3 lines,
lengths from this block's estimated size (Sizing of integrator 1, Wire loads)} -20 400 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 550 0 0 {name=Cwvcm m=1 value=8f}
C {devices/lab_pin.sym} 0 520 0 0 {name=lwvcm1 lab=vcm}
C {devices/lab_pin.sym} 0 580 0 0 {name=lwvcm2 lab=vss}
C {devices/capa.sym} 200 550 0 0 {name=Cwtop m=1 value=6f}
C {devices/lab_pin.sym} 200 520 0 0 {name=lwtop1 lab=top}
C {devices/lab_pin.sym} 200 580 0 0 {name=lwtop2 lab=vss}
C {devices/capa.sym} 400 550 0 0 {name=Cwbottom m=1 value=6f}
C {devices/lab_pin.sym} 400 520 0 0 {name=lwbottom1 lab=bottom}
C {devices/lab_pin.sym} 400 580 0 0 {name=lwbottom2 lab=vss}
C {devices/capa.sym} 600 550 0 0 {name=Cwpd_a m=1 value=6f}
C {devices/lab_pin.sym} 600 520 0 0 {name=lwpd_a1 lab=pd_a}
C {devices/lab_pin.sym} 600 580 0 0 {name=lwpd_a2 lab=vss}
C {devices/capa.sym} 800 550 0 0 {name=Cwpdb_a m=1 value=6f}
C {devices/lab_pin.sym} 800 520 0 0 {name=lwpdb_a1 lab=pdb_a}
C {devices/lab_pin.sym} 800 580 0 0 {name=lwpdb_a2 lab=vss}
