# DriverMonitor datasheet

DriverMonitor is a switched-capacitor ΔΣ modulator macro on SKY130 with a 1-bit quantizer, second order by default and third order when order3 is high. It digitises the laser-bias and received-power monitor voltages of an optical-link transceiver. The macro samples at 1.024 MHz with an OSR of 128, so the signal band is 4 kHz, and full scale is ±0.9 V differential, set by the reference pins. Between readings it is powered down. After pd is released it starts its bias, resets the integrators and flags its first valid bit on `valid`. A sinc3 decimator turns the bitstream into a 22-bit word every 128 cycles for the transceiver's monitor registers.

- Single-loop CIFF loop with NTF = (1 - z^-1)^2 and STF = 1, or a third-order loop with an out-of-band NTF gain of 1.6 selected by order3
- Overload detection in third-order mode, which resets the loop and flags the overload until the next good word
- Correlated-double-sampling first integrator, which stores OTA1's offset and 1/f noise on C_CDS
- Transistor level throughout, with integrator 1 (OTA1, switches and capacitor arrays) drawn and extracted
- Sinc3 decimator by 128 to 22-bit two's complement words, flagged once a word's whole window follows the wake-up
- One 1.8 V rail on separate analog and digital pins, one ground

## Block diagram

```
 vinp, vinn --+-----------------------------------------------+
              |                                               | x
              +--> integrator 1 ---+--> integrator 2 ---+--> integrator 3 ---+  (OTA2, on with order3)
                   (CDS, OTA1)     | v1   (OTA2)        | v2                 | v3
                        ^          v                    v     v
                        |        summer, x + 8 v1 + 16 v2, or 2 x + 7 v1 + 9 v2 + 5 v3 with order3 (passive SC)
                        |                      |
                        |                      v
                        |        comparator (StrongARM, SR latch)
                        |                      | q
                        +---- DAC drive <------+----> sequencer ----> bs, valid ----> decimator ----> data, drdy, data_valid
                              (refp, refn)            | rst to both integrators

 refp, refn --> vcm divider --> vcm
 clk ---------> clock generator --> φ1, φ1e, φ2, strobe
 pd ----------> level shifter --> bias, vcm divider, OTAs
 pd ----------> clock generator, sequencer
 order3 ------> sequencer --> mode3 --> level shifter --> summer units, integrator 3
```

## Description

The loop is a CIFF modulator with b1 = b2 = 1/4 and feed-forward weights k1 = 8 and k2 = 16. Because the weights cancel the integrator gains, the integrators carry only shaped quantization noise. With these coefficients v1 stays within ±0.43 FS and v2 within ±0.19 FS for a -6 dBFS sine (doc/loop.md).

- Integrator 1 is a CDS integrator around OTA1, a fully differential folded cascode with switched-capacitor CMFB. It has Cs = 1.5 pF, C_CDS = 1.5 pF and Cf = 6 pF per side, with Cs sized from its sampled-noise budget (doc/sizing.md). φ1 samples and φ2 integrates.
- Integrator 2 is a parasitic-insensitive integrator around OTA2, a two-stage Miller OTA with resistive-sense CMFB (Cs2 = 0.25 pF, Cf2 = 1 pF). Integrator 3 is a second instance of the same cell. In second-order mode its OTA and its bias leg are off and its input switches stay open, so it neither loads v2 nor draws current.
- A passive summer weights x, v1 and v2 by 1 : 8 : 16 in units of 52 fF, and x, v1, v2 and v3 by 2 : 7 : 9 : 5 in third-order mode. The units that a mode leaves out are parked at VCM. A StrongARM comparator with an SR latch reads it at the fall of φ1, and the DAC drive switches refp or refn onto Cs in φ2.
- The clock generator makes the non-overlapping phases, the early phase φ1e and the comparator strobe from clk. φ1 is high while clk is high.
- A constant-gm bias with start-up feeds both OTAs. pd reaches the analog blocks through a level shifter with no static current.
- The wake-up sequencer is SystemVerilog, synthesised onto sky130_fd_sc_hd and placed and routed by the kit's stock flow, whose clock tree and port buffers it keeps in the whole-circuit simulations. It synchronises the pd release in two flops, holds both integrators in reset for five cycles, and releases them just before a φ1. The first decision after that is the first valid bit.
- The decimator is SystemVerilog on sky130_fd_sc_hd beside the sequencer (doc/decimator.md). Three 23-bit integrators at 1.024 MHz and three differentiators at 8 kHz form a sinc3 filter with a DC gain of 2^21.

