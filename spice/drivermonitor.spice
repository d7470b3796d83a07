* DriverMonitor top cell

.include integrator2.spice
.include integrator3.spice
.include summer.spice

.subckt drivermonitor vdda vddd vss vinp vinn refp refn clk pd order3 bs valid overload

* POWER-DOWN, MODE AND BIAS
* The sequencer's registered mode3 reaches the summer's static switches and integrator 3 on VDDA.
xls pd pd_a pdb_a vddd vdda vss levelshift
xls3 mode3 m3_a m3b_a vddd vdda vss levelshift
xbias ib1 ib2 ib3 pd_a pdb_a vdda vss bias
xvcm refp refn vcm pd_a pdb_a vdda vss vcm

* CLOCKS
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b strobe vddd vss clockgen

* LOOP FILTER
xint1 vinp vinn v1p v1n vcm refp refn ib1 phi1 phi1b phi1e phi1eb phi2 phi2b
+ dp dpb dn dnb rst rstb pd_a pdb_a vdda vss integrator1
xint2 v1p v1n v2p v2n vcm ib2 phi1 phi1b phi1e phi1eb phi2 phi2b
+ rst rstb pd_a pdb_a vdda vss integrator2
xint3 v2p v2n v3p v3n vcm ib3 phi1 phi1e phi1eb phi2 phi2b
+ rst rstb mode3 m3_a m3b_a vdda vddd vss integrator3

* QUANTIZER AND DAC DRIVE
xsum vinp vinn v1p v1n v2p v2n v3p v3n sp sn vcm phi1 phi1b phi2 phi2b m3_a m3b_a vdda vss summer
xcmp sp sn strobe q qb vdda vss comparator
xdac phi2 q qb dp dpb dn dnb vdda vss dacdrive

* SEQUENCER
* The routed netlist of the flow, with its clock tree and the buffers on its ports. Its word input
* is the decimator's data_valid, which clears the overload flag. The decimator is not simulated on
* transistors, so word is tied low and the flag, once raised, stays high for the rest of a run.
xseq clk pd order3 q vss rst rstb bs valid mode3 overload vddd vss sequencer

* ESTIMATED WIRE LOADS: 0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3
* lines, lengths from the floor plan of the macro (Sizing of integrator 1, Wire loads)
cwphi1 phi1 vss 55f
cwphi1b phi1b vss 40f
cwphi2 phi2 vss 65f
cwphi2b phi2b vss 60f
cwphi1e phi1e vss 50f
cwphi1eb phi1eb vss 50f
cwstrobe strobe vss 15f
cwsp sp vss 5f
cwsn sn vss 5f
cwq q vss 10f
cwqb qb vss 5f
cwdp dp vss 35f
cwdpb dpb vss 35f
cwdn dn vss 35f
cwdnb dnb vss 35f
cwrst rst vss 50f
cwrstb rstb vss 50f
cwv1p v1p vss 75f
cwv1n v1n vss 40f
cwv2p v2p vss 15f
cwv2n v2n vss 15f
cwv3p v3p vss 5f
cwv3n v3n vss 5f
cwvcm vcm vss 70f
cwib1 ib1 vss 15f
cwib2 ib2 vss 10f
cwib3 ib3 vss 30f
cwpda pd_a vss 40f
cwpdba pdb_a vss 40f
cwm3a m3_a vss 30f
cwm3ba m3b_a vss 30f
cwmode3 mode3 vss 30f
cwvinp vinp vss 75f
cwvinn vinn vss 45f
cwrefp refp vss 15f
cwrefn refn vss 15f
cwclk clk vss 25f
cwpd pd vss 25f
cworder3 order3 vss 25f

.ends
