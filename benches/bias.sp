* bias start-up after pd release and on a supply ramp

* Gear integration: the trapezoidal rule leaves a slowly decaying error of about 3%
* in the sensed output current after the fast start-up edge.
.option method=gear

* PD RELEASE AT FULL SUPPLY
vdda1 vdda1 0 {vdd}
vddd1 vddd1 0 {vddd}
vpd1 pd_source1 0 pulse({vddd} 0 2u 1n 1n 1 2)
rpd1 pd_source1 pd1 1k
xshift1 pd1 pd_a1 pdb_a1 vddd1 vdda1 0 levelshift
xbias1 ib1_1 ib2_1 ib3_1 pd_a1 pdb_a1 vdda1 0 bias
vsense11 ib1_1 diode11 0
vsense21 ib2_1 diode21 0
vsense31 ib3_1 diode31 0
* the input diodes of OTA1 (ib1) and of both OTA2 (ib2, ib3) as the loads
xdiode11 diode11 diode11 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode21 diode21 diode21 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xdiode31 diode31 diode31 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* SUPPLY RAMP WITH PD LOW
vdda2 vdda2 0 pwl(0 0 10u {vdd})
vddd2 vddd2 0 pwl(0 0 10u {vddd})
rpd2 0 pd2 1k
xshift2 pd2 pd_a2 pdb_a2 vddd2 vdda2 0 levelshift
xbias2 ib1_2 ib2_2 ib3_2 pd_a2 pdb_a2 vdda2 0 bias
vsense12 ib1_2 diode12 0
vsense22 ib2_2 diode22 0
vsense32 ib3_2 diode32 0
xdiode12 diode12 diode12 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode22 diode22 diode22 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xdiode32 diode32 diode32 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

.control
save v(vddd1) v(vdda1) v(pd1) v(vdda2) i(vdda1) i(vsense11) i(vsense21) i(vsense31) i(vsense12) i(vsense22) i(vsense32)
tran 2n 20u

* FINAL VALUES
meas tran ifinal11 avg i(vsense11) from=18u to=20u
meas tran ifinal21 avg i(vsense21) from=18u to=20u
meas tran ifinal31 avg i(vsense31) from=18u to=20u
meas tran ifinal12 avg i(vsense12) from=18u to=20u
meas tran ifinal22 avg i(vsense22) from=18u to=20u
meas tran ifinal32 avg i(vsense32) from=18u to=20u
meas tran isupply avg i(vdda1) from=18u to=20u

* EVENTS
let vhalf = 0.5*v(vddd1)[0]
let v90 = 0.9*v(vdda1)[0]
meas tran tfall when v(pd1)=vhalf fall=1
meas tran tramp when v(vdda2)=v90 rise=1
let i95_11 = 0.95*ifinal11
let i95_21 = 0.95*ifinal21
let i95_31 = 0.95*ifinal31
let i95_12 = 0.95*ifinal12
let i95_22 = 0.95*ifinal22
let i95_32 = 0.95*ifinal32
meas tran tstart11 when i(vsense11)=i95_11 rise=last
meas tran tstart21 when i(vsense21)=i95_21 rise=last
meas tran tstart31 when i(vsense31)=i95_31 rise=last
meas tran tstart12 when i(vsense12)=i95_12 rise=last
meas tran tstart22 when i(vsense22)=i95_22 rise=last
meas tran tstart32 when i(vsense32)=i95_32 rise=last

* FIGURES
let tlate1 = tstart11
if tstart21 > tlate1
  let tlate1 = tstart21
end
if tstart31 > tlate1
  let tlate1 = tstart31
end
let tlate2 = tstart12
if tstart22 > tlate2
  let tlate2 = tstart22
end
if tstart32 > tlate2
  let tlate2 = tstart32
end
let start_pd_us = 1e6*(tlate1 - tfall)
let start_ramp_us = 0
if tlate2 > tramp
  let start_ramp_us = 1e6*(tlate2 - tramp)
end
let start_us = start_pd_us
if start_ramp_us > start_pd_us
  let start_us = start_ramp_us
end
let ib1_ua = 1e6*ifinal11
let ib2_ua = 1e6*ifinal21
let ib3_ua = 1e6*ifinal31
let idd_ua = -1e6*isupply
print start_us start_pd_us start_ramp_us ib1_ua ib2_ua ib3_ua idd_ua
.endc

.end
