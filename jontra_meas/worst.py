from collections.abc import Callable, Mapping


def worst(values, key: Callable = abs):
    """Return (value, index) of the entry with the largest key(value).

    A mapping gives its key as the index. Entries whose keys tie are settled
    by the larger value, so the choice does not depend on the order. NaN raises
    because a failed measurement must not drop out of the comparison.
    """
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick a worst from")
    for index, value in items:
        if value != value:
            raise ValueError(f"value at {index!r} is NaN")

    index, value = max(items, key=lambda item: (key(item[1]), item[1]))
    return value, index


def largest(values):
    return worst(values, key=lambda value: value)


def smallest(values):
    return worst(values, key=lambda value: -value)
