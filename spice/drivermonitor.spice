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
* The routed netlist of the flow, with its clock tree and the buffers on its ports
xseq clk pd q rst rstb bs valid vddd vss sequencer

* ESTIMATED WIRE LOADS: 0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3
* lines, lengths from the floor plan of the macro (Sizing of integrator 1, Wire loads)
cwphi1 phi1 vss 40f
cwphi1b phi1b vss 40f
cwphi2 phi2 vss 45f
cwphi2b phi2b vss 40f
cwphi1e phi1e vss 15f
cwphi1eb phi1eb vss 15f
cwstrobe strobe vss 15f
cwsp sp vss 5f
cwsn sn vss 5f
cwq q vss 10f
cwqb qb vss 5f
cwdp dp vss 35f
cwdpb dpb vss 35f
cwdn dn vss 35f
cwdnb dnb vss 35f
cwrst rst vss 30f
cwrstb rstb vss 30f
cwv1p v1p vss 75f
cwv1n v1n vss 40f
cwv2p v2p vss 5f
cwv2n v2n vss 5f
cwvcm vcm vss 45f
cwib1 ib1 vss 15f
cwib2 ib2 vss 10f
cwpda pd_a vss 40f
cwpdba pdb_a vss 40f
cwvinp vinp vss 75f
cwvinn vinn vss 45f
cwrefp refp vss 15f
cwrefn refn vss 15f
cwclk clk vss 25f
cwpd pd vss 25f

.ends
