# ----------------------------------------------------------------------
# codes.py  sign-scrambled Walsh codes of the sixteen cells
# ----------------------------------------------------------------------
"""Cell j at chip k carries s_j w_j(k), with w_j(k) = (-1)^popcount(j & k)
in Sylvester order and s_j = (-1)^f(j) for the bent function
f(j) = j0 j1 xor j2 j3. The scrambling leaves the rows orthogonal and caps
every chip at ten cells pushing the same way, where plain Walsh codes put
all sixteen on one side in chip 0."""

import numpy as np

CELLS = 16
CHIPS = 16


def parity(value):
    return bin(value).count("1") & 1


def bent(cell):
    bits = [(cell >> n) & 1 for n in range(4)]
    return (bits[0] & bits[1]) ^ (bits[2] & bits[3])


def walsh(cell, chip):
    return 1 - 2 * parity(cell & chip)


def scramble(cell):
    return 1 - 2 * bent(cell)


def matrix(scrambled=True):
    """Code matrix M[j, k], +1 or -1."""
    return np.array([[walsh(j, k) * (scramble(j) if scrambled else 1) for k in range(CHIPS)]
                     for j in range(CELLS)], dtype=float)


def code_word(chip):
    """The sequencer's code bus for a chip: bit j is 1 where M[j, chip] is +1."""
    column = matrix()[:, chip]
    return sum(1 << j for j in range(CELLS) if column[j] > 0)


def peak_cells(codes=None):
    """Most cells that push one way in any chip."""
    codes = matrix() if codes is None else codes
    return int(max((codes > 0).sum(axis=0).max(), (codes < 0).sum(axis=0).max()))
