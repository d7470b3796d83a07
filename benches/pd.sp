* Power-down current of the whole macro, settled after a long power-down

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
* pd is high from the operating point, the state after a long power-down with vcm floated up
* to vdda. After a conversion vcm floats up slowly and the current follows it.
vpd pd_source 0 {vddd}
rpd pd_source pd 100

* THIRD-ORDER MODE
* Integrator 3's bias leg is then held off by pd alone.
vorder3 order3_source 0 {vddd}
rorder3 order3_source order3 100

xdm vdda vddd 0 vinp vinn refp refn clk pd order3 bs valid overload drivermonitor
cbs bs 0 5f
cvalid valid 0 5f
coverload overload 0 5f

.control
save i(vvdda)
tran 2n 58.59375u 0 20n

* CYCLES 40 TO 59
* Each window is a whole number of clock periods, so the charge of every clock edge is in it.
meas tran ivdda_first avg i(vvdda) from=39.0625u to=48.828125u
meas tran ivdda_second avg i(vvdda) from=48.828125u to=58.59375u
let ipd_na = -(ivdda_first + ivdda_second) / 2 * 1e9
let ipd_drift_pct = 200 * abs(ivdda_second - ivdda_first) / abs(ivdda_first + ivdda_second)
print ipd_na ipd_drift_pct
.endc

.end
