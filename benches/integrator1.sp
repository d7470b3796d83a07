* Integrator 1 settling: one full-scale charge transfer in a held phi2

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/integrator3.spice
.include ../spice/summer.spice
.param period=976.5625n
.param hold=5u
.param incm=0.9
.options reltol=1e-4

* SUPPLIES AND REFERENCES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_source 0 1.35
rrefp refp_source refp 10
vrefn refn_source 0 0.45
rrefn refn_source refn 10

* FULL-SCALE INPUT AGAINST A NEGATIVE DECISION
* The sampled charge and the DAC charge add, so the step is b1 (x - y) = 0.5 FS.
vinp inp_source 0 {incm+0.45}
rinp inp_source vinp 100
vinn inn_source 0 {incm-0.45}
rinn inn_source vinn 100
vq q_source 0 0
rq q_source q 1k
vqb qb_source 0 {vdd}
rqb qb_source qb 1k

* CLOCK WITH ONE HELD PHI2, AFTER SIX CYCLES OF RESET FOR THE BIAS TO START
vclk clk_source 0 pwl(0 0
+ {0.5*period} 0 {0.5*period+1n} {vddd} {1*period} {vddd} {1*period+1n} 0
+ {1.5*period} 0 {1.5*period+1n} {vddd} {2*period} {vddd} {2*period+1n} 0
+ {2.5*period} 0 {2.5*period+1n} {vddd} {3*period} {vddd} {3*period+1n} 0
+ {3.5*period} 0 {3.5*period+1n} {vddd} {4*period} {vddd} {4*period+1n} 0
+ {4.5*period} 0 {4.5*period+1n} {vddd} {5*period} {vddd} {5*period+1n} 0
+ {5.5*period} 0 {5.5*period+1n} {vddd} {6*period} {vddd} {6*period+1n} 0
+ {6.5*period} 0 {6.5*period+1n} {vddd} {7*period} {vddd} {7*period+1n} 0
+ {7*period+hold} 0 {7*period+hold+1n} {vddd} {7.5*period+hold} {vddd} {7.5*period+hold+1n} 0)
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
save v(v1p) v(v1n) v(phi2) v(xdut.gp) v(xdut.gn) v(xdut.xp) v(vcm) v(xdut.xota.tail)
tran 1n 12.35u
let v1 = v(v1p) - v(v1n)
let gate_common = (v(xdut.gp) + v(xdut.gn)) / 2

* SETTLING IN THE HELD PHASE
meas tran t_int when v(phi2)=0.8 rise=7
let at_400 = t_int + 400n
let at_end = t_int + 4.9u
let at_start = t_int - 40n
meas tran v_start find v1 at=$&at_start
meas tran v_at_400 find v1 at=$&at_400
meas tran v_final find v1 at=$&at_end
let step = v_final - v_start
let settle_error_pct = abs(v_at_400 - v_final) / abs(step) * 100
let static_error_pct = abs(step - 0.45) / 0.45 * 100
meas tran gate_cm find gate_common at=$&at_end
meas tran gate_cm_hold find gate_common at=$&at_start
meas tran tail_vds find v(xdut.xota.tail) at=$&at_end
meas tran tail_vds_hold find v(xdut.xota.tail) at=$&at_start
let out_common = (v(v1p) + v(v1n)) / 2
meas tran out_cm find out_common at=$&at_end
meas tran x_dc find v(xdut.xp) at=$&at_start
meas tran vcm_dc find v(vcm) at=$&at_start
print step settle_error_pct static_error_pct
.endc

.end
