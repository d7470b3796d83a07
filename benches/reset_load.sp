* Loads of the sequencer's rst, rstb and mode3 lines in the top cell, for its SDC and the pd_pulse deck

.include ../spice/integrator2.spice
.param vcm=0.9

* SUPPLIES, REFERENCES AND QUIET INPUTS
* The OTAs are powered down and every phase switch is open, so only the reset switches turn.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm 0 {vcm}
vrefp refp 0 1.35
vrefn refn 0 0.45
vin in 0 {vcm}
vpda pd_a 0 {vdd}
vpdba pdb_a 0 0
vhigh high 0 {vdd}
rib1 ib1 0 1g
rib2 ib2 0 1g
rib3 ib3 0 1g

* LINES UNDER TEST
* rst rises while rstb falls and back, 1 ns edges, as the sequencer's port buffers drive them
vrst rst 0 pwl(0 0 10n 0 11n {vddd} 40n {vddd} 41n 0)
vrstb rstb 0 pwl(0 {vddd} 10n {vddd} 11n 0 40n 0 41n {vddd})
vmode3 mode3 0 pwl(0 0 10n 0 11n {vddd} 40n {vddd} 41n 0)

* RESET SWITCHES: two in integrator 1, three in each of integrators 2 and 3
xint1 in in v1p v1n vcm refp refn ib1 0 high 0 high 0 high
+ 0 high 0 high rst rstb pd_a pdb_a vdda 0 integrator1
xint2 v1p v1n v2p v2n vcm ib2 0 high 0 high 0 high rst rstb pd_a pdb_a vdda 0 integrator2
xint3 v2p v2n v3p v3n vcm ib3 0 high 0 high 0 high rst rstb pd_a pdb_a vdda 0 integrator2

* Wire estimates of the top cell (integrator 2's own are in its subcircuit)
cwrst rst 0 30f
cwrstb rstb 0 30f

* MODE LINE
* The level shifter of pd's cell and one input of integrator 3's phi1 AND mode3 gate. The wire
* is estimated as rst's: the same run from the sequencer to the integrators.
xls mode3 m3_a m3b_a vddd vdda 0 levelshift
xgate mode3 0 0 0 vddd vddd gate sky130_fd_sc_hd__nand2_1
cwmode3 mode3 0 30f

.control
save v(vddd) i(vrst) i(vrstb) i(vmode3)
tran 0.01n 70n
* Charge drawn over each edge, and the capacitance that takes the same charge over a full swing
meas tran q_rst_rise integ i(vrst) from=5n to=35n
meas tran q_rst_fall integ i(vrst) from=35n to=65n
meas tran q_rstb_fall integ i(vrstb) from=5n to=35n
meas tran q_rstb_rise integ i(vrstb) from=35n to=65n
meas tran q_mode3_rise integ i(vmode3) from=5n to=35n
meas tran q_mode3_fall integ i(vmode3) from=35n to=65n
meas tran swing find v(vddd) at=1n
let rst_rise = abs(q_rst_rise) / swing * 1e15
let rst_fall = abs(q_rst_fall) / swing * 1e15
let rstb_rise = abs(q_rstb_rise) / swing * 1e15
let rstb_fall = abs(q_rstb_fall) / swing * 1e15
let mode3_rise = abs(q_mode3_rise) / swing * 1e15
let mode3_fall = abs(q_mode3_fall) / swing * 1e15
let rst_load_ff = (rst_rise gt rst_fall) * rst_rise + (rst_rise le rst_fall) * rst_fall
let rstb_load_ff = (rstb_rise gt rstb_fall) * rstb_rise + (rstb_rise le rstb_fall) * rstb_fall
let mode3_load_ff = (mode3_rise gt mode3_fall) * mode3_rise + (mode3_rise le mode3_fall) * mode3_fall
print rst_rise rst_fall rstb_rise rstb_fall mode3_rise mode3_fall
print rst_load_ff rstb_load_ff mode3_load_ff
.endc
