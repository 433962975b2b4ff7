"""Search of the canceller trim code for the smallest residual.

The residual is taken as monotonic in the code but not as linear, because the
integrator clips at an end code. The secant through the two evaluated codes nearest
the zero crossing picks the next code, and the search stops once the best code has
both neighbours evaluated.
"""

import math


class SearchError(Exception):
    pass


def best_of(results):
    """The code of the smallest absolute residual; a tie goes to the lower code."""
    return min(results, key=lambda code: (abs(results[code]), code))


def predict(results, low, high):
    """The code where a secant through the evaluated codes nearest the zero crossing meets zero."""
    codes = sorted(results)
    pairs = [(a, b) for a, b in zip(codes, codes[1:]) if (results[a] < 0) != (results[b] < 0)]
    if pairs:
        a, b = pairs[0]
    else:
        # no sign change: extrapolate from the two codes of smallest residual
        a, b = sorted(sorted(codes, key=lambda code: (abs(results[code]), code))[:2])
    slope = (results[b] - results[a]) / (b - a)
    if slope == 0 or not math.isfinite(slope):
        return best_of(results)
    code = round(a - results[a] / slope)
    return min(max(code, low), high)


def search(evaluate, low=0, high=31, limit=9):
    """Run evaluate(code) -> signed residual on at most limit codes; return (best code, {code: residual})."""
    if high <= low:
        raise SearchError("the code range is empty")
    results = {}

    def run(code):
        if code in results:
            return
        if len(results) >= limit:
            raise SearchError(f"no settled best code within {limit} runs: {results}")
        value = evaluate(code)
        if value is None or not math.isfinite(value):
            raise SearchError(f"code {code} gave no residual")
        results[code] = float(value)

    run(low)
    run(high)
    while True:
        best = best_of(results)
        open_neighbours = [code for code in (best - 1, best + 1) if low <= code <= high and code not in results]
        if not open_neighbours:
            return best, results
        guess = predict(results, low, high)
        if guess not in results:
            run(guess)
            continue
        for code in open_neighbours:
            run(code)
