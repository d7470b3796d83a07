* Integrator 1 alone: one full-scale charge transfer in a held phi2, phases from the bench

.include ../spice/integrator1.spice
.param period=976.5625n
.param hold=5u
.options reltol=1e-4

* PHASE TIMING
* The clock generator's edges: phi2 falls 2 ns after the clk rise and phi1 rises a 10 ns gap
* later; phi1e falls 2 ns after the clk fall, phi1 3 ns after it, and phi2 rises a gap later.
.param delay=2n
.param gap=10n
.param early=3n
.param dac=1n
.param last={7*period+hold}

* SUPPLIES, REFERENCES AND BIAS
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_source 0 1.35
rrefp refp_source refp 10
vrefn refn_source 0 0.45
rrefn refn_source refn 10
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50k
cvcm vcm 0 4p
vpd pd_a 0 0
vpdb pdb_a 0 {vdd}
* The bias cell's ib1 at ss_cold (bias bench), its lowest over the corners, so every corner
* settles on no more current than the slowest one has
iib vdda ib 14.3u

* FULL-SCALE INPUT AGAINST A NEGATIVE DECISION
* The sampled charge and the DAC charge add, so the step is b1 (x - y) = 0.5 FS.
vinp inp_source 0 1.35
rinp inp_source vinp 100
vinn inn_source 0 0.45
rinn inn_source vinn 100

* PHASES: SEVEN CYCLES, A HELD PHI2, THEN PHI1
vphi1 phi1_a 0 pulse(0 {vddd} {0.5*period+delay+gap} 1n 1n {0.5*period+early-gap-1n} {period} 7)
vphi1h phi1_source phi1_a pwl(0 0 {last+delay+gap} 0 {last+delay+gap+1n} {vddd})
rphi1 phi1_source phi1 100
vphi1b phi1b_a 0 pulse({vddd} 0 {0.5*period+delay+gap} 1n 1n {0.5*period+early-gap-1n} {period} 7)
vphi1bh phi1b_source phi1b_a pwl(0 0 {last+delay+gap} 0 {last+delay+gap+1n} {-vddd})
rphi1b phi1b_source phi1b 100
vphi1e phi1e_a 0 pulse(0 {vddd} {0.5*period+delay+gap} 1n 1n {0.5*period-gap-1n} {period} 7)
vphi1eh phi1e_source phi1e_a pwl(0 0 {last+delay+gap} 0 {last+delay+gap+1n} {vddd})
rphi1e phi1e_source phi1e 100
vphi1eb phi1eb_a 0 pulse({vddd} 0 {0.5*period+delay+gap} 1n 1n {0.5*period-gap-1n} {period} 7)
vphi1ebh phi1eb_source phi1eb_a pwl(0 0 {last+delay+gap} 0 {last+delay+gap+1n} {-vddd})
rphi1eb phi1eb_source phi1eb 100
vphi2 phi2_a 0 pulse({vddd} 0 {0.5*period+delay} 1n 1n {0.5*period+early+gap-1n} {period} 7)
vphi2h phi2_source phi2_a pwl(0 0 {last+delay} 0 {last+delay+1n} {-vddd})
rphi2 phi2_source phi2 100
vphi2b phi2b_a 0 pulse(0 {vddd} {0.5*period+delay} 1n 1n {0.5*period+early+gap-1n} {period} 7)
vphi2bh phi2b_source phi2b_a pwl(0 0 {last+delay} 0 {last+delay+1n} {vddd})
rphi2b phi2b_source phi2b 100

* DAC DRIVE FOR A NEGATIVE DECISION: dn follows phi2, dp stays off
vdn dn_a 0 pulse({vdd} 0 {0.5*period+delay+dac} 1n 1n {0.5*period+early+gap-1n} {period} 7)
vdnh dn_source dn_a pwl(0 0 {last+delay+dac} 0 {last+delay+dac+1n} {-vdd})
rdn dn_source dn 100
vdnb dnb_a 0 pulse(0 {vdd} {0.5*period+delay+dac} 1n 1n {0.5*period+early+gap-1n} {period} 7)
vdnbh dnb_source dnb_a pwl(0 0 {last+delay+dac} 0 {last+delay+dac+1n} {vdd})
rdnb dnb_source dnb 100
vdp dp_source 0 0
rdp dp_source dp 100
vdpb dpb_source 0 {vdd}
rdpb dpb_source dpb 100

* RESET FOR SIX CYCLES, FOR THE CMFB TO SETTLE
vrst rst_source 0 pwl(0 {vddd} {6.45*period} {vddd} {6.45*period+1n} 0)
rrst rst_source rst 100
vrstb rstb_source 0 pwl(0 0 {6.45*period} 0 {6.45*period+1n} {vddd})
rrstb rstb_source rstb 100

* DEVICE UNDER TEST
xdut vinp vinn v1p v1n vcm refp refn ib phi1 phi1b phi1e phi1eb phi2 phi2b
+ dp dpb dn dnb rst rstb pd_a pdb_a vdda 0 integrator1

* NEXT STAGES
* Integrator 2's sampling capacitor and the summer's v1 branch, both sampling in phi1
* and returned to VCM in phi2
xs2p v1p s2p phi1 phi1b vdda 0 tg
xr2p s2p vcm phi2 phi2b vdda 0 tg
xc2p s2p vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xs2n v1n s2n phi1 phi1b vdda 0 tg
xr2n s2n vcm phi2 phi2b vdda 0 tg
xc2n s2n vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xsmp v1p smp phi1 phi1b vdda 0 tg
xrmp smp vcm phi2 phi2b vdda 0 tg
xcmp smp vcm sky130_fd_pr__cap_mim_m3_1 W=14 L=14
xsmn v1n smn phi1 phi1b vdda 0 tg
xrmn smn vcm phi2 phi2b vdda 0 tg
xcmn smn vcm sky130_fd_pr__cap_mim_m3_1 W=14 L=14

.control
save v(v1p) v(v1n) v(phi2) v(xdut.gp) v(xdut.gn) v(vcm)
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
let out_common = (v(v1p) + v(v1n)) / 2
meas tran out_cm find out_common at=$&at_end
print step settle_error_pct static_error_pct
.endc

.end
