# Input offset by split search


class OffsetError(RuntimeError):
    pass


def find_offset(read, low, high, iterations):
    """Split at which Q turns from 0 to 1, by bisection between low and high."""
    if not low < high:
        raise OffsetError(f"empty window {low} to {high}")

    # Check that the window holds the switching point
    top = read(high)
    bottom = read(low)
    for value in (top, bottom):
        if value not in (0, 1) or isinstance(value, float):
            raise OffsetError(f"garbled read {value!r}")
    if not top:
        raise OffsetError(f"Q stays 0 up to {high * 1e3:+.2f} mV")
    if bottom:
        raise OffsetError(f"Q is already 1 at {low * 1e3:+.2f} mV")

    # Halve the window a fixed number of times
    for _ in range(iterations):
        middle = (low + high) / 2
        value = read(middle)
        if value not in (0, 1) or isinstance(value, float):
            raise OffsetError(f"garbled read {value!r}")
        if value:
            high = middle
        else:
            low = middle
    return (low + high) / 2
