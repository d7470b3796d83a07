v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -1400 -820 0 0 0.4 0.4 {}
T {FOLDED CASCODE} -40 -820 0 0 0.4 0.4 {}
T {SC CMFB} 1360 -820 0 0 0.4 0.4 {}
T {POWER-DOWN} -1400 150 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1700 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1700 -770 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -1680 -740 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1680 -710 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1700 -680 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -1700 -650 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -1700 -620 0 0 {name=p7 lab=phi1}
C {devices/ipin.sym} -1700 -590 0 0 {name=p8 lab=phi1b}
C {devices/ipin.sym} -1700 -560 0 0 {name=p9 lab=phi2}
C {devices/ipin.sym} -1700 -530 0 0 {name=p10 lab=phi2b}
C {devices/ipin.sym} -1700 -440 0 0 {name=p13 lab=pd_a}
C {devices/ipin.sym} -1700 -410 0 0 {name=p14 lab=pdb_a}
C {devices/iopin.sym} -1700 -380 0 0 {name=p15 lab=vdda}
C {devices/iopin.sym} -1700 -350 0 0 {name=p16 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -1100 -700 0 0 {name=MB5 L=1 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode at ib/2: 0.24 to 0.41 V overdrive over corners, so 0.16 to 0.29 V across M3 and 0.19 V on M6 at a 1.15 V output at 1.62 V, 85 C} -1160 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 -730 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -1120 -700 0 0 {name=l2 lab=vbpc}
C {devices/lab_pin.sym} -1080 -670 0 1 {name=l3 lab=vbpc}
C {devices/lab_pin.sym} -1080 -700 0 1 {name=l4 lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} -850 -700 0 0 {name=MB3 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/5 of M3, 12.5 uA} -910 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -830 -730 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} -870 -700 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} -830 -670 0 1 {name=l7 lab=nb3}
C {devices/lab_pin.sym} -830 -700 0 1 {name=l8 lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} -850 -500 0 0 {name=MB3C L=0.5 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {half of M5: MB3 sees the Vds of M3} -910 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -830 -530 0 1 {name=l9 lab=nb3}
C {devices/lab_pin.sym} -870 -500 0 0 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} -830 -470 0 1 {name=l11 lab=vbp}
C {devices/lab_pin.sym} -830 -500 0 1 {name=l12 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -850 -300 0 0 {name=MB2C L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {copy of M7: MB2 sees the Vds of the sinks} -910 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -830 -330 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} -870 -300 0 0 {name=l14 lab=vbnc}
C {devices/lab_pin.sym} -830 -270 0 1 {name=l15 lab=nb2}
C {devices/lab_pin.sym} -830 -300 0 1 {name=l16 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -850 -100 0 0 {name=MB2 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {equal to MB1, 12.5 uA} -910 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -830 -130 0 1 {name=l17 lab=nb2}
C {devices/lab_pin.sym} -870 -100 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} -830 -70 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -830 -100 0 1 {name=l20 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -1350 -100 0 0 {name=MB1 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ib diode, L=2 for 8 V Early voltage} -1410 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1330 -130 0 1 {name=l21 lab=ib}
C {devices/lab_pin.sym} -1370 -100 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} -1330 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -1330 -100 0 1 {name=l24 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -100 0 0 {name=MB4 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half of MB1, 6.3 uA: the diode branches need no more} -1160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 -130 0 1 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} -1120 -100 0 0 {name=l26 lab=ib}
C {devices/lab_pin.sym} -1080 -70 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -1080 -100 0 1 {name=l28 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -600 -700 0 0 {name=MB6 L=1 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of MB5, 6.3 uA; not from vbp, which would lock MB2C off} -660 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -730 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} -620 -700 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} -580 -670 0 1 {name=l31 lab=vbnc}
C {devices/lab_pin.sym} -580 -700 0 1 {name=l32 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -100 0 0 {name=MB7 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {narrow diode at ib/2: 0.19 to 0.35 V across the sinks over corners} -660 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l33 lab=vbnc}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l36 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M3 L=1 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
T {62 uA, std Vt for 13 V Early voltage; W/L 100 for 0.10 to 0.17 V Vdsat, so M3 and M6 share 0.47 V at the swing edge} -60 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l39 lab=foldn}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l40 lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M4 L=1 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
T {as M3} 340 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l43 lab=foldp}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l44 lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M5 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide for low Vsg at ss, intrinsic gain 90} -60 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l45 lab=foldn}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l46 lab=vbpc}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l48 lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M6 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide for low Vsg at ss, intrinsic gain 90} 340 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l49 lab=foldp}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l50 lab=vbpc}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l52 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M7 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {25 uA, intrinsic gain 80} -60 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l54 lab=vbnc}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l55 lab=sinkn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l56 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M8 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {25 uA, intrinsic gain 80} 340 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l58 lab=vbnc}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l59 lab=sinkp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l60 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M9 L=2 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fixed quarter of the sink, 6.3 uA; two fingers, one each way} -60 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l61 lab=sinkn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l64 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M10 L=2 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fixed quarter of the sink, 6.3 uA} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l65 lab=sinkp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l68 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M11 L=2 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {CMFB three quarters, balanced at cmc = ib; four fingers, two each way} -60 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l69 lab=sinkn}
C {devices/lab_pin.sym} -20 100 0 0 {name=l70 lab=cmc}
C {devices/lab_pin.sym} 20 130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l72 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M12 L=2 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {CMFB three quarters, balanced at cmc = ib} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l73 lab=sinkp}
C {devices/lab_pin.sym} 380 100 0 0 {name=l74 lab=cmc}
C {devices/lab_pin.sym} 420 130 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l76 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -500 0 0 {name=M1 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: at a 0.81 V gate CM the tail sits at 0.17 V (ss_cold) to 0.22 V (ff_hot), and M0 keeps least margin at ff_hot, 0.04 V over its Vdsat} 740 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l77 lab=foldn}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l78 lab=inp}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l79 lab=tail}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l80 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -500 0 0 {name=M2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {moderate inversion, Vgs - Vth 0.04 to 0.13 V (gm/Id 19 to 12); cgg 97 fF, OTA1 input 89 fF extracted} 1040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l81 lab=foldp}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l82 lab=inn}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l83 lab=tail}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l84 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -300 0 0 {name=M0 L=2 W=48 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {6 x MB1, 75 uA, wide for 0.14 V Vdsat} 890 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l85 lab=tail}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l86 lab=ib}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 970 -300 0 1 {name=l88 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -700 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF: half of the 0.8 pF on cmc} 1420 -730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l289 lab=a1p}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l290 lab=b1}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -550 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {bank 1, senses in phi1} 1420 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -580 0 0 {name=l291 lab=a1n}
C {devices/lab_pin.sym} 1400 -520 0 0 {name=l292 lab=b1}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {equal to C1} 1420 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l293 lab=a2p}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l294 lab=b2}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {bank 2, senses in phi2} 1420 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l295 lab=a2n}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l296 lab=b2}

