"""Count CMP edges in a quiet run (post script of the quiet bench).

Reads quiet.txt, which the deck writes with ngspice's wrdata (pairs of columns: time, v(cmpb),
time, v(settle), time, v(en)), in $SIGNOFF_DIR. An edge is a crossing of CMP through the band
from 30 % to 70 % of the logic supply. A comparator that is high when SETTLE falls, or at the
run's end, shows no edge there but is no quiet receiver (a stuck-high CMP would read 0 edges), so
each of those counts as a failure too. Prints:
  edges          CMP edges after SETTLE falls (the decoder listens from then on), plus one if CMP
                 is high when SETTLE falls and one if it is high at the run's end: the row's figure
  cmp_high_at_settle, cmp_high_at_end   1 where CMP is above half the supply there, else 0
  edges_from_en  CMP edges from EN's rise
  settle_fall_us, listen_us   when SETTLE falls, and how long the run listens after that
Exits non-zero if the file is missing, the run never raised EN or dropped SETTLE, or it listens for
less than LISTEN_US after SETTLE falls (three of the threshold's longest time constant, 6 us in the
plan: THR's high-pass of any start-up step has then died away).
"""
import os
import sys

import numpy as np

LISTEN_US = 18.0


def edges(v, low, high):
    """Number of completed swings through the band [low, high]."""
    state = None
    count = 0
    for x in v:
        new = 1 if x > high else 0 if x < low else state
        if state is not None and new != state:
            count += 1
        state = new
    return count


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "quiet.txt")
    data = np.loadtxt(path)
    t, cmp, settle, en = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    supply = max(en.max(), settle.max())
    if supply <= 0:
        sys.exit("quiet.txt: EN and SETTLE never rose")
    half = supply / 2
    en_up = np.flatnonzero(en > half)
    if en_up.size == 0:
        sys.exit("quiet.txt: EN never rose")
    t_en = t[en_up[0]]
    low_after = np.flatnonzero((settle < half) & (t > t_en))
    if low_after.size == 0:
        sys.exit("quiet.txt: SETTLE never fell after EN rose")
    t_settle = t[low_after[0]]
    listen_us = (t[-1] - t_settle) * 1e6
    if listen_us < LISTEN_US:
        sys.exit(f"quiet.txt: the run listens {listen_us:.2f} us after SETTLE falls, less than {LISTEN_US} us")
    high_at_settle = int(cmp[low_after[0]] > half)
    high_at_end = int(cmp[-1] > half)
    after = edges(cmp[t >= t_settle], 0.3 * supply, 0.7 * supply)
    print(f"edges = {after + high_at_settle + high_at_end}")
    print(f"cmp_high_at_settle = {high_at_settle}")
    print(f"cmp_high_at_end = {high_at_end}")
    print(f"edges_from_en = {edges(cmp[t >= t_en], 0.3 * supply, 0.7 * supply)}")
    print(f"settle_fall_us = {t_settle * 1e6:.4f}")
    print(f"listen_us = {listen_us:.4f}")


if __name__ == "__main__":
    main()