## Ports

| Port | Direction | Supply | Description |
|---|---|---|---|
| vdda | supply | | analog supply |
| vddd | supply | | clock generator and sequencer supply |
| vss | ground | | common ground of both supplies |
| vinp, vinn | input | vdda | differential signal, ±0.9 V full scale, sampled on 1.5 pF per side in φ1 |
| refp, refn | input | vdda | references, also the reference common mode for vcm |
| clk | input | vddd | sampling clock |
| pd | input | vddd | power-down, active high and asynchronous |
| order3 | input | vddd | third-order mode when high, asynchronous; change it only while pd is high |
| bs | output | vddd | bitstream, 1 for a positive input, retimed on the rising clk edge |
| valid | output | vddd | high from the first valid bit until pd is asserted, order3 changes or the loop overloads |
| overload | output | vddd | high from an overload in third-order mode until the rising edge after data_valid rises again; low in power-down |
| data[21:0] | output | vddd | decimated word, two's complement, round(x × 2^21) for a DC input x in FS, saturated at 2^21 - 1; zero while valid is low |
| drdy | output | vddd | high for one clk cycle when a new word is on data, every 128 cycles |
| data_valid | output | vddd | high from the third word after valid rises, the first whose whole window follows the first valid bit; low while valid is low |

bs and valid change just after a rising clk edge, so downstream logic should sample both on the rising edge after that. The same holds for data, drdy and data_valid, which also fall to zero as soon as valid falls.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda | 1.62 | 1.8 | 1.98 | V |
| vddd - vdda | -0.1 | 0 | 0.1 | V |
| Temperature | -40 | 27 | 85 | C |
| refp | – | 1.35 | – | V |
| refn | – | 0.45 | – | V |
| Input common mode minus (refp + refn)/2 | -50 | 0 | 50 | mV |
| Differential input, vinp - vinn, second-order mode | -0.9 | – | 0.9 | V |
| Differential input, vinp - vinn, third-order mode | -0.675 | – | 0.675 | V |
| clk frequency | – | 1.024 | – | MHz |
| clk duty cycle | – | 50 | – | % |
| pd pulse width | 2 | – | – | ns |

The conditions below must also hold:

- vdda and vddd must come from one rail on separate pins. The level shifter keeps pd's devices off only while the two supplies stay within 0.1 V of each other (design-review finding 4).
- pd must be high while the supplies ramp. pd is the sequencer's only reset, so a power-up with pd low leaves its flops in an arbitrary state, and valid can then rise before the integrators were reset (design-review finding 5).
- The input common mode must stay within 50 mV of the reference common mode. A larger difference moves OTA1's gate common mode outside 0.8 to 1.0 V, where its input pair runs out of headroom at ss_cold (design-review finding 1).
- clk may keep running in power-down. φ2 and the comparator strobe are then held low.
- A pd pulse must last 2 ns or longer to clear the sequencer. The routed sequencer on transistors was cleared by 0.44 ns and not by 0.33 ns at ss, 1.62 V, 100 C, and the Liberty minimum on its flops' reset is 0.37 ns there (`make pd-pulse-sweep`, doc/sequencer.md).

## Third-order mode

order3 selects the mode. The sequencer samples it through a synchroniser and holds it as mode3, which switches the summer's unit groups and powers integrator 3 up. It should change only while pd is high. A change while converting restarts the loop as a wake-up: rst rises and valid falls on the edge after the one that samples the change, the integrators are held for 5 cycles, and valid rises again on the edge after rst falls, so no flagged bit or word mixes the two modes.

The third-order loop holds DC inputs up to ±0.75 FS, the input range of the mode, and the model of the ideal loop holds them to about 0.81 FS (doc/loop.md). Beyond it the loop overloads. After 32 equal decisions in a row the sequencer resets the integrators for 16 cycles, valid is low for 17 cycles, and the decimator drops data_valid at once. overload rises on the same edge and falls on the first rising edge that samples data_valid high again, 385 cycles after valid returned, so it spans the first good word after the recovery. The overload is only seen after the 32nd decision, so bits decided before it are still flagged, and a word that completes in that time is flagged too. In the overload run on transistors at tt, 19 flagged bits before the detection saw an integrator beyond its amplifier's swing (README, Modes).

