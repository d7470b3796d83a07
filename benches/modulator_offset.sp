* Modulator input offset: drift of integrator 1 with zero input and balanced decisions

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/integrator3.spice
.include ../spice/summer.spice
.param period=976.5625n
.param first=8           $ first cycle of the measured span
.param cycles=8          $ a whole number of decision patterns
.param max_step=5n
.csparam first=first cycles=cycles max_step=max_step

* One mismatch sample gave a drift within 1% of this with a 1 ns step, reltol 1e-5 and 16 cycles.
.options reltol=1e-4

* SUPPLIES AND REFERENCES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_source 0 1.35
rrefp refp_source refp 10
vrefn refn_source 0 0.45
rrefn refn_source refn 10

* ZERO DIFFERENTIAL INPUT AT THE REFERENCE CM
vinp inp_source 0 0.9
rinp inp_source vinp 100
vinn inn_source 0 0.9
rinn inn_source vinn 100

* DECISIONS +1 -1 -1 +1 FROM THE FIRST TRANSFER AFTER RESET
* The pattern keeps v1 centred on zero, so integrator 2 stays in its range. q changes in
* the middle of phi1, as the comparator's latch would have settled by then.
vq q_source 0 pulse(0 {vdd} {5.75*period} 1n 1n {2*period-1n} {4*period})
rq q_source q 1k
vqb qb_source 0 pulse({vdd} 0 {5.75*period} 1n 1n {2*period-1n} {4*period})
rqb qb_source qb 1k

* CLOCK AFTER SIX CYCLES OF RESET FOR THE BIAS TO START
vclk clk_source 0 pulse(0 {vddd} {0.5*period} 1n 1n {0.5*period-1n} {period})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 {vddd} {6.45*period} {vddd} {6.45*period+1n} 0)
rrst rst_source rst 100
vrstb rstb_source 0 pwl(0 0 {6.45*period} 0 {6.45*period+1n} {vddd})
rrstb rstb_source rstb 100
vpd pd_source 0 0
rpd pd_source pd 100

* SECOND-ORDER MODE
vmode3 mode3_source 0 0
rmode3 mode3_source mode3 100

* BLOCKS
xls pd pd_a pdb_a vddd vdda 0 levelshift
xls3 mode3 m3_a m3b_a vddd vdda 0 levelshift
xbias ib1 ib2 ib3 pd_a pdb_a vdda 0 bias
xvcm refp refn vcm pd_a pdb_a vdda 0 vcm
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b strobe vddd 0 clockgen
xdut vinp vinn v1p v1n vcm refp refn ib1 phi1 phi1b phi1e phi1eb phi2 phi2b
+ dp dpb dn dnb rst rstb pd_a pdb_a vdda 0 integrator1
xint2 v1p v1n v2p v2n vcm ib2 phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb pd_a pdb_a vdda 0 integrator2
xint3 v2p v2n v3p v3n vcm ib3 phi1 phi1e phi1eb phi2 phi2b rst rstb mode3 m3_a m3b_a vdda vddd 0 integrator3
xsum vinp vinn v1p v1n v2p v2n v3p v3n sp sn vcm phi1 phi1b phi2 phi2b m3_a m3b_a vdda 0 summer
xcmp sp sn strobe cq cqb vdda 0 comparator
xdac phi2 q qb dp dpb dn dnb vdda 0 dacdrive

.control
save v(v1p) v(v1n)
let stop = (first + cycles + 1)*976.5625n
tran 1n $&stop 0 $&max_step
let v1 = v(v1p) - v(v1n)

* DRIFT OVER WHOLE PATTERNS
* v1 is read at the end of phi2, 0.45 of a period after the cycle starts.
let at_first = (first + 0.45)*976.5625n
let at_last = (first + cycles + 0.45)*976.5625n
meas tran v1_first find v1 at=$&at_first
meas tran v1_last find v1 at=$&at_last
let drift_uv = 1e6*(v1_last - v1_first)/cycles

* INPUT-REFERRED OFFSET
* A drift e per cycle shifts the bitstream mean by e/b1, with b1 = 1/4 and 0.9 V full scale.
let offset_pct = 100*(v1_last - v1_first)/cycles/(0.25*0.9)
print offset_pct drift_uv v1_first
.endc

.end
