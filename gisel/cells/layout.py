"""Layout of the static row cells"""

from dataclasses import dataclass

from gisel import device, tech, template
from gisel.cells.plan import Canvas
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

# adjacent gates of a static cell lie two sites apart, so that every gate and every contacted column sits on a li1 track
GATE_PITCH_SITES = 2


@dataclass
class Strip:
    """A drawn diffusion strip: gate and node centres in cell coordinates, and the li1 span of each contacted node."""

    model: str
    y0: int
    w_nm: int
    l_nm: int
    gates: list[int]
    nodes: list[int]
    nets: list[str]
    spans: dict[int, tuple[int, int]]

    @property
    def top(self) -> int:
        return self.y0 + self.w_nm

    def node(self, net: str) -> list[int]:
        """Centres of the contacted nodes on `net`."""
        return [self.nodes[k] for k, name in enumerate(self.nets) if name == net and k in self.spans]


def track_y(index: int) -> int:
    return snap(template.met1_track_y(index))


def site_x(index: int) -> int:
    return snap(template.site_x(index))


def gate_sites(first: int, count: int) -> list[int]:
    """Site indices of `count` gates from site `first`."""
    return [first + GATE_PITCH_SITES * k for k in range(count)]


def first_gate_site(l_nm: int) -> int:
    """The first site whose centre leaves the diffusion keepout at the cell's left edge."""
    site = 0
    while site_x(site) - l_nm // 2 - device.end_extension() < snap(template.DIFF_KEEPOUT):
        site += 1
    return site


def next_strip_site(last_gate: int, l_nm: int) -> int:
    """The first site for a gate of a new strip, diffusion spacing away from a strip ending at gate `last_gate`."""
    edge = last_gate + l_nm // 2 + device.end_extension()
    low = edge + rule("difftap.15a") + device.end_extension() + l_nm // 2
    site = 0
    while site_x(site) < low:
        site += 1
    return site


def right_edge(last_gate: int, l_nm: int) -> int:
    """The cell edge that a strip ending at gate `last_gate` needs."""
    return last_gate + l_nm // 2 + device.end_extension() + snap(template.DIFF_KEEPOUT)


def sites_to(edge_nm: int) -> int:
    return template.sites_for(edge_nm / 1000)


