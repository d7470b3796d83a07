* ota2 loop gain in the hold, integrate and reset networks of integrators 2 and 3, in both modes

* Integrator half circuits: Cs2 from the input to the virtual ground, Cf2 from the virtual ground to
* the opposite output, and the reset switch. The 1 GH inductors give the floating gates their DC
* level and are open from 1 kHz up. The loads on the outputs follow.
.subckt network sump sumn outp outn vcm v1p v1n ph1 ph1b ph2 ph2b rst rstb vdd vss
xs1p v1p bottomp ph1 ph1b vdd vss tg
xs2p bottomp vcm ph2 ph2b vdd vss tg
xcsp topp bottomp sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1
xs3p topp vcm ph1 ph1b vdd vss tg
xs4p topp sumn ph2 ph2b vdd vss tg
xcfp sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xs5p sumn outp rst rstb vdd vss tg
lp sumn outp 1g
xs1n v1n bottomn ph1 ph1b vdd vss tg
xs2n bottomn vcm ph2 ph2b vdd vss tg
xcsn topn bottomn sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1
xs3n topn vcm ph1 ph1b vdd vss tg
xs4n topn sump ph2 ph2b vdd vss tg
xcfn sump outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xs5n sump outn rst rstb vdd vss tg
ln sump outn 1g
cwop outp vss 20f
cwon outn vss 20f
.ends

* LOADS
* The summer's units return to VCM here, their heaviest case: in the circuit they meet the other
* units in series through the floating top plates. Wire loads as in the summer and the top cell.
* Integrator 2 in second-order mode: the summer's 9 and 7 v2 units, and integrator 3's open S1
.subckt load2 outp outn vcm ph1 ph1b ph2 ph2b vdd vss
xbranchp outp vcm ph1 ph1b ph2 ph2b vss vdd vdd vss v2branch
xbranchn outn vcm ph1 ph1b ph2 ph2b vss vdd vdd vss v2branch
xnextp outp vcm vss vdd ph1 ph1b ph2 ph2b vdd vss nextinput
xnextn outn vcm vss vdd ph1 ph1b ph2 ph2b vdd vss nextinput
.ends

* Integrator 2 in third-order mode: the summer's 9 v2 units, and integrator 3's Cs2 in phi1
.subckt load3 outp outn vcm ph1 ph1b ph2 ph2b vdd vss
xbranchp outp vcm ph1 ph1b ph2 ph2b vdd vss vdd vss v2branch
xbranchn outn vcm ph1 ph1b ph2 ph2b vdd vss vdd vss v2branch
xnextp outp vcm ph1 ph1b ph1 ph1b ph2 ph2b vdd vss nextinput
xnextn outn vcm ph1 ph1b ph1 ph1b ph2 ph2b vdd vss nextinput
.ends

* Integrator 3 in third-order mode: the summer's 5 v3 units behind their static switch
.subckt loadint3 outp outn vcm ph1 ph1b ph2 ph2b vdd vss
xbranchp outp vcm ph1 ph1b ph2 ph2b vdd vss v3branch
xbranchn outn vcm ph1 ph1b ph2 ph2b vdd vss v3branch
.ends

.subckt v2branch out vcm ph1 ph1b ph2 ph2b m3 m3b vdd vss
xs out b ph1 ph1b vdd vss tg
xr b vcm ph2 ph2b vdd vss tg
xc b vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=9
xm b b2 m3b m3 vdd vss tg
xk b2 vcm m3 m3b vdd vss tg
xc2 b2 vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=7
cwout out vss 15f
cwb b vss 10f
cwb2 b2 vss 8f
.ends

.subckt v3branch out vcm ph1 ph1b ph2 ph2b vdd vss
xm out c vdd vss vdd vss tg
xs c b ph1 ph1b vdd vss tg
xr b vcm ph2 ph2b vdd vss tg
xk b vcm vss vdd vdd vss tg
xc b vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=5
cwout out vss 5f
cwb b vss 5f
.ends