## Electrical characteristics

The figures below are read from the output of each testbench at the three signed-off corners, tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high-valued resistors and capacitors) and ff_hot (1.98 V, 85 C, low-valued resistors and capacitors). Min and Max are the least and greatest value over the corners, with the corner in parentheses, and Typ is the value at tt. A dash under Typ marks a row that is not run at tt, and under Specification a figure that has no limit. Mismatch rows give the least and greatest of their fixed-seed samples. The Specification column holds the specification's limit on the figure, and a stretch row gates nothing. The Netlist column says whether the figure comes from the schematic, from the extracted layout or from the model, and names the extracted parts of a mixed netlist. The Run column points to the table of runs below it.

The table is written by `make datasheet` (scripts/datasheet.py) and is not edited by hand, but for its power-down row, entered from run E because run A ran an earlier pd deck. The same figures give the results table of README.md. Note that:

- The noise figures are estimates from .noise, .ac and .op with the sampled-noise terms of "Σ∆ Modelling at Black-Box Level", section 3.6.1, because ngspice has no periodic noise analysis.
- A settling error of 0 means that the output at 400 ns and at 4.9 us into the held φ2 agree to the digits that the bench prints, so the error lies below the bench's resolution.
- The comparator and switch figures come from their own testbenches, which carry no row, so `make datasheet` runs them itself.

