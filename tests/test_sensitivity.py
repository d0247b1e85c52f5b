import numpy as np
import pytest

from kemdelta import model, modelbench

# tt's fitted loop from the model bench's corner.json (signoff sim ... model --corner tt, 2026-12-24)
TT_FILTER = model.LoopFilter(b_in=0.0984309865245802, b1=0.09892336992351783, b2=0.18479876214214405,
                             leak1=0.00013775949804211872, leak2=0.001213242695483417, z=0.10193629052373623,
                             lag1=138.05805212593836, lag2=39.865599857114695)
TT_NOISE_RMS = 0.00022290933106928364
TT_SNDR_DB = 66.2090801199366

RISING_LEVELS = (3.8964800000000003e-05, 0.0002551928, 0.0009389648, 0.0031012448, 0.0099389648, 0.0315617648,
                 0.0999389648, 0.3161669648)
FALLING_LEVELS = (0.0001610352, 0.0003772632, 0.0010610352, 0.0032233152, 0.0100610352, 0.031683835199999996,
                  0.10006103520000001, 0.3162890352)
DAC1 = model.DelayLaw(
    model.Edge(RISING_LEVELS, (0.08264681987747177, 0.08264228031870005, 0.08265000314607798, 0.0826443784307963,
                               0.08264977520501796, 0.08264389117640497, 0.08264157709184146, 0.08264041077136793)),
    model.Edge(FALLING_LEVELS, (0.08270615791436511, 0.08270638498655924, 0.08270308944402177, 0.08270203005190224,
                                0.08270536514733207, 0.08270744720431386, 0.08270168986786536, 0.08270879005953496)))
DAC2 = model.DelayLaw(
    model.Edge(RISING_LEVELS, (0.08327039400014369, 0.08330195335591768, 0.083278059794677, 0.08326367177753569,
                               0.08326434220748039, 0.08326384746591735, 0.08326288222022744, 0.0832582878054269)),
    model.Edge(FALLING_LEVELS, (0.08337153253712337, 0.0833718657510823, 0.08336818224418738, 0.08336735430543005,
                                0.08337077810204688, 0.08337091553695289, 0.0833668268296951, 0.08337245628934925)))
TT_QUANTISER = model.Quantiser(6.10352e-05, 6.10352e-05, DAC1, DAC2, 0.9999999999999999)

# largest move of the judged mean allowed for a 1e-6 change of one coefficient
MAX_MOVE_DB = 0.05


def tone_sndr(filter_):
    sndr, _ = modelbench.tone_sndr(filter_, TT_QUANTISER, modelbench.AMPLITUDE * TT_QUANTISER.vref,
                                   noise_rms=TT_NOISE_RMS)
    return np.array(sndr)


def test_grid_mean_holds_when_b2_moves_by_1e_6():
    # the single-bit loop is chaotic, so single tones move by tenths of a dB and only the mean holds
    base = tone_sndr(TT_FILTER)
    moved = tone_sndr(model.LoopFilter(**{**TT_FILTER.__dict__, "b2": TT_FILTER.b2 * (1 + 1e-6)}))
    move = moved.mean() - base.mean()
    error = np.std(moved - base, ddof=1) / np.sqrt(len(base))
    print(f"grid mean {base.mean():.4f} dB, {moved.mean():.4f} dB with b2 moved by 1e-6: "
          f"a move of {move:+.4f} dB, standard error {error:.4f} dB")
    assert base.mean() == pytest.approx(TT_SNDR_DB, abs=MAX_MOVE_DB)
    assert abs(move) <= MAX_MOVE_DB
