#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

import blocks
from blocks import ROOT

sys.path.insert(0, str(ROOT))
from model import figures, loop, noise  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, folder=folder)
    switch = blocks.simulate(folder, "switch", blocks.SWITCH.format(
        title="Transmission gate at mid-rail", dummy=blocks.OTA1_DIODE + "\n" + blocks.OTA2_DIODE, **fields))
    ron = figures.printed(switch, "ron")
    nop, corner, omega_t, cin = blocks.input_noise(folder, fields, "ota1")
    caps = blocks.mim_capacitors(folder, fields["header"])
    cs, ccds, cf = caps["cs1"], caps["ccds"], caps["cf1"]

    beta = cf / (cf + cs + ccds * cin / (ccds + cin)) * ccds / (ccds + cin)
    beta_cds = cf / (cf + ccds)
    # A two-pole loop of any phase margin passes the noise of a single pole at beta omega_t.
    omega_int = beta * omega_t
    model = noise.Integrator(cs, ron, beta, beta_cds, omega_int, beta_cds * omega_t, nop, float(os.environ["SIGNOFF_TEMP"]))
    parts = model.parts()
    switches = parts["sw1"] + parts["sw2"] + parts["sw3"]
    opamp = parts["op_int"] + parts["op_cds"]

    print(f"noise_uv = {noise.in_band_rms(model.total(), loop.OSR) * 1e6:.3f}")
    print(f"switch_noise_uv = {noise.in_band_rms(switches, loop.OSR) * 1e6:.3f}")
    print(f"opamp_noise_uv = {noise.in_band_rms(opamp, loop.OSR) * 1e6:.3f}")
    print(f"nop_nv = {np.sqrt(nop) * 1e9:.3f}")
    print(f"flicker_corner_khz = {corner / 1e3:.2f}")
    print(f"unity_mhz = {omega_t / 2 / np.pi / 1e6:.3f}")
    print(f"ron_kohm = {ron / 1e3:.4f}")
    print(f"cin_ff = {cin * 1e15:.2f}")
    print(f"beta = {beta:.4f}")
    print(f"cs_pf = {cs * 1e12:.4f}")


if __name__ == "__main__":
    main()
