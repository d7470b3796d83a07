* Passive SC summer ahead of the comparator, weights 1 : 8 : 16 for x, v1 and v2

.subckt summer xp xn v1p v1n v2p v2n sp sn vcm phi1 phi1b phi2 phi2b vdda vss

* BOTTOM PLATES
xsxp xp bxp phi1 phi1b vdda vss tg
xsxn xn bxn phi1 phi1b vdda vss tg
xs1p v1p b1p phi1 phi1b vdda vss tg
xs1n v1n b1n phi1 phi1b vdda vss tg
xs2p v2p b2p phi1 phi1b vdda vss tg
xs2n v2n b2n phi1 phi1b vdda vss tg
xrxp bxp vcm phi2 phi2b vdda vss tg
xrxn bxn vcm phi2 phi2b vdda vss tg
xr1p b1p vcm phi2 phi2b vdda vss tg
xr1n b1n vcm phi2 phi2b vdda vss tg
xr2p b2p vcm phi2 phi2b vdda vss tg
xr2n b2n vcm phi2 phi2b vdda vss tg

* TOP PLATES
xrsp sp vcm phi2 phi2b vdda vss tg
xrsn sn vcm phi2 phi2b vdda vss tg

* WEIGHTED CAPACITORS
* A 52 fF unit; the copies of one weight share a mismatch draw, which only moves the NTF zeros slightly
xcxp bxp sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcxn bxn sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1p b1p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=8
xc1n b1n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=8
xc2p b2p sp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=16
xc2n b2n sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=16

* ESTIMATED WIRE LOADS: 0.15 fF/um from the extraction of the drawn integrator 1's met2 and met3
* lines, lengths from this block's estimated size (Sizing of integrator 1, Wire loads)
cwsp sp vss 30f
cwsn sn vss 30f
cwb1p b1p vss 10f
cwb1n b1n vss 10f
cwb2p b2p vss 15f
cwb2n b2n vss 15f
cwphi1 phi1 vss 10f
cwphi1b phi1b vss 10f
cwphi2 phi2 vss 10f
cwphi2b phi2b vss 10f
cwvcm vcm vss 10f

.ends
