# ----------------------------------------------------------------------------
# poly.py: gates, gate contacts, poly bars and jogs
# ----------------------------------------------------------------------------

from boxa import template as t
from boxa.geometry import connected
from boxa.template import Box, box, snap


class PolyMixin:

    # Gate contact on an li1 track
    def pad(self, number, position, net, y, token):
        if position.slot:
            owners = []
            for step in (-1, 1):
                if 0 <= number + step < len(self.grid):
                    neighbour = self.grid[number + step]
                    if not neighbour.slot and net in self.gates[neighbour.index][:2]:
                        owners.append(neighbour)
            if position.side:
                owners = [owner for owner in owners
                          if (owner.x < position.x) == (position.side == 1)]
            if not owners:
                raise self.error(token, f"contact to {net} has no {net} gate beside it")
        else:
            self.column_net(position, net, token)
            owners = [position]
        for owner in owners:
            self.pads.setdefault(owner.index, []).append((net, y, token))
        self.add(box("poly", position.x, y, t.PAD[0], t.PAD[1], net, token, "pad"))
        xs = [owner.x for owner in owners] + [position.x]
        if len(xs) > 2 or owners[0] is not position:
            self.add(Box("poly", snap(min(xs) - t.GATE_LENGTH / 2), snap(y - t.PAD[1] / 2),
                         snap(max(xs) + t.GATE_LENGTH / 2), snap(y + t.PAD[1] / 2), net, token, "pad"))
        self.contact_cut(position.x, y, net, token)

    def column_net(self, position, net, token):
        if net not in self.gates[position.index][:2]:
            p_net, n_net, _ = self.gates[position.index]
            raise self.error(token, f"contact to {net} on a column whose gates are {p_net} and {n_net}")

    def contact_pad(self, x, y, net, token):
        self.add(box("poly", x, y, t.PAD[0], t.PAD[1], net, token, "pad"))
        self.contact_cut(x, y, net, token)

    def contact_cut(self, x, y, net, token):
        self.add(box("licon", x, y, t.LICON, t.LICON, net, token))
        self.add(box("polycont", x, y, t.LICON, t.LICON, net, token))
        self.add(box("li1", x, y, t.LICON + 2 * t.LI_END, t.LI_WIDTH, net, token))

    # ------------------------------------------------------------------------
    # Poly rows
    # ------------------------------------------------------------------------

    def poly_level(self, row):
        """Where a po row sits: 'upper' under the p row, 'lower' over the n row, or the height midway
        between the two li1 tracks around it."""
        layers = self.layers
        place = next(number for number, (_, item) in enumerate(layers) if item is row)
        above, below = layers[place - 1], layers[place + 1]
        if above[0] in ("p", "pl"):
            return "upper"
        if below[0] in ("n", "nl"):
            return "lower"
        if above[0] == "li" and below[0] == "li":
            return snap((self.track_y[id(above[1])] + self.track_y[id(below[1])]) / 2)
        raise self.error(row.tokens[0], "a po row must sit under the p row, over the n row or between two li rows")

    def hug(self, level, x0, x1, distance):
        """Edge of the nearest diffusion that comes within the distance of x0..x1, less the distance."""
        row = "p" if level == "upper" else "n"
        near = [item for item in self.boxes if item.layer == "diff" and item.net == row
                and max(item.x0 - x1, x0 - item.x1) < distance - 1e-9]
        if row == "p":
            edge = min([item.y0 for item in near], default=snap(t.P_TOP - t.P_WIDTH[0]))
            return snap(edge - distance)
        edge = max([item.y1 for item in near], default=snap(t.N_BOTTOM + t.N_WIDTH[0]))
        return snap(edge + distance)

    def pad_height(self, level, x):
        if level == "upper":
            return snap(self.hug(level, x - t.LICON / 2, x + t.LICON / 2, t.PAD_TO_PDIFF) - t.LICON / 2)
        if level == "lower":
            return snap(self.hug(level, x - t.LICON / 2, x + t.LICON / 2, t.PAD_TO_NDIFF) + t.LICON / 2)
        return level

    def poly_rows(self):
        drawn = []
        for row in self.stick.poly:
            level = self.poly_level(row)
            row_entries = self.row_entries(("po", row))
            items = {}
            for piece in self.runs_of(row_entries):
                items.update(self.poly_piece(row, level, piece))
            drawn.append(items)

        # vertical poly between po rows, where one net sits at one position in both
        for upper, lower in zip(drawn, drawn[1:]):
            for number, (net, _, top, token) in upper.items():
                if number in lower and lower[number][0] == net:
                    bottom = lower[number][1]
                    x = self.grid[number].x
                    self.add(Box("poly", snap(x - t.GATE_LENGTH / 2), bottom, snap(x + t.GATE_LENGTH / 2), top,
                                 net, token, "bar"))
                    self.extend(number, net, bottom, top)

    def runs_of(self, row_entries):
        """Maximal runs of neighbouring positions that hold one net."""
        pieces, current = [], []
        for number, (text, token) in enumerate(row_entries):
            net = text.lstrip("*")
            if text == "." or (current and current[-1][1].lstrip("*") != net):
                if current:
                    pieces.append(current)
                current = []
            if text != ".":
                current.append((number, text, token))
        if current:
            pieces.append(current)
        return pieces

    def poly_piece(self, row, level, piece):
        net = piece[0][1].lstrip("*")
        xs = [self.grid[number].x for number, _, _ in piece]
        x0, x1 = snap(min(xs) - t.GATE_LENGTH / 2), snap(max(xs) + t.GATE_LENGTH / 2)
        items = {}

        # Gate contacts first, so that the bar can meet the lowest or highest of them
        pads = []
        for number, text, token in piece:
            position = self.grid[number]
            if not text.startswith("*"):
                continue
            if not position.slot:
                self.column_net(position, net, token)
            y = self.pad_height(level, position.x)
            self.contact_pad(position.x, y, net, token)
            self.pad_y[(id(row), position.index, position.side)] = y
            pads.append((number, y))
        if level == "upper":
            top = self.hug(level, x0, x1, t.POLY_TO_DIFF)
            top = min([top] + [snap(y + t.PAD[1] / 2) for _, y in pads])
            bottom = snap(top - t.GATE_LENGTH)
        elif level == "lower":
            bottom = self.hug(level, x0, x1, t.POLY_TO_DIFF)
            bottom = max([bottom] + [snap(y - t.PAD[1] / 2) for _, y in pads])
            top = snap(bottom + t.GATE_LENGTH)
        else:
            bottom, top = snap(level - t.GATE_LENGTH / 2), snap(level + t.GATE_LENGTH / 2)
        bar = self.add(Box("poly", x0, bottom, x1, top, net, piece[0][2], "bar"))

        heights = dict(pads)
        for number, text, token in piece:
            low, high = bar.y0, bar.y1
            if number in heights:
                low, high = min(low, snap(heights[number] - t.PAD[1] / 2)), max(high, snap(heights[number] + t.PAD[1] / 2))
            self.extend(number, net, low, high)
            items[number] = (net, low, high, token)
        return items

    def extend(self, number, net, low, high):
        position = self.grid[number]
        if not position.slot:
            self.reach.setdefault((position.index, net), []).append((low, high))

    # ------------------------------------------------------------------------
    # Gate stubs
    # ------------------------------------------------------------------------

    def poly(self):
        top = snap(t.P_TOP + t.GATE_OVERHANG)
        bottom = snap(t.N_BOTTOM - t.GATE_OVERHANG)
        half = t.GATE_LENGTH / 2
        reach = self.reach
        for position in self.grid:
            if position.slot:
                continue
            p_net, n_net, token = self.gates[position.index]
            pads = self.pads.get(position.index, [])
            x0, x1 = snap(position.x - half), snap(position.x + half)
            if p_net == n_net:
                self.add(Box("poly", x0, bottom, x1, top, p_net, token, "gate"))
                continue
            p_low, _ = self.device_span("p", position.index)
            _, n_high = self.device_span("n", position.index)
            p_ends = [snap(y) for net, y, _ in pads if net == p_net]
            p_ends += [low for low, _ in reach.get((position.index, p_net), [])]
            n_ends = [snap(y) for net, y, _ in pads if net == n_net]
            n_ends += [high for _, high in reach.get((position.index, n_net), [])]
            p_end = min(p_ends + [snap(p_low - t.GATE_OVERHANG)])
            n_end = max(n_ends + [snap(n_high + t.GATE_OVERHANG)])
            self.add(Box("poly", x0, p_end, x1, top, p_net, token, "gate"))
            self.add(Box("poly", x0, bottom, x1, n_end, n_net, token, "gate"))

    def check_poly(self):
        """Every gate reaches a contact through poly of its net, and every contact and bar reaches a gate."""
        items = [item for item in self.boxes if item.layer == "poly"]
        piece = connected(items, lambda a, b: a.net == b.net and self.touch(a, b))
        contacted = {piece[number] for number, item in enumerate(items) if item.part == "pad"}
        gated = {piece[number] for number, item in enumerate(items) if item.part == "gate"}
        for number, item in enumerate(items):
            if item.part != "gate" or piece[number] in contacted:
                continue
            p_net, n_net, token = self.gates[self.column_at(item)]
            if p_net == n_net:
                raise self.error(token, f"gate {p_net} has no contact")
            raise self.error(token, f"split gate {p_net}/{n_net} needs a contact for each part")
        for number, item in enumerate(items):
            if piece[number] in gated:
                continue
            if item.part == "pad":
                raise self.error(item.token, f"contact to {item.net} has no {item.net} gate beside it")
            raise self.error(item.token, f"poly of {item.net} reaches no gate")

    def column_at(self, item):
        x = (item.x0 + item.x1) / 2
        return next(position.index for position in self.grid if not position.slot and abs(position.x - x) < 1e-6)