* Integrator 3's input half: S1 on its gated phase, S3 on phi1e, S2 and S4 on phi2. Its virtual
* ground is at VCM for this load.
.subckt nextinput in vcm s1 s1b ph1 ph1b ph2 ph2b vdd vss
xs1 in a s1 s1b vdd vss tg
xs2 a vcm ph2 ph2b vdd vss tg
xcs a b sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xs3 b vcm ph1 ph1b vdd vss tg
xs4 b vcm ph2 ph2b vdd vss tg
cwa a vss 10f
cwb b vss 10f
.ends

* Shunts of 1 TOhm and a gmin of 0.1 nS let the operating point of the copies converge at
* ss_cold. Gmin and source stepping take their iteration limit from itl2: with the default 50, the
* operating point of a mismatch sample at ss_cold did not converge.
.option rshunt=1e12 gmin=1e-10 itl2=500

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vddota vddota 0 {vdd}
vhigh high 0 {vddd}
vcm vcm 0 0.9
* The previous stage holds the input at the common mode
vv1 v1 0 0.9

* The bias cell's ib1 output feeds OTA1's diode (MB1), and the output of the other OTA2 an OTA2
* diode (M11), each modelled by a kit device of its size. They only keep the mirrors in
* saturation, and no figure here depends on their exact size. Integrator 3's OTA takes ib3
* without its bias switch, which drops under 0.1 V and leaves the mirror saturated.

* INTEGRATOR 2, SECOND-ORDER MODE: HOLD (PHASE 1)
xnethold sumphold sumnhold outphold outnhold vcm v1 v1 high 0 0 high 0 high vdda 0 network
xloadhold outphold outnhold vcm high 0 0 high vdda 0 load2
vinjphold inphold sumphold dc 0 ac 0.5
vinjnhold innhold sumnhold dc 0 ac 0.5 180
iinjphold 0 sumphold dc 0 ac 0
iinjnhold 0 sumnhold dc 0 ac 0
vrefhold refhold 0 0.9 ac 0
xbiashold dummyhold ibhold ib3hold 0 vdda vdda 0 bias
xdummyhold dummyhold dummyhold 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotahold inphold innhold outphold outnhold refhold ibhold 0 vddota vddota 0 ota2

* INTEGRATOR 2, SECOND-ORDER MODE: INTEGRATE (PHASE 2)
xnetint sumpint sumnint outpint outnint vcm v1 v1 0 high high 0 0 high vdda 0 network
xloadint outpint outnint vcm 0 high high 0 vdda 0 load2
vinjpint inpint sumpint dc 0 ac 0.5
vinjnint innint sumnint dc 0 ac 0.5 180
iinjpint 0 sumpint dc 0 ac 0
iinjnint 0 sumnint dc 0 ac 0
vrefint refint 0 0.9 ac 0
xbiasint dummyint ibint ib3int 0 vdda vdda 0 bias
xdummyint dummyint dummyint 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotaint inpint innint outpint outnint refint ibint 0 vdda vdda 0 ota2

* INTEGRATOR 2, SECOND-ORDER MODE: RESET IN PHASE 1
xnetreset sumpreset sumnreset outpreset outnreset vcm v1 v1 high 0 0 high high 0 vdda 0 network
xloadreset outpreset outnreset vcm high 0 0 high vdda 0 load2
vinjpreset inpreset sumpreset dc 0 ac 0.5
vinjnreset innreset sumnreset dc 0 ac 0.5 180
iinjpreset 0 sumpreset dc 0 ac 0
iinjnreset 0 sumnreset dc 0 ac 0
vrefreset refreset 0 0.9 ac 0
xbiasreset dummyreset ibreset ib3reset 0 vdda vdda 0 bias
xdummyreset dummyreset dummyreset 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotareset inpreset innreset outpreset outnreset refreset ibreset 0 vdda vdda 0 ota2

* INTEGRATOR 2, THIRD-ORDER MODE: HOLD
xnethold_mode3 sumphold_mode3 sumnhold_mode3 outphold_mode3 outnhold_mode3 vcm v1 v1 high 0 0 high 0 high vdda 0 network
xloadhold_mode3 outphold_mode3 outnhold_mode3 vcm high 0 0 high vdda 0 load3
vinjphold_mode3 inphold_mode3 sumphold_mode3 dc 0 ac 0.5
vinjnhold_mode3 innhold_mode3 sumnhold_mode3 dc 0 ac 0.5 180
iinjphold_mode3 0 sumphold_mode3 dc 0 ac 0
iinjnhold_mode3 0 sumnhold_mode3 dc 0 ac 0
vrefhold_mode3 refhold_mode3 0 0.9 ac 0
xbiashold_mode3 dummyhold_mode3 ibhold_mode3 ib3hold_mode3 0 vdda vdda 0 bias
xdummyhold_mode3 dummyhold_mode3 dummyhold_mode3 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdummy3hold_mode3 ib3hold_mode3 ib3hold_mode3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xotahold_mode3 inphold_mode3 innhold_mode3 outphold_mode3 outnhold_mode3 refhold_mode3 ibhold_mode3 0 vdda vdda 0 ota2

