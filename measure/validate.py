"""Input checks shared by the measurements."""

import operator

import numpy as np


def number(name, value):
    try:
        result = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not np.isfinite(result):
        raise ValueError(f"{name} must be finite, got {result}")
    return result


def integer(name, value, minimum):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    try:
        result = operator.index(value)
    except TypeError as error:
        raise ValueError(f"{name} must be an integer, got {value!r}") from error
    if result < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {result}")
    return result


def array(name, values, ndim=1):
    try:
        result = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if ndim is not None and result.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), got {result.ndim}")
    if not np.all(np.isfinite(result)):
        raise ValueError(f"{name} contains NaN or infinity")
    return result


def vector(name, values, minimum=1):
    result = array(name, values)
    if result.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {result.size}")
    return result


def axis(name, values, minimum=2):
    result = vector(name, values, minimum)
    if np.any(np.diff(result) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return result


def binary(name, values, minimum=1):
    result = vector(name, values, minimum)
    if np.any((result != 0) & (result != 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return result.astype(np.uint8)


def same_length(**named):
    sizes = {name: len(values) for name, values in named.items()}
    if len(set(sizes.values())) > 1:
        raise ValueError(f"lengths differ: {sizes}")


def edge_kind(edge):
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    return edge
