* comparator: input offset by a successive search on the differential input

.param period=976.5625n
.param tclk=10n
.param cm=0.9
.param first=24m         $ first step of the search
.param ratio=0.6         $ each step 0.6 of the one before, so a wrong early decision is recovered
.param steps=16
.param start=2           $ the first two decisions are left to the clock generator's start
.param window=300n
.param max_step=1n

* At the default reltol of 1e-3 the result of one sample moved by 1 mV with the time step.
* At 1e-5 it agrees within 0.02 mV between 1 ns and 0.2 ns steps.
.options reltol=1e-5
.csparam first=first ratio=ratio steps=steps max_step=max_step

* SUPPLIES AND CLOCK
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_source clk 1k
vpd pd 0 0

xclock clk pd phi1 phi1b phi1e phi1eb phi2 phi2b strobe vddd 0 clockgen
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xload2 phi1b 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xload3 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xload4 phi2b 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
xload5 phi1e 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload6 phi1eb 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* SEARCH
* After decision k the differential input moves against it by first*ratio^k, in a 300 ns
* window of phi2, so it has settled before the next strobe.
cacc acc 0 1n
racc acc 0 1e12
bstep 0 acc i = 1n*first/window
+ * ((time - tclk - period/2 - 1n) >= (start)*period ? 1 : 0)
+ * ((time - tclk - period/2 - 1n) < (start+steps)*period ? 1 : 0)
+ * ((time - tclk - period/2 - 1n) - period*floor((time - tclk - period/2 - 1n)/period) > 60n ? 1 : 0)
+ * ((time - tclk - period/2 - 1n) - period*floor((time - tclk - period/2 - 1n)/period) < 60n+window ? 1 : 0)
+ * pow(ratio, max(floor((time - tclk - period/2 - 1n)/period) - start, 0))
+ * (v(q) > v(qb) ? -1 : 1)

* SUMMER OUTPUTS
* The 1.3 pF caps charged through 10 kOhm hold the inputs through the decision, as the summer does.
binp inp_source 0 v = cm + v(acc)/2
binn inn_source 0 v = cm - v(acc)/2
rinp inp_source inp 10k
rinn inn_source inn 10k
xsummerp inp 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
xsummern inn 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1

xdut inp inn strobe q qb vdda 0 comparator

* NEXT STAGES
xdrive phi2 q qb dp dpb dn dnb vdda 0 dacdrive
xgate1 dp 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
xgate2 dpb 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
xgate3 dn 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
xgate4 dnb 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
xretime clk q 0 0 vddd vddd bs sky130_fd_sc_hd__dfxtp_1

.control
save v(acc) v(q) v(qb) v(inp) v(inn)
let stop = 10n + 976.5625n*(0.5 + 2 + steps + 0.5)
tran 0.1n $&stop 0 $&max_step

* OFFSET
* The input that turns the decision, positive when inp must exceed inn. The search reaches
* 2.5 times its first step, so a result near that edge is no result and is not printed.
meas tran final find v(acc) at=$&stop
let offset_mv = final*1e3
let reach_mv = 1e3*first/(1 - ratio)
let last_step_mv = 1e3*first*ratio^(steps - 1)
if abs(offset_mv) < 0.9*reach_mv
  print offset_mv last_step_mv
else
  echo "the offset search reached the end of its range"
end
.endc

.end