<!-- characteristics begin -->
| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Analog supply current, converting | 0.3 FS DC input | 161.4 (ss_cold) | 236.2 | 337.1 (ff_hot) | uA | ≤ 500 uA at tt | schematic, integrator 1 and switches extracted | A |
| Analog supply current, power-down | settled after a long power-down, clk running, ff_hot only | 56.35 (ff_hot) | – | 56.35 (ff_hot) | nA | ≤ 100 nA at ff_hot | schematic, integrator 1 and switches extracted | E |
| Wake-up, pd release to first valid bit | after 5 us of power-down | 7.207 (all) | 7.207 | 7.207 (all) | us | ≤ 20 us, ≤ 10 us (stretch) | schematic, integrator 1 and switches extracted | A |
| Flagged bits before the loop obeys its equations | – | 0 (all) | 0 | 0 (all) | bits | ≤ 0 | schematic, integrator 1 and switches extracted | A |
| Edges where bs differs from the decision | rising clk edges after the pd release | 0 (all) | 0 | 0 (all) | edges | ≤ 0 | schematic, integrator 1 and switches extracted | A |
| Wake-up, OTA2 outputs starting at vss and at vdda | worse of the two | 7.207 (all) | 7.207 | 7.207 (all) | us | ≤ 20 us | schematic, integrator 1 and switches extracted | A |
| Flagged bits before the loop obeys its equations, same wake-ups | worse of the two | 0 (all) | 0 | 0 (all) | bits | ≤ 0 | schematic, integrator 1 and switches extracted | A |
| Edges where bs differs from the decision, same wake-ups | worse of the two | 0 (all) | 0 | 0 (all) | edges | ≤ 0 | schematic, integrator 1 and switches extracted | A |
| DC error, 256-bit mean after wake-up | 0.3 FS DC input | 0.3125 (ss_cold, ff_hot) | 0.4688 | 0.4688 (tt) | % FS | ≤ 2 % FS at tt, ≤ 2 % FS | schematic, integrator 1 and switches extracted | A |
| Input-referred in-band noise, rms | estimate from .noise and sampled-noise terms | 9.189 (ss_cold) | 10.77 | 12.68 (ff_hot) | uV | ≤ 35 uV | schematic, OTA1 and switches extracted | A |
| Switch part of the noise | estimate | 7.433 (ss_cold) | 8.37 | 9.659 (ff_hot) | uV | – | schematic, OTA1 and switches extracted | A |
| Op-amp part of the noise | estimate | 5.402 (ss_cold) | 6.784 | 8.208 (ff_hot) | uV | – | schematic, OTA1 and switches extracted | A |
| Integrator 1 settling error at 400 ns | in the loop bench | 0 (ff_hot) | 0.00018 | 0.003896 (ss_cold) | % | ≤ 0.1 % | extracted | A |
| Integrator 1 settling error at 400 ns, mismatch | 10 samples at tt | 9e-05 (tt_sample_10) | – | 0.00041 (tt_sample_1) | % | ≤ 0.1 % | extracted | A |
| Integrator 1 settling error at 400 ns, drawn integrator 1 alone | integrator 1 configuration | 0 (ss_cold) | 4.5e-05 | 4.5e-05 (tt) | % | ≤ 0.1 % | extracted | B |
| Integrator 1 static error against Cs/Cf | held φ2 | 1.319 (ss_cold) | 1.476 | 1.679 (ff_hot) | % | – | extracted | A |
| OTA1 DC gain | worst network, at 100 Hz | 68.38 (ss_cold) | 69.93 | 70.2 (ff_hot) | dB | ≥ 60 dB | extracted | A |
| OTA1 gain at the swing edge | 0.5 V differential, worse edge, at 100 Hz | 67.56 (ss_cold) | 69.3 | 69.3 (tt) | dB | ≥ 60 dB | extracted | A |
| OTA1 loop unity-gain frequency | integrating network (φ2) | 5.678 (ss_cold) | 7.282 | 9.27 (ff_hot) | MHz | – | extracted | A |
| OTA1 phase margin | worst of hold, integrate, reset | 76.67 (ss_cold) | 82.69 | 85.18 (ff_hot) | deg | ≥ 60 deg | extracted | A |
| OTA1 CM loop phase margin | worst phase | 80.85 (ss_cold) | 82.25 | 83.92 (ff_hot) | deg | ≥ 45 deg | extracted | A |
| OTA1 supply current | operating point | 101.7 (ss_cold) | 150.3 | 215.5 (ff_hot) | uA | – | extracted | A |
| OTA2 DC gain | – | 61.39 (ff_hot) | 64.32 | 64.46 (ss_cold) | dB | – | schematic, switches extracted | A |
| OTA2 phase margin | worst of hold, integrate, reset | 76.14 (ff_hot) | 78.05 | 81.63 (ss_cold) | deg | ≥ 60 deg | schematic, switches extracted | A |
| OTA2 CM loop phase margin | worst phase | 58.27 (ff_hot) | 63.01 | 74.38 (ss_cold) | deg | ≥ 45 deg | schematic, switches extracted | A |
| Comparator decision for 1 mV, slower sign | from the strobe | 1.356 (ff_hot) | 1.737 | 2.712 (ss_cold) | ns | – | schematic | C |
| Switch on-resistance at 0.9 V | transmission gate, mid-rail | 313.8 (ff_hot) | 563.4 | 2955 (ss_cold) | Ω | – | extracted | C |
| Bias start-up to 95% of its current | worse of pd release and supply ramp | 0.005039 (ff_hot) | 0.005967 | 0.007619 (ss_cold) | us | ≤ 5 us | schematic | A |
| Bias start-up, mismatch | 20 samples at tt | 0.005854 (tt_sample_5) | – | 0.006042 (tt_sample_14) | us | ≤ 5 us | schematic | A |
| OTA1 bias current | ib1 output of the bias cell | 8.952 (ss_cold) | 12.88 | 18.22 (ff_hot) | uA | – | schematic | A |
| SNDR in 4 kHz | -6 dBFS sine, 2^16 samples, worst of 8 noise seeds | 81.69 (ff_hot) | 82.41 | 82.41 (tt) | dB | ≥ 76 dB, ≥ 82 dB (stretch) | model | A |
| SNDR in 4 kHz, mean of the seeds | -6 dBFS sine, 8 noise seeds | 83.08 (ff_hot) | 83.45 | 83.45 (tt) | dB | – | model | A |
| Quantization noise in 4 kHz | -6 dBFS sine | 17.03 (ff_hot) | 17.4 | 18.29 (ss_cold) | uV | – | model | A |
| Distortion in 4 kHz | -6 dBFS sine, harmonics locked to the tone | 6.446 (tt) | 6.446 | 7.106 (ff_hot) | uV | – | model | A |
| Switch noise in 4 kHz, both integrators | sampled-noise terms | 7.504 (ss_cold) | 8.527 | 9.856 (ff_hot) | uV | – | model | A |
| Op-amp noise in 4 kHz, both integrators | sampled-noise terms | 5.351 (ss_cold) | 6.71 | 8.09 (ff_hot) | uV | – | model | A |
| SNDR in 4 kHz, third-order mode | -6 dBFS sine, 2^16 samples, worst of 8 noise seeds | 86.72 (ff_hot) | 88.11 | 89.34 (ss_cold) | dB | ≥ 85 dB | model | A |
| Largest stable DC input, third-order mode | either sign, 0.01 FS steps, no overload in 16,384 cycles | 0.8 (all) | 0.8 | 0.8 (all) | FS | ≥ 0.75 FS | model | A |
| SNR of the words, -6 dBFS | 1,024 words through the sinc3 decimator | 86.56 (ff_hot) | 86.98 | 87.19 (ss_cold) | dB | – | model | A |
| SNR of the words, -6 dBFS, third-order mode | 1,024 words through the sinc3 decimator | 88.79 (ff_hot) | 90.07 | 91.07 (ss_cold) | dB | – | model | A |
| DC offset, input-referred, untrimmed, mean | 3 fixed-seed mismatch samples a corner (Offset) | 62 (ss_cold) | 77.31 | 78.35 (ff_hot) | ppm FS | – | schematic, integrator 1 and switches extracted | D |
| DC offset, input-referred, untrimmed, sigma | the same samples | 212.3 (ss_cold) | 279.9 | 326 (ff_hot) | ppm FS | – | schematic, integrator 1 and switches extracted | D |
| DC gain error of the words | line through 37 levels, -0.9 to 0.9 FS, 192 words each after wake-up; the record's floor, no gain error modelled | -0.1745 (ss_cold) | -0.03436 | -0.03436 (tt) | ppm FS | – | model | A |
| Residual of a level's mean word, rms | same 37 levels: the floor that 192 words leave on a level's mean | 0.05783 (tt) | 0.05783 | 0.09139 (ss_cold) | ppm FS | – | model | A |
| Integral nonlinearity of the words, DC | largest of the 37 residuals, as the floor gives it; no nonlinearity modelled | 0.1707 (tt) | 0.1707 | 0.4081 (ss_cold) | ppm FS | – | model | A |
| Word noise, rms, least over the levels | each of the 37 levels about its own mean | 21.54 (ss_cold) | 24.37 | 27.1 (ff_hot) | LSB | – | model | A |
| Word noise, rms, median over the levels | same levels | 34.69 (ss_cold) | 36.99 | 37.86 (ff_hot) | LSB | – | model | A |
| Word noise, rms, greatest over the levels | same levels, quantization dominates | 93.49 (ff_hot) | 103.8 | 103.8 (tt) | LSB | – | model | A |
| Level of the greatest word noise | same levels | -0.9 (tt, ss_cold) | -0.9 | 0.8 (ff_hot) | FS | – | model | A |
| Word noise, rms, thermal part alone | noise generators through the loop and the sinc3 weights | 15.87 (ss_cold) | 18.67 | 21.95 (ff_hot) | LSB | – | model | A |
| Levels at which the thermal part leads the word noise | of 37, word noise under sqrt(2) times the thermal part | 2 (ss_cold) | 9 | 11 (ff_hot) | levels | – | model | A |
| Largest such level | size of the input | 0.15 (ss_cold) | 0.3 | 0.35 (ff_hot) | FS | – | model | A |
| Model against transistors, 256-bit means | 0.3 FS DC input | 0 (tt) | 0 | 0.7812 (ss_cold, ff_hot) | % FS | ≤ 1 % FS | schematic, integrator 1 and switches extracted | A |
| Model's integrator 1 against v1 of the transistors | largest difference over 256 cycles, fed x and the decisions | 0.003005 (ff_hot) | 0.007693 | 0.007693 (tt) | % FS | ≤ 0.05 % FS | schematic, integrator 1 and switches extracted | A |
| Model's integrator 2 against v2 of the transistors | largest difference over 256 cycles, fed v1 | 0.001102 (ss_cold) | 0.001829 | 0.001829 (tt) | % FS | ≤ 0.02 % FS | schematic, integrator 1 and switches extracted | A |
| b1 fitted to the transistors against the model's | 256 cycles | 0.001249 (ss_cold) | 0.00234 | 0.00234 (tt) | % | ≤ 0.5 % | schematic, integrator 1 and switches extracted | A |
| b2 fitted to the transistors against the model's | 256 cycles | 0.004036 (ss_cold) | 0.01763 | 0.01763 (tt) | % | ≤ 0.5 % | schematic, integrator 1 and switches extracted | A |
| Analog supply current, converting, third-order mode | 0.3 FS DC input | 204.1 (ss_cold) | 298 | 424.6 (ff_hot) | uA | ≤ 300 uA at tt | schematic, integrator 1 and switches extracted | A |
| Wake-up, pd release to first valid bit, third-order mode | after 5 us of power-down | 7.207 (all) | 7.207 | 7.207 (all) | us | ≤ 20 us | schematic, integrator 1 and switches extracted | A |
| Flagged bits before the loop obeys its equations, third-order mode | – | 0 (all) | 0 | 0 (all) | bits | ≤ 0 | schematic, integrator 1 and switches extracted | A |
| Edges where bs differs from the decision, third-order mode | rising clk edges after the pd release | 0 (all) | 0 | 0 (all) | edges | ≤ 0 | schematic, integrator 1 and switches extracted | A |
| DC error, 256-bit mean after wake-up, third-order mode | 0.3 FS DC input | 0.3125 (ss_cold, ff_hot) | 0.4688 | 0.4688 (tt) | % FS | ≤ 2 % FS | schematic, integrator 1 and switches extracted | A |
| Model against transistors, 256-bit means, third-order mode | 0.3 FS DC input | 0 (ss_cold) | 0.7812 | 0.7812 (tt, ff_hot) | % FS | ≤ 1 % FS | schematic, integrator 1 and switches extracted | A |
| Model's integrator 1 against v1, third-order mode | largest difference over 256 cycles | 0.002581 (ss_cold) | 0.005929 | 0.005929 (tt) | % FS | ≤ 0.05 % FS | schematic, integrator 1 and switches extracted | A |
| Model's integrator 2 against v2, third-order mode | largest difference over 256 cycles | 0.00076 (ff_hot) | 0.00261 | 0.00261 (tt) | % FS | ≤ 0.02 % FS | schematic, integrator 1 and switches extracted | A |
| Model's integrator 3 against v3 of the transistors | largest difference over 256 cycles, fed v2 | 0.001192 (ff_hot) | 0.003796 | 0.003796 (tt) | % FS | ≤ 0.02 % FS | schematic, integrator 1 and switches extracted | A |
| b1 fitted to the transistors against the model's, third-order mode | 256 cycles | 0.00086 (ss_cold) | 0.002324 | 0.002324 (tt) | % | ≤ 0.5 % | schematic, integrator 1 and switches extracted | A |
| b2 fitted to the transistors against the model's, third-order mode | 256 cycles | 0.00038 (ss_cold) | 0.02168 | 0.02168 (tt) | % | ≤ 0.5 % | schematic, integrator 1 and switches extracted | A |
| b3 fitted to the transistors against the model's | 256 cycles | 0.01039 (ff_hot) | 0.03946 | 0.03946 (tt) | % | ≤ 0.5 % | schematic, integrator 1 and switches extracted | A |
| Overload flag rises, third-order mode | wake at 0.95 FS, step to 0.3 FS, tt only | 1 (tt) | 1 | 1 (tt) | times | ≥ 1 at tt | schematic, integrator 1 and switches extracted | A |
| Cycles of valid low after an overload | same run, tt only | 17 (tt) | 17 | 17 (tt) | cycles | ≥ 16 at tt | schematic, integrator 1 and switches extracted | A |
| Largest integrator state after the overload's reset | at the first flagged bit after it, tt only | 0.00027 (tt) | 0.00027 | 0.00027 (tt) | FS | ≤ 0.02 FS at tt | schematic, integrator 1 and switches extracted | A |
| Flagged bits after the recovery before the loop obeys its equations | same run, tt only | 0 (tt) | 0 | 0 (tt) | bits | ≤ 0 at tt | schematic, integrator 1 and switches extracted | A |
| Flagged bits from the overload on, an integrator beyond its swing | same run, tt only | 0 (tt) | 0 | 0 (tt) | bits | ≤ 0 at tt | schematic, integrator 1 and switches extracted | A |
| Flagged bits before the overload is detected, an integrator beyond its swing | same run, the detector acts on the 32nd equal decision, tt only | 19 (tt) | 19 | 19 (tt) | bits | – | schematic, integrator 1 and switches extracted | A |
| Edges where bs differs from the decision, overload run | same run, tt only | 0 (tt) | 0 | 0 (tt) | edges | ≤ 0 at tt | schematic, integrator 1 and switches extracted | A |
| Sequencer cycles unlike the reference model, and unknown outputs after reset | RTL and gate netlist | 0 (tt) | 0 | 0 (tt) | cycles | ≤ 0 at tt | RTL and gates in Icarus | A |
| Sequencer setup slack, routed | slow and fast Liberty, 5% derate | 9.534 (tt) | 9.534 | 9.534 (tt) | ns | ≥ 0 ns at tt | routed | A |
| Sequencer hold slack, routed | slow and fast Liberty, 5% derate | 0.1163 (tt) | 0.1163 | 0.1163 (tt) | ns | ≥ 0 ns at tt | routed | A |
| Sequencer violations after detailed routing | – | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 at tt | routed | A |
| Sequencer slew, capacitance, fanout and pulse-width violations, routed | slow and fast Liberty | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 at tt | routed | A |
| Reads unlike a restart after a 2 ns pd pulse | routed sequencer | 0 (all) | 0 | 0 (all) | reads | ≤ 0 | routed sequencer, kit cells | A |
| Decimator words unlike the reference model, and unknown outputs | RTL and gate netlist | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 at tt | RTL and gates in Icarus | A |
| Decimator setup slack, routed | slow and fast Liberty, 5% derate | 482.3 (tt) | 482.3 | 482.3 (tt) | ns | ≥ 0 ns at tt | routed | A |
| Decimator hold slack, routed | slow and fast Liberty, 5% derate | 0.1023 (tt) | 0.1023 | 0.1023 (tt) | ns | ≥ 0 ns at tt | routed | A |
| Decimator violations after detailed routing | – | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 at tt | routed | A |
| Decimator slew, capacitance, fanout and pulse-width violations, routed | slow and fast Liberty | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 at tt | routed | A |
| Decimator cells, routed | buffers and clock tree included | 953 (tt) | 953 | 953 (tt) |  | ≤ 999 at tt | routed | A |
| Decimator VDDD current | 1.024 MHz, steady conversion, worse Liberty corner | 15.2 (tt) | 15.2 | 15.2 (tt) | uA | ≤ 20 uA at tt | routed | A |

