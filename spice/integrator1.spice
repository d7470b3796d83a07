* First integrator: correlated-double-sampling SC integrator around ota1

.subckt integrator1 vinp vinn outp outn vcm refp refn ib
+ phi1 phi1b phi1e phi1eb phi2 phi2b dp dpb dn dnb rst rstb pd_a pdb_a vdda vss

* OTA
* G of the positive side drives the inverting input, so feedback through Cf is negative
xota gn gp outp outn vcm ib phi1 phi1b phi2 phi2b pd_a pdb_a vdda vss ota1

* POSITIVE SIDE
xs1p vinp ap phi1 phi1b vdda vss tg
xdacpp ap refp dp dpb vdda vss tg
xdacpn ap refn dn dnb vdda vss tg
xs3p xp vcm phi1e phi1eb vdda vss tg
xs5p yp gp phi1e phi1eb vdda vss tg
xs4p yp xp phi2 phi2b vdda vss tg
xrstp outp yp rst rstb vdda vss tg

* Cs, 3 units of 0.5 pF: b1 = Cs/Cf = 1/4, size from the kT/C budget. The bottom plate
* (c1, met3) is on ap, which S1 and the DAC drive, to keep its parasitic off the summing side.
xcs1p xp ap sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcs2p xp ap sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcs3p xp ap sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* C_CDS, 3 units: at least 6 times the OTA input capacitance
xcc1p xp gp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcc2p xp gp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcc3p xp gp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* Cf, 12 units
xcf1p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf2p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf3p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf4p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf5p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf6p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf7p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf8p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf9p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf10p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf11p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf12p yp outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* NEGATIVE SIDE
xs1n vinn an phi1 phi1b vdda vss tg
xdacnp an refn dp dpb vdda vss tg
xdacnn an refp dn dnb vdda vss tg
xs3n xn vcm phi1e phi1eb vdda vss tg
xs5n yn gn phi1e phi1eb vdda vss tg
xs4n yn xn phi2 phi2b vdda vss tg
xrstn outn yn rst rstb vdda vss tg

xcs1n xn an sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcs2n xn an sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcs3n xn an sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

xcc1n xn gn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcc2n xn gn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcc3n xn gn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

xcf1n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf2n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf3n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf4n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf5n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf6n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf7n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf8n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf9n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf10n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf11n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
xcf12n yn outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

.ends
