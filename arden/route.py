class RouteError(Exception):
    pass


def left_edge(spans, tracks, pinned=None, spacing=0.0):
    """Assign each net's span (left, right) to a track; pinned nets keep theirs."""
    pinned = dict(pinned or {})
    occupied = {track: [] for track in tracks}
    result = {}

    def free(track, left, right):
        return all(right + spacing <= a or left >= b + spacing for a, b in occupied[track])

    for net, track in pinned.items():
        if net not in spans:
            raise RouteError(f"pinned net {net} has no span")
        if track not in occupied:
            raise RouteError(f"net {net} pinned to track {track}, which is not a routing track")
        left, right = spans[net]
        if not free(track, left, right):
            raise RouteError(f"pinned net {net} overlaps another pinned net on track {track}")
        occupied[track].append((left, right))
        result[net] = track

    for net in sorted((n for n in spans if n not in pinned), key=lambda n: (spans[n][0], n)):
        left, right = spans[net]
        for track in tracks:
            if free(track, left, right):
                occupied[track].append((left, right))
                result[net] = track
                break
        else:
            raise RouteError(f"net {net} does not fit: all {len(tracks)} tracks are taken over {left}..{right} um")
    return result
