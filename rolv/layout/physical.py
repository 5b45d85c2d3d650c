# -----------------------------------------------------------------------------
# rolv/layout/physical.py : TAP and the FILL cells
# -----------------------------------------------------------------------------

from rolv import devices as dev
from rolv import tech
from rolv.template import body_labels, frame

# Tap diffusions are as wide as their licon and tall enough for the tap area
# rule. Each keeps nsd.7 from the opposite implant strip along its rail.
TAP_HEIGHT = 0.45
TAP_MARGIN = tech.RULES["nsd.1"] + tech.RULES["nsd.7"]


def tap(canvas):
    """Ties the substrate to VGND and the nwell to VPWR; the implants are swapped."""
    frame(canvas, 1, implants="tap")
    x = tech.track_x(0)
    half = dev.LICON / 2
    for y0, rail in ((TAP_MARGIN, 0.0),
                     (tech.snap(tech.ROW_H - TAP_MARGIN - TAP_HEIGHT), tech.ROW_H)):
        y1 = tech.snap(y0 + TAP_HEIGHT)
        canvas.box("tap", x - half, y0, x + half, y1)
        centre = tech.snap((y0 + y1) / 2)
        canvas.square("licon", x, centre, dev.LICON)
        dev.strap(canvas, x, (centre - half, centre + half), rail)


def fill(canvas, sites=1):
    frame(canvas, sites)
    body_labels(canvas)
