# =============================================================================
# classab_bound.py : ideal-mirror bound on the Class AB photocurrent
# =============================================================================
"""Upper bound on the peak photocurrent before the starving M4 cuts off, with
ideal mirrors, from "CMOS Limiting Optical Preamplifiers Using Dynamic Biasing
for Wide Dynamic Range", section 3.2, equation 12. The same bound for the
plain limiting design without the transconductor is equation 4 (section 2).
"""

SPEC_R = 1 / 9
SPEC_K = 7.0

# I_D4 over I_D2 as sized: nine 7 um M4 units at the density of the 3 um
# vcmref replica (70 uA) against eight 70 uA tail units
DESIGN_N = (63 / 3) / 8


def cutoff_bound(r, k, n, total):
    """i_pd max for mirror ratio r, cross ratio k, bias ratio n = I_D4 / I_D2
    and quiescent current total = 2 (I_D2 + I_D4 + I_D6)."""
    if min(r, k, n, total) <= 0:
        raise ValueError("r, k, n and the total current must be positive")
    gain = 1 + k * r
    if n < 2 / gain:
        return gain * n / (4 * (1 + n + n * r)) * total
    return (gain * n - 1) / (2 * (1 + n + n * r)) * total


def plain_cutoff_bound(n, total):
    """i_pd max of the plain design for bias ratio n = I_D4 / I_D2 and
    quiescent current total = 2 (I_D2 + I_D4)."""
    if min(n, total) <= 0:
        raise ValueError("n and the total current must be positive")
    if n < 2:
        return n / (4 * (n + 1)) * total
    return (n - 1) / (2 * (n + 1)) * total
