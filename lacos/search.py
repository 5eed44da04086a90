def successive_approximation(count, target, bits=5):
    """Band code chosen by successive approximation on count(code) against target, then the neighbour check.

    count(code) is the feedback count in one window. Higher codes may tune either way; the sense is taken from
    the two end codes, as the sequencer does before its first decision."""
    top = (1 << bits) - 1
    falling = count(top) < count(0)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        fast = count(trial) > target
        if fast == falling:
            code = trial
    near = [candidate for candidate in (code - 1, code, code + 1) if 0 <= candidate <= top]
    return min(near, key=lambda candidate: (abs(count(candidate) - target), candidate))
