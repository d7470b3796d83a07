* ota2 loop gain in the hold, integrate and reset networks of integrator 2

* Integrator 2 half circuits: Cs2 from v1 to the virtual ground, Cf2 from the virtual ground to
* the opposite output, the summer's v2 branch on the output in phase 1, and the reset switch.
* The summer capacitor returns to VCM, its heaviest case. The 1 GH inductors give the floating gates their DC level and are open from 1 kHz up.
.subckt network sump sumn outp outn vcm v1p v1n ph1 ph1b ph2 ph2b rst rstb vdd vss
xs1p v1p bottomp ph1 ph1b vdd vss tg
xs2p bottomp vcm ph2 ph2b vdd vss tg
xcsp topp bottomp sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1
xs3p topp vcm ph1 ph1b vdd vss tg
xs4p topp sumn ph2 ph2b vdd vss tg
xcfp sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xs5p sumn outp rst rstb vdd vss tg
lp sumn outp 1g
xs6p outp summerp ph1 ph1b vdd vss tg
xs7p summerp vcm ph2 ph2b vdd vss tg
xcsump summerp vcm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xs1n v1n bottomn ph1 ph1b vdd vss tg
xs2n bottomn vcm ph2 ph2b vdd vss tg
xcsn topn bottomn sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1
xs3n topn vcm ph1 ph1b vdd vss tg
xs4n topn sump ph2 ph2b vdd vss tg
xcfn sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xs5n sump outn rst rstb vdd vss tg
ln sump outn 1g
xs6n outn summern ph1 ph1b vdd vss tg
xs7n summern vcm ph2 ph2b vdd vss tg
xcsumn summern vcm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
.ends

* Shunts of 1 TOhm and a gmin of 0.1 nS let the operating point of the four copies
* converge at ss_cold. Gmin and source stepping take their iteration limit from itl2: with the
* default 50, the operating point of a mismatch sample at ss_cold did not converge.
.option rshunt=1e12 gmin=1e-10 itl2=500

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vddota vddota 0 {vdd}
vhigh high 0 {vddd}
vcm vcm 0 0.9
* OTA1 holds v1 at the common mode
vv1 v1 0 0.9

* HOLD (PHASE 1)
xnethold sumphold sumnhold outphold outnhold vcm v1 v1 high 0 0 high 0 high vdda 0 network
vinjphold inphold sumphold dc 0 ac 0.5
vinjnhold innhold sumnhold dc 0 ac 0.5 180
iinjphold 0 sumphold dc 0 ac 0
iinjnhold 0 sumnhold dc 0 ac 0
vrefhold refhold 0 0.9 ac 0
* The bias cell's ib1 output feeds OTA1's diode (MB1), modelled by a kit device of its size. It only
* keeps the ib1 mirror in saturation, and no figure here depends on its exact size.
xbiashold dummyhold ibhold 0 vdda vdda 0 bias
xdummyhold dummyhold dummyhold 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotahold inphold innhold outphold outnhold refhold ibhold 0 vddota vddota 0 ota2

* INTEGRATE (PHASE 2)
xnetint sumpint sumnint outpint outnint vcm v1 v1 0 high high 0 0 high vdda 0 network
vinjpint inpint sumpint dc 0 ac 0.5
vinjnint innint sumnint dc 0 ac 0.5 180
iinjpint 0 sumpint dc 0 ac 0
iinjnint 0 sumnint dc 0 ac 0
vrefint refint 0 0.9 ac 0
xbiasint dummyint ibint 0 vdda vdda 0 bias
xdummyint dummyint dummyint 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotaint inpint innint outpint outnint refint ibint 0 vdda vdda 0 ota2

* RESET IN PHASE 1
xnetreset sumpreset sumnreset outpreset outnreset vcm v1 v1 high 0 0 high high 0 vdda 0 network
vinjpreset inpreset sumpreset dc 0 ac 0.5
vinjnreset innreset sumnreset dc 0 ac 0.5 180
iinjpreset 0 sumpreset dc 0 ac 0
iinjnreset 0 sumnreset dc 0 ac 0
vrefreset refreset 0 0.9 ac 0
xbiasreset dummyreset ibreset 0 vdda vdda 0 bias
xdummyreset dummyreset dummyreset 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotareset inpreset innreset outpreset outnreset refreset ibreset 0 vdda vdda 0 ota2

