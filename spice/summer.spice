* Passive SC summer ahead of the comparator, weights 1 : 8 : 16 for x, v1 and v2 in second-order
* mode and 2 : 7 : 9 : 5 for x, v1, v2 and v3 in third-order mode

.subckt summer xp xn v1p v1n v2p v2n v3p v3n sp sn vcm phi1 phi1b phi2 phi2b m3_a m3b_a vdda vss

* BOTTOM PLATES
xsxp xp bxp phi1 phi1b vdda vss tg
xsxn xn bxn phi1 phi1b vdda vss tg
xs1p v1p b1p phi1 phi1b vdda vss tg
xs1n v1n b1n phi1 phi1b vdda vss tg
xs2p v2p b2p phi1 phi1b vdda vss tg
xs2n v2n b2n phi1 phi1b vdda vss tg
xs3p v3cp b3p phi1 phi1b vdda vss tg
xs3n v3cn b3n phi1 phi1b vdda vss tg
xrxp bxp vcm phi2 phi2b vdda vss tg
xrxn bxn vcm phi2 phi2b vdda vss tg
xr1p b1p vcm phi2 phi2b vdda vss tg
xr1n b1n vcm phi2 phi2b vdda vss tg
xr2p b2p vcm phi2 phi2b vdda vss tg
xr2n b2n vcm phi2 phi2b vdda vss tg
xr3p b3p vcm phi2 phi2b vdda vss tg
xr3n b3n vcm phi2 phi2b vdda vss tg

* TOP PLATES
xrsp sp vcm phi2 phi2b vdda vss tg
xrsn sn vcm phi2 phi2b vdda vss tg

* MODE SELECTION
* A group that its mode leaves out is cut from its bottom-plate node and parked at VCM, so it
* still loads the top plates alike in both phases and only attenuates the sum. Each group shares
* the phase switches of its weight, so one static switch lies in series with them.
* x, 1 more unit in third-order mode: 2 : 7 : 9 : 5 takes twice the input weight of 1 : 8 : 16
xmxp bxp bx3p m3_a m3b_a vdda vss tg
xmxn bxn bx3n m3_a m3b_a vdda vss tg
xkxp bx3p vcm m3b_a m3_a vdda vss tg
xkxn bx3n vcm m3b_a m3_a vdda vss tg
* v1, 1 more unit in second-order mode: 8 there against 7 in third-order mode
xm1p b1p b12p m3b_a m3_a vdda vss tg
xm1n b1n b12n m3b_a m3_a vdda vss tg
xk1p b12p vcm m3_a m3b_a vdda vss tg
xk1n b12n vcm m3_a m3b_a vdda vss tg
* v2, 7 more units in second-order mode: 16 there against 9 in third-order mode
xm2p b2p b22p m3b_a m3_a vdda vss tg
xm2n b2n b22n m3b_a m3_a vdda vss tg
xk2p b22p vcm m3_a m3b_a vdda vss tg
xk2n b22n vcm m3_a m3b_a vdda vss tg
* v3, third-order mode only: integrator 3's outputs float there in second-order mode
xm3p v3p v3cp m3_a m3b_a vdda vss tg
xm3n v3n v3cn m3_a m3b_a vdda vss tg
xk3p b3p vcm m3b_a m3_a vdda vss tg
xk3n b3n vcm m3b_a m3_a vdda vss tg

* WEIGHTED CAPACITORS
* A 52 fF unit; the copies of one group share a mismatch draw, which only moves the NTF zeros slightly
xcxp bxp sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcxn bxn sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcx3p bx3p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcx3n bx3n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1p b1p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=7
xc1n b1n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=7
xc12p b12p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc12n b12n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc2p b2p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=9
xc2n b2n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=9
xc22p b22p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=7
xc22n b22n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=7
xc3p b3p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=5
xc3n b3n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=5

* ESTIMATED WIRE LOADS: 0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3
* lines, lengths from this block's estimated size (Sizing of integrator 1, Wire loads)
cwsp sp vss 40f
cwsn sn vss 40f
cwb1p b1p vss 10f
cwb1n b1n vss 10f
cwb2p b2p vss 10f
cwb2n b2n vss 10f
cwb22p b22p vss 8f
cwb22n b22n vss 8f
cwb3p b3p vss 5f
cwb3n b3n vss 5f
cwphi1 phi1 vss 12f
cwphi1b phi1b vss 12f
cwphi2 phi2 vss 12f
cwphi2b phi2b vss 12f
cwm3 m3_a vss 12f
cwm3b m3b_a vss 12f
cwvcm vcm vss 12f

.ends
