"""SNDR, DNL, INL and offset of the model converter."""
import numpy as np

from model.converter import CODE_MAX, OFFSET_CONVERSIONS, Converter, sampler_distortion

SAMPLE_RATE_HZ = 5e6
SINE_POINTS = 8192
SINE_LEVEL_DBFS = -1.0
# The specification's test frequency. The sampler's harmonics are simulated on a shorter coherent
# record (2.27 MHz), and applied here at 2.4 MHz.
SINE_FREQ_HZ = 2.4e6
# Start phase of the test sine, away from a sample on a zero crossing
SINE_PHASE = 0.1
# A shorted input lies on the edge between codes 511 and 512.
MID_EDGE = CODE_MAX / 2


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def coherent_cycles(freq_hz, points, rate_hz=SAMPLE_RATE_HZ):
    """The prime number of cycles in the record nearest to freq_hz."""
    target = freq_hz * points / rate_hz
    for distance in range(points // 2):
        for cycles in (round(target) - distance, round(target) + distance):
            if 0 < cycles < points // 2 and is_prime(cycles):
                return cycles
    raise ValueError(f"no prime number of cycles near {target:g} in {points} points")


def full_scale_peak(levels):
    return (CODE_MAX + 1) / 2 * levels["lsb"]


def sndr(converter, points=SINE_POINTS):
    """SNDR of a coherent sine at -1 dBFS near 2.4 MHz, rectangular window.

    Returns sndr_db, the sine's frequency and the spectrum in dBFS.
    """
    cycles = coherent_cycles(SINE_FREQ_HZ, points)
    amplitude = full_scale_peak(converter.levels) * 10 ** (SINE_LEVEL_DBFS / 20)
    theta = 2 * np.pi * cycles * np.arange(points) / points + SINE_PHASE
    vin = amplitude * np.cos(theta) + sampler_distortion(theta, amplitude, converter.params["sampler"])
    codes = converter.convert(vin)
    spectrum = coherent_spectrum(codes, cycles)
    return {"sndr_db": spectrum["sndr_db"],
            "frequency_hz": cycles * SAMPLE_RATE_HZ / points,
            "spectrum_hz": np.arange(points // 2 + 1) * SAMPLE_RATE_HZ / points,
            "spectrum_dbfs": spectrum["dbfs"]}


def coherent_spectrum(codes, cycles):
    """SNDR and SFDR of a coherent record of output codes, rectangular window, DC left out.

    The sine sits in bin `cycles` alone because the record holds a whole number of periods
    prime to its length. Also returns each bin in dBFS (amplitude 2|X|/N against 512 codes).
    """
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    if points < 16 or not 0 < cycles < points / 2 or np.gcd(int(cycles), points) != 1:
        raise ValueError(f"{cycles} cycles in {points} samples is no coherent record")
    spectrum = np.fft.rfft(codes - codes.mean())
    power = np.abs(spectrum) ** 2
    power[1:(points + 1) // 2] *= 2
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the record holds no signal, or no noise and distortion, so SNDR is not defined")

    # Amplitude of each bin in codes: 2|X|/N, and |X|/N at DC and Nyquist
    amplitude = 2 * np.abs(spectrum) / points
    amplitude[0] /= 2
    if points % 2 == 0:
        amplitude[-1] /= 2
    return {"sndr_db": float(10 * np.log10(signal / rest.sum())),
            "sfdr_db": float(10 * np.log10(signal / rest.max())),
            "amplitude_codes": float(amplitude[cycles]),
            "dbfs": 20 * np.log10(np.maximum(amplitude, 1e-12) / ((CODE_MAX + 1) / 2))}


def transition_levels(converter, margin_lsb=16, grid_per_lsb=8, halvings=24):
    """Input levels (V) at which the noiseless output first reaches codes 1 to 1023.

    A grid of LSB/8 brackets the first crossing of each code, then every code is bisected at
    once. The first crossing keeps the levels defined where the transfer is not monotonic.
    """
    if converter.noise:
        raise ValueError("transition levels need the noiseless converter")
    lsb = converter.levels["lsb"]
    reach = full_scale_peak(converter.levels) + margin_lsb * lsb
    grid = np.linspace(-reach, reach, int(round(2 * reach / lsb * grid_per_lsb)) + 1)
    highest = np.maximum.accumulate(converter.convert(grid))

    targets = np.arange(1, CODE_MAX + 1)
    index = np.searchsorted(highest, targets, side="left")
    if index[0] == 0:
        raise ValueError(f"code 1 is reached at {grid[0]:g} V, below the sweep")
    if index[-1] == len(grid):
        raise ValueError(f"code {CODE_MAX} is never reached up to {grid[-1]:g} V")

    low, high = grid[index - 1], grid[index]
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        above = converter.convert(middle) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def linearity(levels_v):
    """DNL of codes 1 to 1022 and end-point INL at the same codes, both in LSB."""
    step = (levels_v[-1] - levels_v[0]) / (len(levels_v) - 1)
    dnl = np.diff(levels_v) / step - 1
    inl = (levels_v[:-1] - levels_v[0]) / step - np.arange(len(levels_v) - 1)
    return dnl, inl


def offset_lsb(converter):
    """Offset as the offset bench defines it, the mean of four codes of a shorted input less 511.5."""
    codes = converter.convert(np.zeros(OFFSET_CONVERSIONS))
    return float(codes.mean() - MID_EDGE)


def evaluate(params, levels=None):
    """Every figure of one parameter set: calibration, offset, SNDR, DNL and INL."""
    noisy = Converter(params, levels, noise=True)
    noisy.calibrate()
    offset = offset_lsb(noisy)
    sine = sndr(noisy)

    quiet = Converter(params, levels, noise=False)
    quiet.calibrate()
    dnl, inl = linearity(transition_levels(quiet))

    return {"sndr_db": float(sine["sndr_db"]),
            "dnl_lsb_min": float(dnl.min()), "dnl_lsb_max": float(dnl.max()),
            "inl_lsb_min": float(inl.min()), "inl_lsb_max": float(inl.max()),
            "offset_lsb": offset,
            "trim_code": noisy.trim, "offset_code": noisy.offset,
            "comp1_residual_mv": noisy.comp1_residual_v * 1e3,
            "sine": sine, "dnl": dnl, "inl": inl}