* INTEGRATOR 2, THIRD-ORDER MODE: INTEGRATE
xnetint_mode3 sumpint_mode3 sumnint_mode3 outpint_mode3 outnint_mode3 vcm v1 v1 0 high high 0 0 high vdda 0 network
xloadint_mode3 outpint_mode3 outnint_mode3 vcm 0 high high 0 vdda 0 load3
vinjpint_mode3 inpint_mode3 sumpint_mode3 dc 0 ac 0.5
vinjnint_mode3 innint_mode3 sumnint_mode3 dc 0 ac 0.5 180
iinjpint_mode3 0 sumpint_mode3 dc 0 ac 0
iinjnint_mode3 0 sumnint_mode3 dc 0 ac 0
vrefint_mode3 refint_mode3 0 0.9 ac 0
xbiasint_mode3 dummyint_mode3 ibint_mode3 ib3int_mode3 0 vdda vdda 0 bias
xdummyint_mode3 dummyint_mode3 dummyint_mode3 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdummy3int_mode3 ib3int_mode3 ib3int_mode3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xotaint_mode3 inpint_mode3 innint_mode3 outpint_mode3 outnint_mode3 refint_mode3 ibint_mode3 0 vdda vdda 0 ota2

* INTEGRATOR 2, THIRD-ORDER MODE: RESET IN PHASE 1
xnetreset_mode3 sumpreset_mode3 sumnreset_mode3 outpreset_mode3 outnreset_mode3 vcm v1 v1 high 0 0 high high 0 vdda 0 network
xloadreset_mode3 outpreset_mode3 outnreset_mode3 vcm high 0 0 high vdda 0 load3
vinjpreset_mode3 inpreset_mode3 sumpreset_mode3 dc 0 ac 0.5
vinjnreset_mode3 innreset_mode3 sumnreset_mode3 dc 0 ac 0.5 180
iinjpreset_mode3 0 sumpreset_mode3 dc 0 ac 0
iinjnreset_mode3 0 sumnreset_mode3 dc 0 ac 0
vrefreset_mode3 refreset_mode3 0 0.9 ac 0
xbiasreset_mode3 dummyreset_mode3 ibreset_mode3 ib3reset_mode3 0 vdda vdda 0 bias
xdummyreset_mode3 dummyreset_mode3 dummyreset_mode3 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdummy3reset_mode3 ib3reset_mode3 ib3reset_mode3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xotareset_mode3 inpreset_mode3 innreset_mode3 outpreset_mode3 outnreset_mode3 refreset_mode3 ibreset_mode3 0 vdda vdda 0 ota2

* INTEGRATOR 3: HOLD
xnethold_int3 sumphold_int3 sumnhold_int3 outphold_int3 outnhold_int3 vcm v1 v1 high 0 0 high 0 high vdda 0 network
xloadhold_int3 outphold_int3 outnhold_int3 vcm high 0 0 high vdda 0 loadint3
vinjphold_int3 inphold_int3 sumphold_int3 dc 0 ac 0.5
vinjnhold_int3 innhold_int3 sumnhold_int3 dc 0 ac 0.5 180
iinjphold_int3 0 sumphold_int3 dc 0 ac 0
iinjnhold_int3 0 sumnhold_int3 dc 0 ac 0
vrefhold_int3 refhold_int3 0 0.9 ac 0
xbiashold_int3 dummyhold_int3 ib2hold_int3 ibhold_int3 0 vdda vdda 0 bias
xdummyhold_int3 dummyhold_int3 dummyhold_int3 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdummy2hold_int3 ib2hold_int3 ib2hold_int3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xotahold_int3 inphold_int3 innhold_int3 outphold_int3 outnhold_int3 refhold_int3 ibhold_int3 0 vdda vdda 0 ota2

