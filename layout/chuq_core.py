# ----------------------------------------------------------------------
# chuq_core.py  drawn CHUQ core from the kit's PCells
# ----------------------------------------------------------------------
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METALS, Drawing, db  # noqa: E402
from returns import returns_deck  # noqa: E402

# ======================================================================
# Fixed dimensions, um
# ======================================================================
HBT_PITCH_X = 6.7        # npn13G2 pSD edges abut
HBT_PITCH_Y = 7.11
HBT_BASE = (-1.26, -1.02)       # base line, the cell's own strip
HBT_COLLECTOR = (1.01, 1.8)     # collector line, widened above the cell's own strip
EMITTER = (-0.35, -0.785, 0.35, 0.77)   # emitter Metal1 strip in the cell
UNIT_CURRENT = 0.11             # mA a unit at IREF and IGC 110 uA
ROW_CURRENT = 1.1               # mA a row of ten
ROW_DENSITY = 0.72              # mA/um of Metal1 drawn for, margin under 0.8 for crowding at the steps
ROW_DENSITY_END = 0.62
STRAP_DENSITY = 1.4             # mA/um of Metal2 drawn for, 0.7 of the rating for crowding at steps
STRAP_MIN = 1.2                 # narrowest collector strap, room for a two-cut array
COLLECTOR_TOP = 2.79            # row line top where it turns into the strap
PLANE_MARGIN = 3.0              # TopMetal1 plane past the outer unit centres
PLANE_BELOW = 2.0
PLANE_ABOVE = 2.0
STRAP = 1.0                     # width of Metal1 straps
SPINE = 3.0                     # width of the Metal3 ground spines
WIRE = 0.4                      # ordinary Metal2 to Metal4 wires
GRID = 0.01                     # drawing grid kept by computed widths
VTEST_FEED = 0.8                # VTEST pin to the detectors, 0.85 mA
VTEST_RUN = 0.6                 # Metal2 across the gates, 0.53 mA beside the feed
VIA_PITCH = 0.46                # Via1 to Via4 pitch in the kit's via stack
BRIDGE_DEPTH = 3.7              # collector block below a load's head

VSS_INNER = 4.0          # inner ground spine, from the column edge
VSS_OUTER = 114.0        # outer ground spine

# supply rail and the stage returns, channel u
RF1_U = 85.5                     # stage-1 feedback resistor beside its collector strap
RF2_U = 65.45                    # stage-2 feedback resistor beside its cap, f2 is the more sensitive node
RF2_L = 4.3                      # 598 ohm, recentred for the detector network load
RAIL = (118.0, 126.0)            # VCC rail, TopMetal1 and TopMetal2
RAIL_INNER = 101.0               # rail widened below the interstage cap, under the slit width
RAIL_WIDE_TOP = 117.0
RAIL_TM2_BOTTOM = 1.0
RAIL_VIAS = (10.0, 45.0, 80.0, 115.0, 150.0, 185.0, 201.0)
VCC2_STRAP = (196.5, 206.0)      # stage-2 supply on TopMetal2, over the plane that shields the array
PLANE2_CUT_TOP = 186.0           # stage-2 plane clear of the output tap line below this
PLANE2_SLOT_TOP = 198.0          # slot beside the output drop, short of the top so the far columns reach the return
RETURN1 = (75.0, 90.0)           # stage-1 return, 5 um clear of the input block's top plate
RETURN1_TM1_BOTTOM = 12.0
RETURN2 = (-6.0, 12.0)           # stage-2 return to its own pin, TopMetal1 and TopMetal2
RETURN2_JOINT = 215.0            # top of the corner block from the plane into the run
RETURN2_LIP = (46.0, 211.0)      # plane's top edge raised, far u and y, short of the collector-to-RF2 line at 213
RETURN2_WIDE = (270.0, 23.5)     # run widened above the output cap, y and far u, under the 30 um slit width
RETURN2_TM2 = (209.0, 302.0)     # TopMetal2 over the run, clear of the stage-2 supply and the top bar
RETURN2_BAR = (320.0, 340.0)     # TopMetal2 pin bar above the top ground bar
TOP_VIA_PITCH = 1.96             # TopVia2 0.9 um at 1.06 um space
KELVIN1_BAND = (4.0, 6.5)        # stage-1 sense, TopMetal1, top-cell y
KELVIN1_U = (1.0, 3.5)           # its corridor, channel u
KELVIN1_ENTRY = (99.0, 101.5)
KELVIN1_PLANE = 19.5
KELVIN2_BAND = (3.5, 16.0)       # stage-2 sense, TopMetal2, 5.5 um over the bar
KELVIN2_RISE = (-13.0, 3.0)      # its corridor up the inner side of the I channel, channel u
KELVIN2_CROSS = (164.0, 176.0)   # across under the stage-2 array, above the feedback cap's plate
KELVIN2_DROP = (36.0, 49.5)      # rise onto the I plane, short of the slot beside the output drop
KELVIN2_LAND = (187.0, 194.0)    # TopVia2 landing on the I plane, under the stage-2 supply strap
PIN1_INSET = 1.0                 # stage-1 pin shape inside its plane
TOP_VIA_HEIGHT = 3.0             # TopVia2, TopMetal2 HEIGHT less the top of TopMetal1 in the LEF
SPINE_TIE_U = 40.0               # inner spine's top stack, clear of the stage-2 return


# bias block tracks and exits
TRACK = {name: 37.0 + index for index, name in enumerate(
    ["igc", "cr1", "br1", "bias1", "br2", "bias2", "iref", "cr2", "nd", "vdet", "vcc", "vtest", "vss"])}
MN1_X = -38.0            # replica NMOS on the device row, first strip
SWITCH_X = 10.5          # XMS beside the degeneration resistor
SWITCH_Y = 18.0
PAIR_X = 50.0            # detector-bias PMOS pair, right of CB2
PAIR_Y = (100.0, 114.6)  # XMP1 and XMP2, their n-well tie between them
PAIR_DROPS = {"nd": 58.0, "vdet": 60.0, "vtest": 62.0}
BIAS_VSS_REACH = 79.0    # inner ground spines of both channels
BIAS1_Y = 91.72          # bias1 run to both channels, on Metal4
BIAS2_Y = 176.5          # bias2 run, on Metal4
VCC_DROP_X = 64.0
VCC_BAR_Y = -17.0
VTEST_TOP = 160.0
VDET_Y = 168.72
PIN_Y = 0.0
CLAMP_X = 71.0           # pin clamps, outside both reference resistors
CLAMP_Y = 26.0
ZERO_W = 2.0             # integrator zero resistors, below their caps
ZERO_L = 2.04
ZERO_Y = 49.28           # bottom contact lands on the vss track

# detector cells, local to a cell whose origin is at DET_BASE
DET_BASE = 190.0
DET_PITCH = 44.0
DET_A_Y = -5.2           # iout or qout enters on Metal4 here
DET_B_Y = -8.0
DET_CAP = 14.0           # coupling caps, inner MIM edges either side of the feed
DET_CAP_X = 3.0
BRANCH = (3, 17)         # branch rppd w, l, over the caps' inner halves
BRANCH_X = 3.0
NODE_Y = 33.28           # branch and feed resistor top heads
DET_X = -1.11            # detector's first strip, gate contact over the node
DET_Y = 35.0
LOAD = (4, 13.3)         # load rppd w, l, turned to lie beside the detector
LOAD_X = -3.0
FILTER_Y = 40.6          # 2 pF filter MIM bottom
VTEST_DROP_X = 1.6
OUT_DROP_X = -1.6
MUX_Y = 95.0             # transmission gate, local
MUX_N_X = -4.0
MUX_P_X = 2.0
VTEST_LINE = -4.5        # Metal2 lines across the three gates, from MUX_Y
DET_LINE = -3.0
MUX_VSS_LINE = 10.0
TOP_PIN_Y = 113.0
VSS_TOP_LOCAL = 121.0    # middle of the top ground bar, from DET_BASE
OUT_DROP_U = 51.0        # coupling-cap plate drop to the detector taps
OUT_DROP_Y = 219.5
MUX_VSS_REACH = 66.0
DET_PIN_X = 0.5


def snap(um):
    return round(um / GRID) * GRID


def snap_up(um):
    return math.ceil(um / GRID - 1e-9) * GRID


def cap_size(um):
    return {"w": f"{um}u", "l": f"{um}u"}


