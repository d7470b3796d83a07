ota1 loop gain in the hold, integrate and reset networks of integrator 1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
* OTA1 supply current alone
vsota vdda vdda_ota 0
vddd vdddn 0 {vddd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 50k
ccm vcm 0 4p
vrefp refpsrc 0 1.35
rrefp refpsrc refp 50
vrefn refnsrc 0 0.45
rrefn refnsrc refn 50
vinsrc vinsrc 0 0.9
rina vinsrc vina 1k
rinb vinsrc vinb 1k

* BIAS
* The second output feeds OTA2's diode, modelled by a kit device of its size. The third is left
* open, as integrator 3's bias switch leaves it in second-order mode.
xbias ibs ib2out ib3out pd_a pdb_a vdda 0 bias
xdiode2 ib2out ib2out 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
vsib ibs ib 0

* Power-down inactive
vpd pdsrc 0 0
rpd pdsrc pd_a 1k
vpdb pdbsrc 0 {vdd}
rpdb pdbsrc pdb_a 1k

* SWITCH CONTROLS
* Static levels through 1k, set per network in the control section
vc1 c1s 0 0
rc1 c1s c1 1k
vc1b c1bs 0 {vddd}
rc1b c1bs c1b 1k
vc2 c2s 0 0
rc2 c2s c2 1k
vc2b c2bs 0 {vddd}
rc2b c2bs c2b 1k
vcr crs 0 0
rcr crs cr 1k
vcrb crbs 0 {vddd}
rcrb crbs crb 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm ib c1 c1b c2 c2b pd_a pdb_a vdda_ota 0 ota1

* LOOP PROBES
* Series voltage and shunt current injection at each OTA input
vza inp ga dc 0 ac 0
iza 0 inp dc 0 ac 0
vzb inn gb dc 0 ac 0
izb 0 inn dc 0 ac 0

* INTEGRATOR 1 NETWORK, SIDE A (gate inp, fed back from outn)
xcfa outn ya sky130_fd_pr__cap_mim_m3_1 W=55 L=55 MF=1
xccdsa ga xa sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xcsa xa ia sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xs5a ya ga c1 c1b vdda 0 tg
xs4a ya xa c2 c2b vdda 0 tg
xs3a xa vcm c1 c1b vdda 0 tg
xs1a ia vina c1 c1b vdda 0 tg
xdaca ia refp c2 c2b vdda 0 tg
xrsta outn ya cr crb vdda 0 tg
cwya ya 0 10f
cwga ga 0 10f
cwxa xa 0 10f
cwia ia 0 10f

* INTEGRATOR 1 NETWORK, SIDE B (gate inn, fed back from outp)
xcfb outp yb sky130_fd_pr__cap_mim_m3_1 W=55 L=55 MF=1
xccdsb gb xb sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xcsb xb ib2 sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xs5b yb gb c1 c1b vdda 0 tg
xs4b yb xb c2 c2b vdda 0 tg
xs3b xb vcm c1 c1b vdda 0 tg
xs1b ib2 vinb c1 c1b vdda 0 tg
xdacb ib2 refn c2 c2b vdda 0 tg
xrstb outp yb cr crb vdda 0 tg
cwyb yb 0 10f
cwgb gb 0 10f
cwxb xb 0 10f
cwib ib2 0 10f

* OUTPUT LOADS: integrator 2 sampling cap and the summer's v1 branch
xs2p outp s2p c1 c1b vdda 0 tg
xs2pr s2p vcm c2 c2b vdda 0 tg
xc2p s2p vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xsmp outp smp c1 c1b vdda 0 tg
xsmpr smp vcm c2 c2b vdda 0 tg
xcsmp smp vcm sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xs2n outn s2n c1 c1b vdda 0 tg
xs2nr s2n vcm c2 c2b vdda 0 tg
xc2n s2n vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xsmn outn smn c1 c1b vdda 0 tg
xsmnr smn vcm c2 c2b vdda 0 tg
xcsmn smn vcm sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
cwop outp 0 20f
cwon outn 0 20f

* DC OPERATING POINT
* The SC network sets no DC level on the gates, on X in the integrating
* phase, or on the CMFB node. These inductors give each node the value the
* clocked circuit settles to and are open at the frequencies measured.
.param gcm=0.9
lfa ga ofa 1e12
vofa ofa outn {gcm-0.9}
lfb gb ofb 1e12
vofb ofb outp {gcm-0.9}
lxa xa vcm 1e12
lxb xb vcm 1e12
lcm xdut.cmc cmref 1e12
ecm cmref 0 vol='v(ib) + 0.5*(v(outp)+v(outn)) - v(vcm)'

* Starting guess: without it the op at ss_cold can land on a false point
* with the bias node below ground
.nodeset v(ib)=0.6 v(xdut.cmc)=0.6 v(outp)=0.9 v(outn)=0.9 v(xdut.vbnc)=0.85
+ v(xdut.vbp)={vdd-1.25} v(xdut.vbpc)={vdd-1.4}

* CM LOOP PROBE
* Return ratio of the CMFB-controlled sinks: their own transconductance is
* cancelled and driven again from a test node (gains set after the op).
gcanp xdut.sinkp 0 xdut.cmc 0 0
gcann xdut.sinkn 0 xdut.cmc 0 0
gtstp xdut.sinkp 0 tst 0 0
gtstn xdut.sinkn 0 tst 0 0
ltst tst xdut.cmc 1e12
ctst tst tstac 1
vtst tstac 0 dc 0 ac 0

* A copy of XM11 at the sinks' gate and drain voltages gives their transconductance
* by a name that survives extraction, which renumbers and splits the OTA's devices.
erg replica_gate 0 xdut.cmc 0 1
erd replica_drain 0 xdut.sinkn 0 1
xreplica replica_drain replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

.control
save i(vsib) v(ga) v(gb) v(inp) v(inn) v(outp) v(outn) i(vza) i(vzb) v(xdut.cmc) v(tst) v(xdut.tail) i(vsota) v(vdddn)
op
let idd_ua = 1e6*i(vsota)
echo "idd_ua = $&idd_ua"
let ib_ua = 1e6*i(vsib)
echo "ib_ua = $&ib_ua"
set vh = "$&v(vdddn)"

* Loop gain of each network as columns of frequency, dB and degrees (datasheet curve)
set wr_singlescale
set wr_vecnames

* PHASE NETWORKS
* hold: phi1; int: phi2; rst: phi1 with rst (Cf shorted, beta = 1);
* rst2: phi2 with rst (output on X)
set names = ( hold int rst rst2 )
set p1 = ( 1 0 1 0 )
set p2 = ( 0 1 0 1 )
set pr = ( 0 0 1 1 )
foreach k 1 2 3 4
  set net = $names[$k]
  let on1 = $p1[$k]*$vh
  let on2 = $p2[$k]*$vh
  let onr = $pr[$k]*$vh
  let off1 = $vh - on1
  let off2 = $vh - on2
  let offr = $vh - onr
  alter vc1 dc = on1
  alter vc1b dc = off1
  alter vc2 dc = on2
  alter vc2b dc = off2
  alter vcr dc = onr
  alter vcrb dc = offr

* Differential loop, voltage injection
  alter @vza[acmag] = 0.5
  alter @vzb[acmag] = -0.5
  ac dec 20 100 1e9
  set vplot = $curplot
  let tv = -(v(ga)-v(gb))/(v(inp)-v(inn))
  let av = (v(outp)-v(outn))/(v(inp)-v(inn))
  alter @vza[acmag] = 0
  alter @vzb[acmag] = 0

* Differential loop, current injection
* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), Ti = i(return side)/i(forward side)
  alter @iza[acmag] = 0.5
  alter @izb[acmag] = -0.5
  ac dec 20 100 1e9
  let iy = i(vza)-i(vzb)
  let ti = iy/(1-iy)
  let tv = {$vplot}.tv
  let av = {$vplot}.av
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let adb = db(av)
  wrdata loop_gain_{$net}.txt tdb tph
  meas ac ugf_{$net}_hz when tdb=0 fall=1
  meas ac phase_{$net} find tph at=ugf_{$net}_hz
  meas ac loopgain_{$net}_db find tdb at=100
  meas ac gain_{$net}_db find adb at=100