* INTEGRATOR 3: INTEGRATE
xnetint_int3 sumpint_int3 sumnint_int3 outpint_int3 outnint_int3 vcm v1 v1 0 high high 0 0 high vdda 0 network
xloadint_int3 outpint_int3 outnint_int3 vcm 0 high high 0 vdda 0 loadint3
vinjpint_int3 inpint_int3 sumpint_int3 dc 0 ac 0.5
vinjnint_int3 innint_int3 sumnint_int3 dc 0 ac 0.5 180
iinjpint_int3 0 sumpint_int3 dc 0 ac 0
iinjnint_int3 0 sumnint_int3 dc 0 ac 0
vrefint_int3 refint_int3 0 0.9 ac 0
xbiasint_int3 dummyint_int3 ib2int_int3 ibint_int3 0 vdda vdda 0 bias
xdummyint_int3 dummyint_int3 dummyint_int3 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdummy2int_int3 ib2int_int3 ib2int_int3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xotaint_int3 inpint_int3 innint_int3 outpint_int3 outnint_int3 refint_int3 ibint_int3 0 vdda vdda 0 ota2

* INTEGRATOR 3: RESET IN PHASE 1
xnetreset_int3 sumpreset_int3 sumnreset_int3 outpreset_int3 outnreset_int3 vcm v1 v1 high 0 0 high high 0 vdda 0 network
xloadreset_int3 outpreset_int3 outnreset_int3 vcm high 0 0 high vdda 0 loadint3
vinjpreset_int3 inpreset_int3 sumpreset_int3 dc 0 ac 0.5
vinjnreset_int3 innreset_int3 sumnreset_int3 dc 0 ac 0.5 180
iinjpreset_int3 0 sumpreset_int3 dc 0 ac 0
iinjnreset_int3 0 sumnreset_int3 dc 0 ac 0
vrefreset_int3 refreset_int3 0 0.9 ac 0
xbiasreset_int3 dummyreset_int3 ib2reset_int3 ibreset_int3 0 vdda vdda 0 bias
xdummyreset_int3 dummyreset_int3 dummyreset_int3 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdummy2reset_int3 ib2reset_int3 ib2reset_int3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xotareset_int3 inpreset_int3 innreset_int3 outpreset_int3 outnreset_int3 refreset_int3 ibreset_int3 0 vdda vdda 0 ota2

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
xbiasopen dummyopen ibopen ib3open 0 vdda vdda 0 bias
xdummyopen dummyopen dummyopen 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xotaopen inpopen innopen outpopen outnopen vcm ibopen 0 vdda vdda 0 ota2
xloadp outpopen vcm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xloadn outnopen vcm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

.control
* Networks: integrator 2 in second-order mode (hold, int, reset), integrator 2 in third-order
* mode (_mode3) and integrator 3 (_int3)
set networks = ( hold int reset hold_mode3 int_mode3 reset_mode3 hold_int3 int_int3 reset_int3 )
foreach net $networks
  save v(sump{$net}) v(sumn{$net}) v(inp{$net}) v(inn{$net}) i(vinjp{$net}) i(vinjn{$net}) v(xota{$net}.sense) v(ref{$net})
end
save v(outpopen) v(outnopen) v(inpopen) v(innopen) i(vddota) i(vdda)

* SUPPLY CURRENT OF ONE OTA, BIAS CELL EXCLUDED
op
let idd_ua = -1e6*i(vddota)
print idd_ua

* VOLTAGE INJECTION
ac dec 40 1k 1g
foreach net $networks
  let tv{$net} = -(v(sump{$net})-v(sumn{$net}))/(v(inp{$net})-v(inn{$net}))
end

* CURRENT INJECTION
foreach net $networks
  alter @vinjp{$net}[acmag]=0
  alter @vinjn{$net}[acmag]=0
  alter @iinjp{$net}[acmag]=0.5
  alter @iinjn{$net}[acmag]=0.5
  alter @iinjn{$net}[acphase]=180