T {Two banks take turns: the bank that senses was refreshed to vcm - ib in the phase before, so the output CM is right from the first phase after the bias starts. The CMFB is not gated by the integrator reset. Holding a bank at its references during reset would leave the CM loop open in phi1 while the gates are tied to the outputs.} 1800 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -700 0 0 {name=MS1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, 26 kOhm at 0.9 V at ss_cold: a 5 ns time constant on 0.2 pF} 1840 -655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l300 lab=outp}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l301 lab=phi1}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l302 lab=a1p}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l303 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -700 0 0 {name=MS1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l304 lab=outp}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l305 lab=phi1b}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l306 lab=a1p}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l307 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -500 0 0 {name=MS2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG} 1840 -455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l316 lab=outn}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l317 lab=phi1}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l318 lab=a1n}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l319 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -500 0 0 {name=MS2P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l320 lab=outn}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l321 lab=phi1b}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l322 lab=a1n}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l323 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 0 {name=MS3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG} 1840 -255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l332 lab=cmc}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l333 lab=phi1}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l334 lab=b1}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l335 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MS3P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l336 lab=cmc}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l337 lab=phi1b}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l338 lab=b1}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l339 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=MS4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {refresh, minimum TG} 1840 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l348 lab=a1p}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l349 lab=phi2}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l350 lab=vcm}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l351 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -100 0 0 {name=MS4P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l352 lab=a1p}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l353 lab=phi2b}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l354 lab=vcm}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l355 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=MS5N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {refresh, minimum TG} 1840 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l364 lab=a1n}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l365 lab=phi2}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l366 lab=vcm}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l367 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=MS5P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l368 lab=a1n}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l369 lab=phi2b}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l370 lab=vcm}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l371 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 300 0 0 {name=MS6N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {refresh, minimum TG} 1840 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l380 lab=b1}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l381 lab=phi2}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l382 lab=ib}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l383 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MS6P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l384 lab=b1}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l385 lab=phi2b}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l386 lab=ib}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l387 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -700 0 0 {name=MS7N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {bank 2 sense, minimum TG} 2340 -655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l396 lab=outp}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l397 lab=phi2}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l398 lab=a2p}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l399 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -700 0 0 {name=MS7P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -730 0 1 {name=l400 lab=outp}
C {devices/lab_pin.sym} 2580 -700 0 0 {name=l401 lab=phi2b}
C {devices/lab_pin.sym} 2620 -670 0 1 {name=l402 lab=a2p}
C {devices/lab_pin.sym} 2620 -700 0 1 {name=l403 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -500 0 0 {name=MS8N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {bank 2 sense, minimum TG} 2340 -455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l404 lab=outn}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l405 lab=phi2}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l406 lab=a2n}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l407 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -500 0 0 {name=MS8P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l408 lab=outn}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l409 lab=phi2b}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l410 lab=a2n}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l411 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -300 0 0 {name=MS9N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {bank 2 sense, minimum TG} 2340 -255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l412 lab=cmc}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l413 lab=phi2}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l414 lab=b2}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l415 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=MS9P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l416 lab=cmc}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l417 lab=phi2b}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l418 lab=b2}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l419 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -100 0 0 {name=MS10N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {bank 2 refresh, minimum TG} 2340 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l420 lab=a2p}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l421 lab=phi1}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l422 lab=vcm}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l423 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -100 0 0 {name=MS10P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l424 lab=a2p}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l425 lab=phi1b}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l426 lab=vcm}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l427 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 100 0 0 {name=MS11N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {bank 2 refresh, minimum TG} 2340 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l428 lab=a2n}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l429 lab=phi1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l430 lab=vcm}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l431 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 100 0 0 {name=MS11P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l432 lab=a2n}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l433 lab=phi1b}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l434 lab=vcm}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l435 lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=MS12N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {bank 2 refresh, minimum TG} 2340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l436 lab=b2}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l437 lab=phi1}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l438 lab=ib}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l439 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 300 0 0 {name=MS12P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l440 lab=b2}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l441 lab=phi1b}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l442 lab=ib}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l443 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} -1350 250 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {std Vt, L=0.5 for low leakage} -1410 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1330 220 0 1 {name=l193 lab=ib}
C {devices/lab_pin.sym} -1370 250 0 0 {name=l194 lab=pd_a}
C {devices/lab_pin.sym} -1330 280 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} -1330 250 0 1 {name=l196 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -1100 250 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {std Vt, L=0.5 for low leakage} -1160 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 220 0 1 {name=l197 lab=vbnc}
C {devices/lab_pin.sym} -1120 250 0 0 {name=l198 lab=pd_a}
C {devices/lab_pin.sym} -1080 280 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} -1080 250 0 1 {name=l200 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -850 250 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {std Vt, L=0.5 for low leakage} -910 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -830 220 0 1 {name=l201 lab=cmc}
C {devices/lab_pin.sym} -870 250 0 0 {name=l202 lab=pd_a}
C {devices/lab_pin.sym} -830 280 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} -830 250 0 1 {name=l204 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -600 250 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {std Vt, L=0.5 for low leakage} -660 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 220 0 1 {name=l205 lab=vdda}
C {devices/lab_pin.sym} -620 250 0 0 {name=l206 lab=pdb_a}
C {devices/lab_pin.sym} -580 280 0 1 {name=l207 lab=vbp}
C {devices/lab_pin.sym} -580 250 0 1 {name=l208 lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} -350 250 0 0 {name=MP5 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {std Vt, L=0.5 for low leakage} -410 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -330 220 0 1 {name=l209 lab=vdda}
C {devices/lab_pin.sym} -370 250 0 0 {name=l210 lab=pdb_a}
C {devices/lab_pin.sym} -330 280 0 1 {name=l211 lab=vbpc}
C {devices/lab_pin.sym} -330 250 0 1 {name=l212 lab=vdda}

T {DIFFERENTIAL LOAD} 1400 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1000 0 0 {name=CL1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {six 0.5 pF units across the outputs band-limit the op-amp part of the noise row to 8.2 uV at ff_hot; half face each way so both outputs see one bottom plate} 1420 -1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=lcl1 lab=outp}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=lcl2 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -1000 0 0 {name=CL2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {as CL1} 1580 -1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 -1030 0 0 {name=lcl3 lab=outp}
C {devices/lab_pin.sym} 1560 -970 0 0 {name=lcl4 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -1000 0 0 {name=CL3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {as CL1} 1740 -1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -1030 0 0 {name=lcl5 lab=outp}
C {devices/lab_pin.sym} 1720 -970 0 0 {name=lcl6 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -1000 0 0 {name=CL4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {as CL1} 1900 -1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -1030 0 0 {name=lcl7 lab=outn}
C {devices/lab_pin.sym} 1880 -970 0 0 {name=lcl8 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -1000 0 0 {name=CL5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {as CL1} 2060 -1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -1030 0 0 {name=lcl9 lab=outn}
C {devices/lab_pin.sym} 2040 -970 0 0 {name=lcl10 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1000 0 0 {name=CL6 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {as CL1} 2220 -1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -1030 0 0 {name=lcl11 lab=outn}
C {devices/lab_pin.sym} 2200 -970 0 0 {name=lcl12 lab=outp}