| Run | Command | Date (UTC) | Note |
|---|---|---|---|
| A | `signoff run signoff/drivermonitor.toml` | 2026-12-24 | the clean-clone .ci/run of commit ab8a1be, which passed in 5,138 s |
| B | `signoff run signoff/integrator1.toml` | 2026-12-24 | the same .ci/run |
| C | `signoff sim signoff/drivermonitor.toml switch comparator --corner tt,ss_cold,ff_hot -j 1 --out build/datasheet/blocks` | 2026-12-24 | – |
| D | `signoff sim corners/offsets.toml comparator_offset modulator_offset --samples 3 -j 1 --out build/signoff/offsets` | 2026-12-24 | – |
| E | `signoff sim signoff/drivermonitor.toml pd --corner ff_hot -j 1 --out build/pd-settled` | 2026-12-25 | the pd bench of commit 71c374f; its row entered by hand |
<!-- characteristics end -->

## Decimator

The word is the sum of the last 382 bits (±1) weighted by the sinc3 response, with bs = 1 counting +1. Its frequency response is |sin(π f 128 / fs) / (128 sin(π f / fs))|³, which droops by 11.8 dB at 4 kHz and is 3 dB down near 2.1 kHz, so the decimator suits a monitor of DC and slow signals. A window of all ones gives +2^21, which 22 bits cannot hold, so it reads 2^21 - 1. A window of all zeros reads -2^21.

