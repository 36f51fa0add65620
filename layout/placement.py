def split(count, parts):
    """count fingers in parts of nearly equal size, the larger first"""
    if parts < 1 or count < parts:
        raise ValueError("%s fingers do not make %s parts" % (count, parts))
    return [count // parts + (1 if k < count % parts else 0) for k in range(parts)]


def centroid(total, count):
    """Parts of a device between count replica fingers spread evenly through it.

    The end parts are half the inner ones, so the replicas share the centroid of the device.
    """
    if count < 1:
        raise ValueError("no replica fingers")
    marks = [0] + [(total * (2 * k + 1) + count) // (2 * count) for k in range(count)] + [total]
    parts = [high - low for low, high in zip(marks, marks[1:])]
    if min(parts) < 1:
        raise ValueError("%s fingers are too few for %s replica fingers" % (total, count))
    return parts
