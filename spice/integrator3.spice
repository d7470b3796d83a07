* Third integrator: the integrator 2 cell, switched off in second-order mode
* Decks include integrator2.spice beside it.

.subckt integrator3 v2p v2n v3p v3n vcm ib
+ phi1 phi1e phi1eb phi2 phi2b rst rstb mode3 m3_a m3b_a vdda vddd vss

* INTEGRATOR
* Its OTA2 is powered down by m3b_a, and its input switches S1 take the gated phase below.
xint v2p v2n v3p v3n vcm ibo s1 s1b phi1e phi1eb phi2 phi2b rst rstb m3b_a m3_a vdda vss integrator2

* INPUT PHASE GATE
* S1 closes only in phi1 of third-order mode, so in second-order mode Cs2 never loads v2.
* nand2_2: the two S1 PMOS gates (21 fF each when on), the inverter and the phase line, about 60 fF
xnand phi1 mode3 vss vss vddd vddd s1b sky130_fd_sc_hd__nand2_2
* inv_1: the two S1 NMOS gates (3.4 fF each when on) and the phase line, about 20 fF
xinv s1b vss vss vddd vddd s1 sky130_fd_sc_hd__inv_1

* BIAS SWITCH
* OTA2's power-down clamp (its M18) ties ib to vss, so the bias leg is opened as well, or its
* 10 uA would flow into the clamp. The switch is an NMOS: ib sits one NMOS Vgs above vss, where a
* PMOS with its gate at vss has too little drive.
* lvt, gate at vdda in third-order mode: 10 to 13 mV of drop over corners; L=0.5 against
* leakage when open with the whole supply across it
xsb ib m3_a ibo vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ESTIMATED WIRE LOADS: 0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3
* lines, lengths from this block's estimated size (Sizing of integrator 1, Wire loads). The gated
* phases take the S1 lines of the integrator 2 cell, whose own loads are inside it.
cwibo ibo vss 2f
cwm3 m3_a vss 10f
cwm3b m3b_a vss 10f

.ends
