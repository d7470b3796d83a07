* Power-down current of the whole macro after a spell of conversion

.include ../build/sequencer/sequencer.spice
.include ../spice/drivermonitor.spice
.param period=976.5625n

* SUPPLIES AND REFERENCES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_source 0 1.35
rrefp refp_source refp 10
vrefn refn_source 0 0.45
rrefn refn_source refn 10

* INPUT AT 0.3 FS
vinp inp_source 0 1.035
rinp inp_source vinp 100
vinn inn_source 0 0.765
rinn inn_source vinn 100

* CLOCK KEEPS RUNNING IN POWER-DOWN
vclk clk_source 0 pulse(0 {vddd} {0.5*period} 1n 1n {0.5*period-1n} {period})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 12u 0 12.001u {vddd})
rpd pd_source pd 100

* THIRD-ORDER MODE
* Integrator 3 converts until pd rises and must then turn off with the rest.
vorder3 order3_source 0 {vddd}
rorder3 order3_source order3 100

xdm vdda vddd 0 vinp vinn refp refn clk pd order3 bs valid overload drivermonitor
cbs bs 0 5f
cvalid valid 0 5f
coverload overload 0 5f

.control
save i(vvdda)
tran 2n 32u 0 20n
meas tran ivdda_active avg i(vvdda) from=9u to=11u
meas tran ivdda_pd avg i(vvdda) from=30u to=32u
let ipd_na = -ivdda_pd * 1e9
let iactive_ua = -ivdda_active * 1e6
print ipd_na iactive_ua
.endc

.end
