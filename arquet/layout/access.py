from arquet.layout.geometry import Rect

# the vertical band of a Metal2 track that a pin claims for the block router
TRACK = "Track2"

LANDING_COST = 50


class AccessError(Exception):
    pass


def add_landings(channel):
    """A Via1 landing for every pin on every signal track and Metal2 track.

    The landing's shapes are those of a via with its pads, and it also claims the whole Metal2
    track, so that no Metal2 of another net lies over the track that the router will use, and no
    two pins share one. Only the landing's Metal1 is drawn, since the router draws its own via.
    Every pin's landings end in one node of its own, which its route must reach once.
    """
    r = channel.r
    for x in channel.track_columns:
        band = channel.add([Rect(TRACK, x - r.m2_half, 0, x + r.m2_half, r.height)], kind="band")
        for level in channel.levels:
            metal1, via, metal2 = channel.via_rects(x, channel.level_y[level])
            pad = channel.add([metal1], kind="access")
            landing = channel.add([via, metal2], kind="landing")
            for net in channel.pins:
                channel.connect(("Metal1", level, x), ("Access", net), LANDING_COST, [pad, landing, band])


def landings(channel, routes):
    """Each pin's landing as (x, y) in nm."""
    found = {}
    for net in channel.pins:
        route = routes.get(net)
        if route is None or route.access is None:
            raise AccessError(f"pin {net} has no Via1 landing")
        _, level, x = route.access.start
        found[net] = (x, channel.level_y[level])
    return found