def strip(canvas: Canvas, model: str, w: float | list[float], l: float, gates: list[int], nets: list[str],
          floating: tuple[str, ...] = ()) -> Strip:
    """Draw one diffusion strip with a gate at every x in `gates` and the nodes between them on `nets`.

    Nodes on a net in `floating` join two series devices and take no contact. `w` is one width for every gate or
    a width per gate; where the width changes, the diffusion steps down one end extension from the wider gate
    and the node takes the contacts of the narrower.
    """
    if len(nets) != len(gates) + 1:
        raise GiselError(f"{canvas.name}: a strip of {len(gates)} gates has {len(gates) + 1} nodes, not {len(nets)}")
    widths = [snap(value) for value in (w if isinstance(w, (list, tuple)) else [w] * len(gates))]
    if len(widths) != len(gates):
        raise GiselError(f"{canvas.name}: a strip of {len(gates)} gates has {len(widths)} widths")
    l_nm = snap(l)
    half_l = l_nm // 2
    limit = template.NFET_FINGER_MAX if model == tech.NFET else template.PFET_FINGER_MAX
    if max(widths) > snap(limit):
        raise GiselError(f"{canvas.name}: a finger of {device.um(max(widths))} um is wider than the template's "
                         "device row")
    y0 = snap(template.NFET_DIFF_Y[0]) if model == tech.NFET else snap(template.PFET_DIFF_Y[0])
    end = device.end_extension()
    contact = rule("licon.1")
    to_gate = rule("licon.11")

    # node edges, node centres and the width of each node
    edges = [gates[0] - half_l - end] + [edge for x in gates for edge in (x - half_l, x + half_l)] + [
        gates[-1] + half_l + end]
    nodes, node_w = [], []
    for k, (left, right) in enumerate(zip(edges[::2], edges[1::2])):
        if k == 0:
            nodes.append(right - to_gate - contact // 2)
            node_w.append(widths[0])
        elif k == len(gates):
            nodes.append(left + to_gate + contact // 2)
            node_w.append(widths[-1])
        else:
            nodes.append((left + right) // 2)
            node_w.append(min(widths[k - 1], widths[k]))
            if nets[k] not in floating and right - left < 2 * to_gate + contact:
                raise GiselError(f"{canvas.name}: no room for a contact between gates at {left} and {right} nm")

    # diffusion of each gate, the wider one reaching an end extension into a node where the width steps
    for k, x in enumerate(gates):
        left, right = edges[2 * k], edges[2 * k + 3]
        if k > 0 and widths[k] > widths[k - 1]:
            left = x - half_l - end
        if k < len(gates) - 1 and widths[k] > widths[k + 1]:
            right = x + half_l + end
        canvas.box(LAYER.DIFF, left, y0, right, y0 + widths[k])
        canvas.box(LAYER.POLY, x - half_l, y0 - rule("poly.8"), x + half_l, y0 + widths[k] + rule("poly.8"))
    for k in range(1, len(gates)):
        narrow, wide = sorted((widths[k - 1], widths[k]))
        room = edges[2 * k + 1] - edges[2 * k] - end
        if narrow != wide and room < rule("poly.4"):
            raise GiselError(f"{canvas.name}: the diffusion steps {device.um(room)} um from a gate, under poly.4")

    # diffusion area of each node
    for k, (left, right) in enumerate(zip(edges[::2], edges[1::2])):
        area = (right - left) * node_w[k]
        if 0 < k < len(gates) and widths[k - 1] != widths[k]:
            area += min(end, right - left) * (max(widths[k - 1], widths[k]) - node_w[k])
        canvas.diffusion_nm2[nets[k]] = canvas.diffusion_nm2.get(nets[k], 0) + area

    # contact columns with li1 over them
    spans = {}
    for k, (x, net) in enumerate(zip(nodes, nets)):
        if net in floating:
            continue
        count = device.contact_count(node_w[k], rule("licon.5c"))
        if count < 1:
            raise GiselError(f"{canvas.name}: W = {device.um(node_w[k])} um holds no contact")
        offsets = device.contact_offsets(node_w[k], count)
        for bottom in offsets:
            canvas.box(LAYER.LICON1, x - contact // 2, y0 + bottom, x + contact // 2, y0 + bottom + contact)
        spans[k] = (y0 + offsets[0] - rule("li.5"), y0 + offsets[-1] + contact + rule("li.5"))
        canvas.box(LAYER.LI1, x - contact // 2, spans[k][0], x + contact // 2, spans[k][1], net)
    return Strip(model, y0, max(widths), l_nm, list(gates), nodes, list(nets), spans)


def rails(canvas: Canvas, strips: list[Strip]) -> None:
    """Run every VGND and VPWR column to its rail."""
    half_rail = snap(template.LI1_RAIL_WIDTH) // 2
    height = snap(template.ROW_HEIGHT)
    for drawn in strips:
        for k, span in drawn.spans.items():
            if drawn.nets[k] == "VGND":
                li_column(canvas, drawn.nodes[k], -half_rail, span[1], "VGND")
            elif drawn.nets[k] == "VPWR":
                li_column(canvas, drawn.nodes[k], span[0], height + half_rail, "VPWR")


def gap_contact_y(nfet_top: int, pfet_bottom: int) -> int:
    """Bottom of a gate licon between the device rows, midway in the window that licon.14 and licon.9 leave."""
    low = nfet_top + rule("licon.14")
    high = pfet_bottom - rule("licon.9") - rule("licon.1")
    if high < low:
        raise GiselError("no room for a gate contact between the device rows")
    middle = (low + high) // 2
    return middle - middle % tech.GRID_NM


def gate_contact(canvas: Canvas, x: int, y: int, l_nm: int, net: str, pad: tuple[int, int]) -> None:
    """A poly contact with its bottom at `y`, a poly landing around it and a li1 pad spanning `pad`."""
    contact = rule("licon.1")
    half = contact // 2
    landing = max(l_nm // 2, half + rule("licon.8"))
    canvas.box(LAYER.POLY, x - landing, y - rule("licon.8a"), x + landing, y + contact + rule("licon.8a"))
    canvas.box(LAYER.LICON1, x - half, y, x + half, y + contact)
    npc = rule("licon.15")
    canvas.box(LAYER.NPC, x - half - npc, y - npc, x + half + npc, y + contact + npc)
    canvas.box(LAYER.LI1, x - half, min(pad[0], y - rule("li.5")), x + half, max(pad[1], y + contact + rule("li.5")),
               net)


def li_column(canvas: Canvas, x: int, y0: int, y1: int, net: str) -> None:
    canvas.box(LAYER.LI1, x - rule("li.1") // 2, y0, x + rule("li.1") // 2, y1, net)


def li_jog(canvas: Canvas, x0: int, x1: int, y: int, net: str) -> None:
    """A horizontal li1 jog centred on `y` from column `x0` to column `x1`."""
    half = rule("li.1") // 2
    canvas.box(LAYER.LI1, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net)


def mcons(canvas, track: int, xs: list[int]) -> None:
    """An mcon from li1 up to `track` at every x in `xs`."""
    y = track_y(track)
    half_contact = rule("ct.1") // 2
    for x in xs:
        canvas.box(LAYER.MCON, x - half_contact, y - half_contact, x + half_contact, y + half_contact)


def wire(canvas, net: str, track: int, xs: list[int], reach: int | None = None) -> None:
    """A met1 wire on `track` with an mcon down to li1 at every x in `xs`, running on to `reach`."""
    y = track_y(track)
    half_contact = rule("ct.1") // 2
    along = half_contact + rule("m1.5")
    across = half_contact + rule("m1.4")
    ends = xs + ([reach] if reach is not None else [])
    canvas.box(LAYER.MET1, min(ends) - along, y - across, max(ends) + along, y + across, net)
    mcons(canvas, track, xs)


def riser(canvas: Canvas, net: str, x: int, low: int, high: int) -> None:
    """A vertical met1 wire at `x` from track `low` to track `high`, with no contact."""
    half_contact = rule("ct.1") // 2
    across = half_contact + rule("m1.4")
    canvas.box(LAYER.MET1, x - across, track_y(low) - across, x + across, track_y(high) + across, net)


def pin_span() -> tuple[int, int]:
    """Vertical extent of a signal pin on li1, covering met1 tracks 1 to 9."""
    half = rule("li.1") // 2
    return track_y(template.MET1_SIGNAL_TRACKS[0]) - half, track_y(template.MET1_SIGNAL_TRACKS[-1]) + half


def on_track(x0: int, x1: int) -> tuple[int, int]:
    """Widen a li1 strip to cover the nearest li1 track, so that its pin lies on the site grid."""
    pitch = snap(template.TRACKS["li1"].pitch)
    offset = snap(template.TRACKS["li1"].offset)
    track = offset + round(((x0 + x1) / 2 - offset) / pitch) * pitch
    half = rule("li.1") // 2
    return min(x0, track - half), max(x1, track + half)


def contacted_pitch(l_nm: int) -> int:
    """The closest pitch of two gates with a contacted column between them."""
    return l_nm + 2 * rule("licon.11") + rule("licon.1")
