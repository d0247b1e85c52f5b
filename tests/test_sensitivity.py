import numpy as np
import pytest

from kemdelta import model, modelbench

# tt's fitted loop from the model bench's corner.json (signoff sim ... model --corner tt, 2026-12-25)
TT_FILTER = model.LoopFilter(b_in=0.07900035152972557, b1=0.09914571481230408, b2=0.18494636807075626,
                             leak1=0.00030276900918327587, leak2=0.0006690046580271068, z=0.10133855477240053,
                             lag1=103.05398097889709, lag2=40.662700997329274, r=0.0012688059862799351)
TT_NOISE_RMS = 0.0002434741866381696
TT_SNDR_DB = 68.84712442697901

RISING_LEVELS = (3.8964800000000003e-05, 0.0002551928, 0.0009389648, 0.0031012448, 0.0099389648, 0.0315617648,
                 0.0999389648, 0.3161669648)
FALLING_LEVELS = (0.0001610352, 0.0003772632, 0.0010610352, 0.0032233152, 0.0100610352, 0.031683835199999996,
                  0.10006103520000001, 0.3162890352)
DAC1 = model.DelayLaw(
    model.Edge(RISING_LEVELS, (0.08264667004166096, 0.08264214168397187, 0.0826498571064177, 0.08264423538014257,
                               0.08264963309236191, 0.08264374907437255, 0.08264143534165065, 0.08264026973166572)),
    model.Edge(FALLING_LEVELS, (0.08270601360776866, 0.08270624161818677, 0.08270294667636838, 0.08270188766024279,
                                0.08270522293928687, 0.08270730496555974, 0.08270154815843536, 0.0827086483444775)))
DAC2 = model.DelayLaw(
    model.Edge(RISING_LEVELS, (0.08327038194005815, 0.08330194039876933, 0.08327804435226185, 0.0832636540834727,
                               0.08326432028734371, 0.0832638275631683, 0.08326286224745524, 0.08325826552739894)),
    model.Edge(FALLING_LEVELS, (0.08337151751809697, 0.08337185018905087, 0.083368166061255, 0.0833673381541436,
                                0.08337076182478148, 0.08337089871849962, 0.08336681155196299, 0.08337244110465314)))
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
          f"a move of {move:+.4f} dB, standard error {error:.4f} dB; "
          f"worst tone {base.min():.4f} and {moved.min():.4f} dB")
    assert base.mean() == pytest.approx(TT_SNDR_DB, abs=MAX_MOVE_DB)
    assert abs(move) <= MAX_MOVE_DB