| Event, in rising clk edges after the first valid bit | Edge |
|---|---|
| first word, a partial window, drdy | 128 |
| second word, a partial window, drdy | 256 |
| third word, whose window starts at the first valid bit, drdy and data_valid | 384 |
| every later word | 128 n |

The first flagged word comes 384 cycles (375 us) after valid rises, about 0.38 ms after the pd release. valid low at even one rising edge clears the decimator, and the next flagged word is again the third after valid returns. The DC transfer and the word noise of the electrical characteristics are from the model and the bit-exact reference of the decimator, so they hold none of the analog nonlinearity that the model leaves out. Their gain error and INL are the floor that a record of 192 words a level leaves, not properties of the converter, and the word noise is given per level because it ranges from about 22 LSB near mid-scale to about 100 LSB near ±0.9 FS. The converter's offset is the untrimmed mismatch offset below.

## Offset

Offset is not trimmed and binds nothing. Two benches measure it on three fixed-seed mismatch samples at each corner (doc/crossings.md, Offset), run on 2026-12-23 as `signoff sim corners/offsets.toml comparator_offset modulator_offset --samples 3 -j 2`, before OTA1's bias and sizes changed (not run again since).

| Corner | Comparator offset, mean (mV) | Comparator offset, sigma (mV) | Input-referred offset, mean (% FS) | Input-referred offset, sigma (% FS) |
|---|---|---|---|---|
| tt | -5.02 | 4.09 | -0.0062 | 0.0041 |
| ss_cold | -5.18 | 4.20 | -0.0044 | 0.0027 |
| ff_hot | -5.10 | 4.03 | -0.0074 | 0.0047 |