* OPEN LOOP: DC feedback through L, AC drive through C
* The sources in the DC feedback set the differential output for the gain at the swing edges.
lopenp outpopen ofsp 1g
vofsp ofsp innopen 0
lopenn outnopen ofsn 1g
vofsn ofsn inpopen 0
copenp inpopen drivep 1
copenn innopen driven 1
vdrivep drivep vcm dc 0 ac 0.5
vdriven driven vcm dc 0 ac 0.5 180
xbiasopen dummyopen ibopen 0 vdda vdda 0 bias
xdummyopen dummyopen dummyopen 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotaopen inpopen innopen outpopen outnopen vcm ibopen 0 vdda vdda 0 ota2
xloadp outpopen vcm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xloadn outnopen vcm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

.control
save v(sumphold) v(sumnhold) v(inphold) v(innhold) i(vinjphold) i(vinjnhold) v(xotahold.sense) v(refhold)
save v(sumpint) v(sumnint) v(inpint) v(innint) i(vinjpint) i(vinjnint) v(xotaint.sense) v(refint)
save v(sumpreset) v(sumnreset) v(inpreset) v(innreset) i(vinjpreset) i(vinjnreset) v(xotareset.sense) v(refreset)
save v(outpopen) v(outnopen) v(inpopen) v(innopen) i(vddota) i(vdda)

* SUPPLY CURRENT OF ONE OTA, BIAS CELL EXCLUDED
op
let idd_ua = -1e6*i(vddota)
print idd_ua

* VOLTAGE INJECTION
ac dec 40 1k 1g
let tvhold = -(v(sumphold)-v(sumnhold))/(v(inphold)-v(innhold))
let tvint = -(v(sumpint)-v(sumnint))/(v(inpint)-v(innint))
let tvreset = -(v(sumpreset)-v(sumnreset))/(v(inpreset)-v(innreset))

* CURRENT INJECTION
alter @vinjphold[acmag]=0
alter @vinjnhold[acmag]=0
alter @vinjpint[acmag]=0
alter @vinjnint[acmag]=0
alter @vinjpreset[acmag]=0
alter @vinjnreset[acmag]=0
alter @iinjphold[acmag]=0.5
alter @iinjnhold[acmag]=0.5
alter @iinjnhold[acphase]=180
alter @iinjpint[acmag]=0.5
alter @iinjnint[acmag]=0.5
alter @iinjnint[acphase]=180
alter @iinjpreset[acmag]=0.5
alter @iinjnreset[acmag]=0.5
alter @iinjnreset[acphase]=180
ac dec 40 1k 1g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let fwdhold = i(vinjnhold)-i(vinjphold)
let tihold = (1-fwdhold)/fwdhold
let thold = (ac1.tvhold*tihold - 1)/(ac1.tvhold + tihold + 2)
let fwdint = i(vinjnint)-i(vinjpint)
let tiint = (1-fwdint)/fwdint
let tint = (ac1.tvint*tiint - 1)/(ac1.tvint + tiint + 2)
let fwdreset = i(vinjnreset)-i(vinjpreset)
let tireset = (1-fwdreset)/fwdreset
let treset = (ac1.tvreset*tireset - 1)/(ac1.tvreset + tireset + 2)
* FEEDBACK FACTORS
* Loop gain over the open-loop copy's gain at 1 kHz. Every load is capacitive, so both gains
* share the Miller pole there and their ratio is beta.
let aopen = (v(outpopen)-v(outnopen))/(v(inpopen)-v(innopen))
let beta_hold = mag(thold[0])/mag(aopen[0])
let beta_integrate = mag(tint[0])/mag(aopen[0])
let beta_reset = mag(treset[0])/mag(aopen[0])
print beta_hold beta_integrate beta_reset
let dbhold = db(thold)
let phhold = 180/pi*ph(thold)
let dbint = db(tint)
let phint = 180/pi*ph(tint)
let dbreset = db(treset)
let phreset = 180/pi*ph(treset)
meas ac ugfhold when dbhold=0 fall=1
meas ac anglehold find phhold at=ugfhold
meas ac ugfint when dbint=0 fall=1
meas ac angleint find phint at=ugfint
meas ac ugfreset when dbreset=0 fall=1
meas ac anglereset find phreset at=ugfreset
* Phases are wrapped to +-180 deg, so a margin above 180 is a wrap of a negative one.
let pm_hold_deg = 180 + anglehold
if pm_hold_deg > 180
  let pm_hold_deg = pm_hold_deg - 360
