"""MASH 1-1-1 reference sequence"""


def check_setting(num, den, seed=0):
    """Raise ValueError unless the fraction and seed are legal for a 16-bit modulator."""
    if not 2 <= den <= 0xFFFF:
        raise ValueError(f"modulus {den} outside 2..65535")
    if not 0 <= num < den:
        raise ValueError(f"numerator {num} must be at least 0 and below the modulus {den}")
    if not 0 <= seed < den:
        raise ValueError(f"seed {seed} must be at least 0 and below the modulus {den}")


def stage(inputs, modulus, start=0):
    """One error-feedback accumulator: carry sequence and residue sequence."""
    state = start
    carries, residues = [], []
    for value in inputs:
        carry, state = divmod(state + value, modulus)
        if carry > 1:
            raise ValueError(f"stage input {value} too large for modulus {modulus}")
        carries.append(carry)
        residues.append(state)
    return carries, residues


def difference(sequence):
    """First difference with a zero history, (1 - z^-1) x."""
    return [value - previous for value, previous in zip(sequence, [0] + sequence[:-1])]


def mash111(num, den, cycles, seed=0):
    """Output y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3 from the reset state."""
    check_setting(num, den, seed)
    c1, e1 = stage([num] * cycles, den)
    c2, e2 = stage(e1, den)
    c3, _ = stage(e2, den, start=seed)
    shaped2 = difference(c2)
    shaped3 = difference(difference(c3))
    return [a + b + c for a, b, c in zip(c1, shaped2, shaped3)]


def ratios(nint, num, den, cycles, seed=0):
    """Divider ratio Nint + y for each reference cycle."""
    return [nint + y for y in mash111(num, den, cycles, seed)]


def period(sequence):
    """Shortest period of a sequence that holds over all of it, or None."""
    length = len(sequence)
    for candidate in range(1, length // 2 + 1):
        if all(sequence[i] == sequence[i + candidate] for i in range(length - candidate)):
            return candidate
    return None
