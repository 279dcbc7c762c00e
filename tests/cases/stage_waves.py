"""Synthetic stage waveforms for the measurement tests"""

import numpy as np

PERIOD = 250e-9
STEP = 0.05e-9
VDD = 1.8
VREF = 1.0
VCM = 0.8

# phase edges within a period, from CLK falling
PHI1E_FALL = 1e-9
PHI1_FALL = 2e-9
PHI2_RISE = 27e-9
PHI2_FALL = 125.5e-9
PHI1_RISE = 126.5e-9


def pulse(time, rise, fall, edge=0.1e-9):
    """A periodic logic level high from rise to fall within each period, with linear edges."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / edge, 0, 1)
    down = np.clip((phase - fall) / edge, 0, 1)
    return VDD * (up - down)


def stage(inputs, residue=None, code=None, reset_periods=1):
    """Waveforms of a stage that converts each input in turn, with the given residue and code functions.

    Each conversion k samples inputs[k] at PHI1E_FALL of period k + reset_periods.
    """
    from gangsample import transfer

    residue = residue or (lambda vin, d: transfer.residue(vin, d, VREF))
    code = code or (lambda vin: transfer.code(vin, VREF))
    periods = len(inputs) + reset_periods
    time = np.arange(0, periods * PERIOD, STEP)
    period = (time // PERIOD).astype(int)

    # phases: tracking while CLK high, which here is the second half of each period shifted to start at PHI1_RISE
    phi1e = VDD - pulse(time, PHI1E_FALL, PHI1_RISE)
    phi1 = VDD - pulse(time, PHI1_FALL, PHI1_RISE)
    phi2 = pulse(time, PHI2_RISE, PHI2_FALL)
    rstn = np.where(time > reset_periods * PERIOD - 100e-9, VDD, 0.0)

    # input held from one tracking phase to the next
    index = np.clip(period - reset_periods, 0, len(inputs) - 1)
    vin = np.asarray(inputs, dtype=float)[index]
    early = (period < reset_periods)
    vin = np.where(early, 0.0, vin)

    # code and residue valid through phi2 of each conversion
    codes = np.array([code(value) for value in inputs])[index]
    bits = np.where(codes < 0, codes + 8, codes)
    out = np.array([residue(value, code(value)) for value in inputs])[index]
    amplifying = phi2 > VDD / 2
    out = np.where(amplifying & ~early, out, 0.0)

    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(rstn)": rstn,
        "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2,
        "v(srefp)": np.full_like(time, VCM + VREF / 2), "v(srefn)": np.full_like(time, VCM - VREF / 2),
        "v(xdut.phi1e)": phi1e, "v(xdut.phi1)": phi1, "v(xdut.phi2)": phi2,
        "v(d2)": VDD * ((bits >> 2) & 1), "v(d1)": VDD * ((bits >> 1) & 1), "v(d0)": VDD * (bits & 1),
        "v(outp)": VCM + out / 2, "v(outn)": VCM - out / 2,
        "v(vcm)": np.full_like(time, VCM),
    }


def write_raw(path, waves):
    """Write the waves as an ngspice binary raw file."""
    names = list(waves)
    header = [
        "Title: synthetic stage", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(data.tobytes())
