# Loop coefficients and integrator scaling

The loop is a second-order CIFF modulator with a 1-bit quantizer. In units of full scale (0.9 V differential) and with y = ±1:

    y[n]    = sgn(x[n] + k1 v1[n] + k2 v2[n])
    v1[n+1] = v1[n] + b1 (x[n] - y[n])
    v2[n+1] = v2[n] + b2 v1[n]

We use b1 = b2 = 1/4, k1 = 2/b1 = 8 and k2 = 1/(b1 b2) = 16. The feed-forward weights cancel the integrator gains, so the NTF is (1 - z^-1)^2 and the STF is 1 for any b1 and b2. The integrators then carry only shaped quantization noise, and b1, b2 are free to set the swings:

- b1 = 1/4 keeps v1 within ±0.43 FS for a -6 dBFS sine, which is ±0.2 V on each side of OTA1. OTA1 keeps its gain over that swing at 1.62 V. With b1 = 1/2 the swing doubles (0.86 FS) and OTA1's folded cascode would leave saturation at the slow corner.
- b2 = 1/4 keeps v2 within ±0.19 FS for the sine and ±0.69 FS for any DC input up to ±0.9 FS, inside OTA2's ±0.35 V per side.
- The comparator sees only the sign of its input, so the passive summer may attenuate as long as the weights 1 : 8 : 16 hold.

Capacitor ratios follow: Cs/Cf = 1.5 pF / 6 pF in integrator 1, Cs2/Cf2 = 0.25 pF / 1 pF in integrator 2, and summer capacitors of 1, 8 and 16 units of 52 fF.

## Figures of the ideal loop

From `python3 -m model.loop` (2^16 samples, periodic Hann window, -6 dBFS sine):

| Figure | Value |
|---|---|
| SQNR, tone in bin 65 (the model's fixed tone) | 84.5 dB |
| SQNR over odd bins 21 to 129 | 83.4 to 87.1 dB, median 85.0 dB |
| Peak v1, sine | 0.43 FS |
| Peak v2, sine | 0.19 FS |
| Peak v2, DC inputs from -0.9 to 0.9 FS | 0.69 FS |
| Error of a 256-bit mean, DC at 0.3 FS and at -0.45 FS | 0.31% FS |
| SQNR of 1,024 words through the sinc3 decimator, tone coherent in the words | 88.9 dB |

The 256-bit window error is under both the 1% agreement limit and the 2% function limit, so the whole-circuit run can judge a DC conversion from one window.

## Third-order mode

With order3 high the loop gains a third integrator and the summer weighs x, v1, v2 and v3 by 2 : 7 : 9 : 5 units of 52 fF:

    y[n]    = sgn(2 x[n] + 7 v1[n] + 9 v2[n] + 5 v3[n])
    v1[n+1] = v1[n] + b1 (x[n] - y[n])
    v2[n+1] = v2[n] + b2 v1[n]
    v3[n+1] = v3[n] + b3 v2[n]

b1 = b2 = b3 = 1/4, so integrators 1 and 2 keep their capacitors and integrator 3 is a second instance of the integrator 2 cell. Second-order mode keeps 1 : 8 : 16.

### Mapping the NTF onto the loop

The NTF comes from pydsm's synthesizeNTF(3, 128, 0, 1.5, 0): three zeros at DC, an out-of-band gain of 1.5 and poles at 0.7654 ± 0.2793j and 0.6694. pydsm has no realizeNTF, so the CIFF coefficients are mapped by hand (model/ntf.py). With I = z^-1 / (1 - z^-1) for each delaying integrator,

    1 / NTF = 1 + a1 I + a2 I^2 + a3 I^3

where ak is the weight of vk over the weight of x times b1 ... bk. Multiplied out, the NTF's denominator is (1 - z^-1)^3 + a1 z^-1 (1 - z^-1)^2 + a2 z^-2 (1 - z^-1) + a3 z^-3, and matching it to the synthesised poles gives a1 = 0.7997, a2 = 0.2881 and a3 = 0.0440. On b = 1/4 and an x weight of 2 units that is 2 : 6.40 : 9.22 : 5.63. The weight of x sets the STF to 1, as in second-order mode.

The summer needs whole units. The weights chosen, 2 : 7 : 9 : 5, give a = 0.875, 0.2813 and 0.0391, poles at 0.7799 ± 0.2035j and 0.5653 (all within 0.81 of the origin), the three zeros still at DC and an out-of-band gain of 1.59. tests/test_ntf.py checks that the mapping gives back pydsm's poles and that these weights keep their zeros at DC with an out-of-band gain between 1.4 and 1.7.

The plan's rounding, 2 : 6 : 9 : 6, has an out-of-band gain of 1.58 as well, but its poles lie further out (0.7891 ± 0.3136j). The ideal loop holds it with no noise only up to 0.76 FS, against 0.81 FS for 2 : 7 : 9 : 5. With white noise of 1.5e-4 FS rms a sample at the input, about the circuit's 12 uV in the band, it overloads at 0.75 FS, the edge of the input range, with three of the four seeds tried, while 2 : 7 : 9 : 5 holds to 0.80 FS with all four. That leaves the rounded weights no margin at the edge of the range, so they were not taken.

### Figures of the ideal third-order loop

From `python3 -m model.loop` (2^16 samples, periodic Hann window, -6 dBFS sine; DC records of 2^14 cycles; a run of 32 equal decisions counts as an overload):

| Figure | 2 : 7 : 9 : 5 | 2 : 6 : 9 : 6 |
|---|---|---|
| SQNR, tone in bin 65 | 98.2 dB | |
| SQNR over odd bins 21 to 129 | 96.1 to 101.2 dB, median 99.1 dB | |
| Peak v1, v2, v3, sine | 0.40, 0.15, 0.16 FS | |
| SQNR of 1,024 words through the sinc3 decimator | 95.8 dB | |
| Peak v1, v2, v3, DC from -0.75 to 0.75 FS in 0.01 FS steps | 0.40, 0.20, 0.19 FS | |
| Longest run of equal decisions, DC within ±0.75 FS | 11 | |
| Longest run at +0.75 and -0.75 FS | 10, 10 | 11, 11 |
| Largest stable DC input of either sign, no noise | 0.81 FS | 0.76 FS |
| The same with 1.5e-4 FS rms of white noise, worst of seeds 1 to 4 | 0.80 FS | 0.74 FS |

The stable input is the largest level in 0.01 FS steps below which no level of either sign overloads. The decimator's aliasing costs the third-order words 2.4 dB against the loop's output, while in second-order mode the sinc3 droop near 4 kHz takes more of the shaped noise than aliasing adds, so those words read 4.4 dB above the output. The longest run inside the range, 11, lies far under the overload detector's 32, so the detector does not act on a signal within ±0.75 FS. Above about 0.81 FS the ideal loop runs away and the integrator states grow without bound, which the detector turns into a reset.
