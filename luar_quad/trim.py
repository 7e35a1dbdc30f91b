from dataclasses import dataclass, field

TUNES = (0.2, 0.9, 1.6)
SEARCH_TUNE = 0.9


@dataclass
class TrimResult:
    code: int
    worst_deg: float
    calls: list = field(default_factory=list)   # (code, {tune: e_deg}) in call order


def worst(errors):
    return max(abs(value) for value in errors.values())


def _at_tune(errors, tune, code):
    for key, value in errors.items():
        if abs(float(key) - tune) < 1e-6:
            return float(value)
    raise ValueError(f"trim code {code}: no error at {tune} V tune in {errors}")


def search(evaluate, bits=4, start=8, at_centre=None):
    """Trim code by successive approximation on the signed e at 0.9 V tune, then the
    code around the result whose worst |e| over the tunes is smallest. evaluate(code)
    returns {tune: e_deg}, and a higher code must raise e. at_centre(code), when given,
    returns e at 0.9 V from a shorter run for the approximation steps, and only the final
    code and its neighbours are run at every tune. A short run that cannot be measured
    returns None, and that code is then run in full."""
    top = (1 << bits) - 1
    if not 0 <= start <= top:
        raise ValueError(f"start code {start} is outside 0 to {top}")
    seen = {}
    centre = {}
    calls = []

    def run_in_full(code):
        if code not in seen:
            found = evaluate(code)
            errors = {tune: _at_tune(found, tune, code) for tune in TUNES}
            seen[code] = errors
            calls.append((code, errors))
        return seen[code]

    def measure(code):
        if at_centre is None:
            return run_in_full(code)[SEARCH_TUNE]
        if code in seen:
            return seen[code][SEARCH_TUNE]
        if code not in centre:
            found = at_centre(code)
            if found is None:
                return run_in_full(code)[SEARCH_TUNE]
            centre[code] = float(found)
            calls.append((code, {SEARCH_TUNE: centre[code]}))
        return centre[code]

    # Successive approximation from the MSB
    code = start
    step = start
    while True:
        below = measure(code) < 0
        step //= 2
        if step == 0:
            break
        code = min(code + step, top) if below else max(code - step, 0)
    if not below and code > 0:
        code -= 1

    # Neighbours of the final code
    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour <= top:
            run_in_full(neighbour)

    best = min(seen, key=lambda visited: (worst(seen[visited]), visited))
    return TrimResult(best, worst(seen[best]), calls)
