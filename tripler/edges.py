def lock_edges(trials, centre=None):
    results = {}
    for frequency, locked in trials:
        frequency, locked = float(frequency), bool(locked)
        if results.get(frequency, locked) != locked:
            raise ValueError(f"trials at {frequency:.6g} Hz disagree on lock")
        results[frequency] = locked
    if not results:
        raise ValueError("no trials")
    frequencies = sorted(results)

    # the trial nearest the centre, two of them on a tie
    if centre is None:
        centre = (frequencies[0] + frequencies[-1]) / 2
    nearest = min(abs(f - centre) for f in frequencies)
    middle = [i for i, f in enumerate(frequencies) if abs(f - centre) == nearest]
    if not all(results[frequencies[i]] for i in middle):
        raise ValueError(f"the centre trial near {centre:.6g} Hz is not locked")

    low = middle[0]
    while low > 0 and results[frequencies[low - 1]]:
        low -= 1
    high = middle[-1]
    while high < len(frequencies) - 1 and results[frequencies[high + 1]]:
        high += 1
    if low == 0:
        raise ValueError(f"lower edge not bracketed, the lowest trial {frequencies[0]:.6g} Hz is locked")
    if high == len(frequencies) - 1:
        raise ValueError(f"upper edge not bracketed, the highest trial {frequencies[-1]:.6g} Hz is locked")

    return ((frequencies[low - 1] + frequencies[low]) / 2,
            (frequencies[high] + frequencies[high + 1]) / 2)