* cph unwraps from 100 Hz, where the bench's DC holds can leave the phase a turn away, so the
* phase at the crossover is taken within one turn below zero
  let pm_{$net}_deg = 180 + phase_{$net} - 360*ceil(phase_{$net}/360)
  let ugf_{$net}_mhz = ugf_{$net}_hz/1e6
  let beta_{$net} = mag(t[0])/mag(av[0])
  let pm = pm_{$net}_deg
  let ugf = ugf_{$net}_mhz
  let gain = gain_{$net}_db
  let beta = beta_{$net}
  echo "pm_{$net}_deg = $&pm"
  echo "ugf_{$net}_mhz = $&ugf"
  echo "beta_{$net} = $&beta"
  set pm_{$net} = "$&pm"
  set gain_{$net} = "$&gain"
  set beta_{$net} = "$&beta"
  alter @iza[acmag] = 0
  alter @izb[acmag] = 0

* Common-mode loop, broken at the gates of the CMFB sinks
  op
  let gmc = @m.xreplica.msky130_fd_pr__nfet_01v8_lvt[gm]
  alter @gcanp[gain] = -gmc
  alter @gcann[gain] = -gmc
  alter @gtstp[gain] = gmc
  alter @gtstn[gain] = gmc
  alter @vtst[acmag] = 1
  ac dec 20 100 1e9
  let tcm = -v(xdut.cmc)/v(tst)
  let tcmdb = db(tcm)
  let tcmph = 180/pi*cph(tcm)
  meas ac cm_ugf_{$net}_hz when tcmdb=0 fall=1
  meas ac cm_phase_{$net} find tcmph at=cm_ugf_{$net}_hz
  let cm_pm_{$net}_deg = 180 + cm_phase_{$net} - 360*ceil(cm_phase_{$net}/360)
  let pm = cm_pm_{$net}_deg
  echo "cm_pm_{$net}_deg = $&pm"
  set cmpm_{$net} = "$&pm"
  alter @gcanp[gain] = 0
  alter @gcann[gain] = 0
  alter @gtstp[gain] = 0
  alter @gtstn[gain] = 0
  alter @vtst[acmag] = 0
