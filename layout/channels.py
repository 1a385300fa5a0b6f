"""Channel wiring between placed blocks."""

from devices import box, snap, via_stack

BRANCH_WIDTH = {"met2": 0.37, "met4": 0.5}
TRUNK_WIDTH = 0.5
WIDE = 0.8
SPACE = {"met2": 0.3, "met3": 0.35, "met4": 0.35}
VIA_PAD = 0.6


class ChannelError(ValueError):
    """A channel that cannot hold its nets."""


class Pin:
    """Where a net meets a channel: its position along the channel, the side it comes from and its layer.

    side is "lo" or "hi" (bottom or top of a horizontal channel, left or right of a vertical one). A pin on met3
    is taken down to met2 just outside the block, so its branch runs on met2.
    """

    def __init__(self, net, along, side, layer, edge):
        if side not in ("lo", "hi"):
            raise ChannelError(f"pin {net} has side {side}")
        self.net, self.along, self.side, self.edge = net, snap(along), side, snap(edge)
        self.layer = "met2" if layer == "met3" else layer
        self.lifted = layer == "met3"
        if self.layer not in BRANCH_WIDTH:
            raise ChannelError(f"pin {net} on {layer} cannot branch into a channel")


class Channel:
    """A straight channel with one met3 trunk a net, across the channel, and branches from each pin to its trunk.

    A horizontal channel runs along x between lo and hi in y; its trunks are horizontal and its branches vertical.
    A vertical channel runs along y between lo and hi in x. wide names nets that get wide trunks.
    """

    def __init__(self, name, horizontal, lo, hi, wide=()):
        self.name, self.horizontal, self.lo, self.hi = name, horizontal, snap(lo), snap(hi)
        self.wide = set(wide)
        self.pins = []
        self.trunks = {}
        self.exits = {}

    def add(self, net, along, side, layer, edge=None):
        edge = (self.lo if side == "lo" else self.hi) if edge is None else edge
        self.pins.append(Pin(net, along, side, layer, edge))

    def exit(self, net, along):
        """Carry a net's trunk on to a point along the channel, where a met4 riser leaves it for another channel."""
        self.exits[net] = snap(along)

    def width(self, net):
        return WIDE if net in self.wide else TRUNK_WIDTH

    def order(self):
        """Trunk order from lo to hi, so that no two branches of one layer from opposite sides overlap."""
        nets = sorted({pin.net for pin in self.pins}, key=lambda net: min(p.along for p in self.pins if p.net == net))
        below = {net: set() for net in nets}
        for low in self.pins:
            for high in self.pins:
                if low.net == high.net or low.side != "lo" or high.side != "hi" or low.layer != high.layer:
                    continue
                reach = BRANCH_WIDTH[low.layer] + SPACE[low.layer] + VIA_PAD
                if abs(low.along - high.along) < reach:
                    below[high.net].add(low.net)

        # Place a net once every net that must sit below it is placed, low-side nets first
        placed, order = set(), []
        while len(order) < len(nets):
            ready = [net for net in nets if net not in placed and below[net] <= placed]
            if not ready:
                raise ChannelError(f"channel {self.name}: the branches of {sorted(set(nets) - placed)} cross")
            lows = [net for net in ready if all(p.side == "lo" for p in self.pins if p.net == net)]
            net = (lows or ready)[0]
            placed.add(net)
            order.append(net)
        return order

    def assign(self):
        """Give each net a trunk position across the channel, packed from lo."""
        order = self.order()

        # Keep the trunks clear of the vias that take met3 pins down to met2 at the channel's sides
        margin = {side: 1.3 if any(pin.lifted and pin.side == side for pin in self.pins) else 0.5 for side in ("lo", "hi")}
        edge = self.lo + margin["lo"]
        for net in order:
            half = max(self.width(net), VIA_PAD) / 2
            self.trunks[net] = snap(edge + half)
            edge = self.trunks[net] + half + SPACE["met3"]
        if edge - SPACE["met3"] > self.hi - margin["hi"]:
            raise ChannelError(f"channel {self.name} needs {edge - self.lo + margin['hi']:.2f} um across, has {self.hi - self.lo:.2f}")
        return self.trunks

    def point(self, along, across):
        return (along, across) if self.horizontal else (across, along)

    def draw(self, cell):
        if not self.trunks:
            self.assign()
        for net, across in self.trunks.items():
            spots = [pin.along for pin in self.pins if pin.net == net]
            if net in self.exits:
                spots.append(self.exits[net])
                via_stack(cell, *self.point(self.exits[net], across), "met3", "met4")
            half = self.width(net) / 2
            low, high = min(spots) - VIA_PAD / 2, max(spots) + VIA_PAD / 2
            if self.horizontal:
                box(cell, "met3", low, across - half, high, across + half)
            else:
                box(cell, "met3", across - half, low, across + half, high)
        for pin in self.pins:
            self.branch(cell, pin)

    def branch(self, cell, pin):
        across = self.trunks[pin.net]
        half = BRANCH_WIDTH[pin.layer] / 2
        edge = pin.edge

        # Take a met3 pin down to met2 just outside its block
        if pin.lifted:
            outward = 0.4 if across > edge else -0.4
            x, y = self.point(pin.along, edge + outward)
            via_stack(cell, x, y, "met2", "met3")
            lo, hi = sorted((edge, edge + outward))
            if self.horizontal:
                box(cell, "met3", pin.along - 0.3, lo, pin.along + 0.3, hi + 0.25)
            else:
                box(cell, "met3", lo, pin.along - 0.3, hi + 0.25, pin.along + 0.3)
            edge += outward

        start, end = sorted((edge, across))
        if self.horizontal:
            box(cell, pin.layer, pin.along - half, start, pin.along + half, end)
        else:
            box(cell, pin.layer, start, pin.along - half, end, pin.along + half)
        x, y = self.point(pin.along, across)
        lower, upper = ("met2", "met3") if pin.layer == "met2" else ("met3", "met4")
        via_stack(cell, x, y, lower, upper)