The input-referred offset is below 0.012% FS (about 110 uV) in every sample. At tt its mean was -62 ppm FS and its sigma 41 ppm FS in that run. The offset rows of the electrical characteristics come from run D, `make offsets` on 2026-12-24 with integrator 3 and the new summer, so they differ from this table, which was not regenerated from it. The comparator's own offset is divided by the gain of both integrators and does not appear at the input. With three samples the sigma is a rough figure only.

## Typical characteristics

![Output spectrum at -6 dBFS](model_spectrum.png)

The model's output spectrum at tt with a -6 dBFS sine in bin 65 of 2^16 samples. Quantization noise rises at 40 dB a decade above the band, as NTF = (1 - z^-1)^2 shapes it, and the switch and op-amp noise sets the floor in the band.

![SNDR against input level](sndr_sweep.png)

SNDR in 4 kHz against input level at each corner (model). It peaks near -5 dBFS and falls by about 40 dB at 0 dBFS, where the 1-bit loop overloads.

![Noise by part](noise_budget.png)

The noise bench splits the in-band noise into the part sampled from the switches and the part from OTA1, which add in power. The op-amp part is highest at ff_hot, where OTA1's unity-gain frequency is highest.

![DC transfer less its line](dc_inl.png)

The model's mean word at 37 DC levels less the straight line fitted through them, at each corner. The residuals are the floor that 192 words leave on a level's mean, the loop's quantization and thermal noise in a finite record, and they show no bow above it. Nothing in the model bends the transfer.

![Wake-up](wake_up.png)

The whole macro on transistors wakes from 5 us of power-down with a 0.3 FS DC input. The dotted line marks the wake bit, the first flagged bit from which 16 cycles of decisions and integrator steps obey the loop equations (design-review finding 9). The spikes on i(vdda) are the charge drawn at the clock edges.

![OTA1 loop gain](ota1_loop_gain.png)

OTA1's differential loop gain in each network of integrator 1 (hold, integrate and the two reset states), with the bench's real loads.

![Integrator 1 as drawn](layout.png)

Integrator 1 as drawn in Magic (layout/integrator1.tcl): OTA1, its CMFB, the switches, and the Cs, C_CDS and Cf unit arrays in common centroid.

<!-- curves begin -->
| Curve | Data |
|---|---|
| model_spectrum.png | `make sweep` |
| sndr_sweep.png | `make sweep` |
| dc_inl.png | run A |
| noise_budget.png | run A |
| wake_up.png | run A |
| ota1_loop_gain.png | `signoff sim signoff/drivermonitor.toml ota1 --corner tt -j 1 --out build/datasheet/ota1_loop` |

Drawn by `make datasheet` (scripts/plots.py) on 2026-12-24, from the runs listed under the electrical characteristics.
<!-- curves end -->
