* Shortest pd pulse of the datasheet clears the routed sequencer and restarts its wake-up

.include ../build/sequencer/sequencer.spice
.param period=976.5625n
.param width=2n
.param release={3.2*period}
.param pulse={13.25*period}

vvddd vddd 0 {vddd}

* 1 fF from every node to ground, as in the whole-circuit decks: the kit's cell netlists carry no
* junction or wire capacitance, and a bare flop node flipped with its inputs held (doc/failures.md)
.option cshunt=1e-15

* STIMULUS THROUGH KIT BUFFERS
* Rising clk edges fall at (k + 0.5) periods. The pulse starts a quarter period after a clk fall.
vclk clk_source 0 pulse(0 {vddd} {0.5*period} 0.1n 0.1n {0.5*period-0.1n} {period})
xclk clk_source 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vdecision decision_source 0 pulse(0 {vddd} {0.25*period} 0.1n 0.1n {period-0.1n} {2*period})
xdecision decision_source 0 0 vddd vddd decision sky130_fd_sc_hd__buf_2
vpd pd_source 0 pwl(0 {vddd} {release} {vddd} {release+0.1n} 0 {pulse} 0 {pulse+0.1n} {vddd} {pulse+width} {vddd} {pulse+width+0.1n} 0)
xpd pd_source 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* SEQUENCER AND ITS LOADS
* Second-order mode, with word (the decimator's data_valid) low. The reset and mode lines carry the loads of flow/sequencer.sdc, which the
* reset_load bench measured on the integrators' reset switches, mode3's level shifter and gate,
* and their wires.
vorder3 order3_source 0 0
xorder3 order3_source 0 0 vddd vddd order3 sky130_fd_sc_hd__buf_2
xseq clk pd order3 decision 0 rst rstb bs valid mode3 overload vddd 0 sequencer
crst rst 0 180f
crstb rstb 0 235f
cmode3 mode3 0 55f
cbs bs 0 5f
cvalid valid 0 5f
coverload overload 0 5f

.control
save v(vddd) v(pd) v(rst) v(valid)
* 21.2 periods; valid rose at rising edge 8 after the release (10.5 periods) and rises again at
* rising edge 8 after the pulse (20.5 periods, 20.02 us)
tran 0.05n 20.703125u 0 1n
meas tran supply find v(vddd) at=1u
let half = supply / 2
meas tran pd_rise when v(pd)=half rise=1
meas tran pd_fall when v(pd)=half fall=2
let after = pd_fall + 20n
meas tran valid_before find v(valid) at=12.5u
meas tran valid_after find v(valid) at=$&after
meas tran rst_after find v(rst) at=$&after
meas tran valid_edge7 find v(valid) at=19.990234u
meas tran valid_edge8 find v(valid) at=20.050234u
let pd_width_ns = (pd_fall - pd_rise) * 1e9
let pulse_misses = (valid_before lt half) + (valid_after gt half) + (rst_after lt half) + (valid_edge7 gt half) + (valid_edge8 lt half)
print pd_width_ns pulse_misses
.endc
