"""Coherent spectra, in-band SNDR, signal gain and the realised NTF near fs/4.

The methods follow "Simulation Techniques in Data Converter Design" by Shanthi Pavan,
sections "Choice of f_in", "Windowing", "Simulating Inband SNDR in Sigma-Delta ADCs", "How many
samples do I need?" and "Estimating NTF".
"""

import numpy as np
from scipy.signal.windows import dpss

FS = 50e6
FB = 500e3
MIN_SNDR_RECORD = 8192

# DC and its Hann neighbour
FIRST_NOISE_BIN = 2

# in-band floor from bin 4, two bins clear of DC's Hann lobe, up to 100 kHz
FLOOR_FIRST_BIN = 4
FLOOR_TOP = 100e3


def is_power_of_two(n):
    return isinstance(n, (int, np.integer)) and n > 0 and (n & (n - 1)) == 0


def check_record(n):
    """Refuse a record length that is not a power of two."""
    if not is_power_of_two(n):
        raise ValueError(f"record length {n} is not a power of two")


def check_tone_bin(m, n):
    """Refuse a tone bin that is not an odd integer between DC and fs/2."""
    if isinstance(m, (bool, np.bool_)) or not isinstance(m, (int, np.integer)):
        raise ValueError(f"tone bin {m!r} is not an integer, so the tone is not coherent")
    if m % 2 == 0:
        raise ValueError(f"tone bin {m} is even; a coherent tone needs an odd bin")
    if not 0 < m < n // 2:
        raise ValueError(f"tone bin {m} lies outside 1 to {n // 2 - 1} for a {n}-point record")


def tone_frequency(m, n, fs=FS):
    """Coherent tone frequency m/N fs, for an odd m and a power-of-two N."""
    check_record(n)
    check_tone_bin(m, n)
    return m / n * fs


def hann(n):
    """Periodic Hann window, so that a coherent tone fills exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def hann_spectrum(x):
    """One-sided DFT of a Hann-windowed power-of-two record."""
    x = np.asarray(x, dtype=float)
    check_record(len(x))
    return np.fft.rfft(x * hann(len(x)))


def band_edge_bin(n, fs=FS, fb=FB):
    """Highest bin whose frequency does not exceed the band edge."""
    return int(np.floor(fb / fs * n + 1e-9))


def in_band_powers(v, m, fs=FS, fb=FB):
    """Signal and noise powers of a Hann-windowed record, in the same arbitrary unit.

    The signal is the three bins m - 1 to m + 1 inside the tone's Hann main lobe. The noise is
    every other bin from bin 2 to the band edge, so DC (bin 0) and its Hann neighbour (bin 1)
    are left out. Harmonics in the band count as noise.
    """
    v = np.asarray(v, dtype=float)
    n = len(v)
    check_record(n)
    if n < MIN_SNDR_RECORD:
        raise ValueError(f"an SNDR needs at least {MIN_SNDR_RECORD} samples, this record has {n}")
    check_tone_bin(m, n)
    edge = band_edge_bin(n, fs, fb)
    if m - 1 < FIRST_NOISE_BIN or m + 1 > edge:
        raise ValueError(f"tone bin {m} does not fit in the band, bins {FIRST_NOISE_BIN + 1} to {edge - 1}")

    power = np.abs(hann_spectrum(v)) ** 2
    signal = power[m - 1:m + 2].sum()
    noise = power[FIRST_NOISE_BIN:edge + 1].sum() - signal
    return signal, noise


def sndr_db(v, m, fs=FS, fb=FB):
    """In-band SNDR of a record holding a coherent tone at bin m, in dB."""
    signal, noise = in_band_powers(v, m, fs, fb)
    if noise <= 0:
        raise ValueError("the band holds no noise, so the SNDR is unbounded")
    return 10 * np.log10(signal / noise)


def floor_bins(n, m, fs=FS, top=FLOOR_TOP):
    """Bins from FLOOR_FIRST_BIN to top that hold neither the tone, a harmonic nor a Hann neighbour."""
    check_record(n)
    check_tone_bin(m, n)
    last = int(np.floor(top / fs * n + 1e-9))
    bins = np.arange(FLOOR_FIRST_BIN, last + 1)
    harmonics = m * np.arange(1, last // m + 2)
    clear = np.all(np.abs(bins[:, None] - harmonics[None, :]) > 1, axis=1)
    return bins[clear]


def floor_db(v, m, fs=FS, top=FLOOR_TOP):
    """Mean power per bin of floor_bins, in dB against the tone's three bins (dBc per bin)."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or not np.all(np.isfinite(v)):
        raise ValueError("the record is not a row of finite samples")
    bins = floor_bins(len(v), m, fs, top)
    if len(bins) == 0:
        raise ValueError(f"no bin below {top / 1e3:g} kHz is clear of tone bin {m} and its harmonics")
    power = np.abs(hann_spectrum(v)) ** 2
    tone = power[m - 1:m + 2].sum()
    floor = power[bins].mean()
    if tone == 0 or floor == 0:
        raise ValueError(f"the record holds no power at tone bin {m} or below {top / 1e3:g} kHz")
    return 10 * np.log10(floor / tone)