end

* WORST OF THE NETWORKS
compose pms values $pm_hold $pm_int $pm_rst $pm_rst2
let pm_deg = vecmin(pms)
echo "pm_deg = $&pm_deg"
compose gains values $gain_hold $gain_int $gain_rst $gain_rst2
let gain_db = vecmin(gains)
echo "gain_db = $&gain_db"
compose cmpms values $cmpm_hold $cmpm_int $cmpm_rst $cmpm_rst2
let cm_pm_deg = vecmin(cmpms)
echo "cm_pm_deg = $&cm_pm_deg"
echo "beta_phi2 = $beta_int"

* GAIN AT THE EDGES, hold network
* Offsets in the DC feedback set the gate CM or the output swing.
alter vc1 dc = $vh
alter vc1b dc = 0
alter vc2 dc = 0
alter vc2b dc = $vh
alter vcr dc = 0
alter vcrb dc = $vh
alter @vza[acmag] = 0.5
alter @vzb[acmag] = -0.5
set cases = ( cm_low cm_high swing_pos swing_neg )
set offa = ( -0.1 0.1 0.25 -0.25 )
set offb = ( -0.1 0.1 -0.25 0.25 )
foreach k 1 2 3 4
  set case = $cases[$k]
  alter vofa dc = $offa[$k]
  alter vofb dc = $offb[$k]
  op
  set opplot = $curplot
  let vtail = v(xdut.tail)
  let vdiff = v(outp)-v(outn)
  ac dec 10 100 1e3
  let adb = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  meas ac gain_{$case}_db find adb at=100
  let vtail = {$opplot}.vtail
  let vdiff = {$opplot}.vdiff
  let gain = gain_{$case}_db
  echo "gain_{$case}_db = $&gain"
  if $k < 3
    echo "tail_{$case}_v = $&vtail"
  else
    echo "out_diff_{$case}_v = $&vdiff"
  end
  set gain_{$case} = "$&gain"
end

* Worse edge of the loop's largest swing, 0.5 V differential (v1 for DC inputs up to 0.9 FS)
compose swings values $gain_swing_pos $gain_swing_neg
let gain_swing_db = vecmin(swings)
echo "gain_swing_db = $&gain_swing_db"
.endc
.end
