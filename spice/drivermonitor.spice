* DriverMonitor top cell

.include integrator2.spice
.include summer.spice

.subckt drivermonitor vdda vddd vss vinp vinn refp refn clk pd bs valid

* POWER-DOWN AND BIAS
xls pd pd_a pdb_a vddd vdda vss levelshift
xbias ib1 ib2 pd_a pdb_a vdda vss bias
xvcm refp refn vcm pd_a pdb_a vdda vss vcm

* CLOCKS
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b strobe vddd vss clockgen

* LOOP FILTER
xint1 vinp vinn v1p v1n vcm refp refn ib1 phi1 phi1b phi1e phi1eb phi2 phi2b
+ dp dpb dn dnb rst rstb pd_a pdb_a vdda vss integrator1
xint2 v1p v1n v2p v2n vcm ib2 phi1 phi1b phi1e phi1eb phi2 phi2b
+ rst rstb pd_a pdb_a vdda vss integrator2

* QUANTIZER AND DAC DRIVE
xsum vinp vinn v1p v1n v2p v2n sp sn vcm phi1 phi1b phi2 phi2b vdda vss summer
xcmp sp sn strobe q qb vdda vss comparator
xdac phi2 q qb dp dpb dn dnb vdda vss dacdrive

* SEQUENCER
xseq clk pd q rst rstb bs valid vddd vss sequencer

.ends