def single_bin(x, m):
    """Complex amplitude of bin m over exactly N samples, rectangular window.

    The magnitude is the peak amplitude of a coherent cosine at bin m.
    """
    x = np.asarray(x, dtype=float)
    n = len(x)
    check_record(n)
    check_tone_bin(m, n)
    phasor = np.exp(-2j * np.pi * m * np.arange(n) / n)
    return 2 / n * np.dot(x, phasor)


def coherent_fraction(x, m):
    """Share of the record's AC power that sits in bin m (1.0 for a coherent tone)."""
    x = np.asarray(x, dtype=float)
    ac_power = np.mean((x - x.mean()) ** 2)
    if ac_power == 0:
        raise ValueError("the record is flat, so it holds no tone")
    return abs(single_bin(x, m)) ** 2 / 2 / ac_power


def signal_gain(v, u, m):
    """Complex gain from u to v at bin m, each a single-bin DFT over the same N samples."""
    reference = single_bin(u, m)
    if reference == 0:
        raise ValueError(f"the input has no component at bin {m}")
    return single_bin(v, m) / reference


def fs4_bins(n):
    """Bins k with abs(k/N - 1/4) at most 1/32, both ends included."""
    check_record(n)
    if n < 32:
        raise ValueError(f"a {n}-point record has no bins around fs/4")
    return np.arange(n // 4 - n // 32, n // 4 + n // 32 + 1)


# the realised NTF's fit: taps of the impulse response, and the band below which the input tone
# and any offset lie (fs/64, 781 kHz at 50 MHz, above the 500 kHz band edge)
NTF_TAPS = 24
NTF_LOW_BAND = 1 / 64
MIN_NTF_RECORD = 128


def realised_ntf_db(v, y, g):
    """Realised NTF near fs/4, in dB: the mean of abs(NTF)^2 at the frequencies of fs4_bins.

    v is the bit (+1/-1), y the comparator input in volts and g the comparator volts per DAC
    unit, so E = V - Y/g is the quantisation error in DAC units and V = STF U + NTF E. A
    least-squares fit over the whole record finds NTF_TAPS taps of the NTF's impulse response
    from e[n] to v[n], with the Slepian sequences of the band below NTF_LOW_BAND as further
    regressors that take up the input tone and any offset, and abs(NTF)^2 of the fitted response
    is averaged over the fs4_bins frequencies. Unlike a mean of per-bin ratios abs(V[k]/E[k])^2,
    it is not thrown by a bin where E nearly vanishes. 24 taps truncate the third-order mode's
    response, the slowest to decay (as 0.82^n), by 0.002 dB.
    """
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(v) != len(y):
        raise ValueError(f"the bits ({len(v)}) and comparator samples ({len(y)}) differ in length")
    if not g > 0:
        raise ValueError(f"comparator gain {g} is not positive")
    n = len(v)
    bins = fs4_bins(n)
    if n < MIN_NTF_RECORD:
        raise ValueError(f"a {n}-point record is too short for a {NTF_TAPS}-tap NTF fit, "
                         f"which needs {MIN_NTF_RECORD}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
        raise ValueError("the bits or comparator samples are not all finite")

    error = v - y / g
    rows = n - NTF_TAPS + 1
    lags = np.column_stack([error[NTF_TAPS - 1 - k:n - k] for k in range(NTF_TAPS)])
    target = v[NTF_TAPS - 1:]

    # project the tone and offset out of both sides
    half_bandwidth = rows * NTF_LOW_BAND
    low, _ = np.linalg.qr(dpss(rows, half_bandwidth, int(np.ceil(2 * half_bandwidth)) + 8).T)
    lags = lags - low @ (low.T @ lags)
    target = target - low @ (low.T @ target)

    response, _, rank, _ = np.linalg.lstsq(lags, target, rcond=1e-9)
    if rank < NTF_TAPS:
        raise ValueError("the quantisation error V - Y/g holds too little above the input's band "
                         "to fit the NTF")
    phasors = np.exp(-2j * np.pi * np.outer(bins, np.arange(NTF_TAPS)) / n)
    return 10 * np.log10(np.mean(np.abs(phasors @ response) ** 2))
