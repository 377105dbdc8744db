# ----------------------------------------------------------------------------
# wiring.py: li1 tracks, li1 along the rows and met1 straps
# ----------------------------------------------------------------------------

from boxa import template as t
from boxa.template import Box, box, snap

RUN_Y = {"pl": t.P_CONTACT_Y, "nl": t.N_CONTACT_Y}


class WiringMixin:

    # li1 tracks and gate contacts
    def tracks(self):
        stick = self.stick
        ys = t.TRACK_Y[len(stick.tracks)] if stick.tracks else []
        self.track_y = {id(row): y for row, y in zip(stick.tracks, ys)}
        self.pads = {}
        for row, y in zip(stick.tracks, ys):
            row_entries = self.row_entries(("li", row))
            for number, position in enumerate(self.grid):
                text, token = row_entries[number]
                if text == ".":
                    continue
                net = text.lstrip("*")
                if text.startswith("*"):
                    self.pad(number, position, net, y, token)
                else:
                    self.add(box("li1", position.x, y, t.LI_WIDTH, t.LI_WIDTH, net, token))
                self.join_along(row_entries, number, net, y, token)

    def join_along(self, row_entries, number, net, y, token):
        if number + 1 < len(self.grid):
            after, _ = row_entries[number + 1]
            if after != "." and after.lstrip("*") == net:
                position, other = self.grid[number], self.grid[number + 1]
                self.add(Box("li1", snap(position.x - t.LI_WIDTH / 2), snap(y - t.LI_WIDTH / 2),
                             snap(other.x + t.LI_WIDTH / 2), snap(y + t.LI_WIDTH / 2), net, token))

    # li1 along a diffusion row, over the devices between contacts of one net
    def runs(self):
        for kind, row in self.layers:
            if kind not in RUN_Y:
                continue
            y = RUN_Y[kind]
            row_entries = self.row_entries((kind, row))
            for number, position in enumerate(self.grid):
                text, token = row_entries[number]
                if text == ".":
                    continue
                self.add(box("li1", position.x, y, t.LI_WIDTH, t.LI_WIDTH, text, token))
                self.join_along(row_entries, number, text, y, token)

    # Vertical li1 down the stack. li1 rows stop a join where they hold no
    # entry; the li1 runs and the po rows let it pass where they hold none.
    def joins(self):
        layers = self.layers
        for place, upper in enumerate(layers):
            upper_entries = self.row_entries(upper)
            for number, position in enumerate(self.grid):
                top_text, token = upper_entries[number]
                top_net = self.li_net(upper, top_text, position)
                if top_net is None:
                    continue
                for lower in layers[place + 1:]:
                    bottom_text, _ = self.row_entries(lower)[number]
                    bottom_net = self.li_net(lower, bottom_text, position)
                    if bottom_net is None and lower[0] in ("pl", "nl", "po"):
                        continue
                    if bottom_net == top_net:
                        high = self.level(upper, position, "bottom")
                        low = self.level(lower, position, "top")
                        if low > high:
                            break
                        self.add(Box("li1", snap(position.x - t.LI_WIDTH / 2), low,
                                     snap(position.x + t.LI_WIDTH / 2), high, top_net, token))
                    break

    @staticmethod
    def li_net(layer, text, position):
        """Net of the li1 that a row holds at a position, if any."""
        kind = layer[0]
        if text == "." or text.startswith("~"):
            return None
        if kind in ("p", "n"):
            return text if position.slot else None
        if kind == "po":
            return text[1:] if text.startswith("*") else None
        return text.lstrip("*")

    def row_entries(self, layer):
        cache = self.entry_cache
        kind, row = layer
        if kind in ("p", "n"):
            row = getattr(self.stick, kind)
        if id(row) not in cache:
            cache[id(row)] = self.entries(row)
        return cache[id(row)]

    def level(self, layer, position, edge):
        kind, row = layer
        if kind in ("p", "n"):
            _, low, high = self.strips[(kind, position.x)]
            return low if edge == "bottom" else high
        if kind in RUN_Y:
            y = RUN_Y[kind]
        elif kind == "po":
            y = self.pad_y[(id(row), position.index, position.side)]
        else:
            y = self.track_y[id(row)]
        return snap(y + t.LI_WIDTH / 2) if edge == "bottom" else snap(y - t.LI_WIDTH / 2)

    # Metal 1 straps
    def metal(self):
        stick = self.stick
        self.mcons = []
        previous = None
        for row in stick.metal:
            attached = row.attached
            if attached.kind in ("p", "n"):
                y = t.METAL_Y[attached.kind]
            else:
                y = self.track_y[id(attached)]
            row_entries = self.entries(row)
            below = self.entries(attached)
            for number, position in enumerate(self.grid):
                text, token = row_entries[number]
                if text == ".":
                    continue
                net = text.lstrip("@")
                if text.startswith("@"):
                    self.mcon(attached, position, below[number], net, y, token)
                    self.add(box("met1", position.x, y, t.MCON_PAD[0], t.MCON_PAD[1], net, token))
                else:
                    self.add(box("met1", position.x, y, t.STRAP, t.STRAP, net, token))
                if number + 1 < len(self.grid):
                    after, _ = row_entries[number + 1]
                    if after != "." and after.lstrip("@") == net:
                        other = self.grid[number + 1]
                        self.add(Box("met1", position.x, snap(y - t.STRAP / 2), other.x, snap(y + t.STRAP / 2),
                                     net, token))
                if previous is not None:
                    upper_text, _ = self.entries(previous[0])[number]
                    if upper_text != "." and upper_text.lstrip("@") == net:
                        self.add(Box("met1", snap(position.x - t.STRAP / 2), y, snap(position.x + t.STRAP / 2),
                                     previous[1], net, token))
            previous = (row, y)
            low, high = t.STRAP_LIMITS
            for item in self.boxes:
                if item.layer == "met1" and item.token is not None and item.token.line == row.line:
                    if item.y0 < low - 1e-9 or item.y1 > high + 1e-9:
                        raise self.error(item.token, f"met1 strap leaves the band {low} to {high} um")

    def mcon(self, attached, position, below, net, y, token):
        text, _ = below
        if attached.kind in ("p", "n"):
            if not position.slot or text != net:
                raise self.error(token, f"mcon to {net} lands on no {net} diffusion contact")
            _, low, high = self.strips[(attached.kind, position.x)]
            if y - t.LICON / 2 < low - 1e-9 or y + t.LICON / 2 > high + 1e-9:
                raise self.error(token, f"mcon to {net} does not fit on its diffusion contact")
        elif text == "." or text.lstrip("*") != net:
            raise self.error(token, f"mcon to {net} lands on no {net} li1")
        self.add(box("mcon", position.x, y, t.LICON, t.LICON, net, token))
