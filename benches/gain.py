"""Interstage gain seen by the codes at the trim search's codes, on the residue
path, and the amplifier's transfer at the predicted code: D2s against the
residue, both signs, out to 48 LSB."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

# A best code at an end of the range has a neighbour on one side only, so it is
# measured again alone before the row takes it.
ENDS = (0, 63)

# transfer at the predicted code: residues in LSB, of which -16 and +16 come
# from its gain frames, and the stage-1 residue's normal range where the
# straight line is fitted
RESIDUES = [-48, -32, -16, -4, 0, 4, 16, 32, 48]
MORE = [-48, -32, -4, 0, 4, 32, 48]
LINEAR = 16


def label(value):
    return f"{'m' if value < 0 else 'p'}{abs(value)}"


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)

    # probe at codes 8, 32 and 56, both signs
    guess, found, probe_figures, probe = residue.probe_run(corner, folder, loop, "gain")
    decks = [probe]

    # the predicted code and its neighbours at both signs, then the rest of the transfer at the predicted code
    near = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 63]
    codes = [code for code in near for _ in (0, 1)] + [guess] * len(MORE)
    residues = [residue.GAIN_RESIDUE, -residue.GAIN_RESIDUE] * len(near) + MORE
    text = residue.deck(corner, codes, loop, residues=residues,
                        title=f"gain: residue path near code {guess}, both signs, then residues {MORE[0]} to {MORE[-1]} LSB")
    log = bench.run({"gain_near": text}, folder)["gain_near"]
    decks.append(text)
    results = residue.stage2_results(log, len(codes))
    _, near_figures = residue.gains(log, len(codes))
    found.update(zip(near, residue.slope_gains(results[:2 * len(near)])))
    at_guess = dict(zip(MORE, results[2 * len(near):]))
    pair = 2 * near.index(guess)
    at_guess.update({residue.GAIN_RESIDUE: results[pair], -residue.GAIN_RESIDUE: results[pair + 1]})
    transfer = [at_guess[value] for value in RESIDUES]

    code, error = residue.best_code(found)
    remeasured = code in ENDS
    if remeasured:
        text = residue.two_sign_deck(corner, [code], loop, f"gain: residue path at code {code} again, both signs")
        log = bench.run({"gain_end": text}, folder)["gain_end"]
        decks.append(text)
        found[code] = residue.two_sign_gains(log, 1)[0][0]
        code, error = residue.best_code(found)

    for key in sorted(found):
        print(f"gain_code{key} = {found[key]:.4f}")
    print(f"predicted_code = {guess}")
    print(f"best_code = {code}")
    print(f"end_remeasured = {int(remeasured)}")
    print(f"best_error_pct = {error:.3f}")
    print(f"mid_code_error_pct = {abs(found[32] / 8 - 1) * 100:.3f}")
    figures = [probe_figures, near_figures]
    print(f"hold_lsb = {max(extra['hold_lsb'] for extra in figures):.6f}")
    print(f"settle_lsb = {max(extra['settle_lsb'] for extra in figures):.3f}")
    print(f"settle2_lsb = {max(extra['settle2_lsb'] for extra in figures):.3f}")
    print(f"alpha1 = {probe_figures['alpha1']:.4f}")

    (folder / "transfer.txt").write_text("".join(f"{r:d} {d:.4f}\n" for r, d in zip(RESIDUES, transfer)))
    for value, result in zip(RESIDUES, transfer):
        print(f"d2s_{label(value)} = {result:.4f}")
    line = residue.transfer_figures(RESIDUES, transfer, LINEAR)
    print(f"transfer_gain = {line['transfer_gain']:.4f}")
    print(f"offset_lsb = {line['offset_lsb']:.4f}")
    print(f"compression_pct = {line['compression_pct']:.3f}")
    print(f"frames = {residue.frame_count(decks)}")


if __name__ == "__main__":
    main()