end
let pm_integrate_deg = 180 + angleint
if pm_integrate_deg > 180
  let pm_integrate_deg = pm_integrate_deg - 360
end
let pm_reset_deg = 180 + anglereset
if pm_reset_deg > 180
  let pm_reset_deg = pm_reset_deg - 360
end
let pm_deg = pm_hold_deg
if pm_integrate_deg < pm_deg
  let pm_deg = pm_integrate_deg
end
if pm_reset_deg < pm_deg
  let pm_deg = pm_reset_deg
end
let ugf_hold_mhz = ugfhold/1e6
let ugf_integrate_mhz = ugfint/1e6
let ugf_reset_mhz = ugfreset/1e6
print pm_deg pm_hold_deg pm_integrate_deg pm_reset_deg ugf_hold_mhz ugf_integrate_mhz ugf_reset_mhz

* COMMON-MODE LOOP
* The reference input and the sensed common mode meet at the CMFB pair, so the sensed node
* follows the reference as T/(1 + T).
alter @iinjphold[acmag]=0
alter @iinjnhold[acmag]=0
alter @iinjpint[acmag]=0
alter @iinjnint[acmag]=0
alter @iinjpreset[acmag]=0
alter @iinjnreset[acmag]=0
alter @vrefhold[acmag]=1
alter @vrefint[acmag]=1
alter @vrefreset[acmag]=1
ac dec 40 1k 1g
let cmhold = v(xotahold.sense)/(v(refhold)-v(xotahold.sense))
let cmint = v(xotaint.sense)/(v(refint)-v(xotaint.sense))
let cmreset = v(xotareset.sense)/(v(refreset)-v(xotareset.sense))
let cmdbhold = db(cmhold)
let cmphhold = 180/pi*ph(cmhold)
let cmdbint = db(cmint)
let cmphint = 180/pi*ph(cmint)
let cmdbreset = db(cmreset)
let cmphreset = 180/pi*ph(cmreset)
meas ac cmugfhold when cmdbhold=0 fall=1
meas ac cmanglehold find cmphhold at=cmugfhold
meas ac cmugfint when cmdbint=0 fall=1
meas ac cmangleint find cmphint at=cmugfint
meas ac cmugfreset when cmdbreset=0 fall=1
meas ac cmanglereset find cmphreset at=cmugfreset
let cm_pm_hold_deg = 180 + cmanglehold
if cm_pm_hold_deg > 180
  let cm_pm_hold_deg = cm_pm_hold_deg - 360
end
let cm_pm_integrate_deg = 180 + cmangleint
if cm_pm_integrate_deg > 180
  let cm_pm_integrate_deg = cm_pm_integrate_deg - 360
end
let cm_pm_reset_deg = 180 + cmanglereset
if cm_pm_reset_deg > 180
  let cm_pm_reset_deg = cm_pm_reset_deg - 360
end
let cm_pm_deg = cm_pm_hold_deg
if cm_pm_integrate_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_integrate_deg
end
if cm_pm_reset_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_reset_deg
end
let cm_ugf_hold_mhz = cmugfhold/1e6
print cm_pm_deg cm_pm_hold_deg cm_pm_integrate_deg cm_pm_reset_deg cm_ugf_hold_mhz

* OPEN-LOOP GAIN
ac lin 1 10 10
let gain_db = db((v(outpopen)-v(outnopen))/(v(inpopen)-v(innopen)))
print gain_db

* GAIN AT THE EDGES OF THE SWING
* v2 reaches 0.78 FS (0.702 V differential) for DC inputs up to 0.9 FS, so the edges are taken
* there. The DC feedback puts the differential output at vofsp - vofsn.
alter vofsp dc = 0.351
alter vofsn dc = -0.351
op
let vdiff = v(outpopen)-v(outnopen)
set opplot = $curplot
ac lin 1 10 10
let gain_swing_pos_db = db((v(outpopen)-v(outnopen))/(v(inpopen)-v(innopen)))
let out_diff_swing_pos_v = {$opplot}.vdiff
print gain_swing_pos_db out_diff_swing_pos_v
alter vofsp dc = -0.351
alter vofsn dc = 0.351
op
let vdiff = v(outpopen)-v(outnopen)
set opplot = $curplot
ac lin 1 10 10
let gain_swing_neg_db = db((v(outpopen)-v(outnopen))/(v(inpopen)-v(innopen)))
let out_diff_swing_neg_v = {$opplot}.vdiff
print gain_swing_neg_db out_diff_swing_neg_v

.endc

.end