class Core:
    """chuq_core drawn as its Q half, the mirrored I half and the centre."""

    def __init__(self, drawing):
        self.d = drawing

    # ------------------------------------------------------------------
    # building blocks
    # ------------------------------------------------------------------
    def hbt_array(self, cell, u0, y0, columns, rows, base_side, name, collector_net, attach_y,
                  plane_cuts=(), plane_tabs=(), emitter_net="vss"):
        """Unit npn13G2 array with base and collector lines, a via stack
        from every emitter to the TopMetal1 plane, and substrate ties.

        Returns the u of the base and collector straps, the y of the top
        row, the plane's box and the u of the collector strap's far side
        at attach_y.
        """
        d = self.d
        npn = d.fixed("npn13G2")
        last = u0 + (columns - 1) * HBT_PITCH_X
        left_strap = u0 - 5.5
        right_strap = last + 5.5
        base_strap, collector_strap = ((left_strap, right_strap) if base_side == "left"
                                       else (right_strap, left_strap))
        top = y0 + (rows - 1) * HBT_PITCH_Y
        inner = -1.0 if collector_strap > u0 else 1.0
        unit = 0
        for row in range(rows):
            y = y0 + row * HBT_PITCH_Y
            for column in range(columns):
                u = u0 + column * HBT_PITCH_X
                unit += 1
                d.place(cell, npn, u, y)
                self.emitter_stack(cell, u, y)
                device = f"{name}_{unit:02d}"
                d.terminal(cell, device, emitter_net, "Metal1", (u + EMITTER[0], y + EMITTER[1],
                                                           u + EMITTER[2], y + EMITTER[3]))
                d.terminal(cell, device, collector_net, "Metal1",
                           (u - 0.925, y + HBT_COLLECTOR[0], u + 0.925, y + 1.25))

            # base and collector lines run to their straps
            base_from = min(base_strap, u0 - 0.975)
            base_to = max(base_strap, last + 0.975)
            d.box(cell, "Metal1", base_from, y + HBT_BASE[0], base_to, y + HBT_BASE[1])
            collector_from = min(collector_strap, u0 - 0.925)
            collector_to = max(collector_strap, last + 0.925)
            d.box(cell, "Metal1", collector_from, y + HBT_COLLECTOR[0], collector_to,
                  y + HBT_COLLECTOR[1])

            # The row's collector current grows by one unit's 0.11 mA at
            # each unit toward the strap. The 0.79 um line holds five units
            # within 0.8 of the Metal1 rating and is widened in steps past
            # that, since Metal2 beside it added about 7 fF a row.
            units = [u0 + column * HBT_PITCH_X for column in range(columns)]
            if inner > 0:
                units.reverse()
            ends = units[1:] + [collector_strap]
            for count, (start, end) in enumerate(zip(units, ends), start=1):
                # Half the next unit's current enters before each step, and the
                # last segment turns into the strap, where the current crowds.
                density = ROW_DENSITY if count < columns else ROW_DENSITY_END
                width = snap_up((count + 0.5) * UNIT_CURRENT / density)
                if width > HBT_COLLECTOR[1] - HBT_COLLECTOR[0]:
                    d.box(cell, "Metal1", start, y + HBT_COLLECTOR[0], end, y + HBT_COLLECTOR[0] + width)

        d.vline(cell, "Metal1", base_strap, y0 + HBT_BASE[0], top + HBT_COLLECTOR[1], STRAP)

        # Collector strap on Metal2 alone, as wide as the current it carries
        # toward the load's bridge at attach_y needs. Metal2 carries twice
        # Metal1's rating for its width, and through 20 ohm cuts a Metal1
        # strap beside it took most of the current anyway.
        edge = collector_strap - inner * STRAP / 2
        taps = [y0 + row * HBT_PITCH_Y + 1.4 for row in range(rows)]
        nodes = sorted(taps + [attach_y])
        widths = {}
        for a, b in zip(nodes, nodes[1:]):
            far = sum(1 for tap in taps if (tap <= a if b <= attach_y else tap >= b))
            width = max(STRAP_MIN, snap_up(far * ROW_CURRENT / STRAP_DENSITY))
            x1, x2 = sorted((edge, edge + inner * width))
            d.box(cell, "Metal2", x1, a - 0.5, x2, b + 0.5)
            for y_node in (a, b):
                widths[y_node] = max(widths.get(y_node, 0.0), width)

        # Each row's line reaches across the strap and climbs to it, or
        # through the cuts of the load's bridge block where it meets it.
        block = (attach_y - BRIDGE_DEPTH / 2 - 0.3, attach_y + BRIDGE_DEPTH / 2)
        for row, tap in enumerate(taps):
            y = y0 + row * HBT_PITCH_Y
            x1, x2 = sorted((edge, edge + inner * widths[tap]))
            d.box(cell, "Metal1", x1, y + HBT_COLLECTOR[0], x2, y + COLLECTOR_TOP)
            if y + COLLECTOR_TOP > block[0] and y + HBT_COLLECTOR[0] < block[1]:
                continue
            d.via(cell, snap((x1 + x2) / 2), snap(y + (HBT_COLLECTOR[0] + COLLECTOR_TOP) / 2), "Metal1", "Metal2",
                  columns=max(2, int((x2 - x1 - 0.4) / VIA_PITCH)), rows=2)

        # TopMetal1 ground plane over the units
        plane_box = (u0 - PLANE_MARGIN, y0 - PLANE_BELOW, last + PLANE_MARGIN, top + PLANE_ABOVE)
        plane = db.Region(db.DBox(*plane_box).to_itype(d.layout.dbu))
        for cut in plane_cuts:
            plane -= db.Region(db.DBox(*cut).to_itype(d.layout.dbu))
        for tab in plane_tabs:
            plane += db.Region(db.DBox(*tab).to_itype(d.layout.dbu))
        cell.shapes(d.layer["TopMetal1"]).insert(plane.merged())

        # substrate ties below and above, tied to the inner spine
        width = round(last - u0 + 2.0, 2)
        tap = d.pcell("ptap1", w=f"{width}u", l="1u")
        for y_tap in (y0 - 5.2, top + 4.7):
            d.place(cell, tap, u0 - 1.0, y_tap)
            d.via(cell, u0 - 0.4, y_tap + 0.5, "Metal1", "Metal2")
            d.hline(cell, "Metal2", VSS_INNER, u0 - 0.4, y_tap + 0.5, WIRE)
            d.via(cell, VSS_INNER, y_tap + 0.5, "Metal2", "Metal3")
        strap_far = edge + inner * widths[attach_y]
        return base_strap, collector_strap, top, plane_box, strap_far

    def emitter_stack(self, cell, x, y, top="TopMetal1"):
        """Emitter pad to the ground plane; every unit and every mirror
        reference has the same stack, so their drops match."""
        stack = self.d.pcell("via_stack", b_layer="Metal2", t_layer=top,
                             vn_columns=3, vn_rows=3, vt1_columns=2, vt1_rows=2,
                             vt2_columns=2, vt2_rows=2)
        self.d.place(cell, stack, x, y)

    def top_farm(self, cell, x1, y1, x2, y2):
        """As many TopVia2 cuts as fit inside a box drawn on both top metals."""
        columns = int((x2 - x1 - 0.5) / TOP_VIA_PITCH)
        rows = int((y2 - y1 - 0.5) / TOP_VIA_PITCH)
        self.d.via(cell, snap((x1 + x2) / 2), snap((y1 + y2) / 2), "TopMetal1", "TopMetal2",
                   columns=columns, rows=rows)

    def cap(self, cell, u, y, size):
        """cap_cmim with its MIM corner at (u, y); returns the MIM box."""
        self.d.place(cell, self.d.pcell("cmim", **cap_size(size)), u, y)
        return (u, y, u + size, y + size)

    def top_tab(self, cell, x1, y1, x2, y2, via_x, via_y, bottom="Metal1"):
        """TopMetal1 tab from a top plate to a via stack down to bottom."""
        self.d.box(cell, "TopMetal1", x1, y1, x2, y2)
        self.d.via(cell, via_x, via_y, bottom, "TopMetal1")

    def plate_tab(self, cell, x1, y1, x2, y2, via_x, via_y, bottom="Metal1"):
        """Metal5 tab from a bottom plate to a via stack down to bottom."""
        self.d.box(cell, "Metal5", x1, y1, x2, y2)
        self.d.via(cell, via_x, via_y, bottom, "Metal5")

    def rppd(self, cell, u, y, w, l, rotation=0):
        return self.d.place(cell, self.d.pcell("rppd", w=f"{w}u", l=f"{l}u"), u, y, rotation)["Metal1"]

    # ------------------------------------------------------------------
    # amplifier channel, Q orientation (u grows away from the centre)
    # ------------------------------------------------------------------
    def channel(self, cell):
        d = self.d
        pins = {}

        # ground spines
        for y in (-1.0, 274.0):
            d.hline(cell, "Metal4", VSS_INNER, VSS_OUTER, y, 2.0)
            for u in (VSS_INNER, VSS_OUTER):
                d.vline(cell, "Metal3", u, -2.0, 275.0, SPINE)
                d.via(cell, u, y, "Metal3", "Metal4", columns=3, rows=3)

        # --------------------------------------------------------------
        # input: series resistor, off-state shunt, 7.4 pF DC block
        # --------------------------------------------------------------
        rser = self.rppd(cell, 32.5, 4.0, 45, 0.5)
        rser_in, rser_n1 = rser[0], rser[1]
        pins["in"] = ("Metal1", rser_in.center().x, rser_in.center().y)
        rsh = self.rppd(cell, 85.0, 6.0, 2, 0.9)
        d.box(cell, "Metal1", rser_n1.left, rser_n1.bottom, 86.0, rser_n1.top)
        d.vline(cell, "Metal1", 85.6, rser_n1.bottom, rsh[0].top, 0.6)
        d.via(cell, 86.0, rsh[1].center().y, "Metal1", "Metal2")
        d.hline(cell, "Metal2", 86.0, VSS_OUTER, rsh[1].center().y, WIRE)
        d.via(cell, VSS_OUTER, rsh[1].center().y, "Metal2", "Metal3")

        cin = self.cap(cell, 20.0, 32.0, 50)
        self.top_tab(cell, 58.5, 5.6, 61.5, cin[1] + 1.0, 60.0, 6.8)
        d.vline(cell, "Metal1", 60.0, rser_n1.top - 0.1, 6.8, 0.6)

        # --------------------------------------------------------------
        # stage 1, 30 units
        # --------------------------------------------------------------
        rc1 = self.rppd(cell, 94.0, 100.0, 8, 3.27)
        attach1 = rc1[0].top - BRIDGE_DEPTH / 2
        base1, coll1, span1, plane1, far1 = self.hbt_array(cell, 22.0, 95.0, 10, 3, "left", "xq1", "c1",
                                                            attach1)
        self.plate_tab(cell, base1 - 0.7, cin[3] - 0.3, cin[0] + 1.0, 86.0, base1, 85.2)
        d.vline(cell, "Metal1", base1, 84.8, 95.0, STRAP)

        # base feed from bias1
        rb1 = self.rppd(cell, 7.0, 92.0, 1, 7.5)
        pins["bias1"] = ("Metal1", rb1[0].center().x, rb1[0].center().y)
        d.hline(cell, "Metal1", rb1[1].left, base1, rb1[1].center().y, 0.3)

        # collector load, fed from the rail through a via farm on its top head
        d.terminal(cell, "xrc1", "c1", "Metal1", rc1[0])
        d.terminal(cell, "xrc1", "vcc", "Metal1", rc1[1])
        self.collector_bridge(cell, rc1[0], far1)
        self.vcc_farm(cell, rc1[1], 12.0, "TopMetal1")
        d.box(cell, "TopMetal1", rc1[1].left, rc1[1].top, RAIL_INNER, rc1[1].top + 11.5)

        # stage-1 return to the bottom bar, beside the input DC block
        # It crosses the input resistor's heads on TopMetal2, which put
        # 1.5 fF on n1 when the strap ran there on TopMetal1.
        d.box(cell, "TopMetal1", RETURN1[0], RETURN1_TM1_BOTTOM, RETURN1[1], plane1[1] + 1.0)
        d.box(cell, "TopMetal2", RETURN1[0], VSS_BAR_BOTTOM[0], RETURN1[1], RETURN1_TM1_BOTTOM + 7.0)
        d.via(cell, sum(RETURN1) / 2, RETURN1_TM1_BOTTOM + 3.5, "TopMetal1", "TopMetal2", columns=6, rows=3)

        # vss pin shape over the plane, so the stage-1 current leaves the
        # core next to its array and not 100 um away at the bottom bar
        pin1 = (plane1[0] + PIN1_INSET, plane1[1] + PIN1_INSET, plane1[2] - PIN1_INSET, plane1[3] - PIN1_INSET)
        d.box(cell, "TopMetal2", *pin1)
        self.top_farm(cell, *pin1)
        pins["stage1_pin"] = pin1

        # run for the inductance estimate: the plane from the array's
        # centre to the pin's end, as if the pin were met there, and the
        # TopVia2 field under the pin
        centre = (22.0 + plane1[2] - PLANE_MARGIN) / 2
        pins["return1_run"] = [
            ("TopMetal1", pin1[2] - centre, plane1[3] - plane1[1]),
            ("TopVia2", TOP_VIA_HEIGHT, (pin1[2] - pin1[0]) + (pin1[3] - pin1[1]))]

        # --------------------------------------------------------------
        # stage-1 feedback (230 ohm, 2.4 pF) and 3.8 pF interstage
        # --------------------------------------------------------------
        cf1 = self.cap(cell, 14.0, 122.0, 40)
        cc = self.cap(cell, 58.0, 122.0, 50)
        d.vline(cell, "Metal1", base1, span1, 121.0, STRAP)
        self.top_tab(cell, base1 - 1.4, 116.6, base1 + 1.4, cf1[1] + 1.5, base1, 117.6)

        # The feedback resistor sits at the collector, so the long run to
        # the cap is on f1, where a few fF only move a pole far above the band.
        rf1 = self.rppd(cell, RF1_U, 117.0, 2, 1.5, rotation=90)
        left_end, right_end = sorted(rf1, key=lambda box: box.center().x)
        self.plate_tab(cell, 45.9, 116.9, 47.3, cf1[1] + 1.0, 46.6, 117.6)
        d.hline(cell, "Metal1", 46.6, left_end.right, 117.6, 0.3)
        d.vline(cell, "Metal1", coll1, span1, 118.0, STRAP)
        d.hline(cell, "Metal1", right_end.left, coll1 + 0.5, 117.6, 0.3)
        self.top_tab(cell, coll1 - 1.4, 116.4, coll1 + 1.4, cc[1] + 1.0, coll1, 116.4 + 0.9)

        # --------------------------------------------------------------
        # stage 2, 40 units
        # --------------------------------------------------------------
        # The plane keeps clear of the output's tap line and drop, which
        # cost 3 fF on IOUT and QOUT under it; the first-row stacks reach
        # it over the tap line by short tabs.
        rc2 = self.rppd(cell, 5.0, 183.0, 10, 3.04)
        attach2 = rc2[0].top - BRIDGE_DEPTH / 2
        cuts = [(0.0, 180.0, OUT_DROP_U + 2.9, PLANE2_CUT_TOP),
                (OUT_DROP_U - 0.9, 180.0, OUT_DROP_U + 2.9, PLANE2_SLOT_TOP)]
        tabs = [(22.0 + column * HBT_PITCH_X - 1.05, 183.0, 22.0 + column * HBT_PITCH_X + 1.05,
                 PLANE2_CUT_TOP + 0.5) for column in range(5)]
        base2, coll2, span2, plane2, far2 = self.hbt_array(cell, 22.0, 183.0, 10, 4, "right", "xq2", "out",
                                                            attach2, cuts, tabs, emitter_net="vss_rf")
        self.plate_tab(cell, base2 - 0.7, cc[3] - 0.3, base2 + 1.2, 176.0, base2, 175.2)
        d.vline(cell, "Metal1", base2, 175.0, 183.0, STRAP)

        # base feed from bias2
        rb2 = self.rppd(cell, 93.0, 183.0, 1, 7.5)
        pins["bias2"] = ("Metal1", rb2[0].center().x, rb2[0].center().y)
        d.hline(cell, "Metal1", base2, rb2[1].right, rb2[1].center().y, 0.3)

        # collector load, fed over the array on TopMetal2 from the rail
        d.terminal(cell, "xrc2", "out", "Metal1", rc2[0])
        d.terminal(cell, "xrc2", "vcc", "Metal1", rc2[1])
        self.collector_bridge(cell, rc2[0], far2)
        farm = self.vcc_farm(cell, rc2[1], 13.0, "TopMetal2")
        d.box(cell, "TopMetal2", farm.left, farm.bottom, farm.right, VCC2_STRAP[1])
        d.box(cell, "TopMetal2", farm.left, VCC2_STRAP[0], RAIL[1], VCC2_STRAP[1])

        # Stage-2 return up the inner corridor to a pin bar of its own.
        # TopMetal2 doubles the run up to the top ground bar, which the run
        # crosses on TopMetal1 alone.
        joint = plane2[3] - 3.8
        top1 = [(RETURN2[0], joint, plane2[0] + 0.5, RETURN2_JOINT),
                (plane2[0], plane2[3] - 1.0, *RETURN2_LIP),
                (RETURN2[0], joint, RETURN2[1], RETURN2_BAR[1]),
                (RETURN2[1], RETURN2_WIDE[0], RETURN2_WIDE[1], RETURN2_BAR[1])]
        top2 = [(RETURN2[0], RETURN2_TM2[0], plane2[0] + 0.5, RETURN2_JOINT),
                (RETURN2[0], RETURN2_TM2[0], RETURN2[1], RETURN2_TM2[1]),
                (RETURN2[1], RETURN2_WIDE[0], RETURN2_WIDE[1], RETURN2_TM2[1]),
                (RETURN2[0], RETURN2_BAR[0], RETURN2_WIDE[1], RETURN2_BAR[1])]
        for box in top1:
            d.box(cell, "TopMetal1", *box)
        for box in top2:
            d.box(cell, "TopMetal2", *box)

        # TopVia2 is 2.6 ohm a cut in the worst set, so the two metals
        # share the current only with cuts over the whole overlap.
        farms = [(RETURN2[0], RETURN2_TM2[0], plane2[0] + 0.5, RETURN2_JOINT),
                 (RETURN2[0], RETURN2_JOINT, RETURN2[1], RETURN2_WIDE[0]),
                 (RETURN2[0], RETURN2_WIDE[0], RETURN2_WIDE[1], RETURN2_TM2[1]),
                 (RETURN2[0], RETURN2_BAR[0], RETURN2_WIDE[1], RETURN2_BAR[1])]
        for box in farms:
            self.top_farm(cell, *box)
        pins["return2"] = ("TopMetal2", (RETURN2[0] + RETURN2_WIDE[1]) / 2, sum(RETURN2_BAR) / 2)

        # run segments for the inductance estimate, each counted as
        # TopMetal1 alone, which errs high where TopMetal2 doubles it
        middle = sum(RETURN2) / 2
        pins["return2_run"] = [
            ("TopMetal1", plane2[0] - middle, RETURN2_JOINT - joint),
            ("TopMetal1", RETURN2_WIDE[0] - (joint + RETURN2_JOINT) / 2, RETURN2[1] - RETURN2[0]),
            ("TopMetal1", sum(RETURN2_BAR) / 2 - RETURN2_WIDE[0], RETURN2_WIDE[1] - RETURN2[0])]

        # VCC rail on TopMetal1, widened below the interstage cap, with
        # TopMetal2 over it up to the stage-2 feed
        d.box(cell, "TopMetal1", RAIL[0], VCC_BAR[0], RAIL[1], DET_BASE + TOP_PIN_Y)
        d.box(cell, "TopMetal1", RAIL_INNER, VCC_BAR[0], RAIL[0], RAIL_WIDE_TOP)
        d.box(cell, "TopMetal2", RAIL[0], RAIL_TM2_BOTTOM, RAIL[1], VCC2_STRAP[1])
        for y_via in RAIL_VIAS:
            d.via(cell, sum(RAIL) / 2, y_via, "TopMetal1", "TopMetal2", columns=3, rows=3)

        # --------------------------------------------------------------
        # stage-2 feedback, 500 ohm and 1.0 pF
        # --------------------------------------------------------------
        cf2 = self.cap(cell, 70.0, 219.0, 26)
        d.vline(cell, "Metal1", base2, span2, 218.0, STRAP)
        self.plate_tab(cell, base2 - 0.7, 216.5, base2 + 1.2, cf2[1], base2, 217.2)
        rf2 = self.rppd(cell, RF2_U, 212.0, 2, RF2_L, rotation=90)
        left_end, right_end = sorted(rf2, key=lambda box: box.center().x)
        self.top_tab(cell, 70.5, 212.0, 73.5, cf2[1] + 1.0, 72.0, 213.0)
        d.hline(cell, "Metal1", right_end.right - 0.1, 72.0, 213.0, 0.3)
        d.vline(cell, "Metal1", coll2, span2, 219.0, STRAP)
        d.hline(cell, "Metal1", coll2, left_end.left + 0.1, 213.0, 0.3)

        # --------------------------------------------------------------
        # 3 pF output coupling
        # --------------------------------------------------------------
        cout = self.cap(cell, 14.0, 222.0, 45)
        self.top_tab(cell, coll2 - 1.4, 218.2, coll2 + 1.4, cout[1] + 1.0, coll2, 219.0)
        d.box(cell, "Metal5", 34.0, cout[3], 38.0, DET_BASE + TOP_PIN_Y + 0.5)
        pins["pad"] = ("Metal5", 36.0, DET_BASE + TOP_PIN_Y)
        d.box(cell, "Metal5", OUT_DROP_U - 0.7, OUT_DROP_Y - 0.5, OUT_DROP_U + 0.7, cout[1])

        return pins

    # ------------------------------------------------------------------
    # MOS devices with their three terminals brought to via points
    # ------------------------------------------------------------------
    def mos(self, cell, kind, x, y, w, l, jog=1.2, wide_right=False):
        """sg13_lv MOS, one finger, gate contact below.

        Returns via points on Metal1: left strip (up and left), right
        strip (up and right) and gate (below).
        """
        d = self.d
        child = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
        trans = d.trans(x, y)
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
        left, right = d.metal1_strips(child, trans)
        self.strips = (left, right)
        gate = d.poly_boxes(child, trans)[0]
        top = left.top
        bottom = left.bottom
        gx = gate.center().x

        # gate contact on a poly pad below the channel
        d.box(cell, "GatPoly", gx - 0.15, bottom - 0.62, gx + 0.15, bottom - 0.18)
        d.box(cell, "Cont", gx - 0.08, bottom - 0.54, gx + 0.08, bottom - 0.38)
        d.box(cell, "Metal1", gx - 0.13, bottom - 0.59, gx + 0.13, bottom - 0.33)
        gate_point = (gx, bottom - 1.4)
        d.path(cell, "Metal1", [(gx, bottom - 0.46), gate_point], 0.26)

        # source and drain jogs above the channel
        lx, rx = left.center().x, right.center().x
        left_point = (lx - jog, top + 0.65)
        right_point = (rx + jog, top + 1.3)
        d.path(cell, "Metal1", [(lx, top - 0.1), (lx, top + 0.65), left_point], 0.26)
        d.path(cell, "Metal1", [(rx, top - 0.1), (rx, top + 1.3), right_point], 0.26)
        if wide_right:
            d.box(cell, "Metal1", rx - 0.13, bottom, rx + 0.13, top)
        return left_point, right_point, gate_point

    def fingers(self, cell, kind, x, y, w, l, count, gate_side=1.0, diode=False):
        """sg13_lv MOS of several fingers whose first strip is a source.

        The gates join on a poly bar past the finger ends on gate_side,
        with its contact left of the first strip. The drains join on a
        Metal1 bar over the poly bar and the sources on a bar on the far
        side. Returns the source strips, the drain strips, the y of the
        source and drain bars and the gate contact.
        """
        d = self.d
        child = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(count))
        trans = d.trans(x, y)
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
        strips = d.metal1_strips(child, trans)
        gates = d.poly_boxes(child, trans)
        sources, drains = strips[0::2], strips[1::2]
        first = strips[0]
        gate_edge, source_edge = (first.top, first.bottom) if gate_side > 0 else (first.bottom, first.top)

        # gate bar and its contact
        inner, outer = sorted((gate_edge + gate_side * 0.18, gate_edge + gate_side * 0.62))
        d.box(cell, "GatPoly", first.left - 0.77, inner, gates[-1].right, outer)
        gate = (first.left - 0.47, gate_edge + gate_side * 0.4)
        d.box(cell, "Cont", gate[0] - 0.08, gate[1] - 0.08, gate[0] + 0.08, gate[1] + 0.08)
        d.box(cell, "Metal1", gate[0] - 0.13, gate[1] - 0.13, gate[0] + 0.13, gate[1] + 0.13)

        # drain and source bars
        drain_y = gate_edge + gate_side * 0.9
        source_y = source_edge - gate_side * 0.9
        for group, edge, bar_y in ((drains, gate_edge, drain_y), (sources, source_edge, source_y)):
            inside = edge - math.copysign(0.1, bar_y - edge)
            for strip in group:
                d.path(cell, "Metal1", [(strip.center().x, inside), (strip.center().x, bar_y)], 0.26)
            d.path(cell, "Metal1", [(group[0].center().x, bar_y), (group[-1].center().x, bar_y)], 0.26)
        if diode:
            d.path(cell, "Metal1", [gate, (gate[0], drain_y), (drains[0].center().x, drain_y)], 0.26)
        return sources, drains, source_y, drain_y, gate

    def comb(self, cell, points, track_y, extra=()):
        """Metal3 drops from via points to one Metal2 track.

        Each point is (x, y, layer) with layer the metal at the point; a
        drop runs straight in y, so the points of one track need
        distinct x from every other drop that crosses their span.
        """
        d = self.d
        xs = [x for x, _, _ in points] + list(extra)
        for x, y, layer in points:
            if layer != "Metal3":
                low, high = sorted((layer, "Metal3"), key=lambda name: METALS.index(name))
                d.via(cell, x, y, low, high)
            if abs(y - track_y) > 1e-6:
                d.vline(cell, "Metal3", x, min(y, track_y), max(y, track_y), WIRE)
            d.via(cell, x, track_y, "Metal2", "Metal3")
        d.hline(cell, "Metal2", min(xs), max(xs), track_y, WIRE)

    def npn(self, cell, x, y, device=None, emitter_net="vss", collector_net=None):
        """Single npn13G2 with base, collector and emitter points."""
        d = self.d
        d.place(cell, d.fixed("npn13G2"), x, y)
        if device and emitter_net:
            d.terminal(cell, device, emitter_net, "Metal1",
                       (x + EMITTER[0], y + EMITTER[1], x + EMITTER[2], y + EMITTER[3]))
        if device and collector_net:
            d.terminal(cell, device, collector_net, "Metal1", (x - 0.925, y + 1.01, x + 0.925, y + 1.25))
        d.box(cell, "Metal1", x - 2.4, y - 1.26, x - 0.9, y - 1.02)
        d.box(cell, "Metal1", x + 0.9, y + 1.01, x + 2.4, y + 1.25)
        return (x - 2.2, y - 1.14), (x + 2.2, y + 1.13), (x, y)

    def rppd_points(self, cell, x, y, w, l, side=-1.0, kind="rppd"):
        """Vertical poly resistor; the bottom contact is jogged sideways
        so that a drop from it clears the top contact."""
        d = self.d
        ends = d.place(cell, d.pcell(kind, w=f"{w}u", l=f"{l}u"), x, y)["Metal1"]
        bottom, top = ends[0], ends[1]
        self.ends = (bottom, top)
        jog_x = (bottom.left - 0.9) if side < 0 else (bottom.right + 0.9)
        by = bottom.center().y
        d.box(cell, "Metal1", min(jog_x, bottom.left) - 0.21, by - 0.15,
              max(jog_x, bottom.right) + 0.21, by + 0.15)
        return (jog_x, by), (top.center().x, top.center().y)

    def cap_tabs(self, cell, u, y, size, top_x, bottom_x, via_y, low="Metal3"):
        """cap_cmim with top- and bottom-plate tabs down to via points below it."""
        d = self.d
        self.cap(cell, u, y, size)
        self.top_tab(cell, top_x - 1.4, via_y - 1.0, top_x + 1.4, y + 1.5, top_x, via_y, low)
        self.plate_tab(cell, bottom_x - 0.7, via_y - 0.6, bottom_x + 0.7, y, bottom_x, via_y, low)
        return (top_x, via_y, "Metal3"), (bottom_x, via_y, "Metal3")

    # ------------------------------------------------------------------
    # mirror sense lines, top-cell x
    # ------------------------------------------------------------------
    def kelvin_lines(self, cell, stage1_ref, stage2_ref, stage2_sinks, sink_switch):
        """Sense lines from the mirror references to their grounds.

        Each line carries only the currents of the devices on it. The
        stage-1 line meets the stage-1 plane on the side away from its
        return, and the stage-2 line meets the middle of the I channel's
        stage-2 plane.
        """
        d = self.d
        x_ref, y_ref = stage1_ref
        d.box(cell, "TopMetal1", x_ref - 1.0, KELVIN1_BAND[0], x_ref + 1.0, y_ref + 1.0)
        reach = CHANNEL_X + KELVIN1_U[1]
        d.box(cell, "TopMetal1", -reach, KELVIN1_BAND[0], reach, KELVIN1_BAND[1])
        for sign in (-1.0, 1.0):
            x1, x2 = sorted((sign * (CHANNEL_X + KELVIN1_U[0]), sign * (CHANNEL_X + KELVIN1_U[1])))
            d.box(cell, "TopMetal1", x1, KELVIN1_BAND[0], x2, KELVIN1_ENTRY[1])
            x1, x2 = sorted((sign * (CHANNEL_X + KELVIN1_U[0]), sign * (CHANNEL_X + KELVIN1_PLANE)))
            d.box(cell, "TopMetal1", x1, KELVIN1_ENTRY[0], x2, KELVIN1_ENTRY[1])

        # The stage-2 reference, its sinks and the detector-bias sink sense
        # the middle of the I stage-2 plane and stay clear of every vss
        # shape. Only the difference between the two returns then reaches
        # the Q channel, and the I units sit on both sides of the landing.
        # The line runs on TopMetal2 up the inner corridor and across below
        # the stage-2 array, clear of the collector and base nodes.
        refs = (stage2_ref,) + tuple(stage2_sinks)
        for x_ref, y_ref in refs:
            d.box(cell, "TopMetal2", x_ref - 1.0, KELVIN2_BAND[0], x_ref + 1.0, y_ref + 1.0)
        x_switch, y_switch = sink_switch
        d.via(cell, x_switch, y_switch, "Metal1", "TopMetal2", columns=2, rows=2)
        d.box(cell, "TopMetal2", x_switch - 2.0, KELVIN2_BAND[1], x_switch + 2.0, y_switch + 2.0)

        def top_x(u):
            return -(CHANNEL_X + u)

        xs = [x for x, _ in refs]
        d.box(cell, "TopMetal2", top_x(KELVIN2_RISE[1]), KELVIN2_BAND[0], max(xs) + 1.0, KELVIN2_BAND[1])
        d.box(cell, "TopMetal2", top_x(KELVIN2_RISE[1]), KELVIN2_BAND[0], top_x(KELVIN2_RISE[0]),
              KELVIN2_CROSS[1])
        d.box(cell, "TopMetal2", top_x(KELVIN2_DROP[1]), KELVIN2_CROSS[0], top_x(KELVIN2_RISE[0]),
              KELVIN2_CROSS[1])
        d.box(cell, "TopMetal2", top_x(KELVIN2_DROP[1]), KELVIN2_CROSS[0], top_x(KELVIN2_DROP[0]),
              KELVIN2_LAND[1])
        self.top_farm(cell, top_x(KELVIN2_DROP[1]), KELVIN2_LAND[0], top_x(KELVIN2_DROP[0]), KELVIN2_LAND[1])

    # ------------------------------------------------------------------
    # bias, centred on x = 0
    # ------------------------------------------------------------------
    def bias(self, cell):
        d = self.d
        pins = {}

        # substrate tie row and its ground line
        tap = d.pcell("ptap1", w="136u", l="1u")
        d.place(cell, tap, -68.0, 14.0)
        d.hline(cell, "Metal2", -BIAS_VSS_REACH, BIAS_VSS_REACH, 14.5, 1.0)
        for x in (-66.0, -30.0, 0.0, 30.0, 66.0):
            d.via(cell, x, 14.5, "Metal1", "Metal2", columns=2)

        # long mirror base resistors, horizontal below the tie row
        xrr1 = d.place(cell, d.pcell("rppd", w="0.5u", l="116u"), 58.0, 5.0, rotation=90)["Metal1"]
        rr1_left, rr1_right = sorted(xrr1, key=lambda box: box.center().x)
        xrr2 = d.place(cell, d.pcell("rppd", w="0.5u", l="48.2u"), 24.1, 9.0, rotation=90)["Metal1"]
        rr2_left, rr2_right = sorted(xrr2, key=lambda box: box.center().x)
        rr1_a = (-62.5, rr1_left.center().y)
        rr1_b = (61.0, rr1_right.center().y)
        rr2_a = (-29.0, rr2_left.center().y)
        rr2_b = (26.0, rr2_right.center().y)
        d.hline(cell, "Metal1", rr1_a[0] - 0.21, rr1_left.right, rr1_a[1], 0.3)
        d.hline(cell, "Metal1", rr1_right.left, rr1_b[0] + 0.21, rr1_b[1], 0.3)
        d.hline(cell, "Metal1", rr2_a[0] - 0.21, rr2_left.right, rr2_a[1], 0.3)
        d.hline(cell, "Metal1", rr2_right.left, rr2_b[0] + 0.21, rr2_b[1], 0.3)

        # device row
        rk1_bottom, rk1_top = self.rppd_points(cell, -66.0, 18.0, 1, 15.2, side=-1)
        d.terminal(cell, "xbias.xrk1", "igc", "Metal1", self.ends[0])
        qr1_b, qr1_c, qr1_e = self.npn(cell, -58.0, 26.0, "xbias.xqr1")
        qb1_b, qb1_c, qb1_e = self.npn(cell, -48.0, 26.0, "xbias.xqb1", emitter_net="vss_rfi")
        mf1_s, mf1_d, mf1_g = self.mos(cell, "nmos", -42.0, 21.0, 10, 0.13, wide_right=True)
        d.terminal(cell, "xbias.xmf1", "vcc", "Metal1", self.strips[1])
        mn1_sources, _, mn1_source_y, mn1_drain_y, _ = self.fingers(cell, "nmos", MN1_X, 24.0, 3.3, 10, 3,
                                                                    diode=True)
        for strip in mn1_sources:
            d.terminal(cell, "xbias.xmn1", "vss", "Metal1", strip)
        rd_bottom, rd_top = self.rppd_points(cell, 8.0, 20.0, 1, 7.8, side=+1)
        d.terminal(cell, "xbias.xrd", "xbias_es", "Metal1", self.ends[0])
        d.terminal(cell, "xbias.xrd", "xbias_ed", "Metal1", self.ends[1])
        _, ms_s, ms_g = self.mos(cell, "nmos", SWITCH_X, SWITCH_Y, 4, 0.13, jog=1.0)
        ms_drain, ms_source = self.strips
        d.terminal(cell, "xbias.xms", "xbias_es", "Metal1", ms_drain)
        d.terminal(cell, "xbias.xms", "vss_rfi", "Metal1", ms_source)
        qd_b, qd_c, qd_e = self.npn(cell, 20.0, 26.0, "xbias.xqd", emitter_net="xbias_ed")
        qr2_b, qr2_c, qr2_e = self.npn(cell, 30.0, 26.0, "xbias.xqr2", emitter_net="vss_rfi")
        qb2_b, qb2_c, qb2_e = self.npn(cell, 40.0, 26.0, "xbias.xqb2", emitter_net="vss_rfi")
        mf2_s, mf2_d, mf2_g = self.mos(cell, "nmos", 48.0, 21.0, 10, 0.13, wide_right=True)
        d.terminal(cell, "xbias.xmf2", "vcc", "Metal1", self.strips[1])
        rk2_bottom, rk2_top = self.rppd_points(cell, 56.0, 18.0, 1, 15.2, side=+1)
        d.terminal(cell, "xbias.xrk2", "iref", "Metal1", self.ends[0])

        # Detector-bias PMOS pair, XMP1 below and XMP2 above their n-well
        # tie. Each turns its gate and drain bars away from the tie, so
        # the sources of both join the tie on one Metal1 block.
        mp1_sources, _, mp1_source_y, mp1_drain_y, mp1_gate = self.fingers(
            cell, "pmos", PAIR_X, PAIR_Y[0], 40, 5, 4, gate_side=-1.0, diode=True)
        mp2_sources, _, mp2_source_y, mp2_drain_y, mp2_gate = self.fingers(
            cell, "pmos", PAIR_X, PAIR_Y[1], 40, 5, 4)
        for name, sources in (("xbias.xmp1", mp1_sources), ("xbias.xmp2", mp2_sources)):
            for strip in sources:
                d.terminal(cell, name, "vtest", "Metal1", strip)
        d.vline(cell, "Metal1", mp1_gate[0], mp1_drain_y, mp2_gate[1], 0.26)
        source_left = mp1_sources[0].center().x - 0.13
        source_right = mp1_sources[-1].center().x + 0.13
        d.box(cell, "Metal1", source_left, mp1_source_y, source_right, mp2_source_y)
        tie_y = (mp1_sources[0].top + mp2_sources[0].bottom) / 2
        d.place(cell, d.pcell("ntap1", w="20u", l="1u"), PAIR_X + 0.9, tie_y - 0.5)
        d.box(cell, "NWell", mp1_gate[0] - 0.5, mp1_drain_y - 0.3, source_right + 0.8, mp2_drain_y + 0.5)
        nd_point = (PAIR_DROPS["nd"], mp1_drain_y)
        vdet_point = (PAIR_DROPS["vdet"], mp2_drain_y)
        vtest_point = (PAIR_DROPS["vtest"], tie_y)

        # The stage-1 reference senses its own plane, so the stage return
        # drop never appears between reference and units. QB1 and QB2 sit
        # on the stage-2 reference base and go with QR2.
        self.emitter_stack(cell, *qr1_e)
        for point in (qb1_e, qr2_e, qb2_e):
            self.emitter_stack(cell, *point, top="TopMetal2")
        self.kelvin_lines(cell, qr1_e, qr2_e, (qb1_e, qb2_e), ms_s)

        # MN1 sources on the tie row, XRD to the XMS drain
        mn1_tie = (MN1_X + 8.0, mn1_source_y)
        d.via(cell, mn1_tie[0], mn1_tie[1], "Metal1", "Metal2")
        d.vline(cell, "Metal2", mn1_tie[0], 14.5, mn1_tie[1], WIRE)
        d.box(cell, "Metal1", rd_bottom[0], rd_bottom[1] - 0.15, ms_drain.right, rd_bottom[1] + 0.15)

        # XQD emitter to the degeneration resistor
        d.via(cell, rd_top[0], rd_top[1], "Metal1", "Metal2")
        d.path(cell, "Metal2", [rd_top, (12.0, rd_top[1]), (12.0, 26.0), (20.0, 26.0)], WIRE)

        # pin clamps, base and emitter on the pin, collector on VCC
        qp1_b, qp1_c, qp1_e = self.npn(cell, -CLAMP_X, CLAMP_Y, "xbias.xqp1", emitter_net="igc",
                                        collector_net="vcc")
        qp2_b, qp2_c, qp2_e = self.npn(cell, CLAMP_X, CLAMP_Y, "xbias.xqp2", emitter_net="iref",
                                        collector_net="vcc")

        # capacitors, two rows above the tracks
        cc1_top, _ = self.cap_tabs(cell, -68.0, 56.0, 36, -64.0, -53.0, 53.3)
        cd1_top, cd1_bottom = self.cap_tabs(cell, -28.0, 56.0, 26, -21.5, -7.0, 53.3)
        cd2_top, cd2_bottom = self.cap_tabs(cell, 2.0, 56.0, 26, 24.0, 7.0, 53.3)
        cc2_top, _ = self.cap_tabs(cell, 32.0, 56.0, 36, 53.0, 35.0, 53.3)

        # integrator zeros, bottom plate to the vss track
        for x in (-53.0, 35.0):
            ends = self.rppd(cell, x - ZERO_W / 2, ZERO_Y, ZERO_W, ZERO_L)
            bottom, top = ends[0].center(), ends[1].center()
            d.via(cell, x, bottom.y, "Metal1", "Metal2")
            d.via(cell, x, top.y, "Metal1", "Metal5")
            d.box(cell, "Metal5", x - 0.7, top.y - 0.6, x + 0.7, 53.3)
        cb1_top, cb1_bottom = self.cap_tabs(cell, -44.0, 100.0, 18, -31.5, -44.0, 97.3)
        cv_top, cv_bottom = self.cap_tabs(cell, -20.0, 100.0, 40, -10.0, 14.0, 97.3)
        cb2_top, cb2_bottom = self.cap_tabs(cell, 26.0, 100.0, 18, 29.0, 43.5, 97.3)

        def m1(point):
            return (point[0], point[1], "Metal1")

        # tracks
        self.comb(cell, [m1(rk1_bottom), m1(mf1_g), cc1_top, m1(qp1_b), (*qp1_e, "Metal2")], TRACK["igc"])
        self.comb(cell, [m1(rk1_top), m1(qr1_c)], TRACK["cr1"])
        self.comb(cell, [m1(qr1_b), m1(rr1_a), cb1_bottom], TRACK["br1"])
        self.comb(cell, [m1(qb1_c), m1(mf1_s), m1(rr1_b), cb1_top, cd1_top], TRACK["bias1"], extra=(0.0,))
        self.comb(cell, [m1(qb1_b), m1(qr2_b), m1(qb2_b), m1(rr2_a), cb2_bottom, m1(qd_b)], TRACK["br2"])
        self.comb(cell, [m1(qb2_c), m1(mf2_s), m1(rr2_b), cb2_top, cd2_top], TRACK["bias2"],
                  extra=(-2.0, 2.0))
        self.comb(cell, [m1(rk2_bottom), m1(mf2_g), cc2_top, m1(qp2_b), (*qp2_e, "Metal2")], TRACK["iref"])
        self.comb(cell, [m1(rk2_top), m1(qr2_c)], TRACK["cr2"])
        self.comb(cell, [m1(qd_c), m1(nd_point)], TRACK["nd"])
        self.comb(cell, [m1(vdet_point), m1((-10.0, mn1_drain_y)), cv_top], TRACK["vdet"])
        self.comb(cell, [m1(mf1_d), m1(mf2_d), m1(qp1_c), m1(qp2_c)], TRACK["vcc"],
                  extra=(VCC_DROP_X,))
        self.comb(cell, [m1(ms_g), m1(vtest_point)], TRACK["vtest"], extra=(10.0,))
        self.comb(cell, [cd1_bottom, cd2_bottom, cv_bottom], TRACK["vss"],
                  extra=(-BIAS_VSS_REACH, BIAS_VSS_REACH))

        # outputs and inputs leave on Metal3
        d.via(cell, 0.0, TRACK["bias1"], "Metal2", "Metal3")
        d.vline(cell, "Metal3", 0.0, TRACK["bias1"], BIAS1_Y, WIRE)
        for x in (-2.0, 2.0):
            d.via(cell, x, TRACK["bias2"], "Metal2", "Metal3")
            d.vline(cell, "Metal3", x, TRACK["bias2"], BIAS2_Y, WIRE)
        d.via(cell, VCC_DROP_X, TRACK["vcc"], "Metal2", "Metal3")
        d.vline(cell, "Metal3", VCC_DROP_X, VCC_BAR_Y, TRACK["vcc"], WIRE)
        d.via(cell, 10.0, TRACK["vtest"], "Metal2", "Metal3")
        d.vline(cell, "Metal3", 10.0, TRACK["vtest"], VTEST_TOP, WIRE)
        d.vline(cell, "Metal3", -10.0, TRACK["vdet"], VDET_Y, WIRE)
        d.vline(cell, "Metal3", rk1_bottom[0], PIN_Y, rk1_bottom[1], WIRE)
        d.vline(cell, "Metal3", rk2_bottom[0], PIN_Y, rk2_bottom[1], WIRE)
        for x in (-BIAS_VSS_REACH, BIAS_VSS_REACH):
            d.via(cell, x, TRACK["vss"], "Metal2", "Metal3")
            d.via(cell, x, 14.5, "Metal2", "Metal3", rows=2)
            d.vline(cell, "Metal3", x, 14.5, TRACK["vss"], SPINE)

        pins["igc"] = ("Metal3", rk1_bottom[0], PIN_Y + 0.5)
        pins["iref"] = ("Metal3", rk2_bottom[0], PIN_Y + 0.5)
        pins["bias1"] = ("Metal3", 0.0, BIAS1_Y - 0.5)
        pins["bias2"] = ("Metal3", 2.0, BIAS2_Y - 0.5)
        pins["vcc"] = ("Metal3", VCC_DROP_X, VCC_BAR_Y + 0.5)
        pins["vtest"] = ("Metal3", 10.0, VTEST_TOP - 0.5)
        pins["vdet"] = ("Metal3", -10.0, VDET_Y - 0.5)
        return pins

    # ------------------------------------------------------------------
    # detector with its node, load, filter and transmission gate
    # ------------------------------------------------------------------
    def mos2(self, cell, kind, x, y, w, l):
        """Two-finger MOS: outer strips joined above, middle strip below,
        both gates joined by a poly bar with its contact on the left."""
        d = self.d
        child = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng="2")
        trans = d.trans(x, y)
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
        left, middle, right = d.metal1_strips(child, trans)
        gates = d.poly_boxes(child, trans)
        top, bottom = left.top, left.bottom

        d.box(cell, "GatPoly", left.left - 0.77, bottom - 0.62, gates[-1].right, bottom - 0.18)
        gx = left.left - 0.47
        d.box(cell, "Cont", gx - 0.08, bottom - 0.54, gx + 0.08, bottom - 0.38)
        d.box(cell, "Metal1", gx - 0.13, bottom - 0.59, gx + 0.13, bottom - 0.33)
        gate_point = (gx, bottom - 1.4)
        d.path(cell, "Metal1", [(gx, bottom - 0.46), gate_point], 0.26)

        lx, mx, rx = left.center().x, middle.center().x, right.center().x
        d.path(cell, "Metal1", [(lx, top - 0.1), (lx, top + 0.6), (rx, top + 0.6), (rx, top - 0.1)], 0.26)
        outer_point = (lx - 1.2, top + 0.6)
        d.path(cell, "Metal1", [(lx, top + 0.6), outer_point], 0.26)
        middle_point = (mx, bottom - 1.6)
        d.path(cell, "Metal1", [(mx, bottom + 0.1), middle_point], 0.26)
        return outer_point, middle_point, gate_point

    def detector(self):
        """One detector cell in the I orientation: input A on the left,
        B on the right, its node, detector, load, filter and gate."""
        d = self.d
        cell = d.cell("chuq_detector")
        points = {}

        # coupling caps and network resistors
        self.cap(cell, -DET_CAP_X - DET_CAP, 0.0, DET_CAP)
        self.cap(cell, DET_CAP_X, 0.0, DET_CAP)
        # rppd head centres sit 0.28 um past the body ends
        branch_y = NODE_Y - BRANCH[1] - 0.28
        ra = self.rppd(cell, -BRANCH_X - BRANCH[0], branch_y, *BRANCH)
        rb = self.rppd(cell, BRANCH_X, branch_y, *BRANCH)
        for rend in (ra, rb):
            x = rend[0].center().x
            self.plate_tab(cell, x - 0.7, DET_CAP - 0.6, x + 0.7, branch_y + 0.3, x, rend[0].center().y)
        self.top_tab(cell, -9.9, DET_A_Y - 1.1, -7.1, 1.5, -8.5, DET_A_Y, bottom="Metal4")
        self.top_tab(cell, 7.1, DET_B_Y - 1.1, 9.9, 1.5, 8.5, DET_B_Y, bottom="Metal4")
        points["a"] = (-8.5, DET_A_Y)
        points["b"] = (8.5, DET_B_Y)

        # bias feed from vdet, its top head level with the branch heads
        rf = self.rppd(cell, -0.25, NODE_Y - 48.28, 0.5, 48)
        d.via(cell, 0.0, rf[0].center().y, "Metal1", "Metal2")
        points["vbias"] = (0.0, rf[0].center().y)

        # the node: three resistor heads and the gate on one Metal1 line
        d.box(cell, "Metal1", ra[1].left, NODE_Y - 0.15, rb[1].right, NODE_Y + 0.15)
        points["node"] = (-2.5, NODE_Y)

        # Detector, gate bar toward the node. The inner strips carry two
        # thirds of the follower's 0.26 mA and each bar all of it, so the
        # strips are widened to 0.3 um and the bars to 0.5 um.
        sources, drains, source_y, drain_y, gate = self.fingers(cell, "nmos", DET_X, DET_Y, 9, 0.26, 3,
                                                                gate_side=-1.0)
        for group, bar_y in ((sources, source_y), (drains, drain_y)):
            for strip in group:
                x = strip.center().x
                d.box(cell, "Metal1", x - 0.15, min(strip.bottom, bar_y), x + 0.15, max(strip.top, bar_y))
        for strip in drains:
            d.terminal(cell, "xdet_{name}.xm1", "vtest", "Metal1", strip)
        d.path(cell, "Metal1", [gate, (gate[0], NODE_Y)], 0.26)
        d.hline(cell, "Metal1", drains[0].center().x - 0.25, VTEST_DROP_X + 0.35, drain_y, 0.5)
        vtest_point = (VTEST_DROP_X, drain_y)
        out_point = (OUT_DROP_X, source_y)

        # load, out head widened where the source bar meets it
        load = self.rppd(cell, LOAD_X, DET_Y, *LOAD, rotation=90)
        vss_head, out_head = sorted(load, key=lambda box: box.center().x)
        d.terminal(cell, "xdet_{name}.xr1", "vss", "Metal1", vss_head)
        d.box(cell, "Metal1", out_head.left, out_head.bottom, out_head.right + 0.4, out_head.top)
        d.hline(cell, "Metal1", out_head.left, sources[-1].center().x + 0.25, source_y, 0.5)

        # grounded shield over the node, tied to the local substrate tie
        shield = (-8.5, NODE_Y - 1.0, 8.5, NODE_Y + 0.32)
        for metal in ("Metal2", "Metal3"):
            d.box(cell, metal, *shield)
        d.via(cell, -6.0, NODE_Y - 0.34, "Metal2", "Metal3", columns=4)
        d.via(cell, 6.0, NODE_Y - 0.34, "Metal2", "Metal3", columns=4)
        d.place(cell, d.pcell("ptap1", w="2u", l="2u"), 3.2, DET_Y - 0.4)
        d.via(cell, 4.2, DET_Y + 0.6, "Metal1", "Metal2")
        d.vline(cell, "Metal2", 4.2, shield[1], DET_Y + 0.6, WIRE)

        # 2 pF filter
        self.cap(cell, -18.25, FILTER_Y, 36.5)
        self.top_tab(cell, out_point[0] - 1.4, out_point[1] - 0.8, out_point[0] + 1.4, FILTER_Y + 1.5,
                     out_point[0], out_point[1])

        # load, filter plate and shield to the top ground bar
        ground = (vss_head.center().x, vss_head.center().y)
        d.via(cell, ground[0], ground[1], "Metal1", "Metal5", rows=6)
        d.box(cell, "Metal5", ground[0] - 0.7, ground[1] - 1.5, ground[0] + 0.7, FILTER_Y)
        d.box(cell, "Metal2", ground[0] - 0.3, shield[1], shield[0], shield[1] + 0.6)
        d.vline(cell, "Metal2", ground[0], shield[1], ground[1], 0.6)
        d.vline(cell, "Metal4", ground[0], ground[1], VSS_TOP_LOCAL, 1.0)
        d.via(cell, ground[0], VSS_TOP_LOCAL, "Metal4", "TopMetal2", columns=2, rows=2)

        # output and test-rail drops to the gate above
        d.via(cell, vtest_point[0], vtest_point[1], "Metal1", "Metal3", columns=2)
        d.vline(cell, "Metal3", vtest_point[0], vtest_point[1], MUX_Y + VTEST_LINE, WIRE)
        d.via(cell, vtest_point[0], MUX_Y + VTEST_LINE, "Metal2", "Metal3", columns=2)
        d.vline(cell, "Metal3", out_point[0], out_point[1], MUX_Y + 7.5, WIRE)
        points["out"] = (out_point[0], FILTER_Y + 18.0)

        # transmission gate
        n_in, n_det, n_gate = self.mos2(cell, "nmos", MUX_N_X, MUX_Y, 10, 0.13)
        p_in, p_det, p_gate = self.mos(cell, "pmos", MUX_P_X, MUX_Y - 0.5, 6, 0.13)
        d.box(cell, "NWell", MUX_P_X - 0.31, MUX_Y - 0.81, MUX_P_X + 4.4, MUX_Y + 5.81)
        d.place(cell, d.pcell("ntap1", w="1u", l="1u"), MUX_P_X + 2.9, MUX_Y + 1.0)
        ntap = (MUX_P_X + 3.4, MUX_Y + 1.5)
        d.via(cell, ntap[0], ntap[1], "Metal1", "Metal3")
        d.vline(cell, "Metal3", ntap[0], MUX_Y + VTEST_LINE, ntap[1], WIRE)
        d.via(cell, ntap[0], MUX_Y + VTEST_LINE, "Metal2", "Metal3")

        # gate input, on Metal2 above the devices
        for point in (n_in, p_in):
            d.via(cell, point[0], point[1], "Metal1", "Metal2")
        d.via(cell, out_point[0], MUX_Y + 7.5, "Metal2", "Metal3")
        d.path(cell, "Metal2", [(n_in[0], n_in[1]), (n_in[0], MUX_Y + 7.5), (p_in[0], MUX_Y + 7.5),
                                (p_in[0], p_in[1])], WIRE)

        # gate output to the DET line below
        d.via(cell, n_det[0], n_det[1], "Metal1", "Metal2")
        d.vline(cell, "Metal2", n_det[0], MUX_Y + DET_LINE, n_det[1], WIRE)
        d.via(cell, p_det[0], p_det[1], "Metal1", "Metal3")
        d.vline(cell, "Metal3", p_det[0], MUX_Y + DET_LINE, p_det[1], WIRE)
        d.via(cell, p_det[0], MUX_Y + DET_LINE, "Metal2", "Metal3")

        # enables rise to the top edge
        for point in (n_gate, p_gate):
            d.via(cell, point[0], point[1], "Metal1", "Metal3")
            d.vline(cell, "Metal3", point[0], point[1], TOP_PIN_Y + 0.5, WIRE)
        points["en"] = (n_gate[0], TOP_PIN_Y)
        points["enb"] = (p_gate[0], TOP_PIN_Y)

        # substrate tie beside the gate's n device
        d.place(cell, d.pcell("ptap1", w="1u", l="5u"), MUX_N_X - 7.0, MUX_Y)
        d.via(cell, MUX_N_X - 6.5, MUX_Y + 2.5, "Metal1", "Metal2")
        d.vline(cell, "Metal2", MUX_N_X - 6.5, MUX_Y + 2.5, MUX_Y + MUX_VSS_LINE, WIRE)
        return cell, points

    def collector_bridge(self, cell, head, strap_far):
        """Collector head of a load resistor to the far side of its stage's
        collector strap: one Metal1 and Metal2 block, with cuts over all of
        it so that the two layers share the stage current."""
        d = self.d
        if strap_far > head.right:
            x1, x2 = head.left, strap_far
        else:
            x1, x2 = strap_far, head.right
        y1, y2 = head.bottom - BRIDGE_DEPTH, head.top
        for metal in ("Metal1", "Metal2"):
            d.box(cell, metal, x1, y1, x2, y2)
        d.via(cell, snap((x1 + x2) / 2), snap((y1 + y2) / 2), "Metal1", "Metal2",
              columns=int((x2 - x1 - 0.4) / VIA_PITCH), rows=int((y2 - y1 - 0.4) / VIA_PITCH))

    def vcc_farm(self, cell, head, height, top):
        """Via farm from a load resistor's supply head up to top.

        The kit's LEF puts Via1 to Via4 at 20 ohm a cut, so a few
        hundred cuts a level are needed to keep 4 mA within 1 mV.
        Returns the farm's box.
        """
        d = self.d
        box = db.DBox(head.left, head.bottom, head.right, head.top + height)
        d.box(cell, "Metal1", box.left, box.bottom, box.right, box.top)
        columns = min(18, int((head.width() - 0.4) / VIA_PITCH))
        rows = int((height - 0.3) / VIA_PITCH)
        stack = d.pcell("via_stack", b_layer="Metal1", t_layer=top,
                        vn_columns=columns, vn_rows=rows,
                        vt1_columns=columns // 2, vt1_rows=rows // 2,
                        vt2_columns=columns // 4, vt2_rows=rows // 4)
        d.place(cell, stack, head.center().x, head.top + height / 2)
        return box

# ======================================================================
# Core assembly
# ======================================================================
CHANNEL_X = 75.0         # inner edge of each amplifier column
VCC_BAR = (-20.0, -14.0)
VSS_BAR_BOTTOM = (-12.0, -2.0)
VSS_BAR_TOP = (306.0, 316.0)
CORE_HALF_WIDTH = 205.0
SEL_Y = 298.0
PORTS = ("hyb_i hyb_q iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1 "
         "en_i en_ib en_q en_qb en_s en_sb").split()


# ======================================================================
# VCC decoupling bank
# ======================================================================
# One column of cap_cmim units outside each VCC rail, drawn on the Q side
# and mirrored for I. Top plates tie sideways into the rail on TopMetal1,
# bottom plates reach a TopMetal2 vss rail on the far side.
BANK_UNIT = 74.0                          # MIM side, under the kit's 5625 um2
BANK_X = 204.0                            # MIM edge, 3 um past the VCC rail
BANK_Y = (-16.0, 66.0, 148.0, 230.0)      # MIM bottoms, lowest unit damped
BANK_JOIN = 199.0                         # TopMetal1 joins start inside the rail
BANK_STACK_X = 285.0                      # Metal5 to TopMetal2 stacks
BANK_STACKS = (13.0, 29.0, 45.0, 61.0)    # stack heights in a unit
BANK_RAIL = (280.0, 292.0)                # TopMetal2 vss rail
DAMPER = (7.1, 0.5)                       # rppd w, l: 28 ohm with its heads
DAMPER_Y = 37.0                           # damper feed height in its unit


def decap_bank(core, cell):
    d = core.d
    right = BANK_X + BANK_UNIT
    for index, y0 in enumerate(BANK_Y):
        core.cap(cell, BANK_X, y0, BANK_UNIT)
        d.box(cell, "TopMetal1", BANK_JOIN, y0 + 2.0, BANK_X + 1.5, y0 + BANK_UNIT - 2.0)
        if index == 0:
            continue

        # low-loss unit, bottom plate straight to the rail
        d.box(cell, "Metal5", right - 1.0, y0 + 4.0, BANK_STACK_X + 2.0, y0 + BANK_UNIT - 4.0)
        for height in BANK_STACKS:
            d.via(cell, BANK_STACK_X, y0 + height, "Metal5", "TopMetal2", columns=4, rows=4)

    # damped unit, bottom plate through the rppd
    y_feed = BANK_Y[0] + DAMPER_Y
    d.box(cell, "Metal5", right - 1.0, y_feed - 4.0, right + 5.0, y_feed + 4.0)
    d.via(cell, right + 3.0, y_feed, "Metal1", "Metal5", columns=2, rows=2)
    ends = core.rppd(cell, right + 6.0, y_feed + 0.18, *DAMPER)
    low, high = sorted(ends, key=lambda box: box.center().y)
    d.box(cell, "Metal1", right + 3.0, y_feed - 0.2, low.center().x, low.center().y + 0.2)
    x_out = high.center().x
    d.vline(cell, "Metal1", x_out, high.bottom, y_feed + 8.0, 1.0)
    d.via(cell, x_out, y_feed + 8.0, "Metal1", "TopMetal2", columns=2, rows=2)

    # vss rail and the bar ends that reach it
    d.box(cell, "TopMetal2", BANK_RAIL[0], VSS_BAR_BOTTOM[0], BANK_RAIL[1], VSS_BAR_TOP[1])
    for bar in (VSS_BAR_BOTTOM, VSS_BAR_TOP):
        d.box(cell, "TopMetal2", CORE_HALF_WIDTH - 1.0, bar[0], BANK_RAIL[1], bar[1])


def draw_core(path):
    drawing = Drawing("chuq_core")
    d = drawing
    core = Core(drawing)
    top = drawing.top
    labels = []

    # amplifier channels, Q drawn and I mirrored about x = 0
    channel = d.cell("chuq_channel")
    pins = core.channel(channel)
    for side, (x0, rotation, mirror) in (("q", (CHANNEL_X, 0, False)), ("i", (-CHANNEL_X, 180, True))):
        d.place(top, channel, x0, 0.0, rotation=rotation, mirror=mirror)
        nets = {"c1": f"xamp_{side}_c1", "out": f"amp_{side}", "vss_rf": f"vss_rf{side}"}
        d.adopt(top, channel, d.trans(x0, 0.0, rotation, mirror),
                device=lambda name, side=side: f"xamp_{side}.{name}",
                net=lambda name, nets=nets: nets.get(name, name))

    def both(u, y):
        return (-(CHANNEL_X + u), y), (CHANNEL_X + u, y)

    (in_i, in_q) = both(pins["in"][1], pins["in"][2])
    labels += [("Metal1", in_i, "hyb_i"), ("Metal1", in_q, "hyb_q")]

    # spines to the ground bars, VCC rails
    # the outer spine's bottom via would crowd the VCC rail, so it ties
    # to the bottom bar through the inner spine and the channel's Metal4
    # and the inner spine's top stack steps out from under the stage-2 return
    for u in (VSS_INNER, VSS_OUTER):
        for x, _ in both(u, 0.0):
            d.vline(top, "Metal3", x, -7.0, VSS_BAR_TOP[0] + 5.0, SPINE)
            for y in (-7.0, VSS_BAR_TOP[0] + 5.0):
                if u == VSS_OUTER and y < 0:
                    continue
                x_via = x
                if u == VSS_INNER and y > 0:
                    x_via = math.copysign(CHANNEL_X + SPINE_TIE_U, x)
                    d.hline(top, "Metal3", min(x, x_via) - SPINE / 2, max(x, x_via) + SPINE / 2, y, SPINE)
                d.via(top, x_via, y, "Metal3", "TopMetal2", columns=3, rows=3)
    d.box(top, "TopMetal1", -(CHANNEL_X + RAIL[1]), VCC_BAR[0], CHANNEL_X + RAIL[1], VCC_BAR[1])
    for bar in (VSS_BAR_BOTTOM, VSS_BAR_TOP):
        d.box(top, "TopMetal2", -CORE_HALF_WIDTH, bar[0], CORE_HALF_WIDTH, bar[1])

    # Both supplies enter along the bottom edge, VCC on TopMetal1 below
    # the TopMetal2 ground bar, so each pin is its whole bar.
    pin_boxes = {"vcc": (-(CHANNEL_X + RAIL[1]), VCC_BAR[0], CHANNEL_X + RAIL[1], VCC_BAR[1]),
                 "vss": (-CORE_HALF_WIDTH, VSS_BAR_BOTTOM[0], CORE_HALF_WIDTH, VSS_BAR_BOTTOM[1])}
    labels += [("TopMetal1", (0.0, sum(VCC_BAR) / 2), "vcc"),
               ("TopMetal2", (0.0, sum(VSS_BAR_BOTTOM) / 2), "vss")]

    # vss also leaves over each stage-1 plane
    u1, y1, u2, y2 = pins["stage1_pin"]
    for x, _ in both((u1 + u2) / 2, 0.0):
        half = (u2 - u1) / 2
        labels += [("TopMetal2", (x, (y1 + y2) / 2), "vss", (x - half, y1, x + half, y2))]

    # stage-2 returns, a mirror pair of pin bars on the top edge
    for side, (x, y) in zip("iq", both(pins["return2"][1], pins["return2"][2])):
        name = f"vss_rf{side}"
        half = (RETURN2_WIDE[1] - RETURN2[0]) / 2
        x1, x2 = sorted((x - half, x + half))
        pin_boxes[name] = (x1, RETURN2_BAR[0], x2, RETURN2_BAR[1])
        labels += [("TopMetal2", (x, y), name)]

    # VCC decoupling outside both rails
    bank = d.cell("chuq_decap")
    decap_bank(core, bank)
    d.place(top, bank, 0.0, 0.0)
    d.place(top, bank, 0.0, 0.0, rotation=180, mirror=True)

    # bias at the bottom centre
    bias = core.bias(top)
    d.via(top, VCC_DROP_X, VCC_BAR_Y, "Metal3", "TopMetal1", columns=2, rows=2)
    labels += [("Metal3", bias["igc"][1:], "igc"), ("Metal3", bias["iref"][1:], "iref")]

    # bias1 and bias2 runs of equal length to both channels
    u_b1, y_b1 = pins["bias1"][1:]
    u_b2, y_b2 = pins["bias2"][1:]
    d.via(top, 0.0, BIAS1_Y, "Metal3", "Metal4")
    d.hline(top, "Metal4", -(CHANNEL_X + u_b1), CHANNEL_X + u_b1, BIAS1_Y, WIRE)
    for x in (-2.0, 2.0):
        d.via(top, x, BIAS2_Y, "Metal3", "Metal4")
    d.hline(top, "Metal4", -(CHANNEL_X + u_b2), CHANNEL_X + u_b2, BIAS2_Y, WIRE)
    for side in both(u_b1, y_b1):
        d.via(top, side[0], y_b1, "Metal1", "Metal4")
    for side in both(u_b2, y_b2):
        d.via(top, side[0], y_b2, "Metal1", "Metal4")
        d.vline(top, "Metal4", side[0], BIAS2_Y, y_b2, WIRE)
    labels += [("Metal4", (0.0, BIAS1_Y), "bias1"), ("Metal4", (0.0, BIAS2_Y), "bias2")]

    # detectors, placed I, S, Q with Q mirrored
    detector, det = core.detector()
    places = {"i": (-DET_PITCH, False), "s": (0.0, False), "q": (DET_PITCH, True)}

    def at(name, point):
        x0, mirrored = places[name]
        x = x0 - point[0] if mirrored else x0 + point[0]
        return (x, DET_BASE + point[1])

    for name, (x0, mirrored) in places.items():
        d.place(top, detector, x0, DET_BASE, rotation=180 if mirrored else 0, mirror=mirrored)
        d.adopt(top, detector, d.trans(x0, DET_BASE, 180 if mirrored else 0, mirrored),
                device=lambda device, name=name: device.format(name=name))
        labels += [("Metal1", at(name, det["node"]), f"det_{name}")]

    # vdet feed
    vdet_y = DET_BASE + det["vbias"][1]
    d.hline(top, "Metal2", -DET_PITCH, DET_PITCH, vdet_y, WIRE)
    d.vline(top, "Metal3", -10.0, VDET_Y, vdet_y, WIRE)
    d.via(top, -10.0, vdet_y, "Metal2", "Metal3")
    labels += [("Metal2", (-20.0, vdet_y), "vdet")]

    # outputs: the coupling cap's plate drops to Metal4 and runs to the taps
    tap_y = DET_BASE + DET_A_Y
    for side, sign, name in ((0, -1, "iout"), (1, 1, "qout")):
        u_drop = OUT_DROP_U
        x_drop = sign * (CHANNEL_X + u_drop)
        d.via(top, x_drop, OUT_DROP_Y, "Metal3", "Metal5")
        d.vline(top, "Metal3", x_drop, tap_y, OUT_DROP_Y, WIRE)
        d.via(top, x_drop, tap_y, "Metal3", "Metal4")
        a_x = at("i" if sign < 0 else "q", det["a"])[0]
        s_x = at("s", det["a"] if sign < 0 else (det["b"][0], det["a"][1]))[0]
        d.hline(top, "Metal4", min(x_drop, s_x), max(x_drop, s_x), tap_y, WIRE)
        x_pin = sign * (CHANNEL_X + pins["pad"][1])
        labels += [("Metal5", (x_pin, TOP_PIN_Y + DET_BASE - 1.0), name)]
    s_b = at("s", det["b"])
    d.vline(top, "Metal4", s_b[0], s_b[1], tap_y, WIRE)

    # grounded B inputs of the I and Q detectors
    for name, sign in (("i", -1), ("q", 1)):
        b = at(name, det["b"])
        spine = sign * (CHANNEL_X + VSS_INNER)
        d.hline(top, "Metal4", min(b[0], spine), max(b[0], spine), b[1], WIRE)
        d.via(top, spine, b[1], "Metal3", "Metal4")

    # lines across the three gates
    vtest_y = DET_BASE + MUX_Y + VTEST_LINE
    det_y = DET_BASE + MUX_Y + DET_LINE
    gnd_y = DET_BASE + MUX_Y + MUX_VSS_LINE
    d.hline(top, "Metal2", -DET_PITCH - 6.0, DET_PITCH + 6.0, vtest_y, VTEST_RUN)
    d.hline(top, "Metal2", -DET_PITCH - 4.0, DET_PITCH + 4.0, det_y, WIRE)
    d.hline(top, "Metal2", -MUX_VSS_REACH, MUX_VSS_REACH, gnd_y, WIRE)
    d.vline(top, "Metal3", 10.0, VTEST_TOP, vtest_y, WIRE)
    d.via(top, 10.0, vtest_y, "Metal2", "Metal3", columns=2, rows=2)
    d.vline(top, "Metal3", 10.0, vtest_y, TOP_PIN_Y + DET_BASE + 0.5, VTEST_FEED)
    d.via(top, DET_PIN_X, det_y, "Metal2", "Metal3")
    d.vline(top, "Metal3", DET_PIN_X, det_y, TOP_PIN_Y + DET_BASE + 0.5, WIRE)
    for x in (-MUX_VSS_REACH, MUX_VSS_REACH):
        d.via(top, x, gnd_y, "Metal2", "TopMetal2")
        d.vline(top, "TopMetal2", x, gnd_y, VSS_BAR_TOP[0] + 1.0, 2.0)
    pin_y = TOP_PIN_Y + DET_BASE
    labels += [("Metal3", (10.0, pin_y), "vtest"), ("Metal3", (DET_PIN_X, pin_y), "det")]
    for name in places:
        labels += [("Metal3", at(name, det["out"]), f"out_{name}"),
                   ("Metal3", (at(name, det["en"])[0], pin_y), f"en_{name}"),
                   ("Metal3", (at(name, det["enb"])[0], pin_y), f"en_{name}b")]

    # SEL pull-downs
    for name, sign in (("sel0", -1), ("sel1", 1)):
        origin = (65.0, SEL_Y, 90) if sign > 0 else (-65.0, SEL_Y + 0.5, 270)
        ends = d.place(top, d.pcell("rhigh", w="0.5u", l="50u"), origin[0], origin[1],
                       rotation=origin[2])["Metal1"]
        inner, outer = sorted(ends, key=lambda box: abs(box.center().x))
        d.via(top, inner.center().x, inner.center().y, "Metal1", "Metal2")
        d.vline(top, "Metal2", inner.center().x, gnd_y, inner.center().y, WIRE)
        d.via(top, outer.center().x, outer.center().y, "Metal1", "Metal3")
        d.vline(top, "Metal3", outer.center().x, outer.center().y, pin_y + 0.5, WIRE)
        labels += [("Metal3", (outer.center().x, pin_y), name)]

    for metal, (x, y), text, *box in labels:
        d.label(top, metal, x, y, text, pin=text in PORTS, size=0.2, box=box[0] if box else pin_boxes.get(text))
    drawing.write(path)
    drawing.write_terminals(os.path.splitext(path)[0] + ".terminals.json")

    # Both stage-1 arrays share vss, and the I and Q stage-2 runs are the
    # one channel cell drawn twice, so their estimates are equal.
    stage1 = ("each stage-1 plane from its array's centre to the end of the vss pin over it,"
              " and the TopVia2 field under that pin")
    stage2 = "each stage-2 plane's corner block and its run to the vss_rfi or vss_rfq pin bar"
    runs = {"l_run_vss": (pins["return1_run"], 2, stage1),
            "l_run_rfi": (pins["return2_run"], 1, stage2),
            "l_run_rfq": (pins["return2_run"], 1, stage2)}
    with open(os.path.splitext(path)[0] + ".returns.inc", "w") as stream:
        stream.write(returns_deck(runs, "layout/chuq_core.py"))
    return labels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    draw_core(parser.parse_args().out)


if __name__ == "__main__":
    main()
