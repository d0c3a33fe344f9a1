from collections.abc import Mapping


class TrimRangeError(ValueError):
    pass


def nearest_code(predicted: Mapping[int, float], target: float) -> int:
    """The code whose predicted value is nearest the target.

    The search fails at the edge of its window: when the target lies beyond the
    first or last code by more than half the step there, no code meets it.
    """
    codes = sorted(predicted)
    if len(codes) < 2:
        raise TrimRangeError("a trim range needs two codes at least")
    best = min(codes, key=lambda code: (abs(predicted[code] - target), code))
    for end, inner in ((codes[0], codes[1]), (codes[-1], codes[-2])):
        if best != end:
            continue
        step = predicted[end] - predicted[inner]
        if step == 0 or (target - predicted[end]) / step > 0.5:
            raise TrimRangeError(f"target {target:.4g} lies beyond code {end} ({predicted[end]:.4g}, "
                                 f"{predicted[inner]:.4g} at code {inner})")
    return best
