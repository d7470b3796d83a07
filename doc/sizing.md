# Sizing of integrator 1

## Sampling capacitor

Cs is sized from the sampled-noise budget of the CDS integrator ("Σ∆ Modelling at Black-Box Level", section 3.6.1, eqs. 3.46 to 3.66). Each side samples, on Cs:

- kT/2Cs from the input switch S1 and again from S3 (eqs. 3.46, 3.47),
- the noise of S4 in the integrating phase through the closed-loop bandwidth (eq. 3.56),
- OTA noise, Nop ω/4, in both the integrating and the sampling network (eqs. 3.60, 3.65),
- the difference of the S3 noise held on Cs and on C_CDS, which are fully correlated (eq. 3.64).

The phases of the reference are named the other way round. Here φ1 samples and φ2 integrates.

Sampled noise is white up to fs/2, so 1/OSR of it lies in the band, and the two halves add in power. The OTA's differential input-referred density Nop, which an open-loop .noise gives, splits between the halves, so each side's OTA terms take Nop/2. With the planning values (Ron 3.2 kΩ, OTA unity-gain frequency 15 MHz, Nop = (10 nV)²/Hz, 85 C, Cf = 4 Cs, C_CDS = Cs, Cin = 0.25 pF), `python3 -m model.noise` gives:

| Cs | Switches | OTA | Total, in band |
|---|---|---|---|
| 1.0 pF | 11.9 uV | 5.1 uV | 12.9 uV |
| 1.5 pF | 10.3 uV | 5.2 uV | 11.5 uV |
| 2.0 pF | 9.4 uV | 5.3 uV | 10.8 uV |

We take Cs = 1.5 pF. It leaves margin under the design budget of 14 uV at the hot corner, which together with about 20 uV of quantization noise gives 81 to 82 dB at -6 dBFS. Larger Cs buys little because the OTA terms do not fall with it. The noise row itself is measured by the noise bench, which takes Ron, Nop and the two closed-loop bandwidths from simulations at its corner. The noise and op-amp figures of the OTA1 tables below were made while each side still took the whole of Nop, so their op-amp parts are sqrt(2) too high. With Nop/2 a side the noise bench gives 12.35 uV at ff_hot, of which 8.35 uV is op-amp noise and 9.10 uV switch noise (`signoff sim signoff/drivermonitor.toml noise --corner ff_hot`, the working copy committed as 46add76).

## Switch resistance

Every switch is the `tg` cell, an lvt transmission gate (NMOS 4/0.15, PMOS 8/0.35). Its on-resistance at ss, 1.62 V, -40 C, the worst case for a TG passing mid-rail, from `signoff sim signoff/drivermonitor.toml switch --corner ss_cold`:

| Level | 0.45 V | 0.6 V | 0.75 V | 0.9 V | 1.05 V | 1.2 V | 1.35 V |
|---|---|---|---|---|---|---|---|
| Ron | 0.36 k | 0.57 k | 1.74 k | 3.11 k | 1.58 k | 1.06 k | 0.82 k |

The sampling time constant 2 Ron Cs is then under 10 ns, and S4 adds about 3 kΩ in series with the feedback path of integrator 1 in φ2.

## Capacitor arrays

| Capacitor | Value per side | Units |
|---|---|---|
| Cs | 1.5 pF | 3 × 0.5 pF (cap_mim_m3_1, 15.6 × 15.6 um) |
| C_CDS | 1.5 pF | 3 × 0.5 pF |
| Cf | 6 pF | 12 × 0.5 pF |
| Cs2 | 0.25 pF | 1 × 0.25 pF (11 × 11 um) |
| Cf2 | 1 pF | 4 × 0.25 pF |
| Summer x, v1, v2 | 52, 416, 832 fF | 1, 8, 16 × 52 fF (5 × 5 um) |

## OTA1 bandwidth and noise

OTA1's sampled noise does not fall with its current. In a single-stage OTA the density Nop goes as 1/gm and the noise bandwidth as gm/C_L, so the in-band op-amp term is set by the load capacitance alone. The first OTA1 drove only Cf in series with Cs and C_CDS, its wiring and the CMFB banks, and its loop reached 45.8 MHz unity gain at ff_hot, far beyond what settling to 0.1% in 400 ns needs. The noise bench at ff_hot then gave 24.97 uV, of which 23.10 uV came from the op-amp and 9.48 uV from the switches.

We band-limit OTA1 with a differential load of cap_mim_m3_1 units across its outputs, inside the OTA cell. A capacitor across the outputs loads the differential loop twice over and leaves the CM loop alone. Half of the units face each way, so both outputs carry the same bottom-plate parasitic. From `signoff sim signoff/drivermonitor.toml noise` with the units added to the OTA1 netlist by hand:

| Load across the outputs | Noise at ff_hot | Op-amp part | Switch part |
|---|---|---|---|
| none | 24.97 uV | 23.10 uV | 9.48 uV |
| 4 units (2 pF) | 16.30 uV | 13.50 uV | 9.14 uV |
| 6 units (3 pF) | 14.83 uV | 11.72 uV | 9.10 uV |
| 8 units (4 pF) | 13.87 uV | 10.49 uV | 9.07 uV |

Six units reach the 18 uV aim with margin. Settling then became slew-limited at ss_cold, where the constant-gm bias gives OTA1 half the current of ff_hot. With the bias unchanged, the integrator1 bench at ss_cold gave 0.119% at 400 ns and 0.65% in the worst of 10 mismatch samples, because v1 ramped for about 300 ns before it settled. We therefore doubled OTA1's bias current (the ib1 mirror of the bias cell, 20 uA at tt). The integrator1 bench at ss_cold then settles with 2.2e-5% in the worst of 10 mismatch samples. The extra current costs about 140 uA: the modulator bench at tt now draws 353.7 uA from vdda against 212.6 uA before, under the 500 uA limit. The gain stays near 69 dB because every branch of the OTA scales together.

With six units and the doubled bias, the noise bench gives (runs of `signoff sim signoff/drivermonitor.toml noise --corner C` on this design):

| Corner | Noise | Op-amp part | Switch part | OTA1 unity gain (bench load) |
|---|---|---|---|---|
| tt | 13.08 uV | 9.97 uV | 8.46 uV | 14.0 MHz |
| ss_cold | 11.33 uV | 7.90 uV | 8.12 uV | 11.4 MHz |
| ff_hot | 15.26 uV | 12.20 uV | 9.16 uV | 17.6 MHz |

The layout keeps Cs, C_CDS and Cf at the values above, so the switch part stays near 9 uV.