end
ac dec 40 1k 1g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2). Every load is capacitive, so the loop gain over the
* open-loop copy's gain at 1 kHz, where both share the Miller pole, is beta. Phases are wrapped
* to +-180 deg, so a margin above 180 is a wrap of a negative one.
let aopen = (v(outpopen)-v(outnopen))/(v(inpopen)-v(innopen))
foreach net $networks
  let fwd = i(vinjn{$net})-i(vinjp{$net})
  let ti = (1-fwd)/fwd
  let t{$net} = (ac1.tv{$net}*ti - 1)/(ac1.tv{$net} + ti + 2)
  let db{$net} = db(t{$net})
  let ph{$net} = 180/pi*ph(t{$net})
  meas ac ugf{$net} when db{$net}=0 fall=1
  meas ac angle{$net} find ph{$net} at=ugf{$net}
  let margin = 180 + angle{$net}
  if margin > 180
    let margin = margin - 360
  end
  let pm_{$net}_deg = margin
  let ugf_{$net}_mhz = ugf{$net}/1e6
  let beta_{$net} = mag(t{$net}[0])/mag(aopen[0])
end
let beta_integrate = beta_int
let pm_integrate_deg = pm_int_deg
let ugf_integrate_mhz = ugf_int_mhz
let beta_integrate_mode3 = beta_int_mode3
let pm_integrate_mode3_deg = pm_int_mode3_deg
let ugf_integrate_mode3_mhz = ugf_int_mode3_mhz
let beta_integrate_int3 = beta_int_int3
let pm_integrate_int3_deg = pm_int_int3_deg
let ugf_integrate_int3_mhz = ugf_int_int3_mhz
print beta_hold beta_integrate beta_reset beta_hold_mode3 beta_integrate_mode3 beta_reset_mode3
print beta_hold_int3 beta_integrate_int3 beta_reset_int3
print pm_hold_deg pm_integrate_deg pm_reset_deg pm_hold_mode3_deg pm_integrate_mode3_deg pm_reset_mode3_deg
print pm_hold_int3_deg pm_integrate_int3_deg pm_reset_int3_deg
print ugf_hold_mhz ugf_integrate_mhz ugf_reset_mhz ugf_hold_mode3_mhz ugf_integrate_mode3_mhz ugf_reset_mode3_mhz
print ugf_hold_int3_mhz ugf_integrate_int3_mhz ugf_reset_int3_mhz
let pm_deg = pm_hold_deg
foreach net $networks
  let margin = pm_{$net}_deg
  if margin < pm_deg
    let pm_deg = margin
  end
end
print pm_deg

* COMMON-MODE LOOP
* The reference input and the sensed common mode meet at the CMFB pair, so the sensed node
* follows the reference as T/(1 + T).
foreach net $networks
  alter @iinjp{$net}[acmag]=0
  alter @iinjn{$net}[acmag]=0
  alter @vref{$net}[acmag]=1
end
ac dec 40 1k 1g
foreach net $networks
  let cm{$net} = v(xota{$net}.sense)/(v(ref{$net})-v(xota{$net}.sense))
  let cmdb{$net} = db(cm{$net})
  let cmph{$net} = 180/pi*ph(cm{$net})
  meas ac cmugf{$net} when cmdb{$net}=0 fall=1
  meas ac cmangle{$net} find cmph{$net} at=cmugf{$net}
  let margin = 180 + cmangle{$net}
  if margin > 180
    let margin = margin - 360
  end
  let cm_pm_{$net}_deg = margin
end
let cm_pm_integrate_deg = cm_pm_int_deg
let cm_pm_integrate_mode3_deg = cm_pm_int_mode3_deg
let cm_pm_integrate_int3_deg = cm_pm_int_int3_deg
let cm_ugf_hold_mhz = cmugfhold/1e6
print cm_pm_hold_deg cm_pm_integrate_deg cm_pm_reset_deg cm_pm_hold_mode3_deg cm_pm_integrate_mode3_deg cm_pm_reset_mode3_deg
print cm_pm_hold_int3_deg cm_pm_integrate_int3_deg cm_pm_reset_int3_deg cm_ugf_hold_mhz
let cm_pm_deg = cm_pm_hold_deg
foreach net $networks
  let margin = cm_pm_{$net}_deg
  if margin < cm_pm_deg
    let cm_pm_deg = margin
  end
end
print cm_pm_deg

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
