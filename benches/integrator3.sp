* Integrator 3 off in second-order mode and on in third-order mode, clocks running

.include ../spice/integrator2.spice
.include ../spice/integrator3.spice
.include ../spice/summer.spice
.param period=976.5625n
.csparam vddd=vddd

* SUPPLIES AND REFERENCES
* Integrator 3 has a supply of its own, so that its current is read alone.
vvdda vdda 0 {vdd}
vvdda3 vdda3 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_source 0 1.35
rrefp refp_source refp 10
vrefn refn_source 0 0.45
rrefn refn_source refn 10

* INTEGRATOR 2'S OUTPUT AT ZERO
* Integrator 3 then holds its reset state, so its current is the quiescent one.
vv2p v2p_source 0 0.9
rv2p v2p_source v2p 100
vv2n v2n_source 0 0.9
rv2n v2n_source v2n 100

* CLOCK, POWER-DOWN, RESET AND MODE
* The mode changes on a rising clk edge with rst rising on it, which is then held for five edges,
* as the sequencer does.
vclk clk_source 0 pulse(0 {vddd} {0.5*period} 1n 1n {0.5*period-1n} {period})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_source pd 100
vrst rst_source 0 pwl(0 {vddd} {6.5*period} {vddd} {6.5*period+1n} 0
+ {20.5*period} 0 {20.5*period+1n} {vddd} {25.5*period} {vddd} {25.5*period+1n} 0)
rrst rst_source rst 100
vrstb rstb_source 0 pwl(0 0 {6.5*period} 0 {6.5*period+1n} {vddd}
+ {20.5*period} {vddd} {20.5*period+1n} 0 {25.5*period} 0 {25.5*period+1n} {vddd})
rrstb rstb_source rstb 100
vmode3 mode3_source 0 pwl(0 0 {20.5*period} 0 {20.5*period+1n} {vddd})
rmode3 mode3_source mode3 100

* BLOCKS
xls pd pd_a pdb_a vddd vdda 0 levelshift
xls3 mode3 m3_a m3b_a vddd vdda 0 levelshift
xbias ib1 ib2_source ib3_source pd_a pdb_a vdda 0 bias
vsense ib3_source ib3 0
vsense2 ib2_source ib2 0
xvcm refp refn vcm pd_a pdb_a vdda 0 vcm
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b strobe vddd 0 clockgen
xdut v2p v2n v3p v3n vcm ib3 phi1 phi1e phi1eb phi2 phi2b rst rstb mode3 m3_a m3b_a vdda3 vddd 0 integrator3
xsum vcm vcm vcm vcm v2p v2n v3p v3n sp sn vcm phi1 phi1b phi2 phi2b m3_a m3b_a vdda 0 summer
xcmp sp sn strobe q qb vdda 0 comparator

* The bias cell's other outputs feed OTA1's diode (MB1) and OTA2's diode (M11), modelled by kit
* devices of their size.
xdiode1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

.control
save i(vvdda3) i(vsense) i(vsense2) v(phi1) v(phi2) v(xdut.s1) v(ib3) v(xdut.ibo) v(vdda)
tran 2n 37.59765625u 0 10n

* CURRENTS: integrator 3's own supply, and its leg of the bias cell
meas tran idd_mode2 avg i(vvdda3) from=9.765625u to=17.578125u
meas tran ileg_mode2 avg i(vsense) from=9.765625u to=17.578125u
meas tran idd_mode3 avg i(vvdda3) from=29.296875u to=37.109375u
meas tran ileg_mode3 avg i(vsense) from=29.296875u to=37.109375u
meas tran ileg2_mode3 avg i(vsense2) from=29.296875u to=37.109375u
let ivdda_mode2_na = 1e9*(ileg_mode2 - idd_mode2)
let ivdda_mode3_ua = 1e6*(ileg_mode3 - idd_mode3)
let ota_mode3_ua = -1e6*idd_mode3
let ib3_mode3_ua = 1e6*ileg_mode3
let ib2_ua = 1e6*ileg2_mode3
print ivdda_mode2_na ivdda_mode3_ua ota_mode3_ua ib3_mode3_ua ib2_ua

* BIAS SWITCH
* Its drop, and what it leaves across the bias cell's M13, in third-order mode. ib2 feeds the same
* diode without a switch.
let drop = v(ib3) - v(xdut.ibo)
let headroom = v(vdda) - v(ib3)
meas tran switch_drop_v avg drop from=29.296875u to=37.109375u
meas tran mirror_vsd_v avg headroom from=29.296875u to=37.109375u

* GATED PHASE
* S1 stays open through second-order mode. In third-order mode it opens after phi1 falls and
* before phi2 rises.
let half = vddd/2
meas tran s1_mode2_max_v max v(xdut.s1) from=9.765625u to=17.578125u
meas tran phi1_fall when v(phi1)=half fall=1 td=29.54101562u
meas tran s1_fall when v(xdut.s1)=half fall=1 td=29.54101562u
meas tran phi2_rise when v(phi2)=half rise=1 td=29.54101562u
let s1_delay_ns = 1e9*(s1_fall - phi1_fall)
let s1_gap_ns = 1e9*(phi2_rise - s1_fall)
print s1_delay_ns s1_gap_ns
.endc

.end
