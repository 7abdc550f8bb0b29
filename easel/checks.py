import numpy as np


def finite_arrays(*arrays, names=None):
    """Return the inputs as 1-D numpy arrays after checking them.

    Raises ValueError on an empty array, a NaN or infinity, or unequal lengths.
    """
    names = names or [f"argument {k}" for k in range(len(arrays))]
    result = []
    for name, array in zip(names, arrays):
        array = np.asarray(array)
        if array.ndim != 1:
            raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
        if array.size == 0:
            raise ValueError(f"{name} is empty")
        if not np.issubdtype(array.dtype, np.number):
            raise ValueError(f"{name} is not numeric")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} contains NaN or infinity")
        result.append(array)
    lengths = {array.size for array in result}
    if len(lengths) > 1:
        listed = ", ".join(f"{name}={array.size}" for name, array in zip(names, result))
        raise ValueError(f"length mismatch: {listed}")
    return result


def finite_scalar(value, name):
    value = float(value) if not isinstance(value, complex) else value
    if not np.isfinite(value):
        raise ValueError(f"{name} is NaN or infinite")
    return value
