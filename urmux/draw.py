"""Drawing primitives on the row template"""

import math

import klayout.db as db

from urmux import template as t

# shorthand for hand-placed cells
HALF = t.CONT_SIZE // 2
GATE_HALF = t.GATE_LENGTH // 2
PAD = HALF + t.POLY_ENCLOSES_CONT
END = t.M1_ENDCAP_ON_CONT
SPACE = t.M1_SPACE
# a contact pad moved sideways off its column, clear of the neighbour column
SHIFT = 85
# Metal1 wider than this keeps M1.e to other Metal1 on a long parallel run
WIDE_METAL = 300
WIDE_SPACE = 220
BETWEEN = "does not fit between the output gate and the rail strap with M1.b (0.18 um)"


class CellDrawing:
    """One row cell being drawn, in nanometres from its lower left corner."""

    def __init__(self, name, sites, layers=None):
        self.name = name
        self.width = sites * t.SITE_WIDTH
        t.sites_of(self.width)
        self.layers = layers or t.layer_map()
        self.layout = db.Layout()
        self.layout.dbu = t.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in self.layers.items()}
        self.pins = {}
        self.leads = []

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % t.GRID:
                raise t.TemplateError(f"{self.name}: {layer} edge {value} nm is off the {t.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise t.TemplateError(f"{self.name}: empty {layer} rectangle {(x0, y0, x1, y1)}")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def metal1(self, x0, y0, x1, y1):
        t.check_metal1((x0, y0, x1, y1), self.width)
        if y0 < t.SIGNAL_M1_BOTTOM or y1 > t.SIGNAL_M1_TOP:
            raise t.TemplateError(f"{self.name}: Metal1 {(x0, y0, x1, y1)} is too close to a rail")
        self.rect("metal1", x0, y0, x1, y1)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    # frame every row cell
    def frame(self, psd=True):
        for net, box in t.rail_boxes(self.width).items():
            self.rect("metal1", *box)
            self.rect("metal1_pin", *box)
            self.label("metal1_text", net, self.width // 2, (box[1] + box[3]) // 2)
            self.pins[net] = box
        self.rect("nwell", 0, t.NWELL_BOTTOM, self.width, t.CELL_HEIGHT + t.NWELL_OVER_TOP)
        if psd:
            self.rect("psd", 0, t.PSD_BOTTOM, self.width, t.CELL_HEIGHT)
        self.rect("boundary", 0, 0, self.width, t.CELL_HEIGHT)

    def pin(self, name, x0, y0, x1, y1):
        t.check_pin(name, (x0, y0, x1, y1), self.width)
        self.metal1(x0, y0, x1, y1)
        self.rect("metal1_pin", x0, y0, x1, y1)
        self.label("metal1_text", name, (x0 + x1) // 2, (y0 + y1) // 2)
        self.pins[name] = (x0, y0, x1, y1)

    # draw a diffusion rectangle of one device type
    def activ(self, kind, x0, y0, x1, y1):
        if kind == "n":
            low, high, keepout = t.NMOS_BOTTOM, t.NMOS_TOP, t.NACTIV_SIDE_KEEPOUT
        elif kind == "p":
            low, high, keepout = t.PMOS_BOTTOM, t.PMOS_TOP, t.PACTIV_SIDE_KEEPOUT
        else:
            raise t.TemplateError(f"{self.name}: unknown device type {kind!r}")
        if y0 < low or y1 > high:
            raise t.TemplateError(f"{self.name}: {kind} diffusion {(y0, y1)} leaves its region {(low, high)}")
        if x0 < keepout or x1 > self.width - keepout:
            raise t.TemplateError(f"{self.name}: {kind} diffusion inside the {keepout} nm side keep-out")
        self.rect("activ", x0, y0, x1, y1)

    # draw a vertical gate over one or two diffusions
    def gate(self, x, y0, y1, length=t.GATE_LENGTH):
        x0, x1 = x - length // 2, x - length // 2 + length
        if x0 < t.POLY_KEEPOUT or x1 > self.width - t.POLY_KEEPOUT:
            raise t.TemplateError(f"{self.name}: gate at {x} inside the poly keep-out")
        if y0 < t.POLY_KEEPOUT or y1 > t.CELL_HEIGHT - t.POLY_KEEPOUT:
            raise t.TemplateError(f"{self.name}: gate at {x} reaches the row edge")
        self.rect("gatpoly", x0, y0, x1, y1)

    def contact_centres(self, y0, y1):
        """Return contact centres spread evenly over [y0, y1]."""
        room = y1 - y0
        count = (room + t.CONT_SPACE) // (t.CONT_SIZE + t.CONT_SPACE)
        if count < 1:
            raise t.TemplateError(f"{self.name}: no room for a contact in {(y0, y1)}")
        used = count * t.CONT_SIZE + (count - 1) * t.CONT_SPACE
        start = y0 + (room - used) // 2 // t.GRID * t.GRID
        pitch = t.CONT_SIZE + t.CONT_SPACE
        return [start + t.CONT_SIZE // 2 + k * pitch for k in range(count)]

    # draw a contact column on diffusion and its Metal1 cover
    def diff_contacts(self, x, y0, y1, to_rail=None):
        half = t.CONT_SIZE // 2
        centres = self.contact_centres(y0, y1)
        for y in centres:
            self.rect("cont", x - half, y - half, x + half, y + half)
        bottom = centres[0] - half - t.M1_ENDCAP_ON_CONT
        top = centres[-1] + half + t.M1_ENDCAP_ON_CONT
        if to_rail:
            t.check_metal1((x - half, 0, x + half, 0), self.width)
        if to_rail == "VSS":
            self.rect("metal1", x - half, 0, x + half, top)
        elif to_rail == "VDD":
            self.rect("metal1", x - half, bottom, x + half, t.CELL_HEIGHT)
        else:
            self.metal1(x - half, bottom, x + half, top)
        return bottom, top

    # draw a contacted poly pad with its Metal1 cover
    def poly_contact(self, x, y):
        half = t.CONT_SIZE // 2
        pad = half + t.POLY_ENCLOSES_CONT
        self.rect("gatpoly", x - pad, y - pad, x + pad, y + pad)
        self.rect("cont", x - half, y - half, x + half, y + half)
        cover = half + t.M1_ENDCAP_ON_CONT
        self.metal1(x - half, y - cover, x + half, y + cover)
        return y - pad, y + pad

    # draw raw shapes for hand-placed cells
    def poly(self, x0, y0, x1, y1):
        if x0 < t.POLY_KEEPOUT or x1 > self.width - t.POLY_KEEPOUT:
            raise t.TemplateError(f"{self.name}: poly {(x0, y0, x1, y1)} inside the poly keep-out")
        if y0 < t.POLY_KEEPOUT or y1 > t.CELL_HEIGHT - t.POLY_KEEPOUT:
            raise t.TemplateError(f"{self.name}: poly {(x0, y0, x1, y1)} reaches the row edge")
        self.rect("gatpoly", x0, y0, x1, y1)

    def contact(self, x, y):
        half = t.CONT_SIZE // 2
        self.rect("cont", x - half, y - half, x + half, y + half)

    def poly_pad(self, x, y, column=None):
        """Draw a contacted poly pad at (x, y), joined to a column centred at column."""
        half = t.CONT_SIZE // 2
        pad = half + t.POLY_ENCLOSES_CONT
        x0, x1 = x - pad, x + pad
        if column is not None:
            x0 = min(x0, column - t.GATE_LENGTH // 2)
            x1 = max(x1, column + t.GATE_LENGTH // 2)
        self.poly(x0, y - pad, x1, y + pad)
        self.contact(x, y)

    def diff_column(self, x, y0, y1):
        """Place contacts on diffusion at x within [y0, y1] and return their Metal1 extent."""
        half = t.CONT_SIZE // 2
        centres = self.contact_centres(y0, y1)
        for y in centres:
            self.contact(x, y)
        return centres[0] - half - t.M1_ENDCAP_ON_CONT, centres[-1] + half + t.M1_ENDCAP_ON_CONT

    def rail_strap(self, x, y0, y1, rail):
        """Tie a contact column spanning [y0, y1] to a rail with a Metal1 strap."""
        half = t.CONT_SIZE // 2
        t.check_metal1((x - half, 0, x + half, 0), self.width)
        if rail == "VSS":
            self.rect("metal1", x - half, 0, x + half, y1)
        else:
            self.rect("metal1", x - half, y0, x + half, t.CELL_HEIGHT)

    def source_straps(self, columns, n_top, p_bottom):
        """Contact the source columns on the NMOS below n_top and the PMOS above p_bottom, strap
        them to VSS and VDD, and return (x, top of the NMOS contacts, bottom of the PMOS ones)."""
        enc = t.ACTIV_ENCLOSES_CONT
        straps = []
        for x in columns:
            _, n_end = self.diff_column(x, t.NMOS_BOTTOM + enc, n_top - enc)
            self.rail_strap(x, 0, n_end, "VSS")
            p_end, _ = self.diff_column(x, p_bottom + enc, t.PMOS_TOP - enc)
            self.rail_strap(x, p_end, t.PMOS_TOP, "VDD")
            straps.append((x, n_end, p_end))
        return straps

    def pin_between_straps(self, name, straps, y_track, cause="the devices before it"):
        """The lowest and highest y of a pin on the Metal2 track y_track that keeps the Metal1
        spacing to the ends of the first output finger's rail straps, which stand right of it."""
        strap_x, strap_top, strap_bottom = straps[0]
        gap = strap_x - HALF - (y_track + HALF)
        if gap <= 0:
            raise t.TemplateError(f"{name}: pin Y on its own track, x = {t.um(y_track):.2f} um, {BETWEEN}, "
                                  f"where {cause} place the output stage")
        clear = math.isqrt(max(SPACE * SPACE - gap * gap, 0) - 1) + 1 if gap < SPACE else 0
        clear = -(-clear // t.GRID) * t.GRID
        return strap_top + clear, strap_bottom - clear

    def join_drains(self, columns, n_top, p_bottom, y_track, y):
        """Contact the drain columns of the further output fingers and join them to the pin on
        y_track by a Metal1 bar at y."""
        enc = t.ACTIV_ENCLOSES_CONT
        for x in columns:
            bottom, _ = self.diff_column(x, max(t.NMOS_BOTTOM + enc, t.SIGNAL_M1_BOTTOM + END), n_top - enc)
            _, upper = self.diff_column(x, p_bottom + enc, min(t.PMOS_TOP - enc, t.SIGNAL_M1_TOP - END))
            self.metal1(x - HALF, bottom, x + HALF, upper)
            self.metal1(y_track - HALF, y - HALF, x + HALF, y + HALF)

    def output_fingers(self, name, columns, x_gate, h_gate, out_n, out_p, y_n, y_p, y_track, column=None,
                       cause="the devices before it"):
        """Draw the output fingers after the first at the drain and rail columns `columns`, fed by
        the poly at height h_gate from the first finger's gate at x_gate, and pin Y on y_track
        between the first finger's rail straps, or lead it to the site `column`. y_n and y_p are
        the first drain's contact spans, and `cause` names what sets the output stage's place."""
        gates = [x + t.CONTACTED_PITCH // 2 for x in columns[:-1]]
        for x in gates:
            self.gate(x, t.NMOS_BOTTOM - t.GATE_ENDCAP, t.PMOS_TOP + t.GATE_ENDCAP)
        self.poly(x_gate, h_gate - GATE_HALF, gates[-1] + GATE_HALF, h_gate + GATE_HALF)

        # tie the new sources to the rails
        straps = self.source_straps(columns[1::2], out_n, out_p)

        # The gate's pad ends 0.045 um left of the first drain column, so Y rises beside that
        # column, 0.18 um clear of the pad's end, and widens to its pin between the rail straps.
        rise = x_gate + HALF + END + SPACE
        if rise + t.M1_MIN_WIDTH + SPACE > straps[0][0] - HALF or y_track + HALF < rise:
            raise t.TemplateError(f"{name}: pin Y on its own track, x = {t.um(y_track):.2f} um, {BETWEEN}, "
                                  f"where {cause} place the output stage")
        pin_low, pin_high = self.pin_between_straps(name, straps, y_track, cause)
        x_y = columns[0]
        self.metal1(x_y - HALF, y_n[0], rise + t.M1_MIN_WIDTH, y_n[1])
        self.metal1(x_y - HALF, y_p[0], rise + t.M1_MIN_WIDTH, y_p[1])
        self.metal1(rise, y_n[0], rise + t.M1_MIN_WIDTH, y_p[1])
        self.metal1(rise, pin_low, y_track + HALF, pin_high)
        bar = (pin_low + pin_high) // 2 // t.GRID * t.GRID
        default = t.m2_track(y_track)
        self.place_pin("Y", default if column is None else column, default,
                       (y_track - HALF, pin_low, y_track + HALF, pin_high), [bar] + self.tracks())

        # join the drains of the further fingers between the diffusions
        self.join_drains(columns[2::2], out_n, out_p, y_track, bar)

    def place_pin(self, name, column, default, box, heights=None):
        """Pin a net on its own Metal1 `box` in the default column, or keep that Metal1 and lead
        the pin from it to another column once the rest of the cell is drawn."""
        if column == default:
            self.pin(name, *box)
            return
        self.metal1(*box)
        x0, y0, x1, y1 = box
        centre = (y0 + y1) // 2
        if heights is None:
            tracks = t.m1_tracks_within(y0 + t.PIN_MIN_WIDTH // 2, y1 - t.PIN_MIN_WIDTH // 2)
            heights = sorted(tracks, key=lambda y: abs(y - centre))
        x = t.M2_OFFSET + column * t.M2_PITCH
        refusal = (f"{self.name}: pin_column.{name} = {column}: no Metal1 lead from {name} reaches the track "
                   f"at x = {t.um(x):.2f} um with M1.b (0.18 um) to the other nets and the pin on two Metal1 tracks")
        self.leads.append((name, column, ((x0 + x1) // 2, centre), heights, refusal))

    @staticmethod
    def tracks():
        """Every Metal1 track clear of the rails."""
        return t.m1_tracks_within(t.SIGNAL_M1_BOTTOM, t.SIGNAL_M1_TOP)

    def metal1_boxes(self):
        """Return every Metal1 rectangle drawn so far as (x0, y0, x1, y1)."""
        return [(box.left, box.bottom, box.right, box.top)
                for box in (shape.box for shape in self.cell.shapes(self.index["metal1"]).each())]

    def lead(self, name, column, anchor, heights, reach=2):
        """Bring pin `name` out on the Metal2 track of site `column`. A Metal1 bar at the first of
        `heights` that keeps the Metal1 rules joins the net whose Metal1 holds the point `anchor`
        to a pin on the track, which spans up to `reach` Metal1 tracks either side of the bar.
        Return the pin's extent in y, or None where no height fits."""
        x = t.M2_OFFSET + column * t.M2_PITCH
        boxes = self.metal1_boxes()
        merged = db.Region([db.Box(*box) for box in boxes]).merged()
        net_region = merged.interacting(db.Region(db.Box(anchor[0] - 1, anchor[1] - 1, anchor[0] + 1, anchor[1] + 1)))
        if net_region.is_empty():
            raise t.TemplateError(f"{self.name}: no Metal1 at {anchor} to bring pin {name} out from")
        net = [box for box in boxes if not net_region.interacting(db.Region(db.Box(*box))).is_empty()]
        others = [box for box in boxes if box not in net]
        for y in heights:
            covering = [box for box in net if box[1] <= y - HALF and box[3] >= y + HALF]
            if not covering:
                continue
            start = min(covering, key=lambda box: max(box[0] - x, x - box[2], 0))
            if start[2] < x:
                bar = (max(start[0], start[2] - t.M1_MIN_WIDTH), y - HALF, x + HALF, y + HALF)
            elif start[0] > x:
                bar = (x - HALF, y - HALF, min(start[2], start[0] + t.M1_MIN_WIDTH), y + HALF)
            else:
                bar = (x - HALF, y - HALF, x + HALF, y + HALF)
            if not lead_clear(bar, net, others, self.width):
                continue

            # grow the pin track by track from the bar
            tracks = [track for track in t.m1_tracks_within(y - reach * t.M1_PITCH, y + reach * t.M1_PITCH)
                      if t.SIGNAL_M1_BOTTOM + HALF <= track <= t.SIGNAL_M1_TOP - HALF]
            low, high = y - HALF, y + HALF
            for track in sorted((track for track in tracks if track < y), reverse=True):
                if not lead_clear((x - HALF, track - HALF, x + HALF, high), net, others, self.width):
                    break
                low = track - HALF
            for track in sorted(track for track in tracks if track > y):
                if not lead_clear((x - HALF, low, x + HALF, track + HALF), net, others, self.width):
                    break
                high = track + HALF
            if len(t.m1_tracks_within(low, high)) < t.PIN_MIN_TRACKS:
                continue
            self.metal1(*bar)
            self.pin(name, x - HALF, low, x + HALF, high)
            return low, high
        return None

    def draw_leads(self):
        """Draw the leads of the pins moved off their own Metal1, refusing one that fits nowhere."""
        for pin, column, anchor, heights, refusal in self.leads:
            if self.lead(pin, column, anchor, heights) is None:
                raise t.TemplateError(refusal)
        self.leads = []

    def write(self, path):
        self.layout.write(str(path))


def box_distance(a, b):
    """Return the Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def lead_clear(box, net, others, width):
    """Tell whether a new Metal1 rectangle keeps M1.b to other nets (M1.e to wide Metal1 such as
    the rails), and either overlaps or abuts each rectangle of its own net or keeps M1.b to it
    too, so that it leaves no notch."""
    if box[0] < t.M1_EDGE_KEEPOUT or box[2] > width - t.M1_EDGE_KEEPOUT:
        return False
    if box[1] < t.SIGNAL_M1_BOTTOM or box[3] > t.SIGNAL_M1_TOP:
        return False
    for other in others:
        wide = min(other[2] - other[0], other[3] - other[1]) > WIDE_METAL
        if box_distance(box, other) < (WIDE_SPACE if wide else t.M1_SPACE):
            return False
    for own in net:
        overlap_x = min(box[2], own[2]) - max(box[0], own[0])
        overlap_y = min(box[3], own[3]) - max(box[1], own[1])
        if overlap_x >= 0 and overlap_y >= 0 and max(overlap_x, overlap_y) > 0:
            continue
        if box_distance(box, own) < t.M1_SPACE:
            return False
    return True
