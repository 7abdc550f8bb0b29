import math


def worst(values, kind):
    """Return (value, label) of the worst entry.

    values is a sequence (labels are the indices) or a mapping (labels are the
    keys). kind "min" treats the smallest value as worst (phase margin), "max"
    the largest (error). The first entry wins a tie.
    """
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', got {kind!r}")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise ValueError("no values to compare")

    for label, value in items:
        if math.isnan(value):
            raise ValueError(f"value for {label!r} is NaN")

    if kind == "min":
        label, value = min(items, key=lambda item: item[1])
    else:
        label, value = max(items, key=lambda item: item[1])
    return value, label
