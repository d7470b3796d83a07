import dataclasses
import math

BOLTZMANN = 1.380649e-23


@dataclasses.dataclass
class Integrator:
    cs: float           # sampling capacitor, one side (F)
    ron: float          # switch on-resistance at mid-scale (ohm)
    beta: float         # feedback factor of the integrating network
    beta_cds: float     # feedback factor of the sampling (CDS) network
    omega_int: float    # equivalent first-order closed-loop bandwidth, integrating network (rad/s)
    omega_cds: float    # the same, sampling network (rad/s)
    nop: float          # OTA's differential input-referred white noise density (V^2/Hz)
    temp_c: float

    @property
    def kt(self):
        return BOLTZMANN * (self.temp_c + 273.15)

    @property
    def omega_sam(self):
        return 1 / (2 * self.ron * self.cs)

    def parts(self):
        """Mean-square noise on Cs of one side (V^2), by source, summed as in eq. 3.66. The OTA's
        differential density splits between the two halves, so each side's op-amp terms take Nop/2."""
        kt_cs = self.kt / self.cs
        nop_side = self.nop / 2
        sw3_on_cs = kt_cs / 2                                                                          # eq. 3.47
        sw3_on_cds = kt_cs * (self.omega_cds / self.omega_sam * (1 - self.beta_cds ** 2) + self.beta_cds)  # eq. 3.64
        return {
            "sw1": kt_cs / 2,                                                                          # eq. 3.46
            "sw3": abs(sw3_on_cs - sw3_on_cds),
            "sw2": kt_cs * (self.omega_int / self.omega_sam * (1 - self.beta ** 2) + self.beta),        # eq. 3.56
            "op_int": nop_side * self.omega_int / 4,                                                   # eq. 3.60
            "op_cds": nop_side * self.omega_cds / 4,                                                   # eq. 3.65
        }

    def total(self):
        return sum(self.parts().values())


def in_band_rms(one_side, osr):
    """Input-referred in-band rms of a differential integrator whose halves each sample one_side (V^2).
    Sampled noise is white up to fs/2, so 1/OSR of it falls in the band."""
    if not one_side >= 0 or osr < 1:
        raise ValueError("noise power and OSR must be positive")
    return math.sqrt(2 * one_side / osr)


def main():
    """Cs against the thermal budget, with the planning values of the OTA and switches at 85 C."""
    print("cs_pf  switches_uv  opamp_uv  total_uv")
    for cs in (1.0e-12, 1.5e-12, 2.0e-12):
        cf, ccds, cin = 4 * cs, cs, 0.25e-12
        beta = cf / (cf + cs + ccds * cin / (ccds + cin)) * ccds / (ccds + cin)
        beta_cds = cf / (cf + ccds)
        omega_t = 2 * math.pi * 15e6
        part = Integrator(cs, 3.2e3, beta, beta_cds, beta * omega_t, beta_cds * omega_t, (10e-9) ** 2, 85).parts()
        switches = part["sw1"] + part["sw2"] + part["sw3"]
        opamp = part["op_int"] + part["op_cds"]
        print(f"{cs * 1e12:5.1f}  {in_band_rms(switches, 128) * 1e6:11.2f}  {in_band_rms(opamp, 128) * 1e6:8.2f}"
              f"  {in_band_rms(switches + opamp, 128) * 1e6:8.2f}")


if __name__ == "__main__":
    main()
