* Second integrator: parasitic-insensitive SC integrator around ota2

.subckt integrator2 v1p v1n outp outn vcm ib
+ phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb pd_a pdb_a vdda vss

* OTA
xota gn gp outp outn vcm ib pd_a pdb_a vdda vss ota2

* POSITIVE SIDE
xs1p v1p ap phi1 phi1b vdda vss tg
xs2p ap vcm phi2 phi2b vdda vss tg
xs3p bp vcm phi1e phi1eb vdda vss tg
xs4p bp gp phi2 phi2b vdda vss tg

* Cs2, one 0.25 pF unit: b2 = Cs2/Cf2 = 1/4
xcsp ap bp sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* Cf2, 4 units
xcf1p gp outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcf2p gp outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcf3p gp outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcf4p gp outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* NEGATIVE SIDE
xs1n v1n an phi1 phi1b vdda vss tg
xs2n an vcm phi2 phi2b vdda vss tg
xs3n bn vcm phi1e phi1eb vdda vss tg
xs4n bn gn phi2 phi2b vdda vss tg

xcsn an bn sky130_fd_pr__cap_mim_m3_1 W=11 L=11

xcf1n gn outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcf2n gn outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcf3n gn outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcf4n gn outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* RESET
* The inputs are held at VCM and the outputs shorted together, not each Cf2 shorted. A two-stage
* OTA woken with its outputs at a rail can otherwise hold its input pair off through Cf2.
xrgp gp vcm rst rstb vdda vss tg
xrgn gn vcm rst rstb vdda vss tg
xro outp outn rst rstb vdda vss tg

* ESTIMATED WIRE LOADS: 0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3
* lines, lengths from this block's estimated size (Sizing of integrator 1, Wire loads)
cwap ap vss 10f
cwan an vss 10f
cwbp bp vss 10f
cwbn bn vss 10f
cwgp gp vss 10f
cwgn gn vss 10f
cwop outp vss 20f
cwon outn vss 20f
cwphi1 phi1 vss 15f
cwphi1b phi1b vss 15f
cwphi1e phi1e vss 15f
cwphi1eb phi1eb vss 15f
cwphi2 phi2 vss 15f
cwphi2b phi2b vss 15f
cwrst rst vss 15f
cwrstb rstb vss 15f
cwvcm vcm vss 15f

.ends
