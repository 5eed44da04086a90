def successive_approximation(count, target, bits=5, ahead=None):
    """Band code chosen by successive approximation on count(code) against target, then the neighbour check.

    count(code) is the feedback count in one window. Higher codes may tune either way; the sense is taken from
    the two end codes, as the sequencer does before its first decision. ahead(codes), where given, is told the
    two end codes before either is counted, so that their runs can go side by side."""
    top = (1 << bits) - 1
    if ahead:
        ahead((top, 0))
    falling = count(top) < count(0)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        fast = count(trial) > target
        if fast == falling:
            code = trial
    near = [candidate for candidate in (code - 1, code, code + 1) if 0 <= candidate <= top]
    return min(near, key=lambda candidate: (abs(count(candidate) - target), candidate))


def predicted_code(frequencies, target, bits=5):
    """Band code nearest target, predicted from the frequencies of two codes (a mapping of code to frequency).

    The bank adds capacitance in equal steps a code, so 1/f^2 is taken as a straight line in the code."""
    if len(frequencies) != 2:
        raise ValueError("the prediction needs exactly two codes")
    (first, low), (second, high) = sorted(frequencies.items())
    if first == second or min(low, high, target) <= 0:
        raise ValueError("the prediction needs two codes and positive frequencies")
    step = (high ** -2 - low ** -2) / (second - first)
    if step == 0:
        raise ValueError("the two codes give the same frequency")
    code = first + (target ** -2 - low ** -2) / step
    return int(min(max(round(code), 0), (1 << bits) - 1))


def nearest_code(frequencies, target):
    """Code of a mapping of code to frequency whose frequency is nearest target (the lower code on a tie)."""
    if not frequencies:
        raise ValueError("no codes to pick from")
    return min(frequencies, key=lambda code: (abs(frequencies[code] - target), code))
